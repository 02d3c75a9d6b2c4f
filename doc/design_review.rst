Design review
=============

The first plan of the bench was reviewed before any design work, and a second review added the cases at the end of the table. Each finding has a row here with its severity, the fix or the reason for none, and the test or run that covers it. A row whose part is not built yet says so plainly, and the part stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 28 30

   * - #
     - severity
     - failing case
     - fix
     - test or run that covers it
   * - 1
     - high
     - dlxtp_1 setup_falling at GATE 0.01 ns, D 0.01 ns, 2 fF: a transparent latch's Q is launched by D, so a GATE-to-Q reference is negative and no bracket forms.
     - Every expected output transition names the pin that launches it (``Transition.launch`` in ``bistable/crossings.py``). Latch setup is judged on the D-to-Q delay against a D-to-Q reference taken with GATE falling a full window after D, and Q must keep the new value after GATE falls (``arcs.latch_constraint_probe``).
     - ``tests/test_arcs.py`` checks that every arc's reference probe of dfxbp_1, dlxtp_1 and dlclkp_2 passes its own criterion with every reference delay positive, at the four corners of the slew range and both edges, and that a setup far too late and a hold far too early fail both criteria. The dlxtp_1 tables are solved at tt by the release run (``doc/results.rst``).
   * - 2
     - high
     - dlclkp_2 GATE hold fall and setup rise: a clipped or missing pulse ends low like a whole one, so an end-value check passes both ends of the bracket.
     - Both criteria judge the expected waveform over the whole window as a sequence of holds and transitions, so a gated pulse must rise within P, stay within G of the supply until CLK falls, and fall within P.
     - ``tests/test_criteria.py`` builds a whole pulse, a clipped pulse and a missing pulse, and the clipped and missing ones fail. A GCLK rise or fall just over (1 + P/100) times its reference fails pushout and passes pass-fail, and one just under passes both. The dlclkp_2 tables are solved at tt by the release run (``doc/results.rst``).
   * - 3
     - high
     - One probe of a batch fails to converge, ngspice aborts the transient, writes a partial raw file and exits 0, and every probe is judged on a cut waveform.
     - ``bistable.ngspice.run`` and the probe chunks of ``bistable.batch`` fail a run on a non-zero exit, an error or abort line in the log, a missing raw file or vector, and a last time point short of the stop time, in a chunk probe by probe. A failed run is never measured.
     - ``tests/test_ngspice.py`` runs a deck built to abort and a deck that stops short, and ``tests/test_batch.py`` a chunk whose middle probe aborts; all must raise, and no raw file may be left. There is no cache yet, so the check that nothing was cached is not written (the cache stands in ``signoff/pending``).
   * - 4
     - high
     - Refinement as first planned costs 8 to 12 CPU-h, far over the CI limit.
     - Grids are chosen once by ``bistable refine`` and committed in the run configuration. The reference is measured once per point. The corners of every table are solved from the full window, and finer waves start from brackets around predictions from the points already solved. CI solves a fixed sample (``configs/ci.toml``), and the whole library is built by ``make library`` outside CI and committed.
     - The timed ``.ci/run`` on a clean clone pinned to 2 cores and the timed ``make library`` run, both in ``doc/results.rst``. The release run of the four cells built so far took 13.9 probes and 2.0 CPU-s of ngspice per constraint point, within the budget of 16 probes.
   * - 5
     - high
     - dfrtp_4 RESET_B to Q fall_transition has its knee in the last slew interval, and a delay grid capped at 7 points cannot add a point.
     - Every axis may grow to the count limit of 24 points (``COUNT_LIMIT`` in ``bistable/refine.py``).
     - ``bistable refine`` runs the study on every delay arc (dfxbp_1 CLK to Q and Q_N, dlxtp_1 GATE to Q and D to Q, dlclkp_2 CLK to GCLK, dfrtp_4 CLK to Q and RESET_B to Q), and signoff's arcs check judges between points. The study of dfrtp_4's clear arc grew its transition axis from 7 to 9 points, both new ones (0.863 and 1.075 ns) in the last interval, and its load axis to 9 (``doc/results.rst``).
   * - 6
     - medium
     - dfxbp_1 hold_rising rise, where the 2 ps floor applies: both axes pass their midpoint test, yet a cell centre is off by more than 2 ps.
     - The study also solves cell centres and accepts a cell only where the axis errors plus twice the resolution stay within the bound. The resolution is 0.1 ps.
     - The unseen-point gate (``bistable unseen``), whose points lie off the grid in both axes and include the last interval of each, runs in every CI run.
   * - 7
     - medium
     - The tolerance fault changes tstep while tmax is in the deck, so nothing drifts and the test fails on a clean copy.
     - The baseline is written by ``bistable drift --record`` from the CI sample, which every run solves cold in the same chunks, so an unchanged configuration renders the same decks. The tolerance is 0.2 ps or 0.1 %, above the measured spread (none: reruns of the whole sample on 3 workers and with 7 probes a chunk reproduced every entry exactly) and at most a third of the drift of the fault's option change, tmax 10 to 20 ps (3.11 ps, twelve times the tolerance at that entry).
     - ``tests/test_drift_changes.py``: ``test_tstep_alone_moves_nothing`` expects no drift from tstep 10 to 20 ps because tmax is in every deck, and ``test_coarser_tmax_flagged_with_its_cause`` expects the tmax drift flagged with its cause. The ``drift_tolerance`` fault in ``signoff/ci.toml`` widens the tolerance in a copy, and that test fails there. The spread runs are in ``doc/results.rst``.
   * - 8
     - medium
     - A changed G is a cache hit judged at the old level, and an interrupted run leaves a library built from two model versions.
     - Results files carry the run's provenance hash, are written by rename, and the Liberty writer refuses mixed provenance. The probe cache's key holds every setting applied in Python (thresholds, P, G, the expected output and its windows), and an entry keeps the crossings, the worst value of every hold window and the final value, from which both criteria are judged afresh on every run.
     - ``tests/test_liberty.py`` refuses mixed provenance in both file orders and checks the write by rename. ``tests/test_cache.py``: ``test_pushout_and_glitch_limits_change_the_key`` (P and G each doubled), ``test_output_threshold_changes_the_key``, and ``test_criteria_are_judged_afresh_from_a_kept_observation``, where one kept observation passes pushout at G 10 % and fails it at G 0.01 %.
   * - 9
     - medium
     - A baseline taken with one criterion and constraint load, checked with another, is called irreproducible instead of naming the change.
     - The provenance holds the criterion, the constraint load, the windows and a hash of the deck templates (``bistable/provenance.py``), and ``bistable drift`` names every field that changed as the cause of a drift.
     - ``tests/test_drift.py``: ``test_each_changed_field_named`` gives the baseline each configuration field in turn at another value (method, abstol, tstep, tmax, delay tmax, criterion, P, G, constraint load, capacitance transition, window, resolution, widen count, max rounds, warm window, batch size, temperature) and expects that field named, and ``test_each_fixed_field_named`` does the same for the ngspice version, the deck templates and the thresholds.
   * - 10
     - medium
     - Constraint entries 20 % high throughout pass a 25 % median.
     - No change to the gate. The specification gives 25 % with a 10 ps floor for constraint entries, the median is printed on every run and 10 % is the goal.
     - ``bistable kitcompare`` in every CI run, with its histograms in ``build/reports/kitcompare.txt`` and ``.png``.
   * - 11
     - medium
     - setup_rising and hold_rising exchanged, or every setup doubled: a path check that compares only arrivals never reads the constraint tables.
     - The path check also compares capture: ngspice bisects the capture offset at which the capturing flop fails, against OpenSTA's zero-slack offsets for setup and hold.
     - ``bistable paths`` in every CI run, and ``tests/test_paths.py`` runs it on a copy of the Liberty with the two timing types exchanged, which must fail.
   * - 12
     - low
     - A header whose derate is not 1: dividing where Liberty multiplies gives ramps 4 times too slow at a derate of 0.5.
     - The threshold time is the transition times the derate, and written transitions are the measured time divided by the derate.
     - ``tests/test_thresholds.py`` and ``tests/test_liberty.py`` on ``tests/cases/header_derate05.lib`` (derate 0.5, 30/70 % thresholds).

