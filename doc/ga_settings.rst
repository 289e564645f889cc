GA settings study
=================

The genetic extractor follows Chapter 3 of "A Genetic Algorithm for
Deep-Submicron MOSFET Parameters Extraction and Simulation" (National Chiao
Tung University, 2002). The thesis gives no population, tournament count,
weak-strong share, mutation rates, diversity bounds or scope, and no
generation caps. We chose them with the short study below, and
``config/ga.toml`` holds the result.

Chosen values
-------------

.. list-table::
   :header-rows: 1

   * - setting
     - value
     - first value
   * - population
     - 60
     - 60
   * - pairs (tournaments per generation)
     - 60
     - 60
   * - weak_share
     - 0.2
     - 0.2
   * - mhigh, mlow
     - 0.05, 0.005
     - 0.05, 0.005
   * - dlow, dhigh
     - 100, 1000
     - 0.02, 0.5
   * - scope
     - 20
     - 20
   * - runs
     - 10
     - 10
   * - cap, thesis recomputation
     - 20000 generations
     - 20000
   * - cap, release fits
     - 2000 generations
     - 3000
   * - cap, CI sample
     - 250 generations (500 until CI also ran the effort benches)
     - 300

Only the diversity bounds and two caps moved. The reasons follow the results.

Problems
--------

We score every setting on two problems.

- Thesis. The three Id-Vds curves of the synthetic card in
  ``config/thesis.toml`` (Vgs = 2.0, 2.5 and 3.0 V, Vds = 0.2 to 3.4 V in
  0.2 V steps, 51 points) with the ``[thesis.*]`` genes, as in the thesis's
  second experiment (Section 4.1). Ion is the largest target current. A run
  stops when eq. 3.9 reaches epsilon = 0.05 (Section 3.2.6) or at 4000
  generations. The score is how many runs reach epsilon, the median
  generation count (a capped run counts at the cap) and the median final norm.
- Kit. nfet_01v8 0.65/0.15 at 25 C from the committed sweep, on the curve
  subset of ``config/fit.toml`` (376 training points, 296 above the kit's
  vth), with the ``[n.*]`` genes, power weights, tox held at 4.148e-9 m and
  tnom at 25 C. The stop norm is 0.05 x 296 / 17 = 0.871, which no run came
  near, so every kit run ends at 500 generations. The score is the median
  eq. 3.9 norm over the points above vth at generation 500 and its spread
  (largest less smallest) over the seeds.

Every setting is moved alone around the base, with seeds 1 to 5 on both
problems. Population moves pairs with it. The runs are spread over two
processes. A row also gives the share of mutation steps that ran at Mlow,
worked out from the same fitness histories that the engine sees.

Time per generation
-------------------

Measured on one process, 30 generations after a warm-up, in the second run
of the study.

==========  ===============  ===============  ================
population  thesis (ms)      kit (ms)         kit evaluations/s
==========  ===============  ===============  ================
40          3.6              11.0             1.37 M
60          3.9              15.3             1.47 M
100         5.3              26.3             1.43 M
==========  ===============  ===============  ================

The kit rate is about a third of the 8.5 ms per generation at 100 by 400
points that the plan quotes for a lean NumPy core. The study sizes above
come from these figures. One full study took 758 s for the settings rows and
64 s for the convergence runs on two processes, so about 14 minutes with the
timing.

Results
-------

First run, around the first values. Run 2026-12-22, commit a5986fd+changes,
config 1113743ca99e. It was made before ``config/genes.toml`` gained six nfet
genes and wider ranges, so its kit column is for the earlier 34-gene table.
The Mlow column is over both problems.

