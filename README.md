# laveff

laveff fits BSIM3v3 cards to the sky130 transistors with the genetic extraction of the thesis "A Genetic Algorithm for Deep-Submicron MOSFET Parameters Extraction and Simulation" (National Chiao Tung University, 2002), and then measures the logical effort (tau, and g and p for each arc and edge) of six sky130_fd_sc_hd cells on their extracted layouts from -40 to 150 C. Every number comes from our own ngspice runs. The kit's Liberty is read for its header and as a comparison target only.

The kit model is built for -40 to 125 C, so every 150 C figure is marked extrapolated.

What is built so far: step 1, the sweep bench; step 2, the BSIM3v3 DC evaluator with its check against ngspice (`doc/evaluator.rst`); step 3, the genetic extractor with its L-M polish and peer, the GA settings study (`doc/ga_settings.rst`), the thesis recomputation (`reports/thesis.md`) and the first fit (`reports/first_fit.md`); the step 4 card writer, temperature coefficients, card check and playback, with all 72 release bins, which pass playback, committed in `models/cards/` (`reports/cards.md`, with error histograms by device and by temperature); the Magic extraction of the six cells with its netgen comparison (`reports/extraction.md`); step 5's logical effort of the six cells on the kit models at all six temperatures (`models/effort/`, `reports/effort.md`); the slew surfaces of the six cells at all six temperatures (`models/effort/surface/`), with their study (`doc/plan.rst`, "Slew surfaces"); the kit comparison of the six cells at 25 and 100 C (the kitref bench); and the two timed paths at every corner (the paths bench). Everything else stands in `signoff/pending` with its reason.

## Use

```
make run      # main job on the default configuration
make check    # tests, then sign-off
```

Each target first makes the project's venv in `.venv` (or in `VENV=...`) when it is missing or when `pyproject.toml` has changed since it was made, so these two commands are the whole set-up on a machine with ngspice, `signoff` and `$PDK_ROOT`.

`make run` sweeps every device and temperature into `build/sweeps/`, fits all 72 bins (GA, polish, trust-region stage, peer) into `build/fits/`, fits the temperature coefficients, plays every bin against the kit and writes the passing cards into `build/models/cards/` and its reports into `build/reports/`. The fits take hours: on 2026-12-24 a bin took 11 to 19 minutes of one core (median 16) for ten GA runs, then a polish and a trust-region stage from each run's best chromosome, and the peer. `laveff fit` prints a line when a bin starts and ends, one per 500 GA generations and one per start, and `laveff effort` one per finished deck. The committed reports in `reports/` are written only by `laveff report sweeps --commit` (or `laveff run --commit`), because every report names the run that made it and would change with each run. `make check` runs pytest on two workers (`TEST_JOBS`, with pytest-xdist) and the CI sample, prints `signoff/pending`, runs `signoff run signoff/laveff.toml`, and then `python3 -m laveff.gate`, which reads signoff's `report.json` and fails when an accuracy spec row (playback, the effort benches, kitref and paths) is not a pass or stands in `signoff/pending`. The specification's limits (kind, kit, corners and the bounds of every row built so far) stand in `signoff/laveff.limits.toml`, an equal copy of the project's lock that is never edited here. `signoff/laveff.toml` includes it and adds the benches, cells and faults, and the rows of new benches until they join the lock. `signoff run` compares the copy with the lock, and the gate reads both files. CI runs `.ci/run`, which calls `make check` with the venv outside the clone.

Other commands:

