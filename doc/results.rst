Results
=======

Every figure on this page names the run that made it. The runs were made on an 8-core machine of the project's kind, with ngspice 45, the sky130A kit installed under ``/opt/pdk``, and the configurations committed with this page. CPU-seconds depend on how busy the machine was, because its cores slow each other down, so each figure says how many cores were busy.

Grids
-----

The committed grids of ``configs/sky130hd_tt.toml`` come from the grid study. Each pass below gives the worst midpoint error in shares of the bound (5 % or 2 ps), where a cell passes when its two axis errors and twice the resolution add up to at most 1.

The dfxbp_1 grids were chosen by earlier studies from the kit's index values. The last study ran from the committed grids, with probes alone on their instance, at the code of commit 2144561 (``taskset -c 2-7 bistable refine configs/sky130hd_tt.toml --workers 6``, 13 min), and every arc passed in its first pass:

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

The dlxtp_1 and dlclkp_2 grids were studied from the kit's index values (0.01, 0.5 and 1.5 ns on both constraint axes, the kit's seven transitions and each cell's seven loads) with the code of commit c03d6ec except that the D-to-Q and CLK-to-GCLK probes still made their first edge at 1.5 ns instead of the kinds' 2.0 ns, one run a cell on 3 workers each, side by side:

::

   bistable refine configs/sky130hd_tt.toml --cells sky130_fd_sc_hd__dlxtp_1 --workers 3
   bistable refine configs/sky130hd_tt.toml --cells sky130_fd_sc_hd__dlclkp_2 --workers 3

.. list-table::
   :header-rows: 1

   * - arc
     - passes
     - grids of the passes
     - last pass: first axis, second axis, cell centres
   * - dlxtp_1 setup_falling
     - 5
     - 3 x 3, 8 x 7, 14 x 13, 15 x 15, 15 x 16
     - 0.34, 0.33, 0.56
   * - dlxtp_1 hold_falling
     - 6
     - 3 x 3, 10 x 7, 14 x 13, 15 x 14, 16 x 16, 16 x 17
     - 0.40, 0.38, 0.42
   * - dlxtp_1 rising_edge (GATE to Q)
     - 1
     - 7 x 7
     - 0.32, 0.09, 0.33
   * - dlxtp_1 combinational (D to Q)
     - 1
     - 7 x 7
     - 0.26, 0.09, 0.27
   * - dlclkp_2 setup_rising
     - 4
     - 3 x 3, 6 x 9, 7 x 12, 8 x 12
     - 0.38, 0.34, 0.34
   * - dlclkp_2 hold_rising
     - 4
     - 3 x 3, 6 x 10, 8 x 13, 9 x 15
     - 0.36, 0.38, 0.49
   * - dlclkp_2 combinational (CLK to GCLK)
     - 1
     - 7 x 7
     - 0.56, 0.28, 0.58

The first passes missed by a factor of up to 8.8 (dlxtp_1 hold_falling on its constrained axis), so the kit's 3 by 3 constraint grids are far too coarse for 5 % or 2 ps between points. Every delay grid passed on the kit's own 7 by 7 points. The study was not repeated with the later start. The release library's delay tables are judged between grid points by signoff's arcs check.

The dfrtp_4 grids were studied from the kit's index values (its seven loads run to 551 fF) with the probes of commit 142979a, the constraint arcs on 6 workers and the delay arcs on 2, side by side:

::

   bistable refine configs/sky130hd_tt.toml --cells sky130_fd_sc_hd__dfrtp_4 \
       --classes setup_rising hold_rising recovery_rising removal_rising --workers 6
   bistable refine configs/sky130hd_tt.toml --cells sky130_fd_sc_hd__dfrtp_4 --classes rising_edge clear --workers 2

.. list-table::
   :header-rows: 1

   * - arc
     - passes
     - grids of the passes
     - last pass: first axis, second axis, cell centres
   * - dfrtp_4 setup_rising
     - 3
     - 3 x 3, 7 x 10, 10 x 13
     - 0.33, 0.38, 0.61
   * - dfrtp_4 hold_rising
     - 3
     - 3 x 3, 9 x 9, 12 x 14
     - 0.33, 0.44, 0.38
   * - dfrtp_4 recovery_rising
     - 3
     - 3 x 3, 6 x 8, 8 x 13
     - 0.33, 0.56, 0.61
   * - dfrtp_4 removal_rising
     - 2
     - 3 x 3, 4 x 5
     - 0.55, 0.25, 0.50
   * - dfrtp_4 rising_edge (CLK to Q)
     - 1
     - 7 x 7
     - 0.26, 0.26, 0.31
   * - dfrtp_4 clear (RESET_B to Q)
     - 3
     - 7 x 7, 8 x 9, 9 x 9
     - 0.29, 0.38, 0.37

