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

@@GRID_TABLE@@

@@GRID_TEXT@@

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

@@LIBRARY@@

@@CI@@
