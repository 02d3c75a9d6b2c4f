Results
=======

Every figure on this page names the run that made it. The runs were made on an 8-core machine of the project's kind, with ngspice 45, the sky130A kit installed under ``/opt/pdk``, and the configurations committed with this page.

Grids
-----

The committed grids of ``configs/sky130hd_tt.toml`` come from ``bistable refine configs/sky130hd_tt.toml --workers 8`` (report ``build/reports/refine.txt``), which started from the kit's index values (0.01, 0.5 and 1.5 ns on both constraint axes).

@GRIDS@

Library
-------

@LIBRARY@

Gates
-----

@GATES@

Speed
-----

@SPEED@
