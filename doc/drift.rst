Drift
=====

``bistable drift`` tells you, arc by arc, what moved in the library when a model file, an ngspice option or a corner changed, and which change moved it. It solves the CI sample's points again (every constraint table at the four corners of its committed grid with both criteria, every delay and slew table on its whole committed grid, every pin capacitance) and compares every entry with a committed baseline of the same points. The points are solved through the same steps as the CI sample, cold from the configured window and in the same chunks, so an unchanged configuration reproduces the baseline exactly.

Recording a baseline
--------------------

A baseline belongs to a kit corner, named after the shipped Liberty header of the run (``tt_025C_1v80``). Record it from the CI sample configuration:

.. code-block:: sh

   make ci-library
   bistable drift configs/ci.toml --record

This writes ``baselines/tt_025C_1v80.json``. Where the results store already holds the CI sample of the same provenance, as it does after ``make ci-library``, the values are read from it and nothing is simulated. The file holds:

.. list-table::
   :header-rows: 1
   :widths: 20 60

   * - key
     - contents
   * - ``written_by``
     - the command that wrote it
   * - ``provenance``
     - the run's own provenance and its hash: the model section, the digest of its resolved text and the SHA-256 of every model file it includes, vdd, temperature, the kit corner, every cell's netlist, the ngspice version, method, reltol, abstol, tstep and tmax, the thresholds, the table criterion, P, G, the constraint load, the search window and resolution, the deck templates and the method code
   * - ``configuration``
     - the ``[corner]``, ``[ngspice]``, ``[search]`` and ``[criteria]`` values of the run, from which a changed option is put back
   * - ``cells``
     - per cell, the netlist text, the labels of its arcs and input pins, and its tables of sample entries

The committed tt baseline holds 2,146 entries of the six cells and is 266 kB. A baseline whose provenance fields do not hash to its own hash, whose netlist text or configuration disagrees with its provenance, or that is garbled or cut short is refused. Record it again, and commit it, when the project's own method changes on purpose or a cell is added.

Checking a change
-----------------

State the change with a second run configuration or with ``--set`` on the configuration of the baseline:

.. code-block:: sh

   bistable drift configs/ci.toml                                  # nothing changed: reads the store, or simulates
   bistable drift configs/ci.toml --set ngspice.reltol=1e-4
   bistable drift configs/ci.toml --set corner.model_lib=/path/to/sky130.lib.spice
   bistable drift configs/ci.toml --set corner.liberty_header=libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_100C_1v80.lib \
       --set corner.temperature=100 --baseline baselines/tt_025C_1v80.json

Every key that ``--set`` takes is the configuration value behind one named provenance field (``ngspice.method``, ``ngspice.reltol``, ``ngspice.tmax_ps``, ``corner.model_lib``, ``criteria.pushout_pct`` and so on), and any other key is refused. A model file is changed by naming another model library whose section includes it. The changed configuration goes through every check of ``config.load``, so a value out of its range is refused before any simulation.

A run checks the baseline of its own kit corner. A change of corner (another header, temperature or supply) is checked against another corner's baseline only when ``--baseline`` names it, and a corner with no baseline stops with a message that names the baseline to record. A cell or arc of the library that the baseline lacks stops the check and names it.

``--cells``, ``--classes``, ``--edges``, ``--delay-points`` and ``--pins`` check a part of the sample, which the tests use to keep each change kind cheap. ``--no-store`` simulates even where the store holds the run, and ``--store-only`` fails rather than simulate, which is how ``make check`` runs it on the fresh CI sample. What the check and its put-back reruns simulate goes through the probe cache, so a second check of the same change reads every probe from the cache, while ``--no-cache`` simulates them all again.

Reading the drift table
-----------------------

An entry drifts when it moves by more than 0.2 ps or 0.1 % of its baseline value, whichever is larger. A capacitance is judged by the 0.1 % alone. The report prints the tolerance, P and G first, then the changed provenance fields, the cost of the run, one line per drifted entry, and the largest difference of every arc, drifted or not. The command exits 1 when any entry drifted, 0 when none did, and 2 when it refuses its inputs.

Each drifted line names its cause:

