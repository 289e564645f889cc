Plan amendments
===============

The project follows the laveff architecture plan and its first design review.
This note records where the project's plan departs from that text. The first
version of these changes went to one reviewer with only the requirements and
the plan, before any of it was built. doc/design_review.rst keeps the findings
(A1 to A5). The text below takes in the fixes for them, and that revision has
not been put to a second review. Figures quoted here come from the review's
ngspice runs on the kit's schematic netlists at 25 C, not from extracted
cells.

Bias grids (step 1, step 4)
---------------------------

Cell transistors do not stay inside the supply box while they switch. An
inv_2 output at fanout 1 overshoots to 1.99 V and undershoots to -0.16 V at
25 C, so the nfet pulls down at Vds above 1.8 V for 40% of its delay, and the
undershoot forward-biases a junction by 0.16 V. The bottom nfet of a nand3_1
stack spends a quarter of its delay below Vds = 0.075 V. The grids therefore
reach 2.0 V in Vgs and Vds, start at Vds = 0.025 V and include a forward body
bias of 0.2 V.

Most transistors in the hd cells sit at Vbs = 0, which is an end of the
training grid, so a fit is free to be worst there. The held-out grid
therefore repeats Vbs = 0 and -1.8 V with the Vgs and Vds midpoints only, and
no held-out point coincides with a training point.

.. list-table::
   :header-rows: 1

   * - axis (nfet, magnitudes for pfet)
     - training
     - held out
   * - Vgs
     - 0 to 2.0 V in 0.05 V steps
     - midpoints, 0.025 to 1.975 V
   * - Vds
     - 0.025 V, then 0.05 to 2.0 V in 0.05 V steps
     - midpoints, 0.0375 to 1.975 V
   * - Vbs
     - -1.8, -1.2, -0.6, 0, 0.2 V
     - -1.8, -1.5, -0.9, -0.3, 0, 0.1 V

Every sweep deck runs both grids at every temperature. Playback runs their
union, each combination of a Vgs, a Vds and a Vbs value from either grid
(81 by 81 by 9 points), and judges every point of it that is not a training
point, and at 0 C and 100 C, where no fit saw any bias, every point. The
held-out lattice alone leaves out the held-out Vgs and Vds at the training
Vbs, where the fits' largest errors just above vth lie. The points that a
fit adds near vth (below) are judged with the rest. The playback limits are
unchanged (5% above threshold, 1% of Ion below it). Ion is still taken at
|Vgs| = |Vds| = 1.8 V and Vbs = 0.

Cards judged through logical effort (step 4, step 5)
----------------------------------------------------

Playback compares DC current only, so a card with good currents and poor
capacitances would pass it. Two rows close that gap.

- effort_cards_CELL is a gate, not a stretch row. With our cards in place of
  the kit, the LE fit over h = 1, 2, 4, 8 predicts the delays at h = 3 and 6
  and the mixed-fanout paths, and these are compared with ngspice on the same
  netlists with the kit models: 5% or 2 ps at each point and 10% over each
  path.
- A C-V playback, built with the capacitance part of the cards, holds Cgg,
  Cgd and the drain junction capacitance of each card to the kit's.

A miss is traced to the smallest part. An LE miss leaves out only that
card-based LE entry (cell, arc, edge, corner), because all six cells share
the nfet 0.65/0.15 and pfet_01v8_hvt 1.0/0.15 bins. A card bin is removed
from the written cards only on a playback miss. What is left out stands in
signoff/pending by name with its measured error, and the gates never do.

Input capacitance and electrical effort (step 5)
------------------------------------------------

The fit counts h in load copies, while a user computes h = Cload / Cin. Over
the full swing the charge into the copies depends only on the end states, so
full-swing charge per copy equals the pin_cap.sp figure (inv_2 A at 25 C:
4.113 fF per copy at h = 1, 6 and 8, against 4.116 and 4.113 fF from
pin_cap.sp). A plain capacitor of that size is still slower on the output
fall edge than the copies (107.5 ps against 95.5 ps at 6 copies), because a
copy takes much of its charge after the driver's output has crossed 50%.

The published Cin of each pin and edge is therefore the effective figure:
the charge into the copies up to the 50% crossing of the driver's output,
divided by h and by half the swing, measured at h = 6. Electrical effort is
defined as Cload over that figure. The full-swing figure is published beside
it as the pin capacitance. Each effort bench gains one held-out point per arc
and edge with a plain capacitor of 6 times the effective Cin as the load,
predicted with h = 6 and held to 5% or 2 ps.

Currents compared (step 1, step 3, step 4)
------------------------------------------

The sweep saves three currents of each kit device at every bias: the drain
terminal current through its zero-volt sensor, the kit's channel current
(@m[id]) and its gate-induced drain and source leakage (@m[igidl],
@m[igisl]). Cold, the terminal current at Vgs = 0 is mostly GIDL. The
pfet_01v8_hvt 1.0/0.15 at -40 C has 1.511 pA at the terminal, of which
1.499 pA is GIDL and 2.3e-19 A is channel current, so the report gives both
Ioff figures.

The fit and playback compare the drain terminal current, because that is
the current a cell sees and the current the card device gives in playback.
The BSIM3v3 card has no GIDL or impact ionisation, so what it cannot model
is the difference between the kit's terminal and channel currents. Over
both grids of every device, geometry and temperature that difference is at
most 0.165% above threshold (nfet_01v8 2.0/0.15, -40 C, Vgs = 0.8 V,
Vds = 2.0 V, Vbs = 0, impact ionisation) and at most 0.0061% of Ion below
it (nfet_01v8 0.42/0.15, -40 C, Vds = 2.0 V), against bounds of 5% and 1%
of Ion. Figures from the sweeps of 2026-12-22 made by `laveff run` at
commit 3dab9c9.

Fit quality of the first release fits (step 3, step 4)
-------------------------------------------------------

The release fits of 2026-12-22 (GA with the settings of doc/ga_settings.rst,
then the L-M polish) left most bins over the playback bound, mostly just
above vth at low Vds. reports/cards.md gives every bin. Two measurements on
the nfet_01v8 0.65/0.15 bin at -40 C, both from its release record and
scored in the evaluator, point at the polish rather than the model:

.. list-table::
   :header-rows: 1

   * - second stage from the polished card
     - evaluations
     - training above vth (%)
     - held-out above vth (%)
   * - lmfit leastsq again, p = 2, 6, 12
     - 6097
     - 4.08
     - 6.12
   * - scipy least_squares, trf, p = 2, 6, 12
     - 1200
     - 3.48
     - 4.01

Both were one-off runs of a script that is not in the repository. The GA
subset of the first fits used a vgs_step of 0.2 V. A hot pfet then held 449
points, over the 400 limit, so the step became 0.25 V, which the pfet_01v8
fits at 125 and 150 C and the pfet_01v8_hvt fits at -40 and 150 C used. The
other release fits kept their 0.2 V subsets.

The change went to review (T1 to T7 in doc/design_review.rst) and was then
built: after the polish, a trust-region stage (scipy least_squares, trf)
refines the card on the same residual and powers. Its caps count every call
of the residual, the Jacobian's included, per power step (16,400 for release
fits, 4,000 for the CI sample, since cut to 2,000), and the step with the lowest training worst
is kept, or the polished card when no step beats it. `laveff refine` runs the
stage on records fitted before it existed. On the 18 release records it
brought 13 bins under the playback bounds at every corner they serve, against
2 before it (reports/cards.md). The even 25 mV training Vgs axis
that the review proposed instead of a band near vth is not built (see
"Release fits from every GA run").

Release fits from every GA run (step 3, step 4)
-----------------------------------------------