Second review
-------------

The second review read the plan and the specification and simulated nothing. Its cases were checked against the bench as built.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 28 30

   * - #
     - severity
     - failing case
     - fix
     - test or run that covers it
   * - 1
     - high
     - CI signs off a sample of cells, so a writer fault on a cell outside the sample lands unseen, and the six cells cost more than the CI limit on 2 cores.
     - CI characterises every cell and every arc of the library at a fixed sample of points (``configs/ci.toml``), and runs ``signoff run signoff/ci.toml`` whole on that library, with the planted writer fault. It also runs ``signoff run signoff/bistable.toml`` whole on the committed release library, and every accuracy gate judges that library. Decks are split by count, not by the number of workers, so a 2-core run renders the same decks.
     - ``.ci/run`` (``make check``). With all six cells in the sample it took 2,052 s on 2 cores on a clean clone of commit bd54dc5 (``doc/results.rst``).
   * - 2
     - medium
     - Recovery, removal and pin capacitance have no independent check, so a factor of 2 or an exchange passes every row.
     - ``bistable crosscheck`` reads the written Liberty and checks each written pin capacitance within 5 % of a resistor-driven charge measured by ngspice's own integral, and each setup, hold, recovery and removal value at one grid point (it must work 5 % or 2 ps above the value and fail the same margin below it), in a deck written apart from the characterisation.
     - ``bistable crosscheck`` in every CI run, with dfrtp_4's recovery_rising and removal_rising at the middle point of each written table, and ``tests/test_crosscheck.py``, which checks that values far too large fail, and that copies of the CI library with setup and hold exchanged, recovery and removal exchanged, rise and fall tables exchanged, or recovery and removal negated each show an unexpected outcome.
   * - 3
     - medium
     - A drift report that lists every changed provenance field blames a comment-only model change for a reltol drift, and blames another cell's netlist for an irreproducible drift.
     - Where more than one field changed, the largest drifted entry of each table is rerun with each changed option, and the cell's own netlist, put back one at a time, and what cannot be put back (model files among them) is named only for the share that remains. A netlist change counts only for its own cell's entries.
     - ``tests/test_drift_changes.py::test_two_changes_each_named_for_its_share`` (doubled inverter and reltol 1e-4, each named with its share) and ``tests/test_drift.py::test_other_cells_netlist_never_blamed``. A comment-only model change together with reltol was run once (``doc/results.rst``, Drift).
   * - 4
     - medium
     - The provenance omits the measurement code, so results of two measurement methods mix in one library and a deliberate code change reads as irreproducible.
     - The provenance holds ``method_code``, the digest of the code of the measurement, search, deck and reader modules and of every package module they import (row 29), so the writer's provenance check refuses results of two methods.
     - ``tests/test_provenance.py`` checks that a changed method module changes the digest and that a missing one fails, and ``tests/test_liberty.py`` that mixed provenance is refused.