- One changed field is the cause of every drift.
- Where several fields changed, the largest drifted entry of each table is solved again with each change put back in turn (an option from the baseline's configuration, a netlist from the baseline's own text). A change's share is what putting it back takes away, and a change is named where its share exceeds the tolerance. The shares are printed in a table of their own.
- What cannot be put back (model files, the ngspice version, the deck templates, the method code, the header's thresholds at the same corner) is named together, and a model file is named alone only when it is the only such field.
- A changed method code is named, and the line asks you to record the baseline again with ``--record``, because the project's own method moved.
- A drift with no changed field is irreproducible. The report is written, and the command stops with an error.

This is the report of the corner change above, on one cell, the corners of one constraint table and one delay point (``tests/test_drift_changes.py``, ``test_corner_change_needs_its_baseline``, at the code of this page):

.. code-block:: text

   changed provenance fields: corner tt_025C_1v80 -> tt_100C_1v80 (temperature 25 -> 100 C)
   cost of the check:
     constraint: 111 probes in 17 ngspice runs, 32.8 CPU-s, 0.296 CPU-s a probe
     delay: 1 probes in 1 ngspice runs, 1.4 CPU-s, 1.420 CPU-s a probe
     all: 112 probes in 18 ngspice runs, 34.2 CPU-s (0.6 CPU-min)

   cell                      arc                   table                      point           baseline  now      difference  tolerance  cause
   sky130_fd_sc_hd__dfxbp_1  CLK->Q rising_edge    cell_fall                  0.01 ns 0.5 fF  302.088   299.052  -3.035 ps   0.302      corner
   sky130_fd_sc_hd__dfxbp_1  CLK->Q rising_edge    cell_rise                  0.01 ns 0.5 fF  284.662   284.090  -0.572 ps   0.285      corner
   sky130_fd_sc_hd__dfxbp_1  CLK->Q rising_edge    fall_transition            0.01 ns 0.5 fF  21.522    22.532   +1.009 ps   0.200      corner
   sky130_fd_sc_hd__dfxbp_1  CLK->Q rising_edge    rise_transition            0.01 ns 0.5 fF  27.345    28.651   +1.306 ps   0.200      corner
   sky130_fd_sc_hd__dfxbp_1  CLK->Q_N rising_edge  cell_fall                  0.01 ns 0.5 fF  337.013   337.686  +0.672 ps   0.337      corner
   sky130_fd_sc_hd__dfxbp_1  CLK->Q_N rising_edge  cell_rise                  0.01 ns 0.5 fF  358.268   353.451  -4.816 ps   0.358      corner
   sky130_fd_sc_hd__dfxbp_1  CLK->Q_N rising_edge  fall_transition            0.01 ns 0.5 fF  18.257    19.514   +1.257 ps   0.200      corner
   sky130_fd_sc_hd__dfxbp_1  CLK->Q_N rising_edge  rise_transition            0.01 ns 0.5 fF  23.828    24.239   +0.411 ps   0.200      corner
   sky130_fd_sc_hd__dfxbp_1  D setup_rising (CLK)  rise_constraint pass_fail  0.01/0.01 ns    41.003    42.285   +1.282 ps   0.200      corner
   sky130_fd_sc_hd__dfxbp_1  D setup_rising (CLK)  rise_constraint pass_fail  0.01/1.5 ns     -22.229   -16.919  +5.310 ps   0.200      corner
   sky130_fd_sc_hd__dfxbp_1  D setup_rising (CLK)  rise_constraint pass_fail  1.5/0.01 ns     195.911   171.069  -24.841 ps  0.200      corner
   sky130_fd_sc_hd__dfxbp_1  D setup_rising (CLK)  rise_constraint pass_fail  1.5/1.5 ns      110.461   93.311   -17.151 ps  0.200      corner
   sky130_fd_sc_hd__dfxbp_1  D setup_rising (CLK)  rise_constraint pushout    0.01/1.5 ns     -8.557    -6.299   +2.258 ps   0.200      corner
   sky130_fd_sc_hd__dfxbp_1  D setup_rising (CLK)  rise_constraint pushout    1.5/0.01 ns     252.307   225.757  -26.550 ps  0.252      corner
   sky130_fd_sc_hd__dfxbp_1  D setup_rising (CLK)  rise_constraint pushout    1.5/1.5 ns      133.655   111.194  -22.461 ps  0.200      corner

   largest difference of each arc:
   cell                      arc                   largest     at                                   drifted
   sky130_fd_sc_hd__dfxbp_1  CLK->Q rising_edge    -3.035 ps   cell_fall 0.01 ns 0.5 fF             4
   sky130_fd_sc_hd__dfxbp_1  CLK->Q_N rising_edge  -4.816 ps   cell_rise 0.01 ns 0.5 fF             4
   sky130_fd_sc_hd__dfxbp_1  D setup_rising (CLK)  -26.550 ps  rise_constraint pushout 1.5/0.01 ns  7

   DRIFT: 15 entries of 3 arcs

A constraint point reads ``D transition/CLK transition``, and a delay point ``transition load``. Setup at a slow D edge and a fast CLK edge (1.5/0.01 ns) fell by 26.6 ps at 100 C, close to the 24 ps by which the kit's own dfxbp_1 setup moves between its two tt headers (``doc/design_review.rst``, finding 20).

Limits
------

ngspice 45 aborts a dfxbp_1 setup probe with "Timestep too small" on the D source at about 5.6 ns when tmax is 5 ps or 2 ps with tstep at 10 ps, so a tmax change to those values cannot be checked. A tmax of 4 ps and of 20 ps runs. This stands in ``signoff/pending``. The whole check of the six cells with the store not used costs more than its goal of 15 CPU-min, and ``doc/results.rst`` gives the measured figure.