The first pass of recovery_rising missed by a factor of 14.2 at a cell centre, because the recovery surface bends sharply between its corners: -209.6 ps at 0.01 ns on both pins, -211.7 ps at 0.5 ns and +23.1 ps at 1.5 ns. The clear arc's first pass had both axes within the bound but their sum past it, and the study added two transitions in the last interval (0.863 and 1.075 ns), where the slew of the CLK-low side state bends. The recovery and removal probes were then changed to let RESET_B fall with the constrained transition (``doc/method.rst``, Probes), and the study was run again on those two arcs from the committed grids with the code of commit e995384 (``--classes recovery_rising removal_rising --workers 8``). Both passed in their first pass: recovery_rising 8 x 13 at 0.33, 0.56 and 0.62, removal_rising 4 x 5 at 0.71, 0.25 and 0.50.

On a library with that 4 by 5 removal grid the reset-release path missed its bound (removal offset 40.9 ps in OpenSTA against 51.7 ps in ngspice, 20.88 %), so removal_rising was studied once more from it with the bound held to 3 ps, with the probes of commit e995384 and the ``--cap-ps`` option of commit ecdf9c3:

::

   bistable refine configs/sky130hd_tt.toml --cells sky130_fd_sc_hd__dfrtp_4 --classes removal_rising \
       --cap-ps 3 --workers 8

It passed in its third pass, at 12 x 11 (passes 4 x 5, 10 x 9, 12 x 11; last pass 0.53, 0.34 and 0.53 of the capped bound). The solved removal at the path's slews (RESET_B 0.1096 ns, CLK 0.05 ns) is 313.28 ps, and bilinear interpolation between four points of the new grid, solved alone, gives 313.53 ps.

Library
-------

``make library WORKERS=8`` built the release library from the committed grids on an otherwise idle machine, at the code of commit ecdf9c3 (copied into ``doc/samples`` by commit 0ebc7b8), in 30 min 24 s with the netlists, the CI sample and the tie check. The run's provenance hash is ``ae1c436e0ff981941452ba96663dce66f6351dbadbddb486f98ace9ec81c1616``.

.. list-table::
   :header-rows: 1

   * - cell
     - constraint points
     - probes
     - probes a point
     - ngspice CPU-s
     - CPU-s a probe
     - cell wall time (s)
   * - dfxbp_1
     - 864
     - 12,709
     - 14.7
     - 1,682
     - 0.132
     - 325
   * - dlxtp_1
     - 1,024
     - 12,942
     - 12.6
     - 1,393
     - 0.108
     - 271
   * - dlclkp_2
     - 462
     - 6,354
     - 13.8
     - 1,061
     - 0.167
     - 292
   * - dfrtp_4
     - 832
     - 12,080
     - 14.5
     - 2,107
     - 0.174
     - 546
   * - library
     - 3,182
     - 44,085
     - 13.9
     - 6,242
     - 0.142
     - 1,434

The probes and CPU-s are those of the constraint points, references included. The dfrtp_4 tables took 15.4 probes a point for setup_rising, 14.8 for hold_rising, 17.9 for recovery_rising, whose surface bends most, and 9.4 for removal_rising, where both criteria share one boundary. Every entry of dfxbp_1, dlxtp_1 and dlclkp_2 is the same as in the previous release library (commit 04b7a96), as printed, with the same probe counts.

The constraint points of each cell are the corners of its tables (the CI sample, 16 points a cell and 24 for dfrtp_4) and then waves of finer strides, each started from a prediction. The delay probes add 49 points a delay arc, and 81 points in two side states for dfrtp_4's clear arc.

Pin capacitance at a 0.1 ns transition, the largest over the side states:

.. list-table::
   :header-rows: 1

   * - cell
     - pin
     - rise_capacitance (fF)
     - fall_capacitance (fF)
     - capacitance (fF)
   * - dfxbp_1
     - CLK
     - 2.0375
     - 2.0371
     - 2.0373
   * - dfxbp_1
     - D
     - 1.8296
     - 1.8295
     - 1.8295
   * - dlxtp_1
     - D
     - 2.0448
     - 2.0443
     - 2.0446
   * - dlxtp_1
     - GATE
     - 1.9829
     - 1.9826
     - 1.9827
   * - dlclkp_2
     - CLK
     - 4.6306
     - 4.6329
     - 4.6318
   * - dlclkp_2
     - GATE
     - 1.8972
     - 1.9005
     - 1.8988
   * - dfrtp_4
     - CLK
     - 2.0713
     - 2.0709
     - 2.0711
   * - dfrtp_4
     - D
     - 2.1525
     - 2.1523
     - 2.1524
   * - dfrtp_4
     - RESET_B
     - 3.7920
     - 3.7692
     - 3.7785

The same ``make library`` then characterised the CI sample alone from ``configs/ci.toml``, and ``bistable tie`` found every entry and index value of that library equal to the release library's, as printed, and the checkout's provenance equal to the release library's. ``make sample`` copied both libraries with their provenance records.

CI
--

``.ci/run`` was run to its end on a clean clone of main (commit 4890890) with an empty HOME, pinned to 2 cores with ``taskset -c 0,1``, while the other 6 cores ran the test suite for its first 7 minutes and were idle after. It ended with exit 0 in 1,260 s (21.0 min), within the 45-minute budget.

.. list-table::
   :header-rows: 1

   * - step
     - time (s)
     - share
   * - apt and pip installs, netlist extraction, ``bistable liberty configs/ci.toml``
     - 24
     - 2 %
   * - ``bistable characterise configs/ci.toml`` (2 workers; dfxbp_1 82, dlxtp_1 66, dlclkp_2 73, dfrtp_4 264)
     - 485
     - 38 %
   * - ``pytest`` (787 tests)
     - 460
     - 37 %
   * - ``signoff run signoff/ci.toml``
     - 45
     - 4 %
   * - ``signoff run signoff/bistable.toml``
     - 13
     - 1 %
   * - ``bistable tie``, ``bistable kitcompare`` and ``bistable synth``
     - 6
     - 0 %
   * - ``bistable unseen`` (74 points)
     - 60
     - 5 %
   * - ``bistable crosscheck``
     - 62
     - 5 %
   * - ``bistable paths`` (four designs)
     - 105
     - 8 %