Review of the second plan
-------------------------

The second plan moved CI to a fixed sample of every arc, warm-started the searches and drove probes with ``alter`` on one cell instance. It was reviewed by reading and by one ngspice sweep, and the plan was fixed before it was built.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 28 30

   * - #
     - severity
     - failing case
     - fix
     - test or run that covers it
   * - 13
     - high
     - dfxbp_1 setup at 0.01 ns on both pins reaches its 10 % pushout at 70.4 ps and stops switching below 41.0 ps. A pass-fail search started from the pushout value sees only passing outcomes within 3 ps of it and must double out to 46 ps and below, so a point costs about 22 probes, not the planned mean of 12.
     - Both criteria of a point are searched at once, each predicted from its own table's solved values of that criterion, in waves whose later points lie between solved ones. A warm search probes its prediction and then one end. Outcomes of one criterion's probes are used by the other's search only where they lie inside its bracket or bound its widening, and only within one point and side state (``bistable/search.py``, ``bistable/tables.py``).
     - ``tests/test_tables.py`` solves a point cold and with each criterion's prediction 30 ps high and 30 ps low and gets the same values within the resolution, and checks that two side states at one point never share outcomes. The probes per point of the whole dfxbp_1 run are in ``doc/results.rst``.
   * - 14
     - high
     - CI sample points are the corners of their tables, up to 517 ps apart, so a corner predicted from another needs more doublings than a cold search.
     - The sample's points are the first wave, solved cold from the configured window and alone (``tables.plan_waves`` in ``bistable/tables.py``).
     - ``tests/test_tables.py`` checks that the release run's first search is exactly the CI run's, in the same order. The timed 2-core ``.ci/run`` in ``doc/results.rst`` gives the sample's cost. The drift budget is measured in ``doc/results.rst`` (Drift).
   * - 15
     - high
     - The grid study adds a row and the release library is not rebuilt. The corners do not move, so a corner-only tie, ``[[rebuilt]]`` and signoff all pass on the old grid.
     - The provenance of a run holds its grids, and ``bistable tie`` recomputes the release library's provenance hash from the checkout and names every field that differs. The entry tie also compares index values.
     - ``tests/test_tie.py`` changes a grid in a copy of the run configuration and expects the provenance tie to fail naming that grid, and changes an index value and expects the entry tie to fail. ``bistable tie`` runs in every CI run.
   * - 16
     - high
     - The release run and the CI run reach a corner from different brackets, and clock-to-Q is not monotone at the 0.05 ps scale, so two bisections end 0.14 ps apart with nothing changed.
     - Both runs solve the sample's points first, cold, in the same decks, so the entry tie compares for equality as printed. Magic also wrote the coupling capacitors of one layout in a different order on every extraction, so ``bistable netlist`` now sorts and renumbers them, and the netlist and its hash are the same on every run.
     - ``bistable tie`` in the clean-clone ``.ci/run`` after ``make library sample`` (``doc/results.rst``), and ``tests/test_netlist.py``, which extracts the cell twice and compares the files byte for byte.
   * - 17
     - high
     - The writer fault in ``signoff/bistable.toml`` rebuilds ``build/lib``, but that configuration judges the committed release library, which the fault never touches, so the fault is never caught.
     - ``[[fault]]`` entries stand in ``signoff/ci.toml`` only, whose library CI rebuilds from its own results. ``signoff/bistable.toml`` says in a comment why it has none.
     - signoff's faults check of ``signoff/ci.toml`` in every CI run.
   * - 18
     - medium
     - In an alter-driven loop one transient aborts, ngspice exits 0, and the next probe's raw file is the aborted one again.
     - Every raw file is checked against its own probe: its last time point must be that probe's stop time, and each input must cross half the supply at the probe's programmed times within 1 fs (``batch.check_own`` in ``bistable/batch.py``). The failure names the probe's place in its chunk, and no raw file of the chunk is kept.
     - ``tests/test_batch.py`` runs a chunk of five whose third probe aborts and expects the failure to name that probe with nothing left behind, and applies ``tests/faults/shift_raw_names.patch`` to a copy of the package, which the own-probe check must catch. ``signoff/ci.toml`` plants the same patch as a ``[[fault]]``.
   * - 19
     - low
     - The reference probe of a warm point taken at the warm half-width, where clock-to-Q is already within 2 ps of its limit.
     - The reference always keeps the configured full window, whatever the point's bracket.
     - ``tests/test_tables.py`` checks that a warm point gets the same reference probe as a cold one, and ``tests/test_arcs.py`` that every reference probe passes its own criterion with a positive delay.

Review of the drift bench and the last three cells
--------------------------------------------------

