Results
=======

Every figure on this page names the run that made it. The runs were made on an 8-core machine of the project's kind, with ngspice 45, the sky130A kit installed under ``/opt/pdk``, and the configurations committed with this page.

Grids
-----

The committed grids of ``configs/sky130hd_tt.toml`` come from ``bistable refine configs/sky130hd_tt.toml --workers 8`` (report ``build/reports/refine.txt``), which started from the kit's index values (0.01, 0.5 and 1.5 ns on both constraint axes).

The study solves the midpoint of every interval on both axes and every cell centre, and splits an interval into as many parts as the square root of its error share asks for, within 10 points an axis. Its passes, as worst midpoint error in shares of the bound (5 % or 2 ps):

.. list-table::
   :header-rows: 1

   * - arc
     - pass
     - grid
     - constrained axis
     - related axis
     - cell centres
   * - setup_rising
     - 1
     - 3 x 3
     - 5.62
     - 9.95
     - 3.10
   * - setup_rising
     - 2
     - 7 x 10
     - 1.36
     - 1.08
     - 1.11
   * - setup_rising
     - 3
     - 10 x 10
     - 0.60
     - 1.08
     - 1.05
   * - hold_rising
     - 1
     - 3 x 3
     - 8.04
     - 6.24
     - 4.70
   * - hold_rising
     - 2
     - 9 x 8
     - 0.99
     - 1.37
     - 1.21
   * - hold_rising
     - 3
     - 10 x 10
     - 0.73
     - 0.76
     - 0.88

Both constraint grids end at the 10-point cap. The setup_rising grid still misses the study's own bound by 8 % at the related-axis midpoints and by 5 % at cell centres, and stands in ``signoff/pending`` with those figures. The committed table is judged by the unseen-point gate below, which it passes. The CLK-to-output grid (the kit's seven transitions and seven loads) passed its first pass at 0.30 of the bound, so it was kept.

Library
-------

``bistable characterise configs/sky130hd_tt.toml --workers 8`` solved the committed grids: 400 constraint points (2 arcs, 2 edges, 10 x 10 each) and 49 delay points, in 10,032 probes and 632 decks, 11,062 CPU-s of ngspice and 1,612 s of wall time on 8 busy cores. The run's provenance hash is ``551b0cbacda303c65a19590184dd289df2bdaeca403719bdc1c30f5982ac03a5``.

Pin capacitance at a 0.1 ns transition, the largest over the side states:

.. list-table::
   :header-rows: 1

   * - pin
     - rise_capacitance (fF)
     - fall_capacitance (fF)
     - capacitance (fF)
   * - CLK
     - 2.0376
     - 2.0370
     - 2.0373
   * - D
     - 1.8296
     - 1.8295
     - 1.8295

``signoff run signoff/bistable.toml`` and ``signoff run signoff/ci.toml`` on the library of that run both ended in SIGNOFF PASS. signoff gave a median error of 5.9 % for delays and slews against the kit's tables (its bound for extracted netlists is 10 %) and 14.3 % for constraints, which it prints without judging.

Gates
-----

All on the library and results store of the run above.

.. list-table::
   :header-rows: 1

   * - gate
     - figure
     - bound
   * - constraint agreement with the kit (``bistable kitcompare``)
     - median 14.1 % over 400 entries (setup rise 24.3 %, setup fall 12.4 %, hold rise 16.9 %, hold fall 6.6 %)
     - 25 %, goal 10 %
   * - unseen points (``bistable unseen``, 16 points)
     - worst 0.94 ps against 2.0 ps (setup_rising fall_constraint at D 0.0529 ns, CLK 1.3375 ns)
     - 5 % or 2 ps
   * - cross-check (``bistable crosscheck``)
     - every setup and hold works 5 % or 2 ps above the written value and fails as far below it; CLK capacitance within 1.73 % and D within 1.94 % of a resistor-driven charge
     - 5 %
   * - timed path (``bistable paths``)
     - worst 1.40 % (hold offset, rising data: OpenSTA 394.6 ps, ngspice 400.2 ps); arrivals 349.5 and 350.3 ps against 348.3 and 350.0 ps
     - 10 %
   * - Yosys mapping (``bistable synth``)
     - 12 of 12 registers mapped onto sky130_fd_sc_hd__dfxbp_1
     - every register

The constraint median is within the specification's 25 % and over the 10 % goal, so the goal stands in ``signoff/pending``. The largest single errors lie where the kit's value is close to zero, so the 10 ps floor of the error's denominator applies.

Speed
-----

.. list-table::
   :header-rows: 1

   * - run
     - workers
     - constraint points
     - probes per point
     - ngspice CPU-s per point
     - wall time
   * - ``bistable characterise configs/sky130hd_tt.toml --workers 8`` (the library above)
     - 8, on 8 busy cores
     - 400
     - 25.0
     - 27.2
     - 1,570 s for the constraints, 1,612 s in all
   * - ``bistable bench configs/ci.toml --workers 2 6``, stopped after the seed phase of its 2-worker run
     - 2, on 6 free cores
     - 144 seeds
     - 28.2 (full-window searches)
     - at most 18.7 (wall time times 2, delays included)
     - 1,346 s to the end of the seed phase, delays included

The budget of the architecture is at most 6 CPU-s per constraint point, with about 0.3 CPU-s per probe. The runs above took about 1.1 CPU-s per probe on 8 busy cores and up to 0.66 CPU-s per probe on 2 free ones, so the budget is missed by a factor of 3 to 4.5 and stands in ``signoff/pending``. The 6-worker half of the bench run was not made in this session.

``.ci/run`` was started on a clean clone of main pinned to 2 cores (``taskset -c 0,1``, with an empty HOME). It was stopped after 21 min 20 s, when the characterisation had reached the ninth round of its seed phase, so the 2-core time was not measured to the end. From the rates of that run, the characterisation alone would need well over an hour on 2 cores, so the 50-minute budget on 2 cores is missed and stands in ``signoff/pending``. The run on all 8 cores is given in the closing figures of this page.

On all 8 cores of this machine, with an empty HOME, a first clean clone of main ran ``.ci/run`` in 2,417 s (40 min). Its characterisation took 1,730 s and 11,011 CPU-s of ngspice for the same 10,032 probes and 632 decks as the run above, signoff ended in SIGNOFF PASS on both configurations, and every gate passed with the figures given above (the rebuilt library gave the same unseen-point and path figures). One slow test failed in that run, because its made-up results store gave both constraint arcs the setup grid, and the test was fixed. A second clean clone (commit 44aee70) then ran ``.ci/run`` to the end with exit 0 in 2,416 s (40 min) on all 8 cores, with 270 tests passed, SIGNOFF PASS on both configurations and every gate passed.
