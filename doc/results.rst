Results
=======

Every figure on this page names the run that made it. The runs were made on an 8-core machine of the project's kind, with ngspice 45, the sky130A kit installed under ``/opt/pdk``, and the configurations committed with this page. CPU-seconds depend on how busy the machine was, because its cores slow each other down, so each figure says how many cores were busy.

Grids
-----

The committed grids of ``configs/sky130hd_tt.toml`` come from the grid study, which first ran from the kit's index values (0.01, 0.5 and 1.5 ns on both constraint axes) with a cap of 10 points an axis and reached 10 by 10 on both constraint arcs. The setup_rising grid missed its bound there (1.08 of the bound on the related axis), so the study was run on from those grids with the count limit of 24 points an axis, each arc in a run of its own:

::

   bistable refine configs/sky130hd_tt.toml --workers 7 --classes setup_rising
   bistable refine configs/sky130hd_tt.toml --workers 4 --classes hold_rising

The two runs shared the 8 cores. Their passes, as the worst midpoint error in shares of the bound (5 % or 2 ps), where a cell passes when its two axis errors and twice the resolution add up to at most 1:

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
     - 10 x 10
     - 0.66
     - 1.01
     - 1.06
   * - setup_rising
     - 2
     - 13 x 16
     - 0.44
     - 0.63
     - 0.82
   * - setup_rising
     - 3
     - 16 x 19
     - 0.70
     - 0.61
     - 0.59
   * - setup_rising
     - 4
     - 17 x 24
     - 0.90
     - 0.78
     - 0.94
   * - hold_rising
     - 1
     - 10 x 10
     - 0.72
     - 0.98
     - 1.13
   * - hold_rising
     - 2
     - 14 x 16
     - 0.63
     - 0.74
     - 0.63

Note that the hold_rising grid, which passed in the first study (0.73, 0.76 and 0.88 at 10 by 10), missed at its cell centres in this run (1.13). The first study solved every point from the full window and this one starts the midpoints and centres from their interpolation, so the two runs reached the same points from different brackets.

Neither arc met the study's own rule. From pass 2 on, every single midpoint and cell centre was within the bound, yet some cells still had two axis errors that added up to more than it, so the study kept inserting. The errors did not shrink as the intervals were halved. setup_rising pass 4, which halved more intervals at small slews and filled the related axis to its count limit, was worse than pass 3 (0.90 against 0.70 on the constrained axis, 0.94 against 0.59 at cell centres). An interpolation error that comes from curvature falls by four for each halving, so this points at scatter in the solved values themselves, of up to about 1.8 ps where the 2 ps floor applies.

One source of that scatter was measured after the study, at setup_rising rise_constraint, D 0.0100 ns and CLK 0.0700 ns, with a script written for the check and not committed. Run one probe to a deck, 0.1 ps apart from 45.0 to 48.0 ps, the pushout outcome is monotone and turns from fail to pass between 47.2 and 47.3 ps, where clock-to-Q falls by only 0.14 ps for each 0.1 ps of setup. The same point solved cold alone came out at 47.29 ps, and solved cold in a batch of 16 points at 47.41 ps. Solved by ``bistable unseen`` from brackets around the table's value, in decks shared with the other 17 unseen points, it came out at 46.95 ps against the old table and 46.44 ps against the new one. A probe in a batch deck is stepped at every other probe's edges, so its clock-to-Q can move with the deck it shares. At 0.14 ps of clock-to-Q for each 0.1 ps of setup, the 0.85 ps between 46.44 and 47.29 ps is about 0.12 ps of clock-to-Q. The setup run was stopped when it had begun the midpoints of pass 5, and the hold run when it had solved the new grid points of pass 3, because at that rate neither could end before the count limit and the library run it would have needed did not fit this session.

The pass 2 grids of both arcs were committed: 13 by 16 for setup_rising and 14 by 16 for hold_rising, where every midpoint and cell centre was within the bound on its own and the worst was 0.82 of it.

After the probes moved to one cell instance driven by ``alter`` (``doc/method.rst``, Probes), the study was run again from the committed grids, at the code of commit 2144561:

::

   taskset -c 2-7 bistable refine configs/sky130hd_tt.toml --workers 6

For its first 7 minutes a 2-core ``.ci/run`` shared the machine on cores 0 and 1. Every arc passed in its first pass, so the committed grids stand:

.. list-table::
   :header-rows: 1

   * - arc
     - grid
     - first axis
     - second axis
     - cell centres
   * - setup_rising
     - 13 x 16
     - 0.27
     - 0.39
     - 0.40
   * - hold_rising
     - 14 x 16
     - 0.33
     - 0.42
     - 0.52
   * - rising_edge (CLK to Q and Q_N)
     - 7 x 7
     - 0.30
     - 0.12
     - 0.31

The study took 13 min of wall time and 65.8 CPU-min of user time. Its first grid was solved in waves, as a characterisation is, and its midpoints and centres from warm brackets around their interpolation. With each probe alone on its instance the worst shares on the same grids fell from between 0.44 and 0.82 to between 0.27 and 0.52, so the earlier misses came from the batch decks' scatter and not from the grids.