The drift bench, the reset-release and scan-shift paths, the SPEF written from the path deck and the side states of the scan and enable flops were reviewed by reading, and the plan was fixed before they were built. Findings 20, 22, 23 and 24 belong to the drift bench.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 28 30

   * - #
     - severity
     - failing case
     - fix
     - test or run that covers it
   * - 20
     - high
     - A check at tt_100C_1v80 against the tt baseline. The tt section of the model library holds no temperature, so a provenance that named only the corner would call a 24 ps move of setup irreproducible.
     - Baselines are named by the kit corner of the run's Liberty header (``baselines/tt_025C_1v80.json``), and their provenance is the run's own, with vdd, temperature, the kit corner, the digest of the resolved section text and the method code. A change of corner is checked against another corner's baseline only with ``--baseline``.
     - ``tests/test_drift_changes.py::test_corner_change_needs_its_baseline``: the tt_100C_1v80 header at 100 C is refused without ``--baseline``, and with the tt_025C_1v80 baseline every drift is named "corner" (setup at 1.5/0.01 ns moved by -26.55 ps).
   * - 21
     - high
     - sdfxtp_1 SCE setup rise at 0.01 ns on both pins works down to a much smaller setup with Q rising than with Q falling, so the written worst is far from tight for the other order. signoff disturbs a select pin 30 % short of its written value for either stored level, where the faster order still works, so its arcs check fails.
     - SCE and DE are solved in both orders, each order's tables of both criteria are stored in the results, and the written table takes the larger. Both sign-off configurations set ``differs = {side_states = "..."}`` in ``[models]`` with the measured figures, and ``bistable crosscheck`` tests each order at its own stored value, 5 % or 2 ps on either side.
     - ``bistable crosscheck`` and both sign-off runs in every CI run. ``tests/test_crosscheck.py`` exchanges the two orders' stored tables in a copy of the results, for SCE of sdfxtp_1 and for DE of edfxtp_1, and expects the cross-check to fail. ``tests/test_tables.py`` checks that the written table is the larger order's with the larger value in either order, and that two orders at one point never share outcomes.
   * - 22
     - medium
     - A stimulus change in ``arcs.py`` moves dfxbp_1 hold by 4 ps, and a baseline without the method code calls it irreproducible. A baseline recorded before the scan and enable flops existed would never check them.
     - The baseline holds the method code and the list of every cell's arcs and input pins. A changed method code is named and the report asks for ``--record``, and a library cell or arc that the baseline lacks stops the check, naming it.
     - ``tests/test_drift.py``: ``test_changed_method_asks_for_a_new_record``, ``test_baseline_without_a_library_cell`` and ``test_baseline_without_an_arc``.
   * - 23
     - medium
     - The doubled master inverter together with a reltol change. With only the netlist's hash in the baseline the netlist cannot be put back, and what cannot be put back is blamed on the model file.
     - The baseline holds each cell's netlist text, which must hash to its provenance, so the netlist can be put back. What cannot be put back is reported against all such changed fields together, and a model file is named alone only when it is the only one.
     - ``tests/test_drift_changes.py::test_two_changes_each_named_for_its_share`` names the netlist and reltol each with its share. The ``master_inverter_length`` fault in ``signoff/ci.toml`` doubles the inverter in the netlist step of a copy, and ``bistable drift`` names the netlist of dfxbp_1 there. ``tests/test_drift.py::test_causes_of_two_fixed_changes`` names a model file and the ngspice version together.
   * - 24
     - medium
     - The 15 CPU-min drift budget recounted at about 6,050 probes, with a tmax of 2 ps costing about 3 times more a probe, and two changes rerunning every entry twice.
     - The budget is stated per change kind in probes and CPU-s, measured with the store not used, and put-back reruns only the largest drifted entry of each table.
     - The cost report of every drift run, the whole check with the store not used and the runs of each change kind in ``doc/results.rst`` (Drift). The whole check misses the 15 CPU-min goal and stands in ``signoff/pending``.

Outcome reuse keyed by side state, a lesser point of the second plan's review, is built: a point's key holds its side state's label, so one SCE or DE order never brackets the other (``tests/test_tables.py``).

Review of the corners and the cache
-----------------------------------