The polish and the trust-region stage now run from the best chromosome of
each of the ten GA runs, and the start with the lowest training worst (in
allowances, over every training point) is kept, the lower seed on a tie.
Held-out figures are computed for every start and stored in the fit record,
but they never choose one. The record lists every start with its calls and
figures, the seed that won and the seed of the lowest GA norm, and the
worker's processor time. ``laveff fit`` prints a line when a bin starts and
finishes, one per 500 GA generations and one per start. A fit whose rdsw
would give an Rds under ngspice's 1 mohm warning floor writes rdsw as 0,
because a card deck fails on that warning. One bin needed it (pfet_01v8
1/1 at 10 C in the trial below, rdsw = 6e-7 ohm um).

The ten bins left out on 2026-12-23 were fitted again this way on
2026-12-24 (commit 0dc7f35 with the changes of this section, sweeps of the
same day). The table gives the ngspice playback figure of each card before
and after, worst above vth in % at (|Vgs|, |Vds|, Vbs) in V.

.. list-table::
   :header-rows: 1

   * - bin
     - card (C)
     - 2026-12-23
     - 2026-12-24
     - start kept, lowest norm
   * - nfet_01v8 0.42/0.15
     - 25
     - 5.44 at 0 C (0.775, 0.125, 0.1)
     - 3.26 at 0 C (0.8, 0.05, 0), training grid
     - 10, 6
   * - nfet_01v8 0.65/0.15
     - 25
     - 5.97 at 0 C (0.775, 0.125, 0.1)
     - 3.59 at 0 C (0.75, 2.0, 0.2), training grid
     - 8, 6
   * - nfet_01v8 0.65/0.15
     - 150
     - 6.71 (0.675, 0.075, 0)
     - 2.34 (0.675, 0.0375, 0)
     - 8, 4
   * - nfet_01v8 1/0.15
     - 25
     - 7.30 at 0 C (0.775, 0.125, 0.1)
     - 3.11 (0.775, 0.0375, 0)
     - 4, 5
   * - nfet_01v8 1/0.3
     - 125
     - 6.51 at 100 C (0.925, 1.125, -1.8)
     - 1.41 at 100 C (0.95, 0.1, -1.8), training grid
     - 4, 1
   * - pfet_01v8 0.42/0.15
     - -40
     - 5.23 (0.975, 0.225, 1.5)
     - 3.76 (0.975, 0.225, 1.5)
     - 2, 6
   * - pfet_01v8 1/0.15
     - -40
     - 5.10 (0.875, 1.975, 1.5)
     - 5.07 (1.025, 0.125, 1.5)
     - 4, 5
   * - pfet_01v8_hvt 0.65/0.15
     - 25
     - 5.13 (0.825, 0.175, 0)
     - 3.77 (0.825, 0.225, 0)
     - 9, 3
   * - pfet_01v8_hvt 1/0.15
     - 25
     - 8.16 at 0 C (0.925, 0.175, 0)
     - 3.61 at 0 C (0.925, 0.0375, 0)
     - 2, 8
   * - pfet_01v8_hvt 2/0.15
     - 25
     - 5.98 at 0 C (0.95, 0.15, 0), training grid
     - 2.93 at 0 C (1.45, 0.025, 1.8), training grid
     - 3, 7

In every one of the ten
bins the start that won is not the run of lowest GA norm, which is the start
that the earlier fits used. A bin took 636 to 1115 s of one core, median
959 s, over the 28 bins fitted that day (ten GA runs of 2000 generations,
then a polish and a trust-region stage of up to 49,201 calls from each).
A trial fit of pfet_01v8 1/0.15 at -40 C on an even 25 mV training Vgs
axis, with held-out Vgs at the 12.5 mV midpoints, gave 5.25% at (0.8625,
1.975, 1.5) in the evaluator after 2045 s of one core, so the 25 mV axis is
not built.

Points near vth
---------------

Every fit adds to its training points those of the near_vth grid
(config/grids.toml: the training Vds and Vbs, with Vgs at the training
midpoints) whose |Vgs| lies above the kit's vth by at most the band of
config/fit.toml, 50 mV, about 205 points on top of the 8,405 of the training
grid. The GA's subset still comes from the training grid alone. The polish
and the trust-region stage take every training point and these. A record
gives its band, the count of points added and its training count. Playback
judges these points with every other union point off the training grid.

The playback of the union grid put three bins over 5% just above vth, at
biases that the held-out lattice does not hold. Each was fitted again with
the band, and so was pfet_01v8 1/0.15 at -40 C, which missed on the lattice.
Union playback in ngspice of the committed cards, 2026-12-24:

.. list-table::
   :header-rows: 1

   * - bin
     - card (C)
     - before, worst above vth (%)
     - with the band (%)
   * - pfet_01v8_hvt 0.65/0.15
     - -40
     - 6.51 at (1.125, 0.075, 1.2)
     - 3.05 at (0.975, 0.125, -0.2)
   * - pfet_01v8_hvt 2/0.15
     - -40
     - 5.0001 at (1.0, 0.025, -0.1)
     - 3.86 at (1.225, 0.075, 1.5)
   * - pfet_01v8_hvt 0.42/0.15
     - 25
     - 5.25 at (0.8, 0.175, -0.1)
     - 3.18 at 0 C (1.1, 0.125, 1.5)
   * - pfet_01v8 1/0.15
     - -40
     - 5.07 on the held-out lattice, left out
     - 4.82 at (1.0, 0.325, 1.5)

A 100 mV band on the same four bins gave held-out figures in the evaluator
within 0.1 point of these. The other 68 records were fitted before the band
existed and pass the union playback as they are. All 72 bins are in the
cards (reports/cards.md), and card_holes prints 0.

Added training temperatures
---------------------------

A training temperature may be added to ``[temperature] added`` in
config/devices.toml. It is swept, fitted and carded like the others, but
the LE corners stay the six of the requirements. The grid check refuses one
closer than 10 C to a held-out temperature. None is added today.

Five of the 2026-12-23 misses were the 25 C card at 0 C, so 10 C was tried
first. All 18 bins of a 10 C card passed, worst 4.88% at 10 C (pfet_01v8
1/0.15). The ten-start fits of the 25 C bins then passed at 0 C without it,
as the table gives (ngspice playback, worst above vth in %).

.. list-table::
   :header-rows: 1

   * - bin
     - 0 C from the 25 C card, 2026-12-23
     - 0 C from the 25 C card, 2026-12-24
     - 0 C from the trial 10 C card
   * - nfet_01v8 0.42/0.15
     - 5.44
     - 3.26
     - 2.17
   * - nfet_01v8 0.65/0.15
     - 5.97
     - 3.59
     - 2.27
   * - nfet_01v8 1/0.15
     - 7.30
     - 2.80
     - 2.28
   * - pfet_01v8_hvt 1/0.15
     - 8.16
     - 3.61
     - 2.48
   * - pfet_01v8_hvt 2/0.15
     - 5.98
     - 2.93
     - 4.04

With a 10 C card, 0 C would be served by it, and the coefficients of the
25 C card would no longer be played at any temperature that no fit saw. The
10 C records were therefore not committed. The 125 C card passes at 100 C on
every bin (worst 4.36%, nfet_01v8 2/0.15), so no temperature is added there
either.

Gene ranges of the release fits (step 3)
----------------------------------------

A gene that ends the trust-region stage on a bound of config/genes.toml is either held there by the
device physics or is standing in for something the single-bin card cannot express. We widen a range
only when BSIM3v3 gives the parameter room beyond it, and we keep a range when its end is a physical
floor, a limit the model itself enforces, or a term that is degenerate with another gene in one bin.
Every widening was then measured with the trust-region stage on the kit sweeps.

Genes at a bound
~~~~~~~~~~~~~~~~