While the earlier study ran, ``bistable unseen`` solved the two setup_rising rise_constraint points that a separately written bisection had found out of bound, with the project's own bisection, against the earlier committed 10 by 10 table (1 worker):

.. list-table::
   :header-rows: 1

   * - D transition (ns)
     - CLK transition (ns)
     - earlier table (ps)
     - project's bisection (ps)
     - separate bisection (ps)
     - error (ps)
     - bound (ps)
   * - 0.0126
     - 0.0421
     - 61.17
     - 57.73
     - 57.59
     - 3.44
     - 2.89
   * - 0.0100
     - 0.0700
     - 50.62
     - 46.95
     - 47.13
     - 3.67
     - 2.35

Both missed the 10 by 10 table, so the grid had to be refined there. Both points stay on the fixed unseen list, and the figures against the committed library are in the gate table below.

Library
-------

``make library WORKERS=8`` built the release library from the committed grids on an otherwise idle machine (the code of commit a9ab4c3, copied into ``doc/samples`` by the commit that follows it), in 8 min 31 s with the CI sample and the tie check. The release characterisation solved 864 constraint points (13 by 16 setup_rising and 14 by 16 hold_rising, both edges) and 49 delay points in 12,758 probes and 835 ngspice runs, 2,165 CPU-s of ngspice and 418 s of wall time on 8 busy cores. The constraint points took 12,709 probes, 14.7 a point with both criteria and the reference, and 2,120 CPU-s (0.167 CPU-s a probe, 2.5 a point). The run's provenance hash is ``0f90fcb4026356479f67540ee3295364cdd0ee84681f5a97d1fd76c2c696df12``. Its code differs from that of the run before (commit b2c0e97) in the results store, the shared instance line and a fatal log line, none of which moves a value. Every entry of both libraries is as that run wrote it, with the same probe counts, and only the provenance hash changed.

.. list-table::
   :header-rows: 1

   * - wave
     - stride
     - points
     - probes
     - probes a point
   * - 0 (the CI sample, cold)
     - corners
     - 16
     - 426
     - 26.6
   * - 1
     - 8
     - 20
     - 446
     - 22.3
   * - 2
     - 4
     - 54
     - 1,073
     - 19.9
   * - 3
     - 2
     - 180
     - 2,890
     - 16.1
   * - 4
     - 1
     - 594
     - 7,874
     - 13.3

The same ``make library`` then characterised the CI sample alone from ``configs/ci.toml`` (475 probes in 36 ngspice runs, 131 CPU-s, 75 s), and ``bistable tie`` found every entry and index value of that library equal to the release library's, as printed, and the checkout's provenance equal to the release library's.

Against the library of the batch decks (commit 9087b40), the constraint entries moved by a median of 0.22 to 0.46 ps per table. The largest moves were in hold_rising: -3.85 ps at D 0.01 ns, CLK 0.01 ns in the rise table, from the settled timeline (``doc/method.rst``, Probes), and 3.59 ps in the fall table at D 0.667 ns, CLK 0.041 ns. setup_rising moved by at most 1.25 ps, and the delay tables by at most 0.36 ps (Q cell_rise and Q_N cell_fall at the smallest transitions, which the later first edge moves).

Pin capacitance at a 0.1 ns transition, the largest over the side states:

.. list-table::
   :header-rows: 1

   * - pin
     - rise_capacitance (fF)
     - fall_capacitance (fF)
     - capacitance (fF)
   * - CLK
     - 2.0375
     - 2.0371
     - 2.0373
   * - D
     - 1.8296
     - 1.8295
     - 1.8295

``make sample`` committed ``doc/samples/bistable_tt.lib`` and ``doc/samples/bistable_ci.lib`` with their provenance records.

CI
--

``.ci/run`` was run to its end on a clean clone of main (commit 85d1067) with an empty HOME, pinned to 2 cores with ``taskset -c 0,1`` while the other 6 cores were idle. It ended with exit 0 in 293 s (4.9 min), within the 45-minute budget. Its steps:

.. list-table::
   :header-rows: 1

   * - step
     - time (s)
     - share
   * - apt and pip installs, netlist extraction, ``bistable liberty configs/ci.toml``
     - 22
     - 8 %
   * - ``bistable characterise configs/ci.toml`` (2 workers)
     - 71
     - 24 %
   * - ``pytest`` (479 tests)
     - 87
     - 30 %
   * - ``signoff run signoff/ci.toml``
     - 24
     - 8 %
   * - ``signoff run signoff/bistable.toml``
     - 8
     - 3 %
   * - ``bistable tie``, ``bistable kitcompare`` and ``bistable synth``
     - 6
     - 2 %
   * - ``bistable unseen`` (18 points)
     - 16
     - 5 %
   * - ``bistable crosscheck``
     - 16
     - 5 %
   * - ``bistable paths`` (15 rounds an edge)
     - 43
     - 15 %