The Corners and Cache sections of the plan and its changed Verification and Budgets lines were reviewed by reading and by checks of single ngspice runs, and the plan was fixed before they were built. The ss and ff corners are not built yet, so findings 25 and 26 stand in ``signoff/pending`` (``spec:corner:ss`` and ``spec:corner:ff``).

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 28 30

   * - #
     - severity
     - failing case
     - fix
     - test or run that covers it
   * - 25
     - high
     - CI on 2 cores with ss and ff beside tt. The tt-only run took 2,052 s, and ss probes cost about twice tt's, so samples and gates like tt's at ss and ff would take about 82 min.
     - Each corner's CI work is a small named set (sample cells, a short unseen list, one timed path) with its own budget row, measured on 2 cores at ss before ff is planned. The README lists what only the release sign-off checks at ss and ff.
     - Not built. The ss corner stands in ``signoff/pending`` as ``spec:corner:ss`` and ff as ``spec:corner:ff``.
   * - 26
     - medium
     - An ss CI sample under the one ``signoff/ci.toml`` fails every tt-only cell's ``present`` items, and a grid taken from tt covers a third of the kit's ss range.
     - One sign-off configuration per corner sample, with its own cells and ``[[rebuilt]]`` entry. Every corner's grids start from that corner's kit index values and are studied there.
     - Not built, as row 25.
   * - 27
     - high
     - ngspice 45 reads ``$HOME/.spiceinit`` in batch mode, so an option there changes every probe while no provenance field changes.
     - Every ngspice run of the project starts with ``-n`` and with ``SPICE_SCRIPTS`` set to the scripts folder of the ngspice on PATH, and the SHA-256 of that folder's ``spinit`` is the provenance field ``spinit`` beside the version line. Every option the project needs is in the deck. The same digest is part of every probe cache key, and ``make library`` simulates the CI sample's points without reading the cache (``--fresh-sample``), so the entry tie compares two fresh runs.
     - ``tests/test_batch.py::test_spiceinit_in_home_changes_no_probe`` runs a dfxbp_1 setup probe with a ``.spiceinit`` in HOME that shunts every node (``option rshunt=1e5``): Q crosses at the same times as with an empty HOME, and with ``-n`` taken out of the command Q never crosses. ``tests/test_ngspice.py::test_spiceinit_in_home_changes_no_run`` does the same with ``option temp=150`` on a diode. ``tests/test_ngspice.py`` checks the command line and ``SPICE_SCRIPTS`` of every run, a missing ``spinit`` and a changed one, and ``tests/test_tie.py::test_changed_spinit_makes_the_release_stale`` that a changed ``spinit`` makes the release library stale. ``tests/test_cache.py::test_ngspice_version_line_and_spinit_change_the_key`` checks the key, and ``test_unread_view_writes_but_never_reads`` the view that ``--fresh-sample`` uses. The warm release run of ``doc/results.rst`` (Probe cache) simulated every probe of the sample without reading the cache.
   * - 28
     - medium
     - The 15 CPU-min drift budget priced every probe at dfxbp_1's constraint cost, while delay probes at 2 ps tmax cost about three times as much.
     - The cost is reported per probe kind with the store not used, and 15 CPU-min at tt stays the goal with its gap named. In CI the drift check reads the stored sample and simulates nothing. The two drift faults have no budget row of their own, and their time is counted in the 2-core CI row.
     - The whole drift check with the store not used (``doc/results.rst``, Drift), which stands in ``signoff/pending`` as ``spec:drift:budget``.
   * - 29
     - medium
     - The method digest covered a fixed list of files that left out ``interpolate.py``, which centres the warm brackets, so an edit there moved release entries while the provenance stayed the same. A digest of whole files also made a comment edit cost a rebuild.
     - The method digest is taken over the syntax trees, without docstrings, of the modules that solve a point and of every package module that they import, followed transitively (``provenance.method_modules``). Python's major and minor version is the provenance field ``python``, because the form of a syntax tree differs between versions.
     - ``tests/test_tie.py``: ``test_interpolate_edit_makes_the_release_stale`` (one operator of ``interpolate.py`` changed in a copy of the package), ``test_comment_and_docstring_edits_keep_the_release_current`` and ``test_other_python_makes_the_release_stale``. ``tests/test_provenance.py`` checks on a small package that comment, docstring and layout edits keep the digest, that a changed constant, operator, name or lazily imported module changes it, and that a module that does not parse fails with its name.

Review of the probe costs and the drift screen
----------------------------------------------

The changed Search, Simulation, Drift and Budgets parts of the plan were reviewed by replaying the project's search on the sample points of the tt baseline and by single ngspice probes side by side. Finding 34 came from a separately written testbench of one arc. The drift screen and the delay probes' own stop times are not built yet and stand in ``signoff/pending`` (``spec:drift:screen`` and ``spec:probe:delay_stop``).

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 28 30

   * - #
     - severity
     - failing case
     - fix
     - test or run that covers it
   * - 30
     - high
     - A drift screen around the baseline's band, given the doubled master inverter, which moves dfxbp_1 setup rise at D 1.5 ns, CLK 0.01 ns by 124.6 ps, past eight doublings of a 0.3 ps band, so the check raises "no bracket formed".
     - An entry that fails the screen is solved by the sample's own cold search with the same window. Not built, because the screen is not built.
     - None yet. Today every entry is solved cold, and the inverter fault in ``signoff/ci.toml`` is caught that way.
   * - 31
     - medium
     - A budget of 20 probes a cold sample point, where a replay of the search on the 184 sample points gives 25.4.
     - The cold point stays at about 25 probes, and a lever is taken only where a run over the whole sample shows a saving of two probes a point or more. No lever has been taken.
     - The CI sample runs in ``doc/results.rst`` (23.6 to 27.0 probes a point). A profile of a cold point per cell kind was not made.
   * - 32
     - medium
     - A delay probe priced at 2.5 times a constraint probe, with entries held to 0.2 ps, where a 2.5 ps step already errs by 0.21 ps and a delay probe at the lightest point costs 3.5 times a constraint probe.
     - The 2 ps step stays. Stop times and settles from the point's own output edge, and the cost ratio reported by every run, are not built.
     - The step errors in the measurements before the first issue. The rest stands in ``signoff/pending`` as ``spec:probe:delay_stop``.
   * - 33
     - low
     - An unchanged drift check after ``make ci-library`` is answered by the warm probe cache, so its cost says nothing of the probes.
     - Every drift cost is measured with the results store and the probe cache unused.
     - The whole drift check in ``doc/results.rst`` (Drift), run at commit 7685bce, before the probe cache existed.
   * - 34
     - high
     - edfxtp_1 CLK-to-Q fall at 0.01 ns, 0.5 fF: D 0.3 ns ahead, inside setup, gave 380.6 ps against 325.4 ps.
     - Every unmeasured pin settles a full window (1.2 ns) ahead of each measured edge.
     - ``tests/test_delay_probes.py``, and the rebuild in ``doc/results.rst``.

Bad inputs
----------