The table counts the 62 release records (the trust-region stage's genes at a bound) by gene, the end of the range it
sits on and the device. The pfet rows share the ``[p]`` section, so pfet_01v8 and pfet_01v8_hvt are
listed apart but carry one decision. BSIM3 defaults are quoted from our evaluator's default table, and
limits of the model are those of the BSIM3v3.3.0 parameter check (its warnings and clamps apply with
paramchk on) and I-V evaluation in ngspice.

.. list-table::
   :header-rows: 1
   :widths: 8 22 12 9 9 40

   * - Gene
     - Device
     - Bound hit
     - Count
     - Decision
     - Reason
   * - dvt0
     - nfet_01v8, pfet_01v8, pfet_01v8_hvt
     - max 10
     - 14, 8, 8
     - keep
     - The BSIM3 default is 2.2, and ngspice only warns below 0. In one bin dvt0 trades against dvt1
       in the roll-off term, so a wider range is chased to its new end. With a ceiling of 20 it ended
       at 20 in 4 of 7 runs, gave no training gain and cost 0.95 point of held-out accuracy on the
       nfet_01v8 0.65/0.15 cell bin at 125 C (runs 13 and 15).
   * - etab
     - nfet_01v8, pfet_01v8
     - min -0.3
     - 3, 2
     - widen to -0.6
     - DIBL is scaled by eta0 + etab·Vbseff. A negative etab makes DIBL grow under reverse body bias,
       as the depletion region deepens. At Vbs = -1.8 V, -0.6 adds 1.08 to eta, inside eta0's own
       range of 0 to 2, and the model smooths eta above 1e-4 for any sign. The fits used the room
       moderately (-0.29 to -0.36).
   * - etab
     - pfet_01v8_hvt
     - max 0
     - 4
     - keep
     - A positive etab weakens DIBL under reverse body bias, against the depletion physics above.
   * - a0
     - nfet_01v8, pfet_01v8, pfet_01v8_hvt
     - max 3
     - 7, 4, 3
     - widen to 5
     - a0 scales the bulk-charge term of Abulk for non-uniform vertical doping (default 1). On the
       0.15 um devices T5 = Leff/(Leff + 2(xj·Xdep)^0.5) is about 0.4, so a0 = 5 gives an Abulk of
       1.3 to 1.7 for the fitted k1 of 0.3 to 0.7, still a bulk charge factor of order one.
   * - a0
     - nfet_01v8
     - min 0.01
     - 2
     - keep
     - A smaller a0 removes the bulk-charge term altogether. Two bins only.
   * - ags
     - nfet_01v8, pfet_01v8, pfet_01v8_hvt
     - max 1.5
     - 2, 9, 12
     - widen to 3
     - ags lowers Abulk with gate drive through the factor 1 - ags·T5²·Vgsteff, with T5 as in the a0
       row. At L = 0.15 um (T5² about 0.15) and Vgsteff up to 1.3 V, ags = 3 keeps that factor
       positive, so Abulk stays above 1. Every pfet bin at this bound but one is an L = 0.15 um bin.
       Note that on the 1 um bins (T5² about 0.7) an ags above about 1.1 already takes Abulk below 1,
       and the release record of nfet_01v8 1/1 at 125 C sits at 1.5.
   * - ags
     - nfet_01v8
     - min 0
     - 8
     - keep
     - A negative ags makes the bulk charge grow with gate drive, the reverse of its physics.
   * - pvag
     - nfet_01v8, pfet_01v8, pfet_01v8_hvt
     - min 0
     - 2, 13, 7
     - widen to -1
     - pvag is the empirical gate-bias factor 1 + pvag·Vgsteff/EsatL of the Early voltage. Its sign is
       not fixed by the physics, and the model smooths the factor below -0.9. With EsatL of a few
       volts on these devices, -1 lowers the Early voltage by a fraction of itself at full drive.
   * - pvag
     - nfet_01v8, pfet_01v8_hvt
     - max 5
     - 1, 1
     - keep
     - One bin each.
   * - prwg
     - nfet_01v8
     - min 0
     - 11
     - widen to -0.5
     - BSIM3 scales Rds by 1 + prwg·Vgsteff. Accumulation of the source and drain extensions under the
       gate edge lowers the series resistance as gate drive rises, which is a negative prwg. At -0.5
       and Vgsteff = 1.1 V, Rds falls to 45 %, above the model's smoothing point of -0.9.
   * - prwg
     - nfet_01v8, pfet_01v8, pfet_01v8_hvt
     - max 1
     - 1, 1, 6
     - keep
     - A series resistance that doubles over the gate swing is already beyond the physics above.
   * - eta0
     - nfet_01v8, pfet_01v8, pfet_01v8_hvt
     - min 0
     - 10, 1, 3
     - keep
     - A negative eta0 raises |vth| with |Vds|. ngspice warns on it.
   * - eta0
     - pfet_01v8
     - max 2
     - 3
     - keep
     - Already 25 times the default of 0.08.
   * - k1
     - nfet_01v8, pfet_01v8, pfet_01v8_hvt
     - min 0.1
     - 1, 2, 1
     - keep
     - k1 follows from the channel doping and Cox. A lower value is a nearly undoped channel.
   * - k2
     - pfet_01v8, pfet_01v8_hvt
     - max 0.4
     - 4, 1
     - keep
     - The default is -0.0186. The second-order body term is already large at 0.4.
   * - nlx
     - nfet_01v8
     - max 4e-7
     - 3
     - keep
     - In one bin nlx adds only a bias-independent shift to vth, the same as vth0, so its bound costs
       the fit nothing.
   * - ua
     - nfet_01v8, pfet_01v8, pfet_01v8_hvt
     - min -2e-9
     - 1, 13, 12
     - keep
     - The range already crosses zero. A more negative ua means mobility that rises with the vertical
       field, held up only by ub.
   * - ub
     - pfet_01v8, pfet_01v8_hvt
     - min 0
     - 3, 1
     - keep
     - The same mobility floor.
   * - uc
     - nfet_01v8
     - max 2e-10
     - 1
     - keep
     - One bin.
   * - vsat
     - nfet_01v8, pfet_01v8, pfet_01v8_hvt
     - max 3e5
     - 1, 1, 3
     - keep
     - Carrier saturation velocity is near 1e5 m/s (default 8e4). 3e5 is already three times that.
   * - lint
     - nfet_01v8, pfet_01v8, pfet_01v8_hvt
     - min 0
     - 1, 7, 9
     - keep
     - A length offset is a physical floor.
   * - lint
     - pfet_01v8
     - max 3e-8
     - 1
     - keep
     - One bin.
   * - wint
     - nfet_01v8
     - max 1e-7
     - 6
     - keep
     - In one bin wint trades against u0 except through rdsw. At 0.1 um a side the 0.42 um nfet
       already has Weff = 0.22 um.
   * - wint
     - pfet_01v8, pfet_01v8_hvt
     - max 1.5e-7
     - 15, 8
     - keep
     - At 0.15 um a side the 0.42 um pfet has Weff = 0.12 um, near the 0.1 um that the ngspice check
       flags as too small.
   * - a1
     - nfet_01v8, pfet_01v8, pfet_01v8_hvt
     - max 1
     - 4, 3, 5
     - keep
     - The model limits Lambda = a2 + a1·Vgsteff smoothly to 1. At a1 = 1 Lambda reaches 1 below
       1 V of overdrive, so a larger a1 changes the card only in a narrow overdrive band.
   * - a2
     - pfet_01v8, pfet_01v8_hvt
     - min 0.01
     - 2, 1
     - keep
     - The ngspice parameter check clamps a2 to 0.01 .. 1.
   * - rdsw
     - pfet_01v8
     - min 0
     - 1
     - keep
     - A resistance. ngspice sets a negative rdsw to zero.
   * - delta
     - pfet_01v8
     - min 0.001
     - 1
     - keep
     - ngspice rejects a negative delta. One bin.
   * - pclm
     - nfet_01v8
     - min 0.05
     - 1
     - keep
     - ngspice rejects pclm at or below 0. One bin.
   * - pdiblc1
     - nfet_01v8
     - max 3
     - 1
     - keep
     - One bin.
   * - pdiblc2
     - pfet_01v8
     - min 0
     - 2
     - keep
     - ngspice warns on a negative pdiblc2.
   * - pdiblcb
     - pfet_01v8, pfet_01v8_hvt
     - min -0.5, max 0.5
     - 2 + 1, 2
     - keep
     - Both ends are hit, in five bins, so no one direction is wanted.
   * - pscbe1
     - nfet_01v8, pfet_01v8, pfet_01v8_hvt
     - min 1e8, max 1.5e9
     - 1 + 1, 2, 1 + 2
     - keep
     - Both ends are hit, in seven bins. The substrate current term sets in only at the highest Vds.
   * - pscbe2
     - nfet_01v8
     - min 1e-9
     - 1
     - keep
     - ngspice warns on pscbe2 at or below 0. One bin.
   * - voff
     - pfet_01v8, pfet_01v8_hvt
     - min -0.6
     - 12, 5
     - keep
     - At -0.6 V the offset is of the order of the pfet threshold itself (default -0.08 V). cit and
       cdsc sit on their floors in the same bins, so the pfet subthreshold swing is out of reach of the
       swing terms together and not of voff alone.
   * - nfactor
     - nfet_01v8
     - min 0.2, max 4
     - 1, 1
     - keep
     - One bin at each end.
   * - cdsc
     - nfet_01v8, pfet_01v8, pfet_01v8_hvt
     - min 0
     - 10, 14, 18
     - keep
     - A coupling capacitance. ngspice warns on a negative cdsc.
   * - cit
     - nfet_01v8, pfet_01v8, pfet_01v8_hvt
     - min -0.001
     - 5, 17, 15
     - keep
     - An interface trap capacitance, whose range already reaches below zero.
   * - dwg
     - nfet_01v8, pfet_01v8, pfet_01v8_hvt
     - max 2e-8, min -2e-8
     - 3 + 1, 4 + 1, 9
     - keep
     - At 2e-8 m/V and Vgsteff = 1.1 V Weff already moves by 44 nm, a tenth of the 0.42 um device.
       dwg trades against wint and u0.
   * - dwb
     - nfet_01v8, pfet_01v8, pfet_01v8_hvt
     - max 2e-8, min -2e-8
     - 8, 14, 8
     - keep
     - At 2e-8 m/V^0.5 and Vbs = -1.8 V Weff moves by 28 nm. The pfet bins that sit here also have
       wint at its ceiling, so the width terms are trading against each other.

The counts in the dwg, pdiblcb and pscbe1 rows are given per end (``min + max``). The nfet dwb count is
at max and the pfet counts at min.

Measured effect
~~~~~~~~~~~~~~~

Each run is the trust-region stage (cap ``release``, 49 200 calls over powers 2, 6 and 12) from the
record's values, on the training grid of the kit sweeps, scored on the training and held-out grids as ``laveff refine`` does. The gene list was built from a copy of
the gene table changed in memory. Every run was on core 0 and took 23 to 129 s. A repeat of run 1 (run 13) gave
the same figures to the digit, but we still count a difference under 0.2 point as no change.

The ranges column names the genes widened, to the values of the table above and dvt0 to 20. "All six"
is dvt0, etab, a0, ags, pvag and prwg.

.. list-table::
   :header-rows: 1
   :widths: 4 26 26 11 11 22

   * - Run
     - Bin
     - Ranges
     - Training worst above vth (%)
     - Held-out worst above vth (%)
     - Widened gene on its new bound
   * - 1
     - nfet_01v8 0.65/0.15 125 C
     - current
     - 1.95
     - 2.19
     -
   * - 2
     - nfet_01v8 0.65/0.15 125 C
     - dvt0, etab, a0, ags, pvag
     - 1.92
     - 3.18
     -
   * - 13
     - nfet_01v8 0.65/0.15 125 C
     - current
     - 1.95
     - 2.19
     -
   * - 14
     - nfet_01v8 0.65/0.15 125 C
     - all six
     - 1.93
     - 2.96
     - dvt0 = 20
   * - 15
     - nfet_01v8 0.65/0.15 125 C
     - dvt0
     - 1.92
     - 3.14
     -
   * - 16
     - nfet_01v8 0.65/0.15 125 C
     - prwg
     - 1.96
     - 2.26
     -
   * - 17
     - nfet_01v8 0.65/0.15 125 C
     - etab, a0, ags, pvag, prwg
     - 1.95
     - 2.19
     -
   * - 5
     - nfet_01v8 0.65/0.15 -40 C
     - current
     - 3.37
     - 4.12
     -
   * - 6
     - nfet_01v8 0.65/0.15 -40 C
     - all six
     - 3.18
     - 3.38
     - dvt0 = 20
   * - 18
     - nfet_01v8 0.65/0.15 -40 C
     - dvt0
     - 3.34
     - 3.84
     - dvt0 = 20
   * - 19
     - nfet_01v8 0.65/0.15 -40 C
     - etab, a0, ags, pvag, prwg
     - 3.19
     - 3.76
     - a0 = 5
   * - 3
     - pfet_01v8_hvt 1/0.15 125 C
     - current
     - 1.98
     - 2.01
     -
   * - 4
     - pfet_01v8_hvt 1/0.15 125 C
     - all six
     - 1.95
     - 2.04
     -
   * - 7
     - nfet_01v8 1/1 125 C
     - current
     - 0.56
     - 1.38
     -
   * - 8
     - nfet_01v8 1/1 125 C
     - all six
     - 0.42
     - 1.28
     - pvag = -1
   * - 9
     - pfet_01v8 0.42/0.15 25 C
     - current
     - 1.37
     - 2.43
     -
   * - 10
     - pfet_01v8 0.42/0.15 25 C
     - all six
     - 1.27
     - 1.88
     - ags = 3
   * - 11
     - pfet_01v8_hvt 2/0.15 -40 C
     - current
     - 2.73
     - 4.62
     -
   * - 12
     - pfet_01v8_hvt 2/0.15 -40 C
     - all six
     - 2.59
     - 4.40
     - dvt0 = 20, ags = 3

Run 2 was started before prwg joined the set. The runs were made on 2026-12-24 with a one-off
script that is not in the repository.

No widening changed the training worst by 0.2 point or more in any of the 19 runs. The held-out worst
moved as follows:

- dvt0 alone cost 0.95 point on the nfet_01v8 cell bin at 125 C and gained 0.28 point at -40 C. It
  ended on the new ceiling in four of the seven runs that allowed it, so it was not widened.
- etab, a0, ags, pvag and prwg together made no change at 125 C on the nfet_01v8 cell bin and gained
  0.36 point at -40 C. prwg alone made no change at 125 C.
- The full set gained 0.56 point on pfet_01v8 0.42/0.15 at 25 C and 0.21 point on pfet_01v8_hvt
  2/0.15 at -40 C, and made no change on the pfet_01v8_hvt cell bin and on nfet_01v8 1/1. These
  four runs include dvt0, so the gain there cannot be credited to the five genes that were widened.
- A widened gene reached its new end in five runs (a0 at 5, ags at 3 twice, pvag at -1), so those
  genes are still compensating for something outside the card in some bins.

Decision
~~~~~~~~

The study proposes etab down to -0.6, a0 up to 5, ags up to 3, pvag down to -1 and prwg down to -0.5,
in both the ``[n]`` and ``[p]`` sections, and keeps dvt0 at 10. The proposal rests on the physics
above more than on the measured gain, which is small. It is not applied in this release, for two
reasons. No committed record was fitted with these ranges, and refitting every bin costs about 24
hours of one core. The evaluator's agreement with ngspice has not been measured at negative prwg and
pvag, where BSIM3 switches to its smoothed forms. Both stand in ``signoff/pending``
(fit:gene_ranges_widening).

Capacitance part of the cards (step 1, step 4)
----------------------------------------------

Playback compares DC currents only, so the cards also get the capacitance
parameters of BSIM3v3, fitted per bin and temperature to C-V sweeps of the
kit, and a C-V playback at every corner. The C-V deck runs small-signal AC
at 1 MHz per device and temperature with one model load. It gives Cgg, Cgd
and Cgs against Vgs at Vds = 0 and 1.8 V for every swept geometry, and the
drain junction capacitance against reverse bias for an area-dominated and a
perimeter-dominated drain, the gate overlap taken out with an instance of
zero drain area and perimeter. Held-out points sit at the midpoints of the
training axes, and 0 and 100 C are given to no fit, as for the I-V sweeps.

The bounds of the C-V playback were set on 2026-12-24, before any
capacitance fit was run, and are not moved to pass.

.. list-table::
   :header-rows: 1

   * - figure
     - worst over the held-out C-V points of every bin
     - bound
     - reason
   * - cv_cgg_pct
     - abs(Cgg card - Cgg kit) / Cgg kit
     - 5%
     - Cgg is the pin capacitance that sets h. A 5% error in it moves a
       stage delay by at most 5% of its effort part, the same share that
       the held-out LE bound allows.
   * - cv_cgd_pct
     - abs(Cgd card - Cgd kit) / Cgg kit
     - 5%
     - Cgd is taken over Cgg because it loads the driver through the same
       gate. Over its own value a small Cgd in saturation would dominate
       the figure while moving no delay.
   * - cv_junction_pct
     - abs(Cj card - Cj kit) / Cj kit, both drain shapes
     - 5%
     - The drain junction loads every output and enters the parasitic
       delay p, which the held-out LE bound holds to 5%.

The fit keeps capmod = 3, BSIM3v3.3's default charge-thickness model. The
junction parameters (cj, cjsw, cjswg, mj, mjsw, mjswg, pb, pbsw, pbswg) are
fitted in the closed form of the BSIM3v3 junction capacitance, which is
checked against ngspice at one point per bin. The gate parameters (cgso,
cgdo, cgbo, cgsl, cgdl, ckappa, dlc, dwc) need the intrinsic charge model,
so that fit runs ngspice on the card. The temperature terms (tcj, tcjsw,
tpb, tpbsw) are fitted on the neighbouring training temperatures, as the DC
coefficients are.

The C-V sweep is built (``laveff cv``, decks/cv_sweep.sp). Its gate axis
runs in 0.05 V steps, because at 0.1 V a held-out midpoint lay up to 3.4%
(Cgg) and 8.5% (Cgd) off the line between its training neighbours.

A first fit study (``laveff study cv-fit``, reports/cv_fit.md, run of
2026-12-24 on the sweep of that day) fitted the cells' two bins at 25 and
150 C with their DC values held. The junction reached 1.0% held-out on the
nfet and agreed with the kit's pfet junction within 1e-6 %, because the kit's
BSIM4 junction has the same form under reverse bias. The gate did not meet
its bounds.

.. list-table::
   :header-rows: 1

   * - bin
     - T (C)
     - Cgg held-out (%)
     - Cgd held-out (% of Cgg)
   * - nfet_01v8 0.65/0.15
     - 25
     - 5.10
     - 5.11
   * - nfet_01v8 0.65/0.15
     - 150
     - 11.96
     - 11.26
   * - pfet_01v8_hvt 1/0.15
     - 25
     - 14.51
     - 14.87
   * - pfet_01v8_hvt 1/0.15
     - 150
     - 13.50
     - 13.25

In a probe of the pfet_01v8_hvt bin at 25 C, the fitted card's Cgg in
strong inversion at Vds = 0 lay 4% under the kit's and its Cgd 15% under
it, while the kit's Cgg there is twice its Cgd to 0.2%. Freeing clc and cle
did not help (cle went to its bound, 13.2% held-out), and capmod 2 gave
12.5%, capmod 1 24% and capmod 0 40%. The review of the proposal below
(J1 in doc/design_review.rst) ran ngspice on made-up capmod 3 cards and
found that Abulk barely moves Cgd at Vds = 0, while the DIBL term does:
(Cgg/2 - Cgd) grew from 0.6% to 6.8% of Cgg as eta0 went from 0 to 0.2. The
card's shortfall in Cgd is therefore a split between Cgd and Cgs set by DC
genes, and the DC fit holds those genes for the currents. No card carries
a capacitance part yet, and the C-V playback bench is not built.

Proposed change: a joint DC and C-V stage
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

This is a proposal, not built. Its review (J1 to J9 in
doc/design_review.rst) found that its premise, the DC Abulk, is not what
moves the C-V, and that the joint stage as written can lose DC bins that
pass today. It is not to be built as written; the next step is the joint
probe of J1 on the two cell bins.

- The evaluator gains BSIM3v3.3's capmod 3 intrinsic charges and their bias
  derivatives, so that it gives Cgg and Cgd beside the channel current. It
  is checked against ngspice AC runs of the same cards as the DC check is,
  with the same five kinds of card, at every C-V bias of the sweep.
- After the ten-start DC stage, a trust-region stage starts from the kept
  card and fits the DC genes and the gate C-V parameters together. Its
  residual holds every DC training point over its own allowance (5% of the
  kit current above vth, 1% of Ion below) and every C-V training point over
  its own (5% of the kit's Cgg, for Cgg and for Cgd), with the powers 2, 6
  and 12 of the DC stages. The stage keeps the step with the lowest worst
  over both sets, or its start when no step beats it.
- The junction part stays in its closed form, fitted apart.
- DC playback and C-V playback then judge the card, each with its own
  bound, and a bin that misses either is left out.
- The temperature coefficients are fitted after the joint stage, on the DC
  points as now. The C-V playback at 0 and 100 C tests them on the C-V
  points.



Logical effort as built (step 5)
--------------------------------

Each arc, side state and temperature runs two decks. The first,
decks/pin_cap.sp, drives the pin straight from a ramp source for the
full-swing capacitance and holds an h = 6 chain whose device under test
drives its copies through a zero-volt sensor, which gives the effective Cin.
The second, decks/effort_chain.sp, holds every chain of the arc in one
transient.

- Both driver stages of a chain sit at the chain's fanout. The first
  driver's extra copies drive nothing. Each extra copy on the second driver
  drives one more copy, as each load copy of the device under test does.
- Slew chains run at every training h with driver fanout 1 and 8, leaving
  out the two that equal a plain chain (h = 1 at fanout 1, h = 8 at
  fanout 8).
- One capacitor chain per output edge has a capacitor of 6 effective Cin of
  that edge in place of the copies.
- The ramp source rises at 0.1 ns and falls at 2.6 ns over 50 ps, and the
  transient runs to 5.1 ns with a 2 ps largest step (the held-out decks of
  the benches since run at 5 ps, see "Transient settings and CI time"). On inv_2 at 25 C a
  1 ps step moves no delay by more than 0.05%, a 4 ps step by 0.22% and a
  10 ps step by 1.1%. The output must settle within 5% of its rail before
  the second edge, and the second edge needs only its 80% crossing.
- The table holds one row per arc, side state and output edge. The side
  state with the largest sum of training delays is marked slowest, and the
  effort benches judge every row. Reading a table fails when a cell in it
  lacks a row of any arc, side state or edge of config/cells.toml, so a cut
  table can never pass on the rows that are left.

The architecture (review R9) has the effort step read the committed netlists
without the netgen comparison. We now run that comparison before the first
deck, because an inv_2 netlist with one finger deleted gave a table with tau
26.1 ps against 21.1 ps and no message. `--no-netlist-check` skips it, for a
cell whose netlist is meant to differ from the kit's schematic. The
a21oi_1_length_effort fault rebuilds with that option, so the patched netlist
still reaches the effort bench and fails there on its value, while the
a21oi_1_length_check fault covers the comparison itself.

The plan's CI sample, the LE of inv_2 and a21oi_1 at all six temperatures,
does not fit in CI's hour beside the effort benches of six cells at six
corners. Following the plan's rule that the sample shrinks before a gate
does, the sample fits nfet_01v8 0.65/0.15 alone (at every training
temperature, the added 10 C too), builds inv_2 alone at 25 and 150 C, its GA and
trust-region caps are 250 generations and 2,000 calls a step from each of its two GA runs, its
temperature coefficients run one start with 200 evaluations a power step,
and the a21oi_1 length fault rebuilds only the 25 C rows. The full a21oi_1
tables are still judged at every corner from the committed tables. The
sample's inv_2 table went from six temperatures to two when more surfaces
joined the benches; in a one-core run of the sample on
2026-12-23 the six inv_2 decks took 860 s of about 2050 s (fits 930 s).
mux2i_1 S alone gets edges 5 ns apart, because its h = 8 output needs more
than 2.5 ns to settle at 25 and -40 C.

Slew surfaces (step 5)
----------------------

The six cells of ``[surface]`` in config/effort.toml carry a residual
surface R(h, s) for every arc, side state and edge, as the architecture's
third review round fixed it (S1 to S4). The surface is read on its load axis
in farads, with h of the row's Cin for the LE line only (S5). Every stored h
must equal load / load_cin of its table row within a millionth, so a table
rebuilt with another Cin needs its surface rebuilt. One
deck per arc, side state and temperature, decks/effort_surface.sp, holds
every grid and held-out point as
a cell instance of its own, driven from a shared ramp source per slew and
loaded by a capacitor. ngspice measures every crossing, so the deck writes
no waveform.

The grid was set by held-out error on inv_2, measured on our extraction in
runs of 2026-12-23 on the working tree after commit ef78fee:

- The kit's seven slews with a middle line in every interval above 0.1 ns
  (11 lines) and its seven loads (7 lines) left a worst held-out ratio of
  0.91 to 1.29 over the six temperatures, at slow input into a middle load
  (inv_2 fall, s = 0.80 ns, h = 2: -5.5 ps on 83 ps). Splitting every slew
  interval instead (13 by 8 lines) still gave 1.00 at 25 C, and linear
  interpolation in s in place of log s gave 1.27.
- A middle line in every load interval as well (11 by 13 lines) brought the
  worst to 0.21 on the fall and 0.60 on the rise at 25 C, where the rise
  worst sits at a fast input into the smallest loads (1.2 ps on 32.8 ps).
  Delay against load is curved at slow input, so the load lines matter
  more than the slew lines.
- Those held-out points pair each slew interval with one load interval.
  Points in every slew interval at the lightest load interval and in every
  load interval at the slowest slew interval, run on the 11 by 13 surfaces
  of every arc state of the six cells at the six temperatures on
  2026-12-24, put 105 of 7308 over 1, all in the last slew interval (worst
  1.67, a21oi_1 B1 fall, A1=1 A2=0, 0 C, s = 1.22 ns, 0.62 fF: 12.8 ps
  against 16.2 ps); the interval before it reached 0.96. At slow input into
  a light load the delay is curved in log s there. A second middle line in
  every slew interval that ends above 0.7 ns (13 by 13 lines) brought the
  worst of all 33 held-out points an arc state to 0.81 (inv_2 A rise,
  -40 C, s = 0.035 ns, the lightest load), and in the last slew interval
  to 0.77 (inv_2 A fall, -40 C, s = 1.35 ns), in the effort benches' code
  on the committed extraction on 2026-12-24. This is the grid built.

The largest transient step was chosen against a 1 ps run of the inv_2 deck
at 25 C (88 points, 11 by 7 grid):

.. list-table::
   :header-rows: 1

   * - largest step
     - worst delay change
     - worst output slew change
   * - 2 ps
     - 0.040 ps (0.13%)
     - 2.6%
   * - 5 ps
     - 0.30 ps (0.94%)
     - 11%
   * - 10 ps
     - 1.04 ps (5.0%)
     - 11%

We keep 2 ps. The slew changes sit on the fastest edges into the smallest
loads, a few ps long. The runs shared the machine with other jobs, so their
wall times (148 s at 1 ps, 46 s at 5 ps) are only a rough guide.

Memory sets how many decks can run at once. A surface deck takes about
4.4 MB a point: an inv_2 deck (156 points) peaked at 0.46 GB resident, and
a21oi_1 in one deck (780 points) at about 3.1 GB, where an o22ai_1 deck of
the whole cell (1872 points) would take about 8 GB. A nor2_4 chain deck
peaked at 3.0 GB. On 2026-12-23 six whole-cell a21oi_1 surface decks beside
five chain decks and a CI run ran the 24 GB machine out of memory, and the
kernel killed ngspice. `laveff effort` runs every chain deck before the first
surface deck, and a surface deck now holds one arc state (202 points).

The CI sample builds no surface, to keep CI within its hour
(plan:sample_surface in signoff/pending). The a21oi_1 length fault rebuilds
the 25 C rows and the surface from the patched netlist. The effort bench
prints surface_mismatch, the worst stored residual against the stored delay
less the table row's line, which its own spec row holds to 1, so a surface
built against other table values with the same Cin fails a row by value
(review S9). tests/test_effort_surface.py holds every committed surface to
its committed table rows.

The form study (``laveff study surface``, its form part run on 2026-12-23
against the committed surfaces) scores the table and a six-coefficient slew
law, R = c0 + c1 h + (c2 + c3 h) s + (c4 + c5 h) s^2 fitted to the same grid,
on the same held-out points, as |error| over its allowance:

.. list-table::
   :header-rows: 1

   * - cell, T
     - table worst
     - table median
     - law worst
     - law median
   * - inv_2, 25 C
     - 0.60
     - 0.08
     - 5.99
     - 2.08
   * - inv_2, 150 C
     - 0.30
     - 0.08
     - 5.31
     - 2.00
   * - a21oi_1, 25 C
     - 0.59
     - 0.11
     - 4.79
     - 0.85
   * - a21oi_1, 150 C
     - 0.57
     - 0.05
     - 4.63
     - 1.19

The law cannot follow R over two decades of load and slew, so the table is
kept.

The deck cost was measured on 2026-12-23 with the 65 held-out surface points
of a21oi_1 at 25 C, on one core each, with signoff's model files:

.. list-table::
   :header-rows: 1

   * - decks
     - wall time
   * - one for the cell
     - 71.0 s
   * - one an arc state (5)
     - 32.6 s
   * - one a point (65)
     - 49.9 s

Delays agreed within 0.04 ps and slews within 0.07 ps between the three.
A model load costs 0.3 s with signoff's files and 8.8 s with
``.lib sky130.lib.spice tt``, so loads do not dominate here, and the smaller
decks take less time a point. Why was not measured. ``laveff study
surface`` gave 84.8 s against 65.4 s for the same comparison with the
``.lib`` load. Surface decks are therefore one an arc state, in the build and
in the benches, and a surface file is written once all decks of its cell and
temperature are in (review S8). Both model sets gave the same delays on these
points to the printed digit (review S10).

Kit comparison (step 5)
-----------------------

The kitref bench runs at tt_025 and tt_100, the two temperatures of the
kit's tt libraries. Every index point of the kit's cell_rise and cell_fall
tables of the surface cells is predicted from the LE line and surface of the
arc's slowest side state, because the kit's timing groups for these cells
carry no ``when``. A kit point lies on a grid line of the surface at 25 C
and between lines at 100 C, where index_2 differs. The reference points (the
first arc of each cell at index positions (1, 1), (3, 3) and (5, 5), both
edges) run on the committed extraction, because signoff hands a command bench
one cell's netlist and this bench spans several.


Transient settings and CI time
------------------------------

Each deck family's largest step and tolerances were set against a run of
the same decks at a 0.5 ps largest step (0.5 ps print step). A setting is
taken only when every delay moves by at most 0.1 ps or 0.2% of the delay,
whichever is larger. The figure below is the worst change over that
allowance. The runs of 2026-12-23 used our extraction of the cells with
signoff's model files at -40 and 150 C (the training family at 25 and
150 C), from the working tree after commit 3538303, on a machine shared
with other jobs.

With ngspice's default chgtol of 1e-14 C, above the charge of a 1 fF node,
the truncation-error control never shortens a step in these decks: a 5.1 ns
chain deck at a 50 ps largest step ran 128 time points. The largest step
then sets the accuracy alone. With trtol 1 and chgtol 1e-18 C the control
shortens the steps on the edges, and the largest step only sets the quiet
parts of the window.

.. list-table:: Held-out chains of the effort benches (464 delays: h = 3, 6 and the capacitor point of every arc state of the six cells)
   :header-rows: 1

   * - setting
     - delays
     - worst
     - at
   * - 2 ps, as before
     - 72
     - 0.73
     - nor2_4 A->Y fall, h = 3, -40 C: 0.132 ps on 90.47 ps
   * - 4 ps
     - 272
     - 0.80
     - the same point
   * - 5 ps (taken)
     - 464
     - 0.83
     - the same point, 0.149 ps
   * - 10 ps
     - 464
     - 2.71
     - inv_2 A->Y rise, h = 3, 150 C: 0.437 ps on 80.60 ps
   * - 50 ps, trtol 1, chgtol 1e-19 C
     - 464
     - 0.85
     - nor2_4 A->Y fall, h = 3, -40 C
   * - 50 ps, trtol 1, chgtol 1e-18 C
     - 464
     - 1.04
     - the same point
   * - 50 ps, trtol 2, chgtol 1e-19 C
     - 464
     - 1.09
     - the same point

The 2 ps run was made for inv_2, a21oi_1 at -40 C and nor2_4 at -40 C only.
On one core (three runs each, medians), the o22ai_1 A1->Y held-out deck at
-40 C took 16.5 s at 2 ps and 8.4 s at 5 ps. The 50 ps run under
truncation-error control took 13.7 s against 21.8 s at 2 ps in a single run
on a loaded machine, so it gains less than the plain 5 ps step.

.. list-table:: Held-out surface points of the effort benches (572 delays of inv_2, a21oi_1, nand3_1 and nor2_4)
   :header-rows: 1

   * - setting
     - worst
     - at
   * - 2 ps, as before
     - 0.37
     - nand3_1 B->Y rise, s 15.2 ps, 0.634 fF, -40 C: 0.040 ps on 54.19 ps
   * - 5 ps
     - 2.70
     - nor2_4 B->Y rise, s 15.2 ps, 0.648 fF, -40 C: 0.270 ps on 45.23 ps
   * - 10 ps
     - 9.70
     - the same point, 0.970 ps
   * - 2 ps, 5 ns window
     - 3.38
     - nand3_1 A->Y rise, s 1.217 ns, 115.6 fF, 150 C: 8.42 ps on 1244.5 ps
   * - 20 ps, trtol 1, chgtol 1e-18 C (taken)
     - 0.80
     - nor2_4 B->Y fall, s 348 ps, 14.5 fF, -40 C: 0.133 ps on 82.64 ps
   * - 10 ps, trtol 1, chgtol 1e-18 C
     - 0.85
     - a21oi_1 A1->Y fall, s 151 ps, 3.26 fF, 150 C: 0.176 ps on 103.3 ps
   * - 50 ps, trtol 1, chgtol 1e-18 C
     - 0.84
     - nor2_4 B->Y fall, s 348 ps, 14.5 fF, -40 C

The 22 decks took 28.4 s in all at the setting taken against 201.0 s at
2 ps, both on the shared machine. The held-out points of o22ai_1 and
mux2i_1, as the configuration gives them, were run the same way at -40 and
150 C (936 delays): 2 ps gave 0.28 and the setting taken 0.58, at mux2i_1
A1->Y rise, s 35 ps, 0.925 fF, 150 C (0.070 ps on 60.34 ps). A 5 ns window leaves the slowest outputs
short of their rail when the next edge starts, so the window stays at
10 ns.

The training chains and pin capacitance decks stay at 2 ps: on inv_2 at 25
and 150 C and a21oi_1 at 25 C (182 delays) 2 ps gave 0.26 and 5 ps 1.59,
at the fastest edges of h = 1 (inv_2 A->Y rise, 150 C: 0.159 ps on
36.4 ps). The grid decks of the surfaces and the kit reference decks stay
at 2 ps too. On inv_2 at -40 and 150 C (624 delays) 2 ps gave 0.40 and
truncation-error control at 20 ps gave 1.00, at a 1.5 ns input slew into
0.5 fF. On 16 grid points an arc state (the fastest, middle and two
slowest slews into the two smallest, middle and largest loads) of o22ai_1
and mux2i_1 at -40 and 150 C, a21oi_1 at -40 C and nor2_4 at 150 C (540
delays), 2 ps gave 0.80 (o22ai_1 A1->Y fall, s 1.5 ns, 0.5 fF, -40 C:
0.227 ps on 142.5 ps), while every faster setting missed: 5 ps 3.25,
truncation-error control (trtol 1) at 5 ps 1.03 with chgtol 1e-19 C and
1.13 with 1e-18 C, and at 10 ps 1.71 and 1.53. These decks now write ngspice's default trtol and chgtol into the
deck, and an o22ai_1 held-out deck at 2 ps gave the same waveform file to
the byte with and without those lines, so only the held-out decks of the
benches changed. Output slews
moved more than delays under every setting (up to 3.1 of the delay rule
at the surface setting taken), and no bench judges them.

Packing several arc states into one deck was measured and not taken. A
model load costs 0.20 to 0.29 s with signoff's model files (three runs of a
deck that loads them and runs 2 ps), against 8 s for a held-out chain deck,
and the surface deck study above found larger decks slower per point. The
input conditioning cycle that packing would need (review:first_edge_dc) is
therefore not built.

