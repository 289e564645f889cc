BSIM3v3 DC evaluator
====================

Step 2 of the plan. ``laveff/bsim3/`` computes the BSIM3v3.3 DC channel current
for arrays of biases and a population of parameter sets at once.

Scope
-----

============================  =====================================================
part                          where
============================  =====================================================
parameter table               ``laveff/bsim3/params.py``: ngspice name, unit,
                              default, group (general, threshold, mobility,
                              subthreshold, rout), plausible range
size dependence               Leff, Weff with lint, wint and the dL, dW terms
threshold                     short-channel, narrow-width, body and DIBL terms
Vgsteff                       through subthreshold (voff, nfactor, cit, cdsc*)
mobility                      mobmod 1, 2 and 3
Abulk, Vdsat, Vdseff          with Rds (rdsw, prwg, prwb, wr) and lambda (a1, a2)
output resistance             CLM, DIBL, SCBE, pvag
temperature                   tnom, kt1, kt1l, kt2, ute, ua1, ub1, uc1, at, prt
card writer                   ``laveff/bsim3/card.py``: bare level 8, version 3.3.0
============================  =====================================================

The equations follow BSIM3v3.3 as ngspice 45 implements it; its model source
was read for the equations and no code was copied. Eight internal quantities
that ngspice derives from others when a card leaves them out (vfb, toxm, dlc,
dwc, xt, vbx, gamma1, gamma2) are derived the same way and are not genes
(``ASSUMED`` in the table).

Reference current
-----------------

The check compares with ngspice's ``@m[id]``, not with the drain terminal,
because the terminal also carries the junction current and gmin across each
junction (review R2). In ngspice 45 ``@m[id]`` is the bare channel current in
the device's own n-frame: it is never negative, for pmos too, and it does not
change sign when source and drain swap. The check multiplies the pmos column by
-1 and its grid has only forward |Vds|, so no mode flip occurs there. The
evaluator itself returns the signed drain current and handles swapped
terminals (tests below).

Check
-----

Nine cards in ``config/bsim3_check.toml``: defaults_n, short_n (0.15 um),
mobmod2_n, mobmod3_n, body_n (strong body effect), tnom_n (tnom = -10 C),
defaults_p, short_p, body_p. Grid: Vgs 0 to 1.8 V step 0.1, Vds 0.05 to 1.8 V
step 0.05, Vbs 0, -0.9, -1.8 V, gmin = 1e-12 set in every deck. The bias
Vgs = 0, Vds = 1.8 V, Vbs = -1.8 V is on the grid and is also a test case.

Signoff bench ``evaluator``, ``signoff run signoff/laveff.toml``, 2026-12-22,
working tree of the commit that adds this note, all six corners:

=====================  ============  ===========================  ============
figure                 limit         worst of six corners         at
=====================  ============  ===========================  ============
worst_rel_diff         1e-4          5.0e-13                      tt_150
worst_abs_diff_a       1e-13 A       6.6e-23 A                    tt_000
=====================  ============  ===========================  ============

Speed
-----

``laveff benchmark evaluator`` pins itself and the ngspice it starts to one
core. Evaluator: population 60 by 400 random biases, card short_n, 20 repeats.
ngspice: one level-8 instance, the rate of a 160,000-point DC sweep less that
of an 800-point one (start-up removed). Two runs on this machine, 2026-12-22:

=====  ========================  ====================  ======
run    evaluator (points/s)      ngspice (points/s)    ratio
=====  ========================  ====================  ======
1      1,263,887                 14,138                89.4
2      1,227,152                 13,903                88.3
=====  ========================  ====================  ======

Target: at least 20. Not pinned, the same ngspice sweep ran at 55,500 points
per second (ratio 22.4); that run was not on one core and is not the figure.

The fits score through a compiled kernel of the same equations
(``laveff/bsim3/kernel.py``, numba), which repeats ``prepare`` and
``evaluate`` step by step and hands any input that the NumPy path would
refuse back to it, so every error is the NumPy path's own. On the nine check
cards at four temperatures and on random populations of both polarities and
every mobmod, 524,736 point evaluations were bit-identical to the NumPy
evaluator (``tests/test_bsim3_kernel.py`` holds them to 1e-12 relative plus
1e-20 A). Two benchmark runs of 2026-12-24 on one core of a machine shared
with other jobs:

=====  =====================  ==================  ====================  ==============  ==============
run    NumPy (points/s)       kernel (points/s)   ngspice (points/s)    NumPy ratio     kernel ratio
=====  =====================  ==================  ====================  ==============  ==============
1      1,093,695              4,379,292           58,564                18.7            74.8
2      803,894                4,089,994           49,143                16.4            83.2
=====  =====================  ==================  ====================  ==============  ==============

ngspice ran four times faster here than in the runs above, which is why the
NumPy ratio fell below 20 on this day. In the CI sample (``laveff run
--sample`` on two cores, three interleaved runs each, fresh build folders,
the kernel's compile cache emptied before each run) the median wall time
fell from 528 s to 201 s, and the fits from 365 s to 87 s. The first call
in a fresh checkout compiles in 3.4 to 4.7 s, and later processes load the
cache in 0.4 to 0.6 s.

Tests
-----

``tests/test_bsim3_model.py``: Vth at Vbs = 0 and -1.8 V, mobility of each
mobmod, Vdsat and Vdseff at Vds = Vdsat against hand calculations;
a population of 3 against three single calls; pmos signs; swapped terminals
for nmos and pmos; a missing or unknown parameter, tox in the wrong unit, a
negative Leff and a non-finite bias each give a clear error.
``tests/test_bsim3_check.py``: the card writer, the worst-difference picker in
both orders and just either side of 1 nA, garbled input, and the R2 case: the
terminal current there minus ``@m[id]`` equals gmin times the junction
voltages.