.. list-table::
   :header-rows: 1

   * - setting
     - thesis runs at epsilon
     - thesis generations (median)
     - thesis norm (median)
     - kit norm at 500 (median)
     - kit norm spread
     - steps at Mlow (%)
   * - base (first values)
     - 0 of 5
     - over 4000
     - 0.188
     - 17.0
     - 6.9
     - 100
   * - population 40
     - 0 of 5
     - over 4000
     - 0.355
     - 21.9
     - 17.1
     - 100
   * - population 100
     - 0 of 5
     - over 4000
     - 0.142
     - 15.8
     - 3.9
     - 100
   * - weak_share 0
     - 0 of 5
     - over 4000
     - 0.286
     - 15.9
     - 9.7
     - 100
   * - weak_share 0.4
     - 0 of 5
     - over 4000
     - 0.242
     - 16.0
     - 20.1
     - 100
   * - mhigh 0.1, mlow 0.02
     - 0 of 5
     - over 4000
     - 0.170
     - 14.8
     - 5.2
     - 100
   * - mhigh 0.2, mlow 0.05
     - 0 of 5
     - over 4000
     - 0.131
     - 23.9
     - 13.4
     - 100
   * - mhigh 0.3, mlow 0.1
     - 0 of 5
     - over 4000
     - 0.216
     - 31.9
     - 25.0
     - 100
   * - dlow 10, dhigh 100
     - 0 of 5
     - over 4000
     - 0.371
     - 18.8
     - 10.6
     - 77
   * - dlow 100, dhigh 1000
     - 2 of 5
     - over 4000
     - 0.143
     - 14.0
     - 6.7
     - 19
   * - scope 10
     - 0 of 5
     - over 4000
     - 0.188
     - 17.0
     - 6.9
     - 100
   * - scope 40
     - 0 of 5
     - over 4000
     - 0.188
     - 17.0
     - 6.9
     - 100

With the first bounds (dlow 0.02, dhigh 0.5) every mutation step ran at
Mlow, so mhigh and scope changed nothing (the scope rows equal the base) and
the mhigh/mlow rows differ only through mlow. The engine takes D of eq. 3.11
with FW as the worst fitness in the population over the scope, and that
worst is a freshly mutated chromosome. In probe runs before the study D
stayed between about 25 and 1700, far above 0.5. Bounds of 100 and 1000 put D inside the
interval for most steps. That was the only row in which any thesis run
reached epsilon, and it had the lowest kit median.

Second run, around the chosen values, on the gene table that is now in the
tree. Run 2026-12-22, commit e9eb975+changes, config e1989be34b8c. The hashes
of ``config/genes.toml``, ``thesis.toml``, ``fit.toml`` and ``ga.toml`` were
the same before and after it.

.. list-table::
   :header-rows: 1

   * - setting
     - thesis runs at epsilon
     - thesis generations (median, and runs at epsilon)
     - thesis norm (median)
     - kit norm at 500 (median)
     - kit norm spread
     - steps at Mlow, thesis / kit (%)
   * - base (chosen)
     - 2 of 5
     - over 4000 (2454, 2874)
     - 0.143
     - 15.2
     - 9.4
     - 34 / 3
   * - population 40
     - 1 of 5
     - over 4000 (1122)
     - 0.098
     - 23.4
     - 34.1
     - 20 / 0
   * - population 100
     - 0 of 5
     - over 4000
     - 0.119
     - 21.9
     - 7.2
     - 29 / 0
   * - weak_share 0
     - 0 of 5
     - over 4000
     - 0.151
     - 16.0
     - 10.1
     - 29 / 0
   * - weak_share 0.4
     - 0 of 5
     - over 4000
     - 0.112
     - 17.9
     - 8.8
     - 35 / 5
   * - mhigh 0.1, mlow 0.02
     - 0 of 5
     - over 4000
     - 0.095
     - 24.4
     - 9.2
     - 39 / 2
   * - mhigh 0.2, mlow 0.05
     - 0 of 5
     - over 4000
     - 0.193
     - 36.9
     - 13.1
     - 28 / 3
   * - mhigh 0.3, mlow 0.1
     - 0 of 5
     - over 4000
     - 0.270
     - 47.6
     - 31.2
     - 32 / 3
   * - dlow 0.02, dhigh 0.5
     - 0 of 5
     - over 4000
     - 0.188
     - 16.2
     - 11.7
     - 100 / 100
   * - dlow 10, dhigh 100
     - 0 of 5
     - over 4000
     - 0.371
     - 15.7
     - 5.7
     - 77 / 88
   * - scope 10
     - 0 of 5
     - over 4000
     - 0.083
     - 18.5
     - 10.8
     - 33 / 0
   * - scope 40
     - 0 of 5
     - over 4000
     - 0.081
     - 15.9
     - 12.7
     - 55 / 0