The CI sample took 2,232 probes in 172 ngspice runs and 760 CPU-s of ngspice: 326 delay points in 407 probes (dfrtp_4's 81 clear points in two side states), the nine pin capacitances, and 72 constraint points solved cold in 1,825 probes (24.4 to 26.6 a point). dfrtp_4 alone took 418 CPU-s, most of it in its delay probes, whose loads run to 551 fF. Against the run on three cells (677 s at commit 04b7a96), the sample grew by 287 s and pytest by 224 s, mostly the planted swaps of the cross-check and the exchanged constraints of the path check, which now include dfrtp_4 and the reset-release design. The six cells of the specification solve 46 constraint tables in the sample, and the four cells built so far solve 18. The other 28, at about 15 s a table in the sample and 4 s in unseen points, add about 9 min, and their CLK-to-Q arcs in several side states, tests, cross-check and scan-shift path a few minutes more, about 36 min on 2 cores in all, within the 45-minute budget. It can only be measured when sdfxtp_1 and edfxtp_1 are built, so it stands in ``signoff/pending``.

Gates
-----

All from the 2-core ``.ci/run`` on commit 4890890 above, on the committed release library (the CI sign-off on the fresh CI library).

.. list-table::
   :header-rows: 1

   * - gate
     - figure
     - bound
   * - ``signoff run signoff/ci.toml``
     - SIGNOFF PASS, with the rebuilt check against ``doc/samples/bistable_ci.lib``, 79 of 79 arcs items and both planted faults (exchanged setup/hold, shifted raw file names) among its 6 passed checks
     - SIGNOFF PASS
   * - ``signoff run signoff/bistable.toml``
     - SIGNOFF PASS, OpenSTA and Yosys read the library with no warning, 79 of 79 arcs items
     - SIGNOFF PASS
   * - provenance tie
     - the checkout hashes to the release library's ``ae1c436e...``
     - equal
   * - entry tie
     - every entry and index value of the fresh CI library equals the release library's, as printed
     - equal
   * - constraint agreement with the kit (``bistable kitcompare``)
     - median 12.91 % over 3,182 entries; per cell and table below
     - 25 %
   * - unseen points (``bistable unseen``, 74 points)
     - worst 1.69 ps against 2.86 ps (dfxbp_1 setup_rising rise_constraint at D 0.0126 ns, CLK 0.0421 ns); dlxtp_1 worst 0.56 ps against 2.08 ps (hold_falling rise at D 0.0272 ns, GATE 1.3917 ns), dlclkp_2 worst 1.12 ps against 3.91 ps (hold_rising rise at GATE 0.2387 ns, CLK 0.3628 ns), dfrtp_4 worst 0.66 ps against 2.00 ps (setup_rising fall at D 0.0529 ns, CLK 1.3375 ns) and 0.75 ps against 2.66 ps on its recovery_rising (RESET_B 1.2667 ns, CLK 1.425 ns)
     - 5 % or 2 ps
   * - cross-check (``bistable crosscheck``)
     - every setup, hold, recovery and removal of the four cells at the middle point of its grid works 5 % or 2 ps on its passing side and fails as far on the other; dfrtp_4 recovery at RESET_B 0.6667 ns, CLK 0.5 ns (written -152.7 ps) gives Q 553.9 ps at -145.1 ps and 560.3 ps at -160.3 ps against a limit of 557.0 ps, and removal at 0.5 ns on both (written 551.1 ps) holds Q at 0.000 V at 578.6 ps and lets it rise to 1.800 V at 523.5 ps; every pin capacitance within 0.33 % to 1.95 % of a resistor-driven charge
     - 5 %
   * - timed paths (``bistable paths``)
     - worst 3.83 % (reset release, recovery offset: OpenSTA 165.0 ps, ngspice 171.57 ps); removal offset 51.0 against 51.70 ps (1.35 %), arrival 364.50 against 364.52 ps; flop to flop worst 0.98 %, flop to latch worst 2.41 %, gated clock worst 1.24 %
     - 10 %
   * - Yosys mapping (``bistable synth``)
     - 20 of 20 registers mapped, 12 onto dfxbp_1, 4 onto dfrtp_4 and 4 onto dlxtp_1
     - every register

Kit agreement per cell and table, error over max(\|kit\|, 10 ps), from the same run:

.. list-table::
   :header-rows: 1

   * - cell
     - table
     - entries
     - median %
   * - dfxbp_1
     - setup_rising rise / fall
     - 208 / 208
     - 20.85 / 10.04
   * - dfxbp_1
     - hold_rising rise / fall
     - 224 / 224
     - 20.21 / 8.37
   * - dlxtp_1
     - setup_falling rise / fall
     - 240 / 240
     - 9.26 / 16.81
   * - dlxtp_1
     - hold_falling rise / fall
     - 272 / 272
     - 10.55 / 17.14
   * - dlclkp_2
     - setup_rising rise / fall
     - 96 / 96
     - 15.17 / 29.63
   * - dlclkp_2
     - hold_rising rise / fall
     - 135 / 135
     - 13.58 / 20.25
   * - dfrtp_4
     - setup_rising rise / fall
     - 130 / 130
     - 19.75 / 8.66
   * - dfrtp_4
     - hold_rising rise / fall
     - 168 / 168
     - 26.96 / 7.89
   * - dfrtp_4
     - recovery_rising rise
     - 104
     - 5.67
   * - dfrtp_4
     - removal_rising rise
     - 132
     - 3.14

The cell medians are 14.22 % (dfxbp_1), 12.73 % (dlxtp_1), 18.66 % (dlclkp_2) and 8.10 % (dfrtp_4). The gate is the library's median. Two tables lie over 25 % on their own: dlclkp_2 setup_rising fall_constraint (GATE falls before CLK, GCLK must stay within G of ground) at 29.63 %, whose largest error is an entry of 65.5 ps against the kit's 5.3 ps, and dfrtp_4 hold_rising rise_constraint at 26.96 %, whose largest error is -45.1 ps against the kit's 4.4 ps. The goal of 10 % is met by dfrtp_4 alone. Where the project's criteria and the kit's differ was not studied.

Speed
-----

The architecture's budget is at most 16 probes per constraint point, both criteria and the reference, as a mean over a run. The release run above took 13.9, and the cold CI sample points 24.4 to 26.6 each, against about 28 expected.

``bistable bench configs/sky130hd_tt.toml --workers 8`` solved the 16 corner points of the four dfxbp_1 constraint tables twice on the same 8 workers, on an otherwise idle machine, at commit 943c237, when dfxbp_1 was the only cell:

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