The bench was given 45 bad inputs, as a new user or a careless script would give them. The netlist, raw-file and runner faults were all caught, and the ten below were not. Each now stops the command with a message that names the problem, and leaves nothing half-written.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 28 30

   * - #
     - severity
     - failing case
     - fix
     - test or run that covers it
   * - B1
     - high
     - ``bistable liberty`` wrote a library with exit 0 from a results file whose provenance hash was replaced, whose corner was changed to ff, whose hold arcs or pins were removed, or which came from an older configuration (P 25 %, another grid). With one cell nothing was compared.
     - One results store module (``bistable/store.py``) writes by rename and reads for every command. The reader recomputes the provenance hash from the file's own fields and checks the corner and every table's shape. ``bistable liberty`` also recomputes the provenance of the run as the checkout stands and names every field that differs, and checks that each cell holds exactly the arcs and pins of its kind on the configured grid.
     - ``tests/test_store.py`` tampers with a copy of the CI sample's own results store in each of these ways, and with the fixtures, and expects ``bistable liberty`` to fail naming the problem.
   * - B2
     - medium
     - A header derate of ``nan``, ``inf`` or ``1e400`` was accepted, and ``nan`` reached the written header and the driver waveform.
     - Every number of the header must be finite (``thresholds.read_header``), and the header is read when the configuration is loaded.
     - ``tests/test_config.py`` and ``tests/test_store.py`` (the real CI store) with each of the three values.
   * - B3
     - high
     - ``method = "gaer"`` ran with ngspice's default method, because ngspice only prints "unsupported integration method" and goes on.
     - The configuration takes only ``gear``, ``trap`` and ``trapezoidal``, and that log line fails a run.
     - ``tests/test_config.py`` loads ``gaer``, and ``tests/test_ngspice.py`` runs ``tests/cases/unknown_method.sp``.
   * - B4
     - medium
     - ``pushout_pct = 150``, ``glitch_pct = 150``, a negative ``vdd``, ``widen_count`` or ``warm_window_ps``, ``--workers -1`` and ``cells = []`` were accepted or failed late. A missing grid axis or ``window_ps`` given as text gave a bare ``KeyError`` or ``TypeError``.
     - Every setting has a range (``config.RANGES``, listed in the README), the corner must be its header's operating conditions, and the axes, window and cells are checked by name.
     - ``tests/test_config.py`` loads the value just past each end of every range, and each of the cases named here. ``tests/test_cli.py`` and ``tests/test_pool.py`` refuse the worker counts.
   * - B5
     - low
     - A misspelt grid class (``hold_risng``) was found only after 70 s of delay simulation.
     - Every grid class and axis is checked against the cell's kind when the configuration is loaded.
     - ``tests/test_config.py``, which refuses any subprocess while a configuration loads.
   * - B6
     - medium
     - A constraint grid of 2 points an axis crashed with ``ZeroDivisionError`` after all of its simulation, because every point was a corner and the second wave was empty.
     - ``tables.plan_waves`` leaves out empty waves.
     - ``tests/test_tables.py`` solves grids of 2 by 2, 1 by 2, 1 by 1 and 2 by 3 points in waves. The CI sample is such a grid and is characterised in every CI run.
   * - B7
     - medium
     - Two runs at once in one work folder broke each other with misleading raw-file errors, because the pool deletes the work folder of a run in progress.
     - Each pool locks its work folder through a lock file beside it, and a second run on that folder or on a folder that holds it stops at once, naming the first run's process, command and start time.
     - ``tests/test_pool.py``, with a second pool in the same process and in another one, a killed holder and a garbled lock file.
   * - B8
     - low
     - After one ngspice run was killed, the rest of the round's queued runs still ran for 20 s before the error was reported.
     - After the first failure a round starts none of its queued runs, and the error says how many were left.
     - ``tests/test_pool.py`` counts the calls with one and two workers and runs four ngspice decks whose second fails.
   * - B9
     - low
     - ``bistable liberty`` left an empty ``build/lib/...`` behind when it failed.
     - The library and its provenance record are composed first, and the folder is made only to write them.
     - Every failing case of ``tests/test_store.py`` checks that no library folder was made.
   * - B10
     - medium
     - The supply ports were mapped to nets in five places, and ``crosscheck._instance`` wrote a fixed port order that breaks on any other cell. ``bistable paths`` kept its own bisection, which returned the midpoint of a 0.5 ps bracket, while the tables take the passing end at the configured resolution.
     - One supply table and one instance line built from the cell's port list (``netlist.SUPPLIES`` and ``netlist.instance_line``), used by the probe decks, the capacitance probes, the cross-check and the timed path, and ``pg_pins`` written from the same table. ``bistable paths`` searches with ``search.Bracket`` at the configured resolution and takes the passing end.
     - ``tests/test_netlist.py`` and ``tests/test_crosscheck.py`` build instance lines from port lists in two orders and refuse an unconnected or unknown port. ``tests/test_batch.py`` checks that the probe deck's instance line is unchanged. ``tests/test_paths.py`` checks that each offset is the passing end within 0.1 ps for a setup and a hold search, keeps the lesser hold offset in both orders and fails a bracket that cannot be formed. The timed path gate runs in every CI run.

Latch and clock gate
--------------------