The sample's fits were evaluator-bound: in one run with the NumPy
evaluator the fits took 658 s of the sample's 898 s on two cores, and the
evaluator 81% of the fit time. They now score through the compiled kernel
of doc/evaluator.rst, which gives the same currents to the bit. In three
interleaved runs each on two cores of a loaded machine, the sample's median
wall time fell from 528 s to 201 s.

CI of commit 0a5a19b (the step settings and the kernel, before the o22ai_1
and mux2i_1 surfaces and the paths bench) ran on a clean clone on
2026-12-24 as ``env -i PATH=$PATH HOME=$(mktemp -d) PDK_ROOT=$PDK_ROOT
taskset -c 0,1 .ci/run``, with a second clean-clone run on cores 2 and 3
beside it and nothing else on the machine for most of its length. It took
2467 s (41.1 minutes), against 63.3 minutes for 6e29ff5:

.. list-table::
   :header-rows: 1

   * - stage
     - 6e29ff5 (s)
     - 0a5a19b (s)
   * - install
     - 27
     - 40
   * - pytest
     - 161
     - 193
   * - sample
     - 287
     - 174
   * - signoff spec group
     - 2310
     - 971
   * - signoff faults group
     - 1008
     - 1088

The faults group did not shrink, because the a21oi_1 length fault now
rebuilds its 25 C surface (five grid decks at 2 ps) as well as its rows. The
effort benches of that run took 28 to 30 s a corner for a21oi_1, 38 to 52 s
for nor2_4, 19 to 21 s for nand3_1, 88 to 109 s for o22ai_1 and 92 to
129 s for mux2i_1, against 95, 104, 52, 231 and 243 s a corner on average
in 6e29ff5's run.