| command | what it does |
| --- | --- |
| `laveff sweep [--device D] [--temp T] [--geometry W/L] [--no-cache]` | I-V sweeps and the .op check |
| `laveff cv [--device D] [--temp T] [--no-cache]` | C-V sweep of the kit (decks/cv_sweep.sp): Cgg, Cgd and Cgs against Vgs at Vds = 0 and 1.8 V for every geometry, and the drain junction of an area and a perimeter shape against reverse bias, into `build/cv/` |
| `laveff study stage-model [--commit]` | the bench's two paths and ten drawn paths (config/stage_study.toml) run whole at -40, 25 and 150 C and predicted with the stored ramp surface and with the gate correction, into `stage_model.md` (reported, not gated) |
| `laveff study cv-fit [--commit]` | capacitance fits of the cells' two bins at 25 and 150 C on that sweep, gate with ngspice on the card and junction in closed form, into `cv_fit.md` (reported, not gated) |
| `laveff report sweeps [--commit]` | `sweeps.md` and one I-V plot per device, in `build/reports/` or, with `--commit`, in `reports/` |
| `laveff fit [--device D] [--temp T] [--geometry W/L] [--sample]` | GA (ten runs, release cap), L-M polish, trust-region stage and L-M peer of each bin into `build/fits/` |
| `laveff refine [--sample]` | the trust-region stage on fit records made without it |
| `laveff tempco` | temperature coefficients of every fitted bin, from its neighbouring training temperatures, into `build/tempco/` |
| `laveff select [--commit [--replace DEVICE:W/L:T]]` | writes candidate cards with their temperature coefficients, plays every bin against the kit at every corner it serves, keeps the bins that pass in `build/models/cards/` and writes `cards.md` into `build/reports/`. With `--commit` it then replaces `models/fits`, `models/tempco`, `models/cards`, `reports/cards.md` and `reports/cards/` together, once the whole new set is written and passes the card check. A build that lacks any release bin is refused before playback, unless `--replace` names the bins to replace, and every other committed bin is then kept as it is. Every folder that it will write is tried with a probe file before the first deck |
| `laveff cards [--fits DIR] [--out DIR]` | cards and `kit_alias.spice` from fit records, with the card check |
| `laveff run --sample` | the CI sample: sweeps, fits of the sample devices of `config/devices.toml` at their cell size (with the trust-region stage), temperature coefficients and selection into `build/models/cards/`, and the inv_2 effort tables at 25 and 150 C into `build/models/effort/` |
| `laveff effort [--cell C] [--temp T] [--out DIR] [--no-netlist-check]` | netgen comparison of each cell's committed netlist with the kit's schematic, then pin capacitance and chain decks of every arc and side state, the LE fit and one table per temperature in `models/effort/`; every cell not named keeps its rows as read, and tau then comes from the table's inv_2 rows |
| `laveff report effort [--commit] [--tables DIR]` | `effort.md` with the LE lines, the held-out error histograms, the slew surfaces with their held-out errors by cell and by temperature, the kit comparison, and the timed paths at 25 and 150 C with their stage errors by cell and by temperature |
| `laveff study surface [--tables DIR]` | the surface table against a six-coefficient slew law on the same held-out points, and one held-out deck a cell against one an arc state, into `surface_study.md` |
| `laveff extract [--cell C] [--check]` | Magic extraction of the six cells into `cells/extracted/`, or with `--check` only the netgen comparison of the committed netlists |
| `laveff study thesis`, `laveff study ga`, `laveff study first-fit` | the thesis recomputation, the GA settings study, the first fit report |
| `laveff bench sweep`, `laveff bench evaluator`, `laveff bench playback`, `laveff bench effort_<cell>`, `laveff bench kitref`, `laveff bench paths` | a signoff bench, at the corner that signoff sets |
| `laveff benchmark sweep` | wall time and model loads of the whole sweep, with no cache |
| `laveff benchmark evaluator` | evaluator and ngspice BSIM3 DC points per second on one core, and their ratio |
| `laveff benchmark effort` | wall time and model loads of the one-netlist chain of one arc against one deck per h |
| `laveff --jobs N ...` | worker processes, one ngspice thread each (default: all cores, at least 1) |

## Tools

