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

The first passes missed by a factor of up to 8.8 (dlxtp_1 hold_falling on its constrained axis), so the kit's 3 by 3 constraint grids are far too coarse for 5 % or 2 ps between points. Every delay grid passed on the kit's own 7 by 7 points. The D-to-Q study of dlxtp_1 was run again with the first edge at 2.0 ns, as the release probes make it, with the code of commit 61c8b3d on 2 workers (``bistable refine configs/sky130hd_tt.toml --cells sky130_fd_sc_hd__dlxtp_1 --classes combinational --workers 2``, 29 s). It passed in one pass on the committed 7 by 7 grid, at 0.26 of the bound on the transition axis, 0.09 on the load axis and 0.27 at cell centres, so that grid is unchanged. The CLK-to-GCLK study of dlclkp_2 was not repeated with the later start. The release library's delay tables are judged between grid points by signoff's arcs check.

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

The sdfxtp_1 and edfxtp_1 grids were studied from the kit's index values with the probes of commit 05f6b38 (that commit differs from the code of the study in comments alone), one run a cell on 4 workers each, side by side, while other checks were being developed on the same machine. The sdfxtp_1 study took 34.5 min and the edfxtp_1 study 27 min.

::

   bistable refine configs/sky130hd_tt.toml --cells sky130_fd_sc_hd__sdfxtp_1 --workers 4
   bistable refine configs/sky130hd_tt.toml --cells sky130_fd_sc_hd__edfxtp_1 --workers 4

Each order of SCE and DE is studied as a table of its own, so the figures of those rows are the worst over both orders and both edges. The SCD rows are those of that study, with D at SCD's old level. Both SCD classes were studied again once each level of D had tables of its own, and SCD_hold_rising gained a constrained transition (SCD at both levels of D). All six classes with side states were studied again with their written tables judged too, and the two DE classes gained grid points (Written tables at the crease).

.. list-table::
   :header-rows: 1

   * - arc
     - passes
     - grids of the passes
     - last pass: first axis, second axis, cell centres
   * - sdfxtp_1 setup_rising (D when !SCE)
     - 2
     - 3 x 3, 6 x 10
     - 0.49, 0.38, 0.60
   * - sdfxtp_1 hold_rising (D when !SCE)
     - 3
     - 3 x 3, 6 x 10, 9 x 14
     - 0.47, 0.31, 0.75
   * - sdfxtp_1 SCD_setup_rising (SCD when SCE)
     - 2
     - 3 x 3, 5 x 8
     - 0.36, 0.57, 0.32
   * - sdfxtp_1 SCD_hold_rising (SCD when SCE)
     - 3
     - 3 x 3, 5 x 9, 7 x 10
     - 0.57, 0.33, 0.42
   * - sdfxtp_1 SCE_setup_rising, both orders
     - 3
     - 3 x 3, 6 x 8, 7 x 11
     - 0.37, 0.32, 0.34
   * - sdfxtp_1 SCE_hold_rising, both orders
     - 3
     - 3 x 3, 7 x 9, 9 x 11
     - 0.41, 0.31, 0.35
   * - sdfxtp_1 rising_edge (CLK to Q)
     - 1
     - 7 x 7
     - 0.32, 0.09, 0.32
   * - edfxtp_1 setup_rising (D when DE)
     - 3
     - 3 x 3, 6 x 8, 7 x 9
     - 0.27, 0.43, 0.34
   * - edfxtp_1 hold_rising (D when DE)
     - 3
     - 3 x 3, 6 x 8, 8 x 10
     - 0.33, 0.37, 0.55
   * - edfxtp_1 DE_setup_rising, both orders
     - 3
     - 3 x 3, 6 x 8, 7 x 9
     - 0.39, 0.38, 0.35
   * - edfxtp_1 DE_hold_rising, both orders
     - 3
     - 3 x 3, 6 x 8, 7 x 9
     - 0.39, 0.40, 0.36
   * - edfxtp_1 rising_edge (CLK to Q)
     - 1
     - 7 x 7
     - 0.30, 0.37, 0.37

Library
-------

``make library WORKERS=8`` built the release library from the committed grids on an otherwise idle machine, at the code of commit 05f6b38, in 50 min 20 s with the netlists, the CI sample and the tie check, within the 60-minute budget for six cells. The six cells took 39.6 min of it. The run's provenance hash is ``aed4cd85932c8da1eadab9335d7b61a66c16b0297045e052688f2fed88c9b513``.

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
     - 1,388
     - 0.109
     - 277
   * - dlxtp_1
     - 1,024
     - 12,942
     - 12.6
     - 1,256
     - 0.097
     - 250
   * - dlclkp_2
     - 462
     - 6,354
     - 13.8
     - 926
     - 0.146
     - 253
   * - dfrtp_4
     - 832
     - 12,080
     - 14.5
     - 1,918
     - 0.159
     - 468
   * - sdfxtp_1
     - 1,296
     - 22,396
     - 17.3
     - 3,849
     - 0.172
     - 648
   * - edfxtp_1
     - 790
     - 12,042
     - 15.2
     - 2,491
     - 0.207
     - 479
   * - library
     - 5,268
     - 78,523
     - 14.9
     - 11,828
     - 0.151
     - 2,375

The probes and CPU-s are those of the constraint points, references included, and a point of SCE or DE is one order of one point. Every entry of the four cells of the previous release library (commit 0ebc7b8) is the same, as printed, with the same probe counts. sdfxtp_1 took more probes a point than the other cells (19.5 for D setup_rising, 20.5 for SCD setup_rising, 16.2 to 17.4 for the rest), and so did edfxtp_1's D tables (18.3 and 16.9). Why was not studied. The library's mean of 14.9 stays within the budget of 16.

The two orders of SCE and DE, pushout criterion, from this run:

.. list-table::
   :header-rows: 1

   * - table
     - order
     - at 0.01 ns on both pins (ps)
     - at 1.5 ns on both pins (ps)
     - largest difference between the orders (ps)
   * - sdfxtp_1 SCE setup_rising rise
     - D=0 SCD=1 / D=1 SCD=0
     - 145.9 / 276.0
     - 307.5 / 212.1
     - 131.9
   * - sdfxtp_1 SCE setup_rising fall
     - D=0 SCD=1 / D=1 SCD=0
     - 218.1 / 210.9
     - 503.6 / 533.0
     - 100.0
   * - sdfxtp_1 SCE hold_rising rise
     - D=0 SCD=1 / D=1 SCD=0
     - -86.3 / -143.6
     - -264.1 / -132.7
     - 131.4
   * - sdfxtp_1 SCE hold_rising fall
     - D=0 SCD=1 / D=1 SCD=0
     - -101.5 / -153.1
     - -394.2 / -507.6
     - 160.0
   * - edfxtp_1 DE setup_rising rise
     - D=1 Q=0 / D=0 Q=1
     - 118.6 / 346.7
     - 293.6 / 253.9
     - 230.6
   * - edfxtp_1 DE setup_rising fall
     - D=1 Q=0 / D=0 Q=1
     - 228.4 / 181.0
     - 540.1 / 507.1
     - 144.3
   * - edfxtp_1 DE hold_rising rise
     - D=1 Q=0 / D=0 Q=1
     - -115.4 / -275.5
     - -292.3 / -194.7
     - 162.8
   * - edfxtp_1 DE hold_rising fall
     - D=1 Q=0 / D=0 Q=1
     - -218.9 / -175.1
     - -533.0 / -503.5
     - 138.2