The second clean-clone run, of commit 2efb656 with the o22ai_1 and mux2i_1
surfaces and the paths bench, took 2481 s (41.4 minutes): install 35 s,
pytest 244 s, sample 208 s, signoff 1994 s (spec group 1239 s, faults
group 754 s) and gate 0 s. Its faults group ran after the first run had
ended, which is most of why it was shorter. With their held-out surface
points, the o22ai_1 bench took 127 to 153 s a corner and the mux2i_1 bench
89 to 127 s, and the paths bench took 15 to 16 s a corner.


Paths (step 5)
--------------

The paths bench runs the two timed paths of config/paths.toml at every
corner, each whole in one transient for a rising and for a falling input at
its first stage, and predicts them stage by stage from the committed tables
and surfaces.

- A fixed inv_2 driver, fed by the chain decks' ramp (50 ps from 0 to 100%,
  30 ps at 20-80%), drives the first stage's pin alone. The ramp's first
  edge at 0.1 ns sets every stage's internal nodes, and the path is timed
  on the second edge at 2.6 ns. The transient ends at 5.1 ns. Every stage
  output must lie within 5% of its rail when the timed edge starts and at
  the end.
- Each stage drives the next stage's pin and fanout - 1 extra copies of
  that stage, and each extra copy drives one more copy, as the load copies
  do in the chains. The last stage drives fanout copies of itself, loaded
  the same way, so its h equals its fanout.