The thesis column of the base repeats the first run's dlow 100 row exactly,
as it must with the same seeds and thesis genes. In the thesis, Table D.16
reached epsilon in 1926 to 8821 generations, so a 4000-generation cap cuts
most of such runs short.

Kit convergence of the base in the second run, best norm at a generation
count for seeds 1 to 3:

====  =====  =====  ======  ======
seed  100    300    1000    2000
====  =====  =====  ======  ======
1     31.7   13.0   8.8     6.6
2     26.2   10.9   10.7    10.4
3     22.0   22.0   22.5    21.6
====  =====  =====  ======  ======

The norm of seed 3 rises between 300 and 1000 generations because the GA
ranks by the weighted fitness of eq. 3.7 while this column is eq. 3.9, and
the two need not fall together.

Choice
------

- dlow 100 and dhigh 1000 replace 0.02 and 0.5, because they are the only
  bounds at which the dynamic rate of eq. 3.10 acts at all, and in both runs
  they gave the only thesis runs at epsilon. On the kit problem they are
  ahead of the first bounds by 14.0 against 17.0 (first run) and 15.2
  against 16.2 (second run). Note that these bounds are tied to how D is
  measured. A change to eq. 3.11 in the engine calls for this study again.
- Population 60 with 60 pairs stays. Population 100 costs 1.7 times as much
  per generation and was not better on the kit problem in the second run.
  Population 40 spread widely over seeds.
- weak_share 0.2, mhigh 0.05, mlow 0.005 and scope 20 stay. Every move of
  them gave a worse kit median in the second run, and higher mutation made
  the kit fit much worse.
- Several rows (population 40 and 100, weak_share 0.4, mlow 0.02, scope 10
  and 40) gave a lower median thesis norm than the base, but only
  population 40 brought a run to epsilon, and each was worse on the kit
  problem. We weigh the kit problem first, because its fits are the product
  and the thesis problem only serves the recomputation.

Five seeds are few. The kit medians of the base and its nearest rows (15.2
to 16.2) lie well inside their spreads (5.7 to 12.7), so only the large
differences above are firm.

Caps
----

- CI runs two GA runs for each of three devices at four temperatures, 24
  runs. At 15.3 ms per generation, 500 generations cost 184 s of one core,
  about 1.5 minutes on two, and leave most of the sample's 10 minutes to the
  rest. Most of the kit gain had come by 300 generations in the convergence
  runs, and the study's kit column is taken at this same count. Once CI
  also ran the effort benches of six cells at six corners, its hour no
  longer held the 500 cap, and the sample took 250, following the plan's
  rule that the sample shrinks before a gate does.
- Release fits run ten seeds per bin, so 3 devices, 6 geometries and 4
  temperatures make 720 runs. At 2000 generations and the nfet rate that is
  about 22,000 s of one core (46 minutes on eight). The convergence runs reach 2000
  generations, and the median gained only 0.3 between 1000 and 2000.
- The thesis recomputation keeps 20000 generations, more than twice the
  longest run of Table D.16. At 3.9 ms per generation a capped run takes
  about 80 s.

Rerunning
---------

``laveff.ga.study.run()`` reruns the whole study around the values in
``config/ga.toml`` and prints the run tag, the generation times, the table
and the convergence runs (``laveff study ga`` once it is wired). A change of
the gene tables, the curve subset, the weights or the engine calls for a new
run and new tables here.