Which order is the larger changes across a table, so the written table follows one order at some points and the other elsewhere.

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
   * - sdfxtp_1
     - CLK
     - 2.0376
     - 2.0371
     - 2.0373
   * - sdfxtp_1
     - D
     - 1.7983
     - 1.7982
     - 1.7983
   * - sdfxtp_1
     - SCD
     - 1.9606
     - 1.9483
     - 1.9545
   * - sdfxtp_1
     - SCE
     - 4.2207
     - 4.2198
     - 4.2202
   * - edfxtp_1
     - CLK
     - 2.0374
     - 2.0369
     - 2.0371
   * - edfxtp_1
     - D
     - 1.9892
     - 1.9890
     - 1.9891
   * - edfxtp_1
     - DE
     - 3.6002
     - 3.5905
     - 3.5931

The same ``make library`` then characterised the CI sample alone from ``configs/ci.toml``, and ``bistable tie`` found every entry and index value of that library equal to the release library's, as printed, and the checkout's provenance equal to the release library's. ``make sample`` copied both libraries with their provenance records, wrote the orders of SCE and DE beside the release library (``doc/samples/bistable_tt.orders.json``, 89 kB) and wrote the SDF and SPEF samples from it.

Both libraries were built again at commit 535f464, whose provenance holds the new method digest over syntax trees, the SHA-256 of ngspice's ``spinit`` and the Python version, and whose ngspice runs start with ``-n`` (``make library WORKERS=7``, 50 min 12 s, with a full pytest run at lower priority on the same machine for its first 13 minutes). Each cell took the same number of constraint points and probes as in the table above. Every index value, every table entry and every pin figure of the release library and of the CI library equals the previous release's (commit 61c8b3d) as printed, 72 tables and 48 pin figures in each, and only the banner's provenance hash changed, to ``b1bcb8e6775d93f5fa3b9e64a3c43427574fd0f29c6cd42112ca23cb88d1bbf8``. No grid changed, because the D-to-Q study of dlxtp_1 kept its grid. ``bistable tie`` passed, and ``signoff run signoff/bistable.toml`` gave SIGNOFF PASS on the new release library. The drift baseline was recorded again from the CI sample of ``make ci-library`` at the same code, and only its provenance fields changed.

CI
--

``.ci/run`` was run to its end on a clean clone of main (commit bd54dc5) with an empty HOME, pinned to 2 cores with ``taskset -c 0,1``, while the other 6 cores were idle. It ended with exit 0 in 2,052 s (34.2 min), within the 45-minute budget, with all six cells in the sample.

.. list-table::
   :header-rows: 1

   * - step
     - time (s)
     - share
   * - apt and pip installs, netlist extraction, ``bistable liberty configs/ci.toml``
     - 28
     - 1 %
   * - ``bistable characterise configs/ci.toml`` (2 workers; dfxbp_1 74, dlxtp_1 53, dlclkp_2 57, dfrtp_4 267, sdfxtp_1 243, edfxtp_1 186)
     - 880
     - 43 %
   * - ``pytest`` (1,061 tests)
     - 578
     - 28 %
   * - ``signoff run signoff/ci.toml``
     - 97
     - 5 %
   * - ``signoff run signoff/bistable.toml``
     - 30
     - 1 %
   * - ``bistable tie``, ``bistable kitcompare`` and ``bistable synth``
     - 6
     - 0 %
   * - ``bistable unseen`` (154 points, 186 searches)
     - 210
     - 10 %
   * - ``bistable crosscheck``
     - 85
     - 4 %
   * - ``bistable paths`` (five designs and the SDF of six)
     - 138
     - 7 %

