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
