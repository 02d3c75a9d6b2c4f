Method
======

The bench solves every table of a cell from its own ngspice runs on the netlist that Magic extracts from the kit's layout, C-only (``ext2spice cthresh 0``), with the corner's section of ``libs.tech/combined/sky130.lib.spice`` resolved into its ``.include`` lines. The Liberty writer only formats the results store, so a library can be rewritten from stored results without any simulation.

Thresholds
----------

Delay and slew thresholds and the slew derate are read from the shipped Liberty header of the corner and written unchanged into the bench's header. An input edge is a straight ramp whose lower-to-upper threshold time equals the table's transition times the derate, so its full ramp lasts ``transition * derate / ((upper - lower) / 100)``. With the tt header this is ``transition / 0.6``. A written output transition is the measured lower-to-upper time divided by the derate.

Probes
------

A probe is one instance of the cell in a batch deck, with its own sources and load. Many probes share one transient, one deck per worker, and each worker runs one ngspice process at a time in its own run folder with ``OMP_NUM_THREADS=1``. A run fails, and nothing of it is measured, when ngspice exits non-zero, prints an error or abort line, writes no raw file, lacks a saved vector, or stops short of tstop.

Every probe starts from a known state. A fast clock pulse with D at a chosen level sets Q to the opposite of the value that the measured edge must produce, so every measured edge is a real transition.

.. list-table::
   :header-rows: 1

   * - constraint
     - constrained edge
     - expected Q
   * - setup_rising, rise_constraint
     - D rises before CLK
     - holds 0, rises on CLK, holds 1
   * - setup_rising, fall_constraint
     - D falls before CLK
     - holds 1, falls on CLK, holds 0
   * - hold_rising, rise_constraint
     - D rises after CLK, was low
     - holds 1, falls on CLK to the captured 0, and does not glitch back
   * - hold_rising, fall_constraint
     - D falls after CLK, was high
     - holds 0, rises on CLK to the captured 1, and does not glitch back

Setup is the time by which D's delay-threshold crossing precedes CLK's, and hold the time by which it follows.

Criteria
--------

Each probe is judged against its expected output, over the whole observation window, by two criteria. Both results are kept for every table point, and the Liberty tables take the one that the run configuration names (pushout by default).

.. list-table::
   :header-rows: 1

   * - criterion
     - passes when
   * - pass-fail
     - the expected transition crosses the output delay threshold, and every hold interval stays on its side of it
   * - pushout
     - the transition's delay from its launching pin is at most (1 + P/100) times the reference delay, and every hold interval stays within G % of its rail

P and G are 10 % by default. The reference delay of a table point is measured once, at the same slews and load, with D's edge a full window away from the clock's, and it must pass its own criterion with a positive delay.

Search
------

Each table point, edge and criterion is solved by bisection of the offset. The first round probes both ends of the starting window (-800 to 1200 ps). Where the low end passes or the high end fails, the open end is moved out, each time twice as far, up to the configured count. A bracket that still cannot be formed stops the run with a message naming the cell, arc and point and the outcomes seen. The search ends when the bracket is narrower than the resolution (0.1 ps), and the passing end is the value. The pass-fail search starts from the solved pushout value, which always passes it.

Delays and capacitance
----------------------

A delay probe has two measured clock edges: Q rises and Q_N falls on the first, and the reverse on the second. Before each edge the outputs must sit within G of their old rails, so a load too heavy for the preconditioning edge to settle is an error. Both outputs carry the table's load. Output slews of a few tens of picoseconds need a finer largest time step than the constraint searches, so delay and capacitance decks use ``delay_tmax_ps`` (2 ps) where constraint decks use ``tmax_ps`` (10 ps).

Pin capacitance is the charge drawn from the pin's source over each edge, divided by the supply, with the other inputs held at each side state and the largest kept.

Grids
-----

The committed grids come from ``bistable refine``, which starts from the grids of the run configuration and solves the midpoint of every interval on both axes and the centre of every cell. Where the axis errors and twice the resolution add up to more than 5 % or 2 ps, it splits the interval into as many parts as the square root of its error share asks for, and it goes on until every midpoint and every cell centre passes. An axis holds at most 24 points, a count limit that only stops a runaway study, and an arc that misses its bound there is reported and the command exits 1. The grid points of the first pass are solved from the full window, and every other point starts from a bracket around its interpolation on the grid already solved, which the bracket check keeps safe.

Release library and CI sample
-----------------------------

``make library`` solves every point of every committed grid into ``build/results/tt`` and writes ``build/lib/tt/bistable_tt.lib``. It solves the CI sample's points first and alone, cold from the full window, and then the rest: every other row and column and the last ones from the full window, and the points between them from brackets around their interpolation.

``configs/ci.toml`` names the CI sample. It takes every setting of the release configuration and keeps only the four corners of each constraint grid, with every delay grid and every pin capacitance whole, in its own results folder ``build/results/ci``. Because its points are exactly the release run's first search, in the same order, both runs render the same decks and print the same values. ``make sample`` commits both libraries with their provenance records (``doc/samples/*.provenance.json``).

In CI the release library is not rebuilt. ``bistable tie`` ties it to the checkout in two ways.

.. list-table::
   :header-rows: 1

   * - tie
     - fails when
   * - provenance
     - the hash of the provenance recomputed from the checkout (corner, models, every cell's netlist, ngspice version, options, search settings, criteria, thresholds, deck templates, method code, cells and grids) differs from the hash that the release library carries; the report names each field that differs
   * - entries
     - an entry or index value of the fresh CI library differs from the release library's at the same point, as printed, or a table or pin capacitance is written in one library only

Either failure means that the committed release library is stale. Rebuild it with ``make library sample``.

Magic writes the coupling capacitors of a layout in a different order and numbering on every extraction. ``bistable netlist`` sorts them by their nodes and value and numbers them afresh, so the netlist and its hash do not change when nothing else did.

Unseen points
-------------

``bistable unseen`` reads every constraint table of the library that it is given, matches its axes by name, and solves fresh points with the project's bisection, each started from a bracket around the table's own value. For each table it takes four points off the grid in both axes (fractions 0.3 to 0.7 of an interval, never its midpoint): one in the last interval of both axes, one in the first interval of the constrained axis and the last of the related one, the reverse, and one near the middle of the table. It adds the points that a separate check once found out of bound (``FOUND`` in ``bistable/unseen.py``), which stay on the list after the grid passes them. The gate fails when any point is off its interpolated table value by more than 5 % or 2 ps, whichever is larger.