The CI sample took 5,336 probes in 377 ngspice runs and 1,451 CPU-s of ngspice: the delay points of every committed delay grid (sdfxtp_1's in four side states), the 16 pin capacitances, and 184 constraint points solved cold in 4,684 probes (23.6 to 27.0 a point, a point of SCE or DE counted once an order). Before commit bd54dc5 the cross-check simulated each cell in one deck, and the planted swaps of its tests each simulate every cell. The seven slow cross-check tests took 543 s in a full pytest run on all 8 cores before that commit, and 166 s on 6 cores after it (``taskset -c 2-7``), with at most 12 instances a deck and the decks side by side. A ``.ci/run`` on commit 7ed2bf9, before the change, was stopped during pytest and gives no figure.

Gates
-----

All from the 2-core ``.ci/run`` on commit bd54dc5 above, on the committed release library (the CI sign-off on the fresh CI library).

.. list-table::
   :header-rows: 1

   * - gate
     - figure
     - bound
   * - ``signoff run signoff/ci.toml``
     - SIGNOFF PASS, with the rebuilt check against ``doc/samples/bistable_ci.lib``, 122 of 122 arcs items and both planted faults (exchanged setup/hold, shifted raw file names) among its 6 passed checks
     - SIGNOFF PASS
   * - ``signoff run signoff/bistable.toml``
     - SIGNOFF PASS, OpenSTA and Yosys read the library with no warning, 122 of 122 arcs items; the arcs check notes that delays may be of any side state (``signoff/pending``, ``spec:tool:side_state_delays``)
     - SIGNOFF PASS
   * - provenance tie
     - the checkout hashes to the release library's ``aed4cd85...``
     - equal
   * - entry tie
     - every entry and index value of the fresh CI library equals the release library's, as printed
     - equal
   * - constraint agreement with the kit (``bistable kitcompare``)
     - median 12.87 % over 4,664 entries; per cell and table below
     - 25 %
   * - unseen points (``bistable unseen``, 154 points, 186 searches)
     - worst 1.69 ps against 2.86 ps (dfxbp_1 setup_rising rise_constraint at D 0.0126 ns, CLK 0.0421 ns); sdfxtp_1 worst 0.94 ps against 2.00 ps (D hold_rising fall at D 0.0672 ns, CLK 1.3375 ns), edfxtp_1 worst 9.75 ps against 21.88 ps (DE hold_rising fall at DE 1.15 ns, CLK 1.4 ns); dlxtp_1, dlclkp_2 and dfrtp_4 worst 0.56 of 2.08, 1.12 of 3.91 and 0.66 of 2.00 ps
     - 5 % or 2 ps
   * - cross-check (``bistable crosscheck``)
     - every setup, hold, recovery and removal of the six cells at the middle point of its grid works 5 % or 2 ps on its passing side and fails as far on the other, each order of SCE and DE at its own stored value (SCE setup rise at SCE 0.3367 ns, CLK 0.3775 ns: 175.3 ps with D low and SCD high, 253.4 ps written); the larger stored order equals the written value in all 8 SCE and DE tables; every pin capacitance within 0.33 % to 2.00 % of a resistor-driven charge (sdfxtp_1 D, 1.7983 against 1.7631 fF)
     - 5 %
   * - timed paths (``bistable paths``)
     - worst 3.83 % (reset release, recovery offset: OpenSTA 165.0 ps, ngspice 171.57 ps); scan shift worst 1.14 % (hold offset fall, 483.2 against 488.77 ps) with its SPEF read with no warning, arrival rise 342.2 against 340.15 ps; flop to flop worst 0.98 %, flop to latch worst 2.41 %, gated clock worst 1.24 %
     - 10 %
   * - SDF (``bistable paths``)
     - OpenSTA wrote the SDF of six designs and read each back with every check and delay annotated and no warning; the scan design holds 24 checks, 16 with COND, the enable design 8 checks, 4 with COND, and the reset design the RECOVERY and REMOVAL checks of dfrtp_4
     - no warning
   * - Yosys mapping (``bistable synth``)
     - 24 of 24 registers mapped, 12 onto dfxbp_1, 4 onto dfrtp_4, 4 onto dlxtp_1 and the 4 enabled registers ``held_q`` onto edfxtp_1; none onto sdfxtp_1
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
   * - sdfxtp_1
     - D setup_rising (when !SCE) rise / fall
     - 60 / 60
     - 27.23 / 4.37
   * - sdfxtp_1
     - D hold_rising (when !SCE) rise / fall
     - 126 / 126
     - 19.99 / 13.56
   * - sdfxtp_1
     - SCD setup_rising (when SCE) rise / fall
     - 40 / 40
     - 8.55 / 8.47
   * - sdfxtp_1
     - SCD hold_rising (when SCE) rise / fall
     - 70 / 70
     - 6.43 / 5.50
   * - sdfxtp_1
     - SCE setup_rising rise / fall
     - 77 / 77
     - 8.32 / 5.76
   * - sdfxtp_1
     - SCE hold_rising rise / fall
     - 99 / 99
     - 13.18 / 18.72
   * - edfxtp_1
     - D setup_rising (when DE) rise / fall
     - 63 / 63
     - 5.20 / 23.91
   * - edfxtp_1
     - D hold_rising (when DE) rise / fall
     - 80 / 80
     - 5.75 / 21.26
   * - edfxtp_1
     - DE setup_rising rise / fall
     - 63 / 63
     - 26.14 / 3.36
   * - edfxtp_1
     - DE hold_rising rise / fall
     - 63 / 63
     - 7.78 / 9.92

signoff writes a conditional arc under its related pin, pin and ``when`` (``CLK-D@!SCE``), and the kit's sdfxtp_1 and edfxtp_1 arcs have no ``when``, so each of these tables is compared with the kit's single table of its pin and timing type. The kit's SCE and DE tables hold one value a point, and ours the larger of the two orders. The cell medians are 14.22 % (dfxbp_1), 12.73 % (dlxtp_1), 18.66 % (dlclkp_2), 8.10 % (dfrtp_4), 12.09 % (sdfxtp_1) and 13.64 % (edfxtp_1). The gate is the library's median. Four tables lie over 25 % on their own: dlclkp_2 setup_rising fall_constraint at 29.63 %, sdfxtp_1 D setup_rising rise_constraint at 27.23 %, dfrtp_4 hold_rising rise_constraint at 26.96 % and edfxtp_1 DE setup_rising rise_constraint at 26.14 %. The goal of 10 % is met by dfrtp_4 alone. Where the project's criteria and the kit's differ was not studied.

Speed
-----

The architecture's budget is at most 16 probes per constraint point, both criteria and the reference, as a mean over a run. The release run above took 14.9, and the cold CI sample points 23.6 to 27.0 each, against about 28 expected.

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

Probe cache
-----------

The release library was rebuilt for the method code of the probe cache, at the code of commit 9556bb4, with ``make library WORKERS=6`` on an empty cache, while tests and the runs below shared the machine (1 h 2 min). The release step simulated 79,209 probes: 73,839 were looked up in the empty cache and missed, and the CI sample's 5,370 were simulated without reading it (``--fresh-sample``), and its CI step simulated the sample's 5,370 probes again without reading it. All 72 tables (6,394 entries) and 48 pin figures of the release library, and the 1,882 entries of the CI library, are the same as printed as those of commit e0db5b2, and both ties passed. The running process had loaded an earlier form of ``cache.py`` whose include-tree digests took longer to compute and gave the same keys, as the warm runs below show by finding every entry.

.. list-table::
   :header-rows: 1

   * - measurement
     - run
     - figure
   * - (a) CI sample cold, then again with its cache
     - ``taskset -c 6,7 bistable characterise configs/ci.toml --workers 2 --cache DIR`` twice, DIR empty before the first, at commit 9556bb4's code, with the library run above on the other cores
     - cold: 5,370 probes simulated (5,336 constraint and delay probes in 377 ngspice runs, and 34 capacitance probes), 923 s, 1,538 CPU-s of Python and ngspice together. Warm: no probe simulated, 5,370 hits, 17 s, 16.8 CPU-s, which is 1.1 % of the cold CPU-s (budget 5 %). The warm run wrote the same results files as the cold one, provenance hash included.
   * - (a) CPU-s that the hits saved
     - the same two runs
     - the warm run reported 1,511.6 ngspice CPU-s saved. The cold run's six cells reported 1,466 ngspice CPU-s for their constraint and delay probes, and the saved figure also holds the 34 capacitance probes, which that sum leaves out. ``tests/test_cache.py`` checks on one probe that a hit saves the CPU-s of the run that wrote it, to 0.5 ms.
   * - (b) release run with dfxbp_1's netlist text changed
     - the release step of ``make library`` run by hand, so that the netlist step would not extract the netlist again, in a copy of the checkout whose ``build/netlists/sky130_fd_sc_hd__dfxbp_1.spice`` had the width of one pfet (X4, gate D) changed from 0.42 to 0.46, ``taskset -c 4-7 python3 -m bistable.cli characterise configs/sky130hd_tt.toml --workers 4 --fresh-sample --cache`` with the cache of the release rebuild above, at commit aae89ce
     - 61,556 hits and 12,291 misses, and every miss was a probe of dfxbp_1: its 12,769 constraint and delay probes less the 478 of its CI sample. Every other cell simulated exactly the probes of its CI sample (dlxtp_1 488, dlclkp_2 440, dfrtp_4 829, sdfxtp_1 1,924, edfxtp_1 1,180) and read all the others, and the 5,373 probes of the sample, capacitance included, were simulated without reading the cache, as the release run must. 1,253 s on 4 cores, with 9,433.9 ngspice CPU-s saved.
   * - (c) release library built warm
     - the steps of ``make library`` after the netlist step, run by hand with ``taskset -c 4-7 python3 -m bistable.cli`` and 4 workers in the checkout at commit aae89ce with the cache of the release rebuild and of (b), then ``bistable tie`` against the committed release library
     - release step: 73,839 hits, no miss, and the sample's 5,370 probes simulated without reading the cache, 740 s on 4 cores with 11,049.7 ngspice CPU-s saved; the CI step simulated its 5,370 probes in 622 s. Both written libraries are the committed ones byte for byte, and both ties passed against the new release library and against the committed one.
   * - (d) size of the cache
     - ``build/cache`` after the release rebuild above
     - 79,203 entries for 79,209 probes (6 keys were shared by two probes each), 294 bytes an entry on average, 303 the median and 454 the largest (a constraint probe with five segments), against 512 allowed. The entries take 23.3 MB, but each file takes a 4 kB block on this machine's file system, so the folder holds 328 MB of disk.

The other commands were each run twice with the code of this change on 2 cores (``taskset -c 6,7``), with an empty cache before the first run, while the library run kept the other cores busy.

.. list-table::
   :header-rows: 1

   * - command
     - first run
     - second run
   * - ``bistable crosscheck configs/sky130hd_tt.toml --lib doc/samples/bistable_tt.lib --orders doc/samples/bistable_tt.orders.json``
     - 12 decks simulated, 92 s
     - 12 hits, 5 s, 168.7 ngspice CPU-s saved, the same report. The report of both runs equals, line for line, the report of the same command at commit e0db5b2, which had no cache.
   * - ``bistable unseen configs/sky130hd_tt.toml --lib doc/samples/bistable_tt.lib --workers 2``
     - 1,670 probes simulated, 227 s, PASS
     - 1,670 hits, 5 s, 304.7 ngspice CPU-s saved, the same report
   * - ``bistable drift configs/ci.toml --set ngspice.reltol=1e-4 --set ngspice.tmax_ps=20`` on dfxbp_1's setup_rising rise_constraint corners and first delay point, with the baseline of commit e0db5b2
     - 113 probes for the check and 81 for its put-back reruns simulated, 41 s
     - 194 hits, 3 s, 38.3 ngspice CPU-s saved, the same report but for its cost lines

``bistable bench`` and ``bistable refine`` were not run through the cache in this change.

Delay probes
------------

Both libraries were rebuilt for the delay probes of ``doc/method.rst`` (Delays and capacitance), whose unmeasured pins settle a full search window ahead of each measured edge, at the code of commit 6e502ae. ``make library WORKERS=7`` ran on an empty cache in 37 min 19 s, while the delay grid study below used 2 more cores for its first 11 minutes. Each cell took the same constraint points and probes as in the release run of the Library section, and every constraint table, index value and pin figure is the same as printed. ``bistable tie`` passed, with the provenance hash ``13945ff4152ab84d208f0d5aacc836c4e2b95a1184939765cdd81c68bffd8df6``, and the drift baseline was recorded again from the CI library of the same run. 24 of the 34 delay tables moved. The two libraries were compared entry by entry with ``liberty.read_written`` by a script written for this comparison, which is not committed.

.. list-table::
   :header-rows: 1

   * - table
     - entries moved
     - largest move (ps)
     - at transition, load
   * - edfxtp_1 CLK to Q cell_fall
     - 49 of 49
     - -57.20 (716.85 to 659.65)
     - 0.01 ns, 64.7 fF
   * - edfxtp_1 CLK to Q fall_transition
     - 49 of 49
     - -0.84 (54.76 to 53.92)
     - 0.01 ns, 0.5 fF
   * - sdfxtp_1 CLK to Q cell_fall
     - 49 of 49
     - +2.69 (835.18 to 837.87)
     - 0.0531 ns, 163 fF
   * - dfrtp_4 CLK to Q cell_fall
     - 49 of 49
     - +1.39 (578.22 to 579.61)
     - 0.01 ns, 53.4 fF
   * - dfxbp_1 CLK to Q cell_fall
     - 49 of 49
     - +1.22 (833.65 to 834.87)
     - 0.01 ns, 159 fF
   * - dlxtp_1 GATE to Q cell_fall
     - 49 of 49
     - +0.82 (785.58 to 786.41)
     - 0.01 ns, 160 fF
   * - dfxbp_1 CLK to Q_N cell_rise
     - 49 of 49
     - +0.63 (1529.81 to 1530.44)
     - 0.01 ns, 159 fF
   * - the other 17 tables that moved
     - 5 to 49
     - 0.08 at most
     -

The GATE-to-Q rise tables of dlxtp_1 did not move, because the latch's first measured edge already came 1.4 ns after D's edge. Nor did the tables of dlxtp_1 D to Q and dlclkp_2 CLK to GCLK, whose held pins keep one level from time zero, 2.0 ns ahead of the first measured edge. Only edfxtp_1 held a pushout. Its written CLK-to-Q fall at 0.5 fF now grows with the clock transition (324.59, 329.42, 340.35 and 364.98 ps at 0.01, 0.023, 0.053 and 0.122 ns), and ``tests/test_delay_probes.py::test_enable_flop_clk_to_q_fall_against_a_data_edge_far_ahead`` gives 325.35 ps and a fall transition of 53.94 ps at 0.01 ns and 0.5 fF with D 2.5 ns ahead of the clock, 0.76 and 0.02 ps from the written 324.59 and 53.92 ps (bounds 16.27 and 2.70 ps). The same test on the release library of commit da16ce7 found 380.60 ps written, 55.25 ps over.

The other moves come from the longer time between the first measured edge and the second, not from D. Scripts written for this study, not committed, ran the probes of the code of commit 6e502ae with the lead changed. At sdfxtp_1's largest move (0.0531 ns, 163 fF) the whole probe gave a cell_fall of 836.82, 837.87 and 838.07 ps with leads of 0.3, 1.2 and 2.4 ns, the slowest of the four side states each time, while moving D alone from two windows ahead to one changed it by 0.005 ps. At such loads Q is still settling towards its rail from the first edge when the second comes, because each edge waits only 0.8 ns and 30 ps per fF (``spec:probe:delay_stop`` in ``signoff/pending``). At 0.01 ns and 0.5 fF, moving every data and side edge from two windows ahead to one moved each probe kind's figures by at most the amounts below (``tests/test_delay_probes.py``, run before commit 6e502ae with its code), and the whole dfxbp_1 probe at one window against two moved CLK-to-Q rise by 0.152 ps and Q_N fall by 0.158 ps (``spec:probe:delay_settle``).

.. list-table::
   :header-rows: 1

   * - probe kind
     - largest move (ps)
   * - dfxbp_1 CLK to Q and Q_N
     - 0.0136
   * - dlxtp_1 GATE to Q
     - 0.0366
   * - dlxtp_1 D to Q, dlclkp_2 CLK to GCLK (the measured edges a window later)
     - 0.0000
   * - dfrtp_4 CLK to Q
     - 0.0033
   * - dfrtp_4 RESET_B to Q, CLK low and high
     - 0.0317
   * - sdfxtp_1 CLK to Q, four side states
     - 0.0091
   * - edfxtp_1 CLK to Q
     - 0.0156

The delay grids were studied again with the new probes, from the committed grids, on every arc whose probe changed (``bistable refine configs/sky130hd_tt.toml --classes rising_edge clear --workers 2 --cache DIR`` with DIR empty, at the code of commit 6e502ae, 11 min 20 s). Every arc passed in its first pass, so no grid changed. The shares of the bound (transition axis, load axis, cell centres) are 0.30, 0.12, 0.31 for dfxbp_1, 0.32, 0.09, 0.33 for dlxtp_1, 0.26, 0.25, 0.31 for dfrtp_4 rising_edge, 0.29, 0.38, 0.37 for its clear arc, 0.32, 0.09, 0.32 for sdfxtp_1 and 0.30, 0.37, 0.37 for edfxtp_1, the figures of the Grids section but for dfrtp_4 rising_edge's load axis (0.26 there). The combinational arcs were not studied again, because their probes did not change.

The longer probes cost little. Each cell's whole committed delay grid was simulated with the delay probes of commit da16ce7 and with those of commit 6e502ae, one worker each, the eight runs side by side in two batches on cores of their own while the first 2-core CI run below used two others:

.. list-table::
   :header-rows: 1

   * - cell
     - delay probes
     - ngspice CPU-s, da16ce7
     - ngspice CPU-s, 6e502ae
     - ratio
   * - dfxbp_1
     - 49
     - 26.0
     - 29.2
     - 1.12
   * - dfrtp_4 (CLK to Q and two side states of the clear arc)
     - 211
     - 160.8
     - 162.4
     - 1.01
   * - sdfxtp_1 (four side states)
     - 196
     - 118.1
     - 128.5
     - 1.09
   * - edfxtp_1
     - 49
     - 37.1
     - 39.4
     - 1.06
   * - the four cells
     - 505
     - 342.0
     - 359.5
     - 1.05

A flop probe at 0.01 ns grew by 1.1 ns at light loads and by 0.9 ns at heavy ones, whose first edge waits for the preconditioning pulse to settle anyway, and one at 1.5 ns became 0.3 ns shorter, because its second clock ramp now starts where D's fall ends and its own half crosses past the lead.

SCD at both levels of D
-----------------------

The SCD tables of sdfxtp_1 carry ``when : "SCE"``, which names no level of D, and were solved with D at SCD's old level only until commit 1e37477. ``tests/test_unseen.py::test_written_table_at_the_larger_side_state`` solves SCD hold_rising fall_constraint with the project's bisection at two points with D low and with D high and judges the larger against the written table. On the release library of commit 1e37477 it failed at both points:

.. list-table::
   :header-rows: 1

   * - SCD, CLK transition
     - D low (ps)
     - D high (ps)
     - written (ps)
     - error and bound (ps)
   * - 0.07125 ns, 0.040625 ns
     - -144.40
     - -162.31
     - -161.09
     - 16.69, 7.22
   * - 0.378 ns, 0.625 ns
     - -183.35
     - -194.13
     - -194.42
     - 11.06, 9.17

Every SCD table is now solved at both levels of D and written as the larger. The grid study ran on the two SCD classes from the committed grids, with the side states of this change, in a clone on 6 workers (``bistable refine configs/sky130hd_tt.toml --cells sky130_fd_sc_hd__sdfxtp_1 --classes SCD_setup_rising SCD_hold_rising --workers 6``, 13,524 probes, 5.5 min). SCD_setup_rising passed in its first pass (5 x 8, at 0.36, 0.57 and 0.32 of the bound on the constrained axis, the related axis and at cell centres). SCD_hold_rising gained the constrained transition 0.07125 ns and passed at 8 x 10 in its second pass (0.34, 0.33 and 0.30).

Both libraries were then rebuilt (``make library WORKERS=7``, 40 min 10 s, while short test runs used one or two other cores, provenance hash ``b024662b56cdea7a7e3814b80c6a40526c65d0b460ace0c8e83caa66b30d54b7``). sdfxtp_1 took 1,556 constraint points (1,296 before), 26,955 probes (17.3 a point) and 576 s, and its CI sample 80 points in 2,165 probes (27.1 a point). ``bistable tie`` passed, and the drift baseline was recorded again from the CI library of the same run (2,178 entries). Compared entry by entry with the release library of commit 1e37477 (a script written for this comparison, not committed), three tables moved and every other table and pin figure is the same as printed:

.. list-table::
   :header-rows: 1

   * - table
     - entries moved
     - largest move (ps)
     - at SCD, CLK transition
   * - SCD hold_rising fall_constraint
     - 80 of 80
     - +32.36 (-558.62 to -526.26)
     - 1.5 ns, 0.1325 ns
   * - SCD hold_rising rise_constraint
     - 80 of 80
     - +18.92 (-331.62 to -312.70)
     - 1.5 ns, 0.01 ns
   * - SCD setup_rising fall_constraint
     - 6 of 40
     - +1.34 (98.74 to 100.09)
     - 0.01 ns, 1.5 ns

The entries of the new constrained transition are compared with the old table's interpolation there. The stored levels of D, pushout criterion, from this run (``doc/samples/bistable_tt.orders.json``):

.. list-table::
   :header-rows: 1

   * - table
     - at 0.01 ns on both pins, D low / D high (ps)
     - at 1.5 ns on both pins, D low / D high (ps)
     - D low minus D high, over the table (ps)
   * - SCD setup_rising rise
     - 161.5 / 159.7
     - 315.5 / 308.9
     - +0.9 to +8.8
   * - SCD setup_rising fall
     - 269.8 / 273.4
     - 586.0 / 588.9
     - -12.5 to +1.3
   * - SCD hold_rising rise
     - -102.7 / -97.9
     - -284.7 / -276.2
     - -18.9 to -1.4
   * - SCD hold_rising fall
     - -127.9 / -145.3
     - -471.8 / -487.6
     - +6.0 to +32.4

D low is the larger at every point of the hold fall table and D high at every point of the hold rise table, so both hold tables took the level that the old side state had left out. The setup tables moved by 1.34 ps at most, because the old level was already the larger almost everywhere.

The checks that take part, on the rebuilt release library, each run once at the code of this change:

* ``test_written_table_at_the_larger_side_state`` gives -144.34 ps with D low against -144.43 ps written at 0.07125/0.040625 ns, and -183.34 against -183.25 ps at 0.378/0.625 ns, 0.09 ps each.
* ``bistable unseen`` (3 workers) holds both points on its list of found points and solves every SCD point at both levels. It passed, with the same worst as before (dfxbp_1 setup_rising rise at 0.0126/0.0421 ns, 1.69 ps against 2.86 ps). The SCD rows lie within 1.78 ps of their tables (hold fall at 1.15/1.425 ns, bound 19.23 ps).
* ``bistable crosscheck`` passed with each level of D at its own stored value in all four SCD tables. At the middle point of SCD hold fall (0.5 ns on both pins) the stored values are -235.0 ps with D low, which is written, and -247.9 ps with D high.
* ``bistable paths`` passed (worst 3.83 %, the reset-release recovery offset). The scan-shift hold side searched with D at SCD's new level gives the hold offsets 471.92 ps for a falling and 457.76 ps for a rising data edge, against 488.28 and 462.89 ps with D at the old level, and OpenSTA gives 468.20 and 453.70 ps on the rebuilt library (0.79 % and 0.89 %).
* ``bistable kitcompare`` on signoff's pairs gives a library median of 12.93 % over 4,684 entries. The SCD hold medians are 6.24 % (rise) and 8.28 % (fall), against 6.43 % and 5.50 % in the Gates section, and sdfxtp_1's median is 12.65 %.
* ``signoff run signoff/bistable.toml`` and ``signoff run signoff/ci.toml`` gave SIGNOFF PASS, 122 of 122 arcs items each.

The cross-check's margin of 5 % or 2 ps is wider than the gap between the two levels at many points, so a swap of the two levels' stored tables is not certain to be caught there, and no test plants one.

Written tables at the crease
----------------------------

The SCE, DE and SCD tables are written as the larger of their side states at every grid point. Where the larger side state changes inside an interval, the written surface creases there, and a bilinear patch across the crease can miss both side states by more than either misses alone. ``tests/test_unseen.py::test_written_table_at_the_larger_side_state`` solves edfxtp_1 DE hold_rising rise_constraint at DE 0.75 ns, CLK 1.0 ns with the project's bisection in both orders and judges the larger against the written table. On the release library of commit e9f340a it gave -213.24 ps with D=1 Q=0 and -212.02 ps with D=0 Q=1, against -197.40 ps written, an error of 14.62 ps against a bound of 10.60 ps.

The grid study now judges the written table as well (``doc/method.rst``, Grids). It ran on the six classes with side states from the committed grids, at the code of this change, one run a cell on 3 workers each, side by side, in a clone whose probes went to the main checkout's probe cache:

::

   bistable refine configs/sky130hd_tt.toml --cells sky130_fd_sc_hd__edfxtp_1 --classes DE_setup_rising DE_hold_rising --workers 3
   bistable refine configs/sky130hd_tt.toml --cells sky130_fd_sc_hd__sdfxtp_1 \
       --classes SCE_setup_rising SCE_hold_rising SCD_setup_rising SCD_hold_rising --workers 3

The edfxtp_1 run took 14 min with 20,329 probes (3,246 read from the cache), and the sdfxtp_1 run 17.5 min with 33,174 (3,270 read from the cache).

.. list-table::
   :header-rows: 1

   * - arc
     - passes
     - grids of the passes
     - last pass: first axis, second axis, cell centres
   * - sdfxtp_1 SCD_setup_rising
     - 1
     - 5 x 8
     - 0.36, 0.57, 0.32
   * - sdfxtp_1 SCD_hold_rising
     - 1
     - 8 x 10
     - 0.34, 0.33, 0.30
   * - sdfxtp_1 SCE_setup_rising
     - 1
     - 7 x 11
     - 0.64, 0.32, 0.58
   * - sdfxtp_1 SCE_hold_rising
     - 1
     - 9 x 11
     - 0.60, 0.31, 0.85
   * - edfxtp_1 DE_setup_rising
     - 2
     - 7 x 9, 8 x 9
     - 0.47, 0.38, 0.41
   * - edfxtp_1 DE_hold_rising
     - 3
     - 7 x 9, 9 x 11, 10 x 11
     - 0.52, 0.39, 0.35

The first pass of DE_hold_rising missed at 1.01 of the bound on the DE axis and 1.38 at cell centres, which each order's table alone had passed. DE_setup_rising passed each of its midpoints and centres in its first pass (0.64, 0.38 and 0.35), but its two axis errors together with the resolution came past the bound, and it gained the DE transition 1.25 ns. DE_hold_rising gained 0.625, 0.75 and 1.25 ns on the DE axis and 0.43875 and 0.666667 ns on the CLK axis.

``make library WORKERS=7`` rebuilt both libraries from the new grids in 17 min 26 s, because the four cells whose grids did not change read almost every probe of their later waves from the cache. The tie passed, and the provenance hash is ``70211035d362803804714baafceb04758c109f23f2584e2224f76297dcf75a3a``. The four DE tables of edfxtp_1 moved, and every other table and pin figure of the release library, the CI library and the drift baseline (2,178 entries) is the same as printed. At the old grid points of the DE tables the values moved by at most 0.085 ps. At the new points they lie below the old tables' interpolation by up to 8.64 ps (setup rise at 1.25/1.16667 ns), 4.90 ps (setup fall at 1.25/1.5 ns), 12.40 ps (hold rise at 0.625/1.16667 ns) and 14.74 ps (hold fall at 0.75/0.833333 ns).

The checks that take part, on the rebuilt release library, each run once at the code of this change:

* ``test_written_table_at_the_larger_side_state`` gives -213.16 ps with D=1 Q=0 and -212.04 ps with D=0 Q=1 against -207.82 ps written at DE 0.75 ns, CLK 1.0 ns, an error of 4.22 ps against 10.60 ps. Its two SCD points are unchanged (0.09 ps each).
* ``bistable unseen`` (3 workers) holds that point on its list of found points. It passed, with the same worst as before (dfxbp_1 setup_rising rise at 0.0126/0.0421 ns, 1.69 ps against 2.86 ps). The other DE points lie within 1.22 ps of their tables.
* ``bistable crosscheck`` and ``bistable paths`` passed (paths worst 3.83 %, the reset-release recovery offset), and the SDF samples did not change.
* ``bistable kitcompare`` on signoff's pairs gives a library median of 12.75 % over 4,796 entries, and edfxtp_1's median is 12.05 %. The DE setup rise table lies at 24.44 %.
* ``signoff run signoff/bistable.toml`` and ``signoff run signoff/ci.toml`` gave SIGNOFF PASS, 122 of 122 arcs items each.

Drift
-----

The committed baseline ``baselines/tt_025C_1v80.json`` was written by ``bistable drift configs/ci.toml --record`` from the CI sample that ``make ci-library`` had just characterised on 6 workers, with the method code of commit 3eaa3fa, which this work did not change. Its 2,146 entries were read from the results store, and ``bistable tie`` found that CI library equal to the committed release library, entry for entry. The drift runs below used the same method code. Each is named by the drift command's commit, and where a run was started before a commit, its ``bistable/drift.py`` differed from that commit only in how the report names and prints causes, never in what is simulated.

Spread
~~~~~~

Two whole reruns of the sample, with the store not used, were compared with the baseline side by side on the 8-core machine (each on 3 workers, with the first runs of the change kinds on the remaining 2 cores), just before commit 7685bce:

.. list-table::
   :header-rows: 1

   * - rerun
     - ngspice runs
     - largest difference of any of the 2,146 entries
   * - ``--no-store --workers 3``, the same chunks as the baseline's 6-worker run
     - 393
     - 0.000
   * - ``--set search.batch_size=7 --workers 3``, other chunk compositions
     - 825
     - 0.000

Every entry was reproduced exactly, so the tolerance does not have to cover any spread of the runs themselves. It is set to 0.2 ps or 0.1 % of the baseline value, whichever is larger, because two bisections of one point that end one step apart can differ by up to 0.14 ps (``doc/design_review.rst``, finding 16), and because a third of the drift of the tolerance fault's option change must stay above it.

Each change kind
~~~~~~~~~~~~~~~~

Each change was checked on dfxbp_1, the four corners of the setup_rising rise_constraint table with both criteria and the first delay point (CLK 0.01 ns, 0.5 fF), 16 entries, against the committed baseline. All but the last three rows are tests of ``tests/test_drift_changes.py``. The last three are runs of the same part, ``bistable drift configs/ci.toml --cells sky130_fd_sc_hd__dfxbp_1 --classes setup_rising rising_edge --edges rise_constraint --delay-points 1 --pins --set KEY=VALUE``, taken out of CI for its time (see CI below). All were run at commit 8bc07f9 with ``python3 -m pytest -s tests/test_drift_changes.py`` on 8 workers of an otherwise idle machine, before the three were taken out. The CPU-s are ngspice's.

.. list-table::
   :header-rows: 1

   * - change
     - setup_rising, largest
     - CLK->Q, largest
     - CLK->Q_N, largest
     - entries drifted
     - cause named
     - probes
     - CPU-s
   * - none (``--no-store``)
     - 0.000
     - 0.000
     - 0.000
     - 0
     - none
     - 113
     - 35.4
   * - tt_100C_1v80 header and 100 C, with ``--baseline``
     - -26.550 (pushout, 1.5/0.01 ns)
     - -3.035 (cell_fall)
     - -4.816 (cell_rise)
     - 15
     - corner
     - 112
     - 34.0
   * - the tt section's ``parameters_fet_tt.spice`` with the nfet_01v8 threshold 20 mV up
     - +112.915 (pass_fail, 1.5/0.01 ns)
     - +18.190 (cell_rise)
     - +21.994 (cell_fall)
     - 16
     - model file parameters_fet_tt.spice
     - 109
     - 30.1
   * - tmax 10 -> 20 ps
     - -3.113 (pushout, 1.5/0.01 ns)
     - 0.000
     - 0.000
     - 8
     - tmax
     - 113
     - 24.7
   * - tstep 10 -> 20 ps
     - 0.000
     - 0.000
     - 0.000
     - 0
     - none drifted
     - 113
     - 34.4
   * - doubled master-latch inverter and reltol 1e-4
     - +124.268 (pushout, 1.5/0.01 ns)
     - +21.252 (cell_rise)
     - +21.860 (cell_fall)
     - 14
     - netlist of dfxbp_1 in every table, reltol in both constraint tables
     - 117 and 63 put back
     - 37.1 and 30.5 put back
   * - method gear -> trap
     - +0.854 (pass_fail, 0.01/1.5 ns)
     - +0.071
     - +0.071
     - 5
     - method
     - 113
     - 30.9
   * - reltol 1e-3 -> 1e-4
     - -0.610 (pushout, 0.01/0.01 ns)
     - -0.005
     - -0.004
     - 4
     - reltol
     - 113
     - 32.9
   * - tmax 10 -> 4 ps
     - +0.977 (pushout, 0.01/1.5 ns)
     - 0.000
     - 0.000
     - 4
     - tmax
     - 113
     - 55.2

The "none" row is an earlier run of the same part, before commit 7685bce. tstep alone moved nothing, as expected, because ngspice takes its largest step from tmax, which every deck gives, and uses tstep only for the first step and the stop time. tmax 4 ps cost 1.7 times the CPU-s of the baseline's 10 ps, and 20 ps 0.7 times. tmax 5 ps and 2 ps could not be checked: ngspice aborted a setup probe with "Timestep too small" on the D source at about 5.6 ns, in the fifth and sixth bisection rounds (``spec:drift:tmax_abort`` in ``signoff/pending``). The delay tables do not move with tmax, because delay probes take their largest step from ``delay_tmax_ps`` (2 ps), and halving that to 1 ps moved no entry of the part by more than 0.094 ps (a run of the same part before commit 7685bce).

The tolerance fault's option change is tmax 10 -> 20 ps, the largest drift of the three option changes of the issue (method, reltol, tmax). Its largest drift, 3.113 ps at an entry of 252.3 ps, is 12 times the tolerance there (0.252 ps). The planted patch widens the tolerance to 5 ps or 2 %, and the test of that change fails.

With the doubled inverter and reltol 1e-4, the largest drifted entry of each of the 8 tables was rerun twice, once with each change put back. The inverter's share was the whole drift of every table (+124.57 ps of +124.27 ps at the pushout entry), and reltol's share was -0.43 and -0.31 ps in the two constraint tables, above their tolerances of 0.25 and 0.20 ps, and at most 0.005 ps in the six delay and slew tables. A run with reltol 1e-4 and a copy of ``parameters_fet_tt.spice`` that differs from the kit's by one comment line (at commit 8bc07f9) gave the model file a share of 0.000 ps in both tables, so reltol alone was named for the 4 drifted entries.

Whole check
~~~~~~~~~~~

``taskset -c 0,1 bistable drift configs/ci.toml --no-store --workers 2`` checked the whole sample, with the store not used, on 2 cores while the other 6 were idle, just before commit 7685bce. It found no drift in 22.7 min.

.. list-table::
   :header-rows: 1

   * - probe kind
     - probes
     - ngspice runs
     - CPU-s
     - CPU-s a probe
   * - constraint (184 points cold, both criteria)
     - 4,684
     - 329
     - 1,272.4
     - 0.272
   * - delay and slew (every delay grid, 2 ps tmax)
     - 652
     - 48
     - 935.9
     - 1.435
   * - pin capacitance (16 pins)
     - 34
     - 16
     - 76.6
     - 2.254
   * - all
     - 5,370
     - 393
     - 2,284.9 (38.1 CPU-min)
     -

That is 2.5 times the goal of 15 CPU-min for a change that keeps the probe cost, and the goal is not met (``spec:drift:budget`` in ``signoff/pending``). Both cores ran ngspice throughout, so the figure is for two busy cores, not for one idle core. The constraint probes cost 0.272 CPU-s here against 0.151 in the release run of commit 05f6b38 on 8 workers, and the CI runs below show the machine 1.3 to 1.7 times slower on this day than in earlier runs, but how much of the gap that explains was not measured. Meeting the goal needs fewer probes per cold sample point (25.5 now) and cheaper delay probes, whose 652 probes take 41 % of the CPU-s. A change of tmax to 20 ps costs about 0.7 times and to 4 ps about 1.7 times as much a constraint probe (the table above), and put-back reruns cost the largest drifted entry of each table once more per change (63 probes for two changes on the part above). In CI the check reads the store and simulates nothing.

CI with the drift bench
~~~~~~~~~~~~~~~~~~~~~~~

``.ci/run`` was run to its end three times on a clean clone of main with an empty HOME, pinned to 2 cores with ``taskset -c 0,1``, while the other 6 cores were idle. Each ended with exit 0, every test passing, SIGNOFF PASS on both configurations with the two drift faults caught, and no drift. Commit 750c72a differs from 72304d6 in documents and ``signoff/pending`` alone.

.. list-table::
   :header-rows: 1

   * - step
     - commit 6e502ae (s)
     - commit aae89ce (s)
     - commit 8cb751b (s)
     - commit e719ff7 (s)
     - commit 72304d6 (s)
     - commit 750c72a (s)
     - commit bd54dc5 (s), before the drift bench
   * - installs, netlist extraction, ``bistable liberty``
     - 21
     - 27
     - 24
     - 39
     - 36
     - 38
     - 28
   * - ``bistable characterise configs/ci.toml``
     - 574
     - 847
     - 746
     - 1,346
     - 1,448
     - 1,178
     - 880
   * - ``pytest``
     - 428
     - 692
     - 599
     - 1,008
     - 833
     - 944
     - 578
   * - ``signoff run signoff/ci.toml`` (its four faults)
     - 82 (60, five faults)
     - 101 (74, five faults)
     - 129 (94)
     - 165 (109)
     - 132 (88)
     - 158 (108)
     - 97
   * - ``signoff run signoff/bistable.toml``
     - 21
     - 24
     - 24
     - 43
     - 39
     - 44
     - 30
   * - ``bistable drift configs/ci.toml --store-only``
     - 1
     - 2
     - 2
     - 2
     - 2
     - 2
     -
   * - ``bistable unseen``
     - 140
     - 177
     - 173
     - 367
     - 306
     - 340
     - 210
   * - ``bistable crosscheck``
     - 45
     - 66
     - 104
     - 139
     - 79
     - 128
     - 85
   * - ``bistable paths``
     - 91
     - 129
     - 105
     - 206
     - 190
     - 213
     - 138
   * - other gates
     - 4
     - 4
     - 7
     - 9
     - 7
     - 9
     - 6
   * - all
     - 1,407 (23.5 min)
     - 2,069 (34.5 min)
     - 1,913 (31.9 min)
     - 3,324 (55.4 min)
     - 3,072 (51.2 min)
     - 3,054 (50.9 min)
     - 2,052 (34.2 min)

The run of commit 8cb751b, after the repairs of issue 21 and the rebuild for the new provenance, was made the same way and ended with exit 0 in 1,913 s (31.9 min), with 1,191 tests passing and one listed expected failure, SIGNOFF PASS on both configurations with the four faults caught, and no drift. Its characterise figure is the sum of the six cells' wall times, and the installs figure is what remains of the whole. It was made on a quieter day than the three runs before it, with the same CI sample (5,336 probes), so the budget row stays at their slower figures.

The run of commit aae89ce, with the probe cache, its tests and its planted fault, ended with exit 0 in 2,069 s (34.5 min), with 1,232 tests passing and one listed expected failure, SIGNOFF PASS on both configurations with the five faults caught, and no drift. It was made the same way while the runs of the probe cache measurements kept 4 of the other 6 cores busy. Its CI sample was simulated afresh (0 hits, 5,370 misses), and ``unseen`` (1,670 misses) and ``crosscheck`` (12 misses) found nothing that the sample had written.

The run of commit 6e502ae, with the delay probes and the rebuilt libraries of Delay probes, ended with exit 0 in 1,407 s (23.5 min), with 1,254 tests passing and two listed expected failures, SIGNOFF PASS on both configurations with 122 of 122 arcs items each and the five faults caught, and no drift. It was made the same way while the cost runs of Delay probes kept two to four of the other 6 cores busy for most of its first 7 minutes. Its CI sample took 5,336 constraint and delay probes, as before. The constraint tables and pin figures did not change, and the kit median (12.87 %), the worst unseen point (1.69 ps against 2.86 ps) and the 24 mapped registers are those of the Gates section. The timed paths, whose arrivals take the delay tables, gave flop to flop worst 0.93 %, flop to latch 2.36 %, gated clock 1.22 %, reset release 3.83 % (recovery offset) and scan shift 1.04 % (hold offset rise).

A second run, at commit 2c07036, which differs from 6e502ae in a shared test fixture and in documents alone, was made the same way with the other 6 cores idle. It ended with exit 0 in 1,415 s (23.6 min), the slower of the two: installs 17 s, CI sample 556 s, pytest 446 s, the CI sign-off 80 s (faults 59 s), the release sign-off 19 s, unseen 153 s, cross-check 49 s, paths 89 s and the drift check and the other gates 6 s, with the same tests, sign-off results and path figures.

The run of commit 3501bf6, with the SCD tables at both levels of D and the rebuilt libraries of SCD at both levels of D, was made the same way with the other 6 cores idle. It ended with exit 0 in 1,607 s (26.8 min), with 1,266 tests passing and two listed expected failures, SIGNOFF PASS on both configurations with 122 of 122 arcs items each and the five faults caught, and no drift: installs 19 s, CI sample 639 s (sdfxtp_1 197 s, 80 constraint points in 2,165 probes), pytest 520 s, the CI sign-off 85 s (faults 63 s), the release sign-off 21 s, unseen 160 s, cross-check 47 s, paths 110 s and the drift check and the other gates 6 s. Against the run of commit 2c07036 above, the CI sample holds 16 more constraint points of sdfxtp_1, and unseen, cross-check and paths each solve the second level of D. Which share of the 192 s more each of these took was not measured.

The run of commit 819f9ba, with the written tables judged by the grid study and the rebuilt libraries of Written tables at the crease, was made the same way while the other 6 cores were idle except for two single constraint searches of about 20 s each. It ended with exit 0 in 1,523 s (25.4 min), with 1,273 tests passing and two listed expected failures, SIGNOFF PASS on both configurations with 122 of 122 arcs items each and the five faults caught, and no drift: installs and the CI sample 638 s, pytest 483 s, the CI sign-off 82 s (faults 60 s), the release sign-off 17 s, unseen 140 s, cross-check 47 s, paths 111 s and the drift check and the other gates 5 s. The CI sample is the same as in the run of commit 3501bf6, because the corners of the DE tables did not move.

The three runs of commits e719ff7, 72304d6 and 750c72a are over the 45-minute budget, which stands in ``signoff/pending`` (``spec:budget:ci_2core``). The steps that the drift bench did not touch took 1.3 to 1.7 times as long as in the run of commit bd54dc5 (the CI sample 1,178 to 1,448 s against 880 s with the same probes), so on this day the CI without the drift bench would have taken about 2,860 to 2,880 s, over the budget too. The drift bench adds its tests (``tests/test_drift.py`` 24 s and ``tests/test_drift_changes.py`` 99 s on the same 2 cores, measured alone after the runs), its two faults in the CI sign-off and the 2 s gate, about 190 s in all. Commit e719ff7 ran the change kinds one after another, and commit 72304d6 runs them side by side.
