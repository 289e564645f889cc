# SPEC rows of signoff/laveff.toml at d272f52
[[spec]]
name = "op_mismatch"
figure = "sweep.op_mismatch_pct"
max = 0.1
unit = "%"
about = "separate .op deck against the I-V sweep, worst over devices and geometries"

[[spec]]
name = "evaluator_rel"
figure = "evaluator.worst_rel_diff"
max = 1e-4
about = "BSIM3v3 evaluator against ngspice @m[id] above 1 nA, worst over nine cards and the check grid"

[[spec]]
name = "evaluator_abs"
figure = "evaluator.worst_abs_diff_a"
max = 1e-13
unit = "A"
about = "BSIM3v3 evaluator against ngspice @m[id] at or below 1 nA, worst over nine cards and the check grid"

[[spec]]
name = "playback_above"
figure = "playback.above_pct"
max = 5
unit = "%"
about = "committed cards against the kit above the kit's vth, worst over devices and bins on the held-out grid (and the training grid at 0 and 100 C), card of the nearest training temperature"

[[spec]]
name = "playback_below"
figure = "playback.below_pct_ion"
max = 1
unit = "% of Ion"
about = "committed cards against the kit below the kit's vth, in % of that geometry's Ion, same points"

[[spec]]
name = "card_width"
figure = "cards.width_ratio_dev"
max = 1e-6
about = "card check: effective W through the wrappers, the alias and the scale option over meant W, |ratio - 1|"

[[spec]]
name = "card_length"
figure = "cards.length_ratio_dev"
max = 1e-6
about = "card check: effective L over meant L, |ratio - 1|"

[[spec]]
name = "effort_inv_2"
figure = "effort_inv_2.holdout_excess"
max = 5
unit = "%"
cell = "sky130_fd_sc_hd__inv_2"
about = "LE prediction from the committed table of the corner's temperature against ngspice at h = 3, 6 and a capacitor of 6 effective Cin, worst error among points over 2 ps"

[[spec]]
name = "effort_a21oi_1"
figure = "effort_a21oi_1.holdout_excess"
max = 5
unit = "%"
cell = "sky130_fd_sc_hd__a21oi_1"
about = "as effort_inv_2, every arc and edge of a21oi_1 at its slowest side state"

[[spec]]
name = "effort_inv_2_sample"
figure = "effort_inv_2.sample_holdout_excess"
max = 5
unit = "%"
cell = "sky130_fd_sc_hd__inv_2"
about = "as effort_inv_2, on the table that CI's laveff run --sample builds"

[[spec]]
name = "effort_nand3_1"
figure = "effort_nand3_1.holdout_excess"
max = 5
unit = "%"
cell = "sky130_fd_sc_hd__nand3_1"
about = "as effort_inv_2, every arc and edge of nand3_1 at its slowest side state"

[[spec]]
name = "effort_nor2_4"
figure = "effort_nor2_4.holdout_excess"
max = 5
unit = "%"
cell = "sky130_fd_sc_hd__nor2_4"
about = "as effort_inv_2, every arc and edge of nor2_4 at its slowest side state"

[[spec]]
name = "effort_o22ai_1"
figure = "effort_o22ai_1.holdout_excess"
max = 5
unit = "%"
cell = "sky130_fd_sc_hd__o22ai_1"
about = "as effort_inv_2, every arc and edge of o22ai_1 at its slowest side state"

[[spec]]
name = "effort_mux2i_1"
figure = "effort_mux2i_1.holdout_excess"
max = 5
unit = "%"
cell = "sky130_fd_sc_hd__mux2i_1"
about = "as effort_inv_2, every arc and edge of mux2i_1 at its slowest side state"