The CI sample took 475 probes in 36 ngspice runs and 114 CPU-s of ngspice: 49 delay points, the pin capacitances, and 16 constraint points solved cold in 426 probes (26.6 a point, 0.170 CPU-s a probe). The run before it on commit 9b3b992 took 268 s and failed one test, because the planted writer swap applied to ``bistable/liberty.py`` 4 lines off its stated place after an edit there. Commit 85d1067 moved the patch to the new line numbers. The timed path now bisects to the configured 0.1 ps in 15 rounds an edge, where it took 6 rounds of up to 12 copies to 0.5 ps before, and took 43 s against 56 s at commit 21ac126, which took 340 s in all.

One table of four corner points costs about 18 s of the sample on 2 cores and about 4 s of unseen points, and a cell adds about 8 s of delays and capacitance, 30 s of the two sign-off runs and 17 s of cross-check. The six cells of the specification solve 46 constraint tables in the sample (dfxbp_1 4, dfrtp_4 6, sdfxtp_1 16 with SCE in both orders, edfxtp_1 12 with DE in both orders, dlxtp_1 4, dlclkp_2 4). With the tests, the installs and two more timed paths (latch and gated clock, about 45 s each) that comes to about 27 min on 2 cores, within the 45-minute budget. This is a projection from one cell. It can only be measured when the other five cells are built, so it stands in ``signoff/pending``.

Gates
-----

All from the 2-core ``.ci/run`` on commit 85d1067 above, on the committed release library (the CI sign-off on the fresh CI library).

.. list-table::
   :header-rows: 1

   * - gate
     - figure
     - bound
   * - ``signoff run signoff/ci.toml``
     - SIGNOFF PASS, the rebuilt check against ``doc/samples/bistable_ci.lib`` and both planted faults (exchanged setup/hold, shifted raw file names) among its 6 passed checks
     - SIGNOFF PASS
   * - ``signoff run signoff/bistable.toml``
     - SIGNOFF PASS; signoff gives the constraints 14 % from the kit's at the median, which it does not judge
     - SIGNOFF PASS
   * - provenance tie
     - the checkout hashes to the release library's ``0f90fcb4...``
     - equal
   * - entry tie
     - every entry and index value of the fresh CI library equals the release library's, as printed
     - equal
   * - constraint agreement with the kit (``bistable kitcompare``)
     - median 14.22 % over 864 entries (setup rise 20.85 %, setup fall 10.04 %, hold rise 20.21 %, hold fall 8.37 %)
     - 25 %
   * - unseen points (``bistable unseen``, 18 points)
     - worst 1.69 ps against 2.86 ps (setup_rising rise_constraint at D 0.0126 ns, CLK 0.0421 ns); the other found point, D 0.0100 ns and CLK 0.0700 ns, 0.84 ps against 2.37 ps
     - 5 % or 2 ps
   * - cross-check (``bistable crosscheck``)
     - every setup and hold at the middle point of its grid works 5 % or 2 ps above the written value and fails as far below it; CLK capacitance within 1.74 % and D within 1.95 % of a resistor-driven charge
     - 5 %
   * - timed path (``bistable paths``)
     - worst 0.98 % (hold offset, falling data: OpenSTA 389.2 ps, ngspice 393.07 ps, the passing end at 0.1 ps); arrivals 349.6 and 350.3 ps against 348.3 and 350.0 ps
     - 10 %
   * - Yosys mapping (``bistable synth``)
     - 12 of 12 registers mapped onto sky130_fd_sc_hd__dfxbp_1
     - every register

The hold_rising rise median against the kit rose from 18.17 % to 20.21 %, because the settled timeline moved hold at small transitions by up to 3.85 ps away from the kit's values.

Speed
-----

The architecture's budget is at most 16 probes per constraint point, both criteria and the reference, as a mean over a run. The release run above took 14.7, and the cold CI sample points 26.6 each, against about 28 expected. The earlier release run of batch decks took 24.7 probes and 23.5 CPU-s a point, where this one took 2.3 CPU-s a point. The probes alone on their instance, ngspice on one thread and the fewer probes each account for part of that.

``bistable bench configs/sky130hd_tt.toml --workers 8`` solved the 16 corner points of the four constraint tables twice on the same 8 workers, on an otherwise idle machine, at commit 943c237:

.. list-table::
   :header-rows: 1

   * - mode
     - probes
     - ngspice runs
     - CPU-s
     - CPU-s a probe
     - wall (s)
   * - chunks of up to 16 alter-driven probes
     - 426
     - 32
     - 68.8
     - 0.162
     - 41
   * - one ngspice process per probe
     - 426
     - 426
     - 228.3
     - 0.536
     - 34

One process per probe costs 3.32 times the CPU-s of the chunks, and both reach the same values to the last digit. Each round of the cold corners holds 32 probes, so the chunked run kept only 2 of the 8 workers busy and took longer on the clock, while one process per probe spread the same round over every worker.