- A stage's side pins are tied to the side state that the table marks
  slowest for the stage's output edge in that run. The rising and falling
  runs of a path can therefore tie a stage differently, and a state can
  change with temperature where the table's slowest state does.
- The driver's output slew is predicted ramp-driven, as its natural slew
  line plus the slew surface at the ramp's slew. Every stage after it is predicted
  gate-driven: C_load is the fanout times the next pin's effective Cin on
  the stage's output edge, h = C_load / load_cin, the input slew is the
  predicted output slew of the stage before, the delay is
  tau (g h + p) + R(C, s) - R(C, s_nat(h)) and the output slew follows from
  the slew surface in the same way.
- The bench prints every stage's error in % and ps, each path's error,
  worst_stage_pct and worst_path_pct, the worst |error| of a whole path
  over both paths and edges at that corner.

The inv_2 path (fanouts 8-1-1-8-1) is the path of review R4. The six-cell
path was written into config/paths.toml before its first deck ran, and is
not to be changed to meet the bound:

.. list-table::
   :header-rows: 1

   * - stage
     - cell and arc
     - fanout
     - h at 25 C (rise / fall output)
   * - 1
     - inv_2 A->Y
     - 3
     - 1.53 / 1.57
   * - 2
     - nand3_1 A->Y
     - 2
     - 7.90 / 7.57
   * - 3
     - nor2_4 A->Y
     - 8
     - 2.16 / 2.24
   * - 4
     - a21oi_1 A1->Y
     - 1
     - 0.96 / 0.94
   * - 5
     - o22ai_1 A1->Y
     - 4
     - 3.98 / 4.00
   * - 6
     - mux2i_1 A0->Y
     - 1
     - 1 / 1