| tool | used for |
| --- | --- |
| ngspice 45 | every simulation, in batch mode |
| Magic, netgen | cell extraction and its comparison with the kit schematic |
| OpenSTA, Yosys | reading and mapping the Liberty (next release) |
| signoff | the project's sign-off; only its last line SIGNOFF PASS is signed off |

The kit is found at `$PDK_ROOT/sky130A`, with the models of `libs.tech/combined/sky130.lib.spice`, section tt. Python 3.11 with numpy, scipy, pandas, matplotlib, lmfit, liberty-parser, numba (the compiled evaluator kernel of the fits), pytest and pytest-xdist, at the versions pinned in `pyproject.toml`. All of them are served here. liberty-parser reads the header of the kit's `sky130_fd_sc_hd__tt_025C_1v80.lib` (thresholds, slew derate and units), and the cell_rise, cell_fall, rise_transition and fall_transition tables of the six cells in the tt 25 C and 100 C libraries, whose index lines set the surface axes and whose values the kitref bench compares with. No kit table value enters a model.

## Sweep bench

One deck per device and temperature loads the kit once, places one instance of each geometry behind its own zero-volt sensor under shared gate and drain sources, and steps Vbs and Vds in a `.control` loop over a DC sweep of Vgs. The kit's own vth is saved at every bias. A second deck runs `.op` at one training bias, and its currents must agree with the sweep.