These faults were found while dlxtp_1 and dlclkp_2 were built, by the CI sample run, by a scan of the delay probes and by the tests of the new probes.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 28 30

   * - #
     - severity
     - failing case
     - fix
     - test or run that covers it
   * - L1
     - high
     - The CLK-to-GCLK delay probe of dlclkp_2 at a transition of 1.5 ns and 0.5 fF aborted with "Timestep too small" at the end of CLK's 2.5 ns falling ramp, and so did D to Q of dlxtp_1 at the same point, which stopped the run. With ``delay_tmax_ps`` at 2 ps the ramp lasts exactly 1250 steps. Moving the ramp's end in 1 ps steps over 61 probes, 17 aborted.
     - A breakpoint that lies a whole number of tmax steps after the probe's previous breakpoint is moved 1 fs later (``batch.stated_sources``), and the own-probe check expects the moved times. A step that divides the 1 fs grid is refused, and so is a move that would make a source's times stop rising.
     - A scan of all 196 delay probes of the three cells' committed starting grids, one probe a deck: 2 aborted before the fix and none after. ``tests/test_batch.py`` runs the aborting probe through ``batch.simulate``, and checks the moves, gaps just off a whole number of steps in both directions, and the refused step. The cross-check's decks are a separate implementation and move no breakpoint. ``tests/test_crosscheck.py::test_clock_gate_deck_with_a_whole_step_clk_fall_runs_through`` builds its dlclkp_2 deck at the aborting ramp (CLK falls from 8.75 to 11.25 ns, 250 whole steps of its 10 ps tmax, asserted from the deck's own PWL times) and runs it: it ran through, so the cross-check was left unchanged. One deck that runs is weak evidence, because only about a third of such probes aborted in the characterisation.
   * - L2
     - medium
     - The GATE pin of dlclkp_2 with CLK low still drew 7.8 nA 1 ns after its falling edge, through an internal stack node that settles slowly, so the capacitance's settling test failed and the cell could not be characterised. A longer window alone did not help, because the test multiplied the current left by the window's own length.
     - Each edge's charge is integrated over 4 ns after its ramp, and the current left at the end is judged as if it flowed on for 1 ns, with the same 0.1 % share.
     - ``tests/test_capacitance.py`` (a residue just inside and just past the share), and the capacitance of every input of the three cells in every CI sample run.
   * - L3
     - medium
     - Every deck template entered the release provenance, so a new timed-path deck made the committed release library stale although no library number could move.
     - Only the templates that make the library's numbers (``probe.sp``) enter the provenance.
     - ``tests/test_provenance.py`` changes the cross-check deck and adds a check deck, which leave the digest alone, and changes the probe deck, which moves it. A missing probe template fails.
   * - L4
     - low
     - A truncated output vector made ``judge`` stop with a bare ``IndexError``.
     - ``judge`` checks that every vector has the time axis's length and raises ``MeasurementError`` otherwise.
     - ``tests/test_criteria.py``, with a truncated and a NaN vector.
   * - L5
     - low
     - The latch hold probe and the blocked clock-gate probes make no transition at their measured edge, so their reference delay is that of the preconditioning edge (GATE to Q when GATE opens, the GCLK pulse of the preconditioning CLK pulse), the same at every table point.
     - No change. Their pushout criterion is decided by the glitch limit, as the specification's table asks, and ``doc/method.rst`` says so.
     - ``tests/test_arcs.py`` checks that these probes' references are positive and that a hold far too early fails.

Reset flop
----------

These faults were found while dfrtp_4 was built, by its grid study, by its delay probes and by reading the results store's checks.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 28 30

   * - #
     - severity
     - failing case
     - fix
     - test or run that covers it
   * - R1
     - high
     - The grid study of dfrtp_4 recovery_rising stopped at RESET_B 0.5 ns, CLK 0.5 ns. The prediction from the four corners of the 3 by 3 grid was about -111 ps, the value is -211.7 ps, and six widenings of the 3 ps warm bracket reach only 96 ps from the prediction, so no bracket formed.
     - ``widen_count`` is 8, which reaches about 380 ps. A bracket that forms within six widenings ends where it did.
     - ``tests/test_search.py`` solves that case with 8 and fails it with 6. The study then passed (``doc/results.rst``).
   * - R2
     - medium
     - dfrtp_4 RESET_B to Q depends on the level of CLK. At a RESET_B transition of 1.5 ns and 0.5 fF the fall_transition is 83.3 ps with CLK low and 63.4 ps with CLK high, while cell_fall is 913.4 and 922.5 ps, so the slowest side state of the delay is not that of the slew.
     - The clear arc is measured in both side states at every point, and each table takes the larger value, so a delay and its slew can come from different side states.
     - ``tests/test_tables.py`` checks that each table takes its own largest value, with the side states in both orders, and that a side state with another set of tables fails. signoff's arcs check judges the clear tables at a grid point and between points.
   * - R3
     - medium
     - The results store's check of a run accepted a clear arc stored as negative_unate, and an arc whose two axis variables were exchanged. dfrtp_4's constraint axes share their index values, so an exchanged arc would have been written transposed.
     - ``store.check_run`` checks every arc's timing_sense against the cell's kind and its axis variables against the order the bench writes.
     - ``tests/test_store.py`` refuses both, and eight other records unlike the reset flop's kind (a fall table on recovery or removal, a cell_rise on the clear arc, a missing arc, the ff group without clear, RESET_B missing, an arc off its grid).
   * - R4
     - high
     - The reset-release path on a first dfrtp_4 library (3 by 3 tables, RESET_B falling in 10 ps in the probes): OpenSTA's offset of zero removal slack was 36.5 ps against ngspice's 51.7 ps, 29 % off against the 10 % bound. The removal time remembers how RESET_B fell: after the path flop's fall of about 110 ps it came out 5 ps lower than after a 10 ps fall, whatever the time held low after it. The other 10 ps came from the coarse table. With the fall fixed and the grid of the plain study (4 by 5), the path still missed, at 20.88 %, because removal at the path's slews was interpolated 10.3 ps above its solved 313.3 ps. That lies inside the table's 5 % bound, but the path's offset is the arrival less the removal, about 50 ps, so 10 % of it leaves 5 ps.
     - The recovery and removal probes let RESET_B fall with the constrained transition as well, and the measured edges start 1.0 ns after that fall ends. The cross-check's own stimulus does the same. The removal grid is studied with its bound held to 3 ps (``bistable refine --cap-ps 3``), which grew it to 12 by 11, with four points in the first interval of the plain grid's RESET_B axis.
     - ``bistable paths`` in every CI run on the release library, ``tests/test_thresholds.py``, which places both RESET_B edges by hand on the header with a derate of 0.5, and ``tests/test_refine.py``, which checks the capped bound just either side of the cap and a bump that the cap refines and the plain bound does not. At the path's slews the probe gives 313.3 ps against 312.8 ps on the path.
   * - R5
     - low
     - Once RESET_B fell with the constrained transition, the cross-check's recovery reference at a RESET_B transition of 1.5 ns (the middle point of the CI library's 2 by 2 tables) had to rise 1.05 ns before its 2.5 ns fall ended, and the cross-check stopped with an error on every copy of the CI library.
     - The cross-check measures recovery and removal 2.5 ns later than the other tables, so a reference released 2.5 ns ahead of CLK still leaves RESET_B low for 1 ns after a 2.5 ns fall.
     - ``tests/test_crosscheck.py`` places every crossing of both instances by hand and refuses a release 1 ps too early, and its four planted swaps pass on the CI library.