Every cell enters at the first arc of config/cells.toml, the arc that the
kit comparison also takes for its reference points, so no arc was picked
for its fit. The fanouts mix light and heavy loads: nand3_1 drives two
nor2_4 pins of about four times its own Cin, so a weak stack gives a slow
edge into a strong gate, while nor2_4, the strongest cell, takes the
largest fanout and gives a fast edge. Every load lies inside the kit's
index_2 span of the driving cell, which bounds its surface.

inv_2 runs on signoff's extraction, the bench's cell. The other five cells
run on the committed extraction, because signoff hands a command bench one
cell's netlist. ``signoff extract`` of the six cells on 2026-12-23 gave the
same devices and the same coupling capacitances as the committed netlists
(every capacitance within 3e-16 relative).

The decks run at the training settings of ``[transient]`` in
config/effort.toml (2 ps largest step). This was measured against a 0.5 ps
largest step (0.5 ps print step) on the same decks, both paths and edges at
-40 and 150 C with signoff's model files and our extraction, from the
working tree after commit e3198df. The rule is that of "Transient settings
and CI time" (every delay within 0.1 ps or 0.2%), applied to the 44 stage
delays and 8 path delays:

.. list-table::
   :header-rows: 1

   * - largest step
     - worst
     - at
     - wall time of the 8 decks
   * - 0.5 ps
     - reference
     -
     - 211.0 s
   * - 2 ps (taken)
     - 0.91
     - inv_2 path, rising input, stage 5, 150 C: 0.095 ps on 52.28 ps
     - 65.3 s
   * - 5 ps
     - 1.68
     - six-cell path, falling input, stage 1, -40 C: 0.168 ps on 49.39 ps
     - 35.4 s
   * - 10 ps
     - 3.06
     - the same stage, 0.306 ps
     - 22.0 s