| set | values |
| --- | --- |
| devices | sky130_fd_pr__nfet_01v8, pfet_01v8, pfet_01v8_hvt (the cells' pull-up) |
| W/L (um) | 0.42/0.15, 0.65/0.15, 1.0/0.15, 2.0/0.15, 1.0/0.30, 1.0/1.0 |
| training temperatures (C) | -40, 25, 125, 150 |
| added card temperatures (C) | none (`[temperature] added`, at least 10 C from a held-out one; `doc/plan.rst`, "Added training temperatures") |
| held-out temperatures (C) | 0, 100 |
| grids | `config/grids.toml`, changes to the plan in `doc/plan.rst` |

Each bin is fitted and played back at its swept W/L alone, and its dependence on W and L is not fitted. A device of any other size gets a neighbouring swept size's parameters, and its current is not checked against the kit.

Results are cached in `build/cache/` by the SHA-256 of the deck, the `ngspice -v` line and every model file that the deck loads. Each deck runs in a folder of its own under `build/run/`, named by deck, deck hash and process, so concurrent runs on one build folder never share one. A run that passes is cached and its folder removed. A failed run keeps its deck and log there and is never cached. A sweep whose `.op` check differs by more than 0.1% is an error that names both decks, and neither is cached. An unreadable cache entry is removed and run again. Each ngspice runs in a process group of its own and is killed when its worker dies.

The runner fails a deck on any ngspice error line, and also on the lines that ngspice prints and then carries on from (a dropped instance line, failed gmin or source stepping, a failed DC solution, a singular matrix).

## Logical effort

Each arc of `config/cells.toml` is measured at every side state that sensitises it, at each of the six temperatures, on the committed extracted netlist with the kit models. Two decks run per arc, side state and temperature. `decks/pin_cap.sp` drives the pin from a ramp for the full-swing pin capacitance, and holds an h = 6 chain with a sensor at the output of the device under test for the effective Cin (charge into the copies up to its output's 50% crossing, per copy and half swing). `decks/effort_chain.sp` then holds every chain of the arc in one transient: h = 1, 2, 3, 4, 6 and 8 copies, the slew chains with driver stages at fanout 1 and 8, and one chain per edge whose device drives a capacitor of 6 effective Cin. Delay and slew are taken at the header's thresholds.

d(h) = tau (g h + p) is fitted by least squares over h = 1, 2, 4 and 8, with tau the mean of inv_2's rise and fall slopes at that temperature. Every side state gets its own row, and the one with the largest summed training delays is marked as the arc's slowest. The effort benches simulate h = 3, 6 and the capacitor point of every row on signoff's own extraction of each cell and compare them with the table's prediction. Every held-out point is judged by its error over its allowance, max(5% of |d|, 2 ps), and `holdout_ratio`, the worst of these, must be at most 1 at every corner. `holdout_excess`, the worst error in % among the chain points off by more than 2 ps, is still printed. The held-out decks run at transient settings of their own (`[transient.held_out]` and `[surface.held_out]` in `config/effort.toml`), each chosen against a 0.5 ps largest step as `doc/plan.rst` ("Transient settings and CI time") records, and every bench prints its wall time.

| column of `models/effort/sky130_fd_sc_hd_tt_<T>.csv` | meaning |
| --- | --- |
| cell, arc, sense, edge, side_state | output edge, Liberty timing sense, side state (one row for each) |
| slowest | yes on the side state that the arc reports: the largest sum of training delays |
| g, p | logical effort and parasitic delay in units of tau |
| tau | ns |
| cin_eff, cin_full | effective and full-swing capacitance of the arc's pin on this row's input edge, pF |
| load_cin | effective Cin of one load copy on this row's output edge (what h counts), pF |
| slew_s0, slew_s1 | output slew line s0 + s1 h, ns |
| snat_s0, snat_s1 | the chain's natural input slew line s0 + s1 h, from its own measured input slews, ns |
| residual, residual_pct | worst misfit of the line over the training h, ns and % of the line at h = 1 |

### Slew surfaces

The LE line holds at each stage's natural input slew. Every cell of `[surface]` in `config/effort.toml` (all six) also gets a slew surface at every temperature. `decks/effort_surface.sp` drives one cell instance a point from a straight ramp of 20-80% slew s into a capacitor, with the side pins tied to the state, and holds every grid and held-out point of one arc and side state of the cell, both edges, in one transient, and a cell's file is written once all its decks at that temperature are in. `laveff effort --surface-only` builds the surfaces against the table rows as they stand. The s axis spans the index_1 of the cell_rise and cell_fall tables of the kit's tt 25 C and 100 C libraries, with a middle line in every interval that ends above 0.1 ns, and a second middle line in each interval of that axis that ends above 0.7 ns, where the delay at light loads is curved in log s (13 lines). The load axis spans their index_2 from the lowest to the highest value, with a middle line in every interval (13 lines), and the surface is read on that axis in farads (h = C / load_cin of the row is stored beside it). A ramp-driven delay is predicted as tau (g h + p) + R(C, s), bilinear in C and log s, and a stage driven by a gate of output slew s as tau (g h + p) + R(C, s) - R(C, s_nat(h)). A query outside the grid is an error, and one within 1e-6 of a grid line is on it. The held-out points lie between grid lines in both axes: the middles of the slew and load intervals paired in turn until each interval has one, every slew interval at the lightest load interval and every load interval at the slowest slew interval, 33 points an arc state. The effort benches of the surface cells simulate them on signoff's extraction at every corner. Each effort bench also prints surface_mismatch, the worst stored residual against the stored delay less the table row's LE line over 1 fs plus a millionth of the delay, which the surface_match rows hold to 1.

The kitref bench runs at tt_025 and tt_100, the temperatures the kit ships tt tables for. It predicts every index point of the kit's cell_rise and cell_fall tables of the surface cells from the LE line and surface of the arc's slowest side state, with s from index_1 and C from index_2, and prints median_pct (held to 10%), the median of each cell, the worst point, the same for output slews against rise_transition and fall_transition, and our own ngspice at three fixed index points a cell as a reference line. The reference points run on the committed extraction, because signoff hands a command bench one cell's netlist. `laveff report effort --tables` adds the kit comparison as a table of medians and two histograms.

| column of `models/effort/surface/<cell>_<T>.csv` | meaning |
| --- | --- |
| cell, arc, sense, edge, side_state | the table row that the point belongs to |
| kind | grid, or held_out for a point between grid lines |
| s | 20-80% slew of the input ramp, ns |
| load, h | output capacitor in pF, and the same over the row's load_cin |
| delay, out_slew | ramp-driven delay and output slew, ns |
| residual, slew_residual | delay less tau (g h + p), and output slew less slew_s0 + slew_s1 h, ns |

A surface file is read whole or not at all. Its first line must give the units that the writer uses (times in 1e-09 s, loads in 1e-12 F). It must hold every grid and held-out point that the configuration gives each arc state, as the build derives them, with one row for each output edge, and every stored h must equal load / load_cin of its table row within a millionth. A table rebuilt with another Cin therefore needs its surfaces rebuilt. A failure names the file and the line, or the arc state and the missing point. The effort benches read the table, the surface file and the netlist's ports of every arc before their first deck.

Before the first deck, `laveff effort` checks what it can: the temperatures against `config/devices.toml`, every pin that an arc names against the ports of the cell's netlist, the netlist itself against the kit's schematic (netgen, as `laveff extract --check` runs it), and, when inv_2 is not among the cells built, that every target table already holds inv_2 rows with one positive tau. `--no-netlist-check` leaves out the netgen step for a netlist that is meant to differ from the kit's schematic. Two runs on one table folder take turns on a lock of the folder while they read, merge and write a table, and each run prints the cells whose rows it kept as read.

### Timed paths

`config/paths.toml` holds two fixed paths: inv_2 at fanouts 8-1-1-8-1, and a path through all six cells, each at its first arc, at fanouts 3-2-8-1-4-1. A fixed inv_2 driver, fed by the chain decks' ramp, drives the first stage's pin. Each stage drives the next stage's pin and fanout - 1 extra copies of it, each extra copy loaded by one more, and the last stage drives fanout copies of itself. Side pins sit at the state that the table marks slowest for the stage's output edge. The paths bench (`decks/path.sp`) simulates each path whole at every corner, one transient for each input edge, and predicts it stage by stage: h is the next pins' effective Cin over the row's load_cin, the input slew is the predicted output slew of the stage before, and the delay is tau (g h + p) + R(C, s) - R(C, s_nat(h)). It prints every stage's error in % and ps and worst_path_pct, the worst whole-path error, held to 10%. inv_2 runs on signoff's extraction and the other cells on the committed one (`doc/plan.rst`, "Paths (step 5)").

### Bringing in a new cell

A new hd cell needs configuration only. The steps, in order:

1. `config/cells.toml`: the cell's output, its Liberty function and its arcs with every side state that sensitises each. The arcs are checked against the function.
2. `laveff extract --cell C`: the Magic extraction into `cells/extracted/` and its netgen comparison. Commit the netlist.
3. `config/effort.toml`: the cell in `cells`, and a `[windows]` entry where its slowest chain needs more than the default transient.
4. `laveff effort --cell C`: its rows at all six temperatures, merged into the committed tables. The other cells keep their rows.
5. `signoff/laveff.toml`: a `[[cell]]` entry with `parasitics = "c"`, a `[[bench]]` entry `effort_<short name>` with `cell` set, and a `[[spec]]` row on its `holdout_ratio` (in this file until the lock takes it).

## Outputs

| path | holds | committed |
| --- | --- | --- |
| `build/sweeps/<device>_<T>.npz` | terminal current, the kit's channel current, GIDL, GISL and vth on both grids and on the near_vth grid that the fits take near vth, with their axes | no |
| `build/reports/` | reports of the last `laveff run` | no |
| `reports/sweeps.md`, `reports/iv_<device>.png` | Ion, Ioff (terminal and channel), GIDL and vth per device, geometry and temperature | yes |
| `build/signoff/laveff/` | the sign-off report | no |

## Documents

- `doc/plan.rst`: where the project's plan departs from the architecture plan.
- `doc/design_review.rst`: review findings, their fixes and the tests that cover them.