Scan and enable flops
---------------------

These faults were found while sdfxtp_1 and edfxtp_1 were built, by a first characterisation of both cells on the kit's 3 by 3 grids and by the tests of the new probes, and S3 and S4 later by direct bisection against the release library.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 28 30

   * - #
     - severity
     - failing case
     - fix
     - test or run that covers it
   * - S1
     - high
     - The first DE probes of edfxtp_1 set Q with two CLK pulses of 0.3 ns, as the plain flop's probes do. With D high and Q to start low, the second pulse clocked Q low and Q rose back to 1 about 0.5 ns later with CLK low, so the reference probe of DE setup rise at 0.01 ns failed its own criterion and the run stopped. A second pulse of 0.4 ns or more left Q low.
     - Both preconditioning pulses of the DE probes stay high 0.5 ns, and D moves 0.5 ns before the second pulse, because D's setup fall is about 310 ps at fast edges (311.7 ps at 0.01 ns on both pins in that first characterisation).
     - ``tests/test_arcs.py`` simulates the reference probe of every arc, order and edge at the four corners of the slew range and places the enable probe's edges by hand. The first characterisation of both cells then solved every point.
   * - S2
     - medium
     - Both sign-off configurations set ``differs = {side_states = "..."}`` for SCE and DE. With it, signoff's arcs check accepts a delay of any side state and says so in a note, so it no longer checks that the CLK-to-Q tables of sdfxtp_1, measured in four side states, are the slowest.
     - No change to the sign-off configurations, which the specification sets. The project's own ``tables.slowest`` takes the largest value over the side states at every point, and the gap stands in ``signoff/pending`` as a ``tool:`` row.
     - ``tests/test_tables.py`` checks the largest with unequal side states in both orders. In the sign-off run on the release library of commit 05f6b38, signoff's items gave the side states of sdfxtp_1 CLK to Q fall at 163 fF as 823.1 to 823.2 ps against 822.2 ps written.
   * - S3
     - high
     - sdfxtp_1 SCD hold fall at 0.07125/0.040625 ns, D low: -144.4 ps against -161.1 ps written, because SCD was solved with D at its old level only.
     - Both levels of D are solved, and the larger written.
     - ``tests/test_unseen.py::test_written_table_at_the_larger_side_state``
   * - S4
     - medium
     - edfxtp_1 DE hold rise at 0.75/1.0 ns: -197.4 ps written against -212.0 ps, because the larger order changes between grid points.
     - The grid study also judges the written table.
     - ``tests/test_refine.py``, ``tests/test_unseen.py``

Probe cache
-----------

These faults were found while the probe cache was built, by its tests and by reading its users.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 28 30

   * - #
     - severity
     - failing case
     - fix
     - test or run that covers it
   * - C1
     - high
     - The first include-tree digest was kept per file under the file's own identity and change time, with the digests of its includes folded in. A model file that included a second file kept its old digest when only the second file changed, so every key stayed and the cache gave the old model's values.
     - Each file's own contents are hashed once per process under its identity and change time, and the tree is walked again for every key, so every file of the tree is looked at each time.
     - ``tests/test_cache.py::test_changed_model_file_changes_the_key[included_in_turn]``, which failed on the first version. The planted fault ``cache_key_without_include_contents`` (``signoff/ci.toml``) takes each include by its file name, and both cases of that test must fail on it.
   * - C2
     - medium
     - The instances of a cross-check deck share one transient and its time steps, and each is judged up to the deck's stop time, so an instance kept under a deck of its own would not hold what its own deck gives.
     - A cross-check deck is kept whole, under the key of its text, with the checks of its cases, the limits and the digest of the cross-check's code.
     - The cross-check run twice on the release library in ``doc/results.rst`` (Probe cache): the second run read every deck and its report was the same.
   * - C3
     - medium
     - ``bistable bench`` solves the same points twice, in chunks and one probe per process, to compare their costs. Through the cache its second way would read every probe that the first wrote and report no cost.
     - The bench writes what it simulates and never reads the cache.
     - ``tests/test_cache.py::test_unread_view_writes_but_never_reads``. The bench was not run in this change.