The wall times are single runs on one core of a machine shared with other
jobs. Under signoff the bench took 15 to 20 s a corner.

Every corner meets the bound. The worst path is the six-cell path with a
rising input at every corner, and the worst stage is its nand3_1 stage at
h near 8 with a rising output, which the gate correction puts high, as the
probe paths of the architecture found:

.. list-table::
   :header-rows: 1

   * - corner
     - worst_path_pct
     - six-cell path, rising input (predicted / simulated)
     - worst stage, nand3_1 A->Y rise (predicted / simulated)
   * - tt_m40
     - 6.52
     - 741.69 / 696.28 ps
     - +21.08%, 224.15 / 185.13 ps
   * - tt_000
     - 7.26
     - 737.35 / 687.47 ps
     - +21.75%, 216.28 / 177.63 ps
   * - tt_025
     - 7.53
     - 735.12 / 683.64 ps
     - +21.87%, 211.34 / 173.42 ps
   * - tt_100
     - 6.53
     - 722.26 / 677.99 ps
     - +16.94%, 190.69 / 163.07 ps
   * - tt_125
     - 5.99
     - 717.92 / 677.34 ps
     - +14.24%, 183.17 / 160.34 ps
   * - tt_150
     - 5.66
     - 715.72 / 677.36 ps
     - +12.63%, 177.91 / 157.95 ps

The other three runs of each corner came within 5.4%. Of the 132 stage
delays over the six corners, 40 miss max(5%, 2 ps): the h = 8 stages of the
inv_2 path at every corner (24), the nand3_1 stage (6), and ten others. The
stage model is left to the study that the architecture plans. The figures
come from ``signoff sim signoff/laveff.toml paths`` at each corner, run on
2026-12-24 from the working tree after commit 16ea7f3, whose tables and
surfaces they read.

Stage model under real input edges (step 5)
-------------------------------------------

The study of the stage model (``laveff study stage-model``,
reports/stage_model.md) runs the bench's two paths and ten paths drawn with
seed 5 over all six cells (config/stage_study.toml: 4 to 6 stages, any arc,
fanouts 1 to 8, one stage at 6 to 8 in each path) at -40, 25 and 150 C for
both input edges, 72 path decks in all. The study's transient times the
second edge at 5.1 ns and ends at 10.1 ns, because a drawn path (drawn_8,
rising input at -40 C) was still switching at 5.1 ns with the bench's
window. Its first part, built on 2026-12-24 at commit fa67090, judges two
candidates on these runs.

.. list-table::
   :header-rows: 1

   * - candidate
     - worst whole path, -40 / 25 / 150 C (%)
     - stages over max(5%, 2 ps), of 366
   * - (a) ramp surface as stored
     - -12.18 / -11.00 / -11.02
     - 195
   * - (b) gate correction, as the paths bench predicts
     - +13.59 / +12.49 / +10.54
     - 119

Both candidates miss the 10% path bound on drawn paths, while the bench's
two fixed paths stay within it. The ramp surface predicts every one of the
72 path runs fast, and the gate correction predicts most of them slow. The
worst stage of both is nor2_4 B->Y at fanout 1 behind mux2i_1 S at fanout
6 (drawn_10, falling input), whose simulated delay is negative (-80.5 ps at
-40 C), so its bound sits at the 2 ps floor. Ranked as the issue sets it,
first by the worst whole path, (a) comes first, although it has 76 more
stages over the bound.

Candidates (c) and (d), the Liberty input edge, the drive recorded in each
surface file and the choice with its review are not built, and the paths
bench still predicts with (b).
