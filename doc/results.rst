Results
=======

Every figure on this page names the run that made it. The runs were made on an 8-core machine of the project's kind, with ngspice 45, the sky130A kit installed under ``/opt/pdk``, and the configurations committed with this page. CPU-seconds depend on how busy the machine was, because its cores slow each other down, so each figure says how many cores were busy.

Grids
-----

The committed grids of ``configs/sky130hd_tt.toml`` come from the grid study, which first ran from the kit's index values (0.01, 0.5 and 1.5 ns on both constraint axes) with a cap of 10 points an axis and reached 10 by 10 on both constraint arcs. The setup_rising grid missed its bound there (1.08 of the bound on the related axis), so the study was run on from those grids with the count limit of 24 points an axis, one arc at a time:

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

Neither arc met the study's own rule. From pass 2 on, every single midpoint and cell centre was within the bound, yet some cells still had two axis errors that added up to more than it, so the study kept inserting. The errors did not shrink as the intervals were halved. setup_rising pass 4, which halved more intervals at small slews and filled the related axis to its count limit, was worse than pass 3 (0.90 against 0.70 on the constrained axis, 0.94 against 0.59 at cell centres). An interpolation error that comes from curvature falls by four for each halving, so this points at scatter in the solved values themselves, of up to about 1.8 ps where the 2 ps floor applies. Its source was not found in this session. The setup run was stopped when it had begun the midpoints of pass 5, and the hold run when it had solved the new grid points of pass 3, because at that rate neither could end before the count limit and the library run it would have needed did not fit this session.

The committed grids are the pass 2 grids of both arcs: 13 by 16 for setup_rising and 14 by 16 for hold_rising, where every midpoint and cell centre is within the bound on its own and the worst is 0.82 of it. The study's rule is not met on either arc, and both stand in ``signoff/pending`` with these figures. The unseen-point gate below judges the committed tables. The CLK-to-output grid (the kit's seven transitions and seven loads) passed the first study at 0.30 of the bound and was not studied again.

Before the study, ``bistable unseen`` solved the two setup_rising rise_constraint points that a separately written bisection had found out of bound, with the project's own bisection, against the earlier committed table (run on the 10 by 10 library, 1 worker):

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

Both missed, so the grid had to be refined there. Both points stay on the fixed unseen list, and the figures against the committed library are in the gate table below.

Library
-------

``make library WORKERS=8`` built the release library from the committed grids on an otherwise idle machine: 864 constraint points (13 by 16 setup_rising and 14 by 16 hold_rising, both edges) and 49 delay points, in 21,393 probes and 1,368 decks, 20,409 CPU-s of ngspice and 2,808 s of wall time for the characterisation on 8 busy cores. The constraint points took 21,344 probes, 24.7 a point with both criteria and the reference, and 20,289 CPU-s, 23.5 a point (0.95 CPU-s a probe). The 16 CI sample points were solved first, then 254 seed points from the full window and 594 points from brackets around their seeds' interpolation. The run's provenance hash is ``e70b6ee0a3b12e4c82f812c2656b32c1df697e8c2248cf8580a2d20561910b96``.

The same ``make library`` then characterised the CI sample alone from ``configs/ci.toml`` (502 probes in 35 decks, 456 CPU-s, 250 s), and ``bistable tie`` found every entry and index value of that library equal to the release library's, as printed, and the checkout's provenance equal to the release library's. A CI sample characterised earlier in the session, on 2 workers of a machine with every core busy, also equalled the release library at every entry.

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

``make sample`` committed ``doc/samples/bistable_tt.lib`` and ``doc/samples/bistable_ci.lib`` with their provenance records.

CI
--

@@CIRUN@@
