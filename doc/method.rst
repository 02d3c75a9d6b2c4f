Method
======

The bench solves every table of a cell from its own ngspice runs on the netlist that Magic extracts from the kit's layout, C-only (``ext2spice cthresh 0``), with the corner's section of ``libs.tech/combined/sky130.lib.spice`` resolved into its ``.include`` lines. The Liberty writer only formats the results store, so a library can be rewritten from stored results without any simulation.

Thresholds
----------

Delay and slew thresholds and the slew derate are read from the shipped Liberty header of the corner and written unchanged into the bench's header. An input edge is a straight ramp whose lower-to-upper threshold time equals the table's transition times the derate, so its full ramp lasts ``transition * derate / ((upper - lower) / 100)``. With the tt header this is ``transition / 0.6``. A written output transition is the measured lower-to-upper time divided by the derate.

Probes
------

A probe is one transient of one cell instance with its own sources and output load. Probes run in chunks of up to ``batch_size`` (16), one ngspice batch process per chunk, from ``bistable/decks/probe.sp``. The deck holds a single instance of the cell, and its ``.control`` block sets each probe's sources and loads with ``alter``, runs ``tran`` to that probe's own stop time and writes that probe's binary raw file. The models are parsed once per chunk, and each transient takes its own time steps, so a probe's waveforms do not depend on the other probes of its chunk or on the number of workers. ``tests/test_batch.py`` runs one probe alone and in the fifth place of a chunk of eight and gets the same crossing times to 1e-16 s. Each worker runs one ngspice process at a time in its own run folder. ngspice 45 evaluates the device models on two OpenMP threads unless ``num_threads`` says otherwise, and it ignores ``OMP_NUM_THREADS``, so every deck sets ``.option num_threads=1``. ngspice also reads ``$HOME/.spiceinit`` in batch mode, so every run starts with ``-n``, which skips it, and with ``SPICE_SCRIPTS`` set to the ``share/ngspice/scripts`` folder of the ngspice on PATH, whose ``spinit`` the provenance hashes. Every option the method needs is in the deck. One chunk of 16 setup and hold probes took 2.5 to 3.2 CPU-s on one thread and 4.0 to 4.5 CPU-s on two with the machine otherwise idle (three runs of each), and 2.8 to 3.0 CPU-s against 21 to 31 CPU-s while a library run kept eight two-thread chunks busy on the 8 cores (two runs of each).

A chunk fails, and nothing of it is measured or kept, when ngspice exits non-zero or prints an error or abort line, or when any raw file is missing, unreadable, lacks a vector, or is not its own probe's. ngspice goes on after a transient aborts inside a control block and exits 0, so every raw file is checked against its own probe. Its last time point must equal the probe's stop time, and every input must cross half the supply exactly where the probe's PWL points put it (within 1 fs, far below the 0.1 ps resolution). The failure names the probe by its place in the chunk. PWL times are stated on a 1 fs grid, because ngspice 45 aborted delay probes with a collapsed time step at a clock edge stated to 11 or 12 digits. The planted fault ``tests/faults/shift_raw_names.patch`` writes each probe's raw file under its neighbour's name. ``tests/test_batch.py`` applies it to a copy of the package and expects the own-probe check to fail, and ``signoff/ci.toml`` plants it as a ``[[fault]]``.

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

Setup is the time by which the constrained pin's delay-threshold crossing precedes the related pin's, and hold the time by which it follows. A rise_constraint is the constrained pin rising and a fall_constraint is it falling.

The latch (dlxtp_1) is transparent while GATE is high, so its Q is launched by D and not by GATE. Its setup probe holds GATE open from 0.9 ns with D at the old value, and D then changes before GATE falls. Q must follow D within P of the D-to-Q reference delay, which is taken with GATE falling a full window after D, and keep the new value after GATE closes. Its hold probe stores the new value with a GATE pulse from 0.05 to 0.45 ns, moves D back to the old value at 0.6 ns and opens GATE at 0.9 ns, so Q makes a real transition to the old value. GATE then falls, D changes after it, and Q must keep the old value within G. The measured edges of a latch start at 2.0 ns, so the storage has held its value for at least 1.1 ns with GATE open.

The clock gate (dlclkp_2) is judged on GCLK over a whole CLK pulse, which stays high for 1.0 ns between its two ramps of the related transition. Where the measured pulse must pass (setup rise, hold fall), GCLK must rise within P of its reference, stay within G of the supply until CLK falls, and fall within P of its own reference. Where it must be blocked (setup fall, hold rise), GCLK must stay within G of ground over the whole window. The preconditioning CLK pulse (0.05 to 0.65 ns) stores GATE's first level in the gate's latch, GATE's old value follows at 0.9 ns for a hold probe, and the measured edges start at 2.0 ns. A blocked probe's only transitions are the GCLK pulse of its preconditioning pulse, so its reference delays are those of that pulse, and so is a latch hold probe's (the GATE-to-Q delay of the opening edge). For these probes the pushout criterion is decided by the glitch limit alone.

The reset flop (dfrtp_4) is probed for D setup and hold exactly as the plain flop, with RESET_B held high from the start. Its recovery and removal probes hold D high throughout. A CLK pulse from 0.05 to 0.35 ns clocks a 1 into Q, and RESET_B falls from 0.7 ns with the constrained transition, so Q makes a real transition to 0 before the measured edges, which start 1.0 ns after the end of that fall. RESET_B then rises with the constrained transition and CLK with the related one. The removal time remembers how RESET_B fell. On the reset-release path, whose flop pulls RESET_B down in about 110 ps, removal came out 5 ps lower than after a 10 ps fall, and 1 ns or 2 ns more of reset did not change that. On a first library of 3 by 3 tables the path check's removal offset missed ngspice's by 29 % (36.5 against 51.7 ps), 10 ps of it from the coarse table and 5 ps from the fast fall. With both edges at the table's transition the probe gives 313.3 ps at that point (RESET_B 0.1096 ns, CLK 0.05 ns) against 312.8 ps on the path. Recovery is the time by which RESET_B's delay-threshold crossing precedes CLK's, and Q must rise on CLK within P of the CLK-to-Q reference, which is taken with RESET_B released a full window before CLK. Removal is the time by which RESET_B's crossing follows CLK's, and Q must stay within G of ground from the reset's fall to the end of the window. The reference delay of a removal probe is the RESET_B-to-Q delay of that fall, which does not depend on the offset, so its pushout criterion is decided by the glitch limit alone. Both are rise_constraint tables only, because RESET_B is measured rising.

The scan flop (sdfxtp_1) and the enable flop (edfxtp_1) are probed with every input other than CLK and the constrained pin held at a side state for the whole transient. The side state is the one that the arc's ``when`` names, and the results store keeps it with each arc, so a test can compare the two.

.. list-table::
   :header-rows: 1

   * - cell and pin
     - when
     - side state
     - captured value
   * - sdfxtp_1 D
     - !SCE
     - SCE low, SCD at D's old level
     - D
   * - sdfxtp_1 SCD
     - SCE
     - SCE high, D low or D high
     - SCD
   * - sdfxtp_1 SCE
     - none
     - D low and SCD high, or D high and SCD low
     - SCD where SCE is high at the clock edge, else D
   * - edfxtp_1 D
     - DE
     - DE high
     - D
   * - edfxtp_1 DE
     - none
     - D high with Q starting low, or D low with Q starting high
     - D where DE is high at the clock edge, else Q's own value

While D is selected, SCD sits where D started, so the two inputs of the scan multiplexer differ once D moves. The ``when`` of the SCD tables (SCE) names no level of D, so a timing tool applies them whatever D is. SCD is therefore probed with D low and with D high, and each written SCD table is the larger of the two at every point. D, SCD and edfxtp_1's D are probed as the plain flop's D. The probe builder evaluates the cell's next_state function with the side state and refuses a pin that cannot move Q there (D with SCE high, D with DE low), so the run stops naming the point before any probe is simulated and no value is written for it. SCE is probed in both orders. With D low and SCD high Q follows SCE, and with D high and SCD low it follows SCE inverted, so each order of each table has a real transition of Q at the measured clock edge. The two orders can differ by a factor of 2 or more at one point, and the Results give the measured figures.

DE is probed in both orders too, with D unequal to Q. Two preconditioning pulses of 0.5 ns (from 0.05 and 1.1 ns) with DE high clock Q to D's side-state level and then, after D moves at 0.6 ns, to the opposite, so the second pulse is a real transition of Q. D returns to its side-state level and DE goes to its old level at 1.8 ns, and the measured edges start at 2.8 ns. Where DE is high at the measured clock edge (setup rise, hold fall), Q must take D within P of the CLK-to-Q reference and keep it. Where DE is low there (setup fall, hold rise), Q must keep its value within G, and the reference delay is that of the second pulse, so the pushout criterion is decided by the glitch limit alone, as for a blocked clock-gate probe. Pulses of 0.3 ns, as the plain flop uses, left edfxtp_1's Q falling back to 1 about 0.5 ns after the second pulse had clocked it low, and D's setup fall at fast edges is about 310 ps, so D moves 0.5 ns before that pulse.

Each order is solved as its own search, and outcomes are keyed by the point and the order, so one order never brackets the other. Both orders' tables of both criteria are stored in the results, and the written table takes the larger value at every point, for setup and hold alike.

.. list-table::
   :header-rows: 1

   * - cell and table
     - constrained edge
     - expected output
   * - dlxtp_1 setup_falling
     - D changes before GATE falls
     - Q follows D within P of the D-to-Q reference and keeps the new value
   * - dlxtp_1 hold_falling
     - D changes after GATE falls
     - Q keeps the old value within G
   * - dlclkp_2 setup_rising, rise_constraint
     - GATE rises before CLK
     - GCLK passes the whole CLK pulse
   * - dlclkp_2 setup_rising, fall_constraint
     - GATE falls before CLK
     - GCLK stays low within G
   * - dlclkp_2 hold_rising, rise_constraint
     - GATE rises after CLK, was low
     - GCLK stays low within G
   * - dlclkp_2 hold_rising, fall_constraint
     - GATE falls after CLK, was high
     - GCLK passes the whole CLK pulse
   * - dfrtp_4 recovery_rising
     - RESET_B rises before CLK, D high
     - Q rises on CLK within P of the CLK-to-Q reference
   * - dfrtp_4 removal_rising
     - RESET_B rises after CLK, D high
     - Q stays low within G

The measured edges start at 1.5 ns (``FIRST_FREE`` in ``bistable/arcs.py``), 1.0 ns after D's old-value edge of a hold probe at 0.5 ns. After D falls, the master storage node (a_466_413# in dfxbp_1) is pulled up through high-threshold pfets with a tail of about 90 ps per e-fold, and it is within 1.2 mV of its rail only 0.8 ns later. The measured edges used to start at 0.9 ns, when the node was still about 0.1 V short, so the new D overturned it more easily and hold_rising came out 3 to 4 ps less negative at the smallest transitions. A table indexed only by the two transitions describes a cell whose state has settled, so the later start is the right stimulus. Each line below is one search of hold_rising rise_constraint at tt by the project's bisection, pushout criterion, one probe per ngspice run, with the timeline constants of ``bistable/arcs.py`` changed by a script written for the study and not committed (code of commit 9087b40). Moving only the preconditioning pulse away, or leaving Q_N unloaded, changed the value by 0.25 ps or less.

.. list-table::
   :header-rows: 1

   * - timeline
     - D 0.01 ns, CLK 0.01 ns (ps)
     - D 0.059 ns, CLK 0.07125 ns (ps)
   * - old value held 0.4 ns (measured edges at 0.9 ns)
     - -27.17
     - -29.49
   * - Q_N unloaded, otherwise the same
     - -27.17
     - -29.49
   * - old value held 0.6 ns
     - -30.47
     - -32.18
   * - old value held 0.8 ns
     - -30.83
     - -32.48
   * - old value held 1.0 ns (measured edges at 1.5 ns, as built)
     - -30.83
     - -32.48
   * - old value held 6.0 ns
     - -30.90
     - -32.48

At D 0.5 ns, CLK 0.5 ns the same change moved hold_rising rise by -0.5 ps, setup and hold fall moved by 0.2 ps or less, and the first edge of a delay probe by 0.26 to 0.39 ps. The later start lengthens every transient by 0.6 ns, which cost 13 to 16 ms of analysis on a 60 ms probe. A separately written hold probe still gives -31.7 and -32.1 ps at these two points. With tmax 2 ps instead of 10 ps the first point moves from -30.83 to -31.69 ps, so what is left of that difference is of the size of the time step's effect.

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

Each table point, edge and criterion is solved by bisection of the offset. Both criteria of a point are searched at once, each in its own bracket, and every probe's outcome is judged by both criteria. An outcome seen at a point is used by the other criterion's search wherever it lies inside that search's bracket or bounds its widening, so a probe is never repeated at the same offset. Outcomes are keyed by the point and its side state, so one side state's outcome never brackets another's. Near a boundary clock-to-Q is not monotone at the 0.05 ps scale, so an outcome of the other search that contradicts a search's own is left unused. The search ends when the bracket is narrower than the resolution (0.1 ps), and the passing end is the value.

A cold search probes both ends of the configured window (-800 to 1200 ps). A warm search starts from a prediction with a stated half-width. It probes the prediction first and then only the end of the bracket on the side that this outcome points to, which forms a bracket half as wide as a probe of both ends would, with one probe fewer. Where the end turns out to lie on the wrong side, the open end is moved out by the bracket's width and then each time twice as far, up to ``widen_count`` (8) times. A bracket that still cannot be formed stops the run with a message naming the cell, arc and point and the outcomes seen. ``widen_count`` was 6 until the grid study of dfrtp_4 recovery_rising stopped at RESET_B 0.5 ns, CLK 0.5 ns. Its prediction from the four corners (-209.6, +23.1 ps and the two others) was about -111 ps, the value is -211.7 ps, and six widenings of a 3 ps bracket reach only 96 ps from the prediction. Eight reach about 380 ps. A bracket that forms within six widenings ends where it did, so the change moves no value of the other cells.

The tables of a cell are solved in waves. The first wave is the four corners of every table, the CI sample, solved cold. Each later wave adds the points of a finer stride, every 8th, 4th, 2nd and then every index of each axis together with the last one, so every later point lies between points already solved. Each criterion of a later point is predicted from its own table's solved values of the same criterion, the pushout bracket from pushout values and the pass-fail bracket from pass-fail values, because the two boundaries lie tens of picoseconds apart. The prediction is a quadratic through the three nearest solved points along each axis, which follows the bend of a constraint surface at small transitions. The half-width is ``warm_window_ps`` (1.5 ps) times the wave's stride, so the coarse waves, whose predictions span a wider gap, start from wider brackets. The reference probe always keeps the full window, whatever the prediction.

Every characterisation prints the probes per constraint point and the ngspice CPU-s per probe, and writes them with the points and probes of each wave into the results file's ``statistics``. ``bistable bench CONFIG`` solves the corners of every constraint table twice on the same workers, once in chunks and once with one ngspice process per probe (a chunk size of 1, which is how lctime and CharLib drive ngspice), and prints both costs, their ratio, and the largest difference between the values the two reach.

Delays and capacitance
----------------------

A delay probe has two measured edges of the arc's related pin. For a flop's CLK (and the latch's GATE) both are rising, and D moves between them, so Q rises and Q_N falls on the first and the reverse on the second. For a combinational arc (the latch's D to Q with GATE held open, the clock gate's CLK to GCLK with GATE held high) the related pin rises and then falls, and the output follows it. The clear arc of the reset flop (RESET_B to Q) has one measured edge: a CLK pulse clocks a 1 into Q with D high, and RESET_B falls with the table's transition, so only cell_fall and fall_transition are written. It is measured with CLK low and with CLK high again (from 0.7 ns), and each table takes the larger of the two at every point, so a delay and its slew can come from different side states. With CLK high the output edge stays sharp at slow RESET_B ramps (63 ps at 1.5 ns and 0.5 fF against 83 ps with CLK low), while the delays differ by less than 4 %. The CLK-to-Q arc of the scan flop is measured in four side states, with D moving and SCE low (SCD low or high) and with SCD moving and SCE high (D low or high), and each table takes the largest. The enable flop's CLK-to-Q is measured with DE high, because with DE low the clock edge leaves Q alone. Before each edge the outputs must sit within G of their old rails, so a load too heavy for the preconditioning edge to settle is an error. Both outputs carry the table's load. Output slews of a few tens of picoseconds need a finer largest time step than the constraint searches, so delay and capacitance decks use ``delay_tmax_ps`` (2 ps) where constraint decks use ``tmax_ps`` (10 ps).

Every pin other than the measured one settles at least a full search window ahead of each measured edge's delay-threshold crossing, because a data edge inside the cell's setup region pushes the output out and the table would then hold a pushout. The lead is the far end of ``window_ps`` (1.2 ns), from ``arcs.delay_lead``. In a flop or latch probe, D rises at 0.5 ns (0.6 ns for the latch) and the first measured edge crosses 1.2 ns after D's ramp has ended or later. D falls 0.1 ns after the first measured clock pulse has ended, and the second clock ramp starts once D's fall has ended, crossing 1.2 ns after it or later, so at transitions of about 1.2 ns and more the ramp's own half sets the gap. The clear arc's last CLK edge keeps the same lead before RESET_B crosses, and the held pins of a combinational arc hold their level from the start. ``tests/test_delay_probes.py`` checks the lead of every unmeasured edge of every probe kind, and simulates each kind at 0.01 ns and 0.5 fF with its data and side edges two windows ahead and again with them one window ahead. The largest move was 0.037 ps (dlxtp_1 GATE to Q fall), within the test's limit of 0.05 ps. Moving the preconditioning pulse and the first measured edge a further window away as well moves dfxbp_1's CLK-to-Q rise by 0.15 ps, which stands in ``signoff/pending`` (``spec:probe:delay_settle``).

Pin capacitance is the charge drawn from the pin's source over each edge, divided by the supply, with the other inputs held at each side state by their own sources and the largest kept. The side states of a pin are the probes of one chunk. Delay probes run in chunks too. Each edge's charge is integrated over 4 ns after its ramp, and the current left at the end, flowing on for 1 ns, may carry at most 0.1 % of that charge. The GATE pin of dlclkp_2 with CLK low still drew 7.8 nA 1 ns after its falling edge and 1.5 nA 3 ns after, through an internal stack node that settles slowly, which failed that test with the earlier 1 ns window.

ngspice 45 aborted a CLK-to-GCLK delay probe of dlclkp_2 (transition 1.5 ns, 0.5 fF) with "Timestep too small" at the end of CLK's 2.5 ns falling ramp, with ``delay_tmax_ps`` at 2 ps. The ramp lasts exactly 1250 steps of 2 ps, and after a quiet stretch of steps of exactly tmax the time lands a few 1e-24 s short of the breakpoint. Moving the end of the same ramp in 1 ps steps from 7.280 to 7.340 ns, 17 of 61 probes aborted, none with tmax at 1, 2.5 or 10 ps, and none once the breakpoint moved by 1 fs. The probe decks therefore move a breakpoint that lies a whole number of tmax steps after the previous breakpoint of the probe 1 fs later (``batch.stated_sources``), and the own-probe check expects the moved times.

Grids
-----

The committed grids come from ``bistable refine``, which starts from the grids of the run configuration and solves the midpoint of every interval on both axes and the centre of every cell. Where the axis errors and twice the resolution add up to more than 5 % or 2 ps, it splits the interval into as many parts as the square root of its error share asks for, and it goes on until every midpoint and every cell centre passes. An axis holds at most 24 points, a count limit that only stops a runaway study, and an arc that misses its bound there is reported and the command exits 1. The grid points of the first pass are solved from the full window, and every other point starts from a warm bracket around its interpolation on the grid already solved.

An arc with several side states (the orders of SCE and DE, and the levels of D for SCD) is studied with each side state's tables as tables of their own, so each meets the bound between points. The written table, the larger of them at every grid point, is judged as well, at the same midpoints and cell centres against the larger of the side states solved there. It creases where the larger side state changes, and a bilinear patch across the crease can miss both surfaces by more than either misses alone, so the crease gets grid points of its own.

``--cap-ps`` holds the bound to at most the given length, for a table whose entries a check downstream uses as a small difference. dfrtp_4's removal_rising is studied with ``--cap-ps 3``. The reset-release path's removal offset is the arrival less the removal time, about 50 ps, so its 10 % bound leaves 5 ps for the table. Between the grid points of the plain study, removal at the path's slews (RESET_B 0.1096 ns, CLK 0.05 ns) was interpolated 10.3 ps above its solved value of 313.3 ps, inside 5 % but 21 % on the path's offset. Removal is flat up to a RESET_B transition of about 0.05 ns and then climbs, and the plain grid's first interval ran from 0.01 to 0.255 ns.

Release library and CI sample
-----------------------------

``make library`` solves every point of every committed grid into ``build/results/tt`` and writes ``build/lib/tt/bistable_tt.lib``. The CI sample is its first wave, solved alone and cold, and the later waves follow as described under Search. With ``--fresh-sample`` the sample's points (every delay table, the corners of every constraint table and every pin capacitance) are simulated without reading the probe cache, so that the entry tie below always compares two fresh runs, while the later waves read it.

``configs/ci.toml`` names the CI sample. It takes every setting of the release configuration and keeps only the four corners of each constraint grid, with every delay grid and every pin capacitance whole, in its own results folder ``build/results/ci``. Because its points are exactly the release run's first search, in the same order, both runs render the same decks and print the same values. ``make sample`` commits both libraries with their provenance records (``doc/samples/*.provenance.json``). The method code is the SHA-256 of the syntax trees, without docstrings, of the modules that solve a point (``provenance.METHOD_SOURCES``) and of every package module that they import, followed transitively, so an edit of a comment or docstring leaves the release library current, while any edit of code that can move a value makes it stale. The syntax tree's form differs between Python versions, so Python's major and minor version is a field of its own.

In CI the release library is not rebuilt. ``bistable tie`` ties it to the checkout in two ways.

.. list-table::
   :header-rows: 1

   * - tie
     - fails when
   * - provenance
     - the hash of the provenance recomputed from the checkout (corner, models, every cell's netlist, ngspice version, the SHA-256 of its ``spinit``, Python's major and minor version, options, search settings, criteria, thresholds, deck templates, method code, cells and grids) differs from the hash that the release library carries; the report names each field that differs
   * - entries
     - an entry or index value of the fresh CI library differs from the release library's at the same point, as printed, or a table or pin capacitance is written in one library only

Either failure means that the committed release library is stale. Rebuild it with ``make library sample``.

Probe cache
-----------

A probe's measurement is kept in the probe cache (``bistable/cache.py``) under the SHA-256 of the deck that would run that probe alone, rendered as a chunk of one with the fixed name ``probe``. Every ``.include`` and ``.lib`` path of that deck is replaced by the digest of the file's contents and of every file that it includes in turn, in the order included, so the key moves with a model file changed at its own path and stays when the checkout or the kit moves. The key also holds the ngspice version line, the SHA-256 of ``spinit``, Python's major and minor version, the method code's digest and every setting applied in Python: the thresholds, P and G (``Levels.key``), and the probe's expected output with its holds, transitions and stop time, or the measured edges of a delay probe, or the charge windows of a capacitance probe. A probe has the same key alone and in any chunk, so a probe solved in one chunk of one run is found again in another.

The entry holds an observation, never a waveform. For a constraint probe ``crossings.observe`` gives the worst value of each hold's pass-fail and pushout windows, each transition's launch, crossing, slew and the time at which it came within G of its rail, and the final value, and ``crossings.decide`` judges both criteria from them on every run, so a kept probe and a fresh one give the same outcome to the bit. A delay probe keeps each edge's launch and each output's starting level, crossing and slew, and a capacitance probe each edge's charge and end current. An entry is one line of JSON with its own key and the ngspice CPU-s that its run cost, and may not exceed 512 bytes a probe. In the release rebuild of ``doc/results.rst`` (Probe cache) the entries took 294 bytes on average and 454 bytes at most, for a constraint probe with five segments. Only the probes that the cache lacks are simulated, in chunks of their own, and an observation is written only after its figures were derived, so a failed run or measurement is never kept.

A cross-check deck is kept whole, under the key of its own text with the checks and limits of its cases and the digest of ``bistable/crosscheck.py`` and the modules that it imports, because its instances share one transient.

Magic writes the coupling capacitors of a layout in a different order and numbering on every extraction. ``bistable netlist`` sorts them by their nodes and value and numbers them afresh, so the netlist and its hash do not change when nothing else did.

Unseen points
-------------

``bistable unseen`` reads every constraint table of the library that it is given, matches its axes by name, and solves fresh points with the project's bisection, each started from a bracket around the table's own value. For each table it takes four points off the grid in both axes (fractions 0.3 to 0.7 of an interval, never its midpoint): one in the last interval of both axes, one in the first interval of the constrained axis and the last of the related one, the reverse, and one near the middle of the table. It adds the points that a separate check once found out of bound (``FOUND`` in ``bistable/unseen.py``), which stay on the list after the grid passes them. Every point is solved at the side state of its arc. SCE of sdfxtp_1 and DE of edfxtp_1 are solved in both orders, and the larger value is compared with the table, because the library writes the larger. The report gives each order's value below its point, and a point that lacks one fails the command. The gate fails when any point is off its interpolated table value by more than 5 % or 2 ps, whichever is larger.

Cross-check
-----------

``bistable crosscheck`` simulates the written library once more in decks of its own (``bistable/decks/crosscheck.sp``), with its own timeline and its own reading of the waveforms, so that a fault shared by the probes and the tables cannot hide. Each deck holds at most 12 constraint instances, the first deck of a cell also holds its charge instances, and the decks of every cell run side by side on the cores the process may use. For each constraint table it takes the middle index of each axis of the written table, which is the last point of a table of four corners. One instance places the constrained edge 5 % or 2 ps, whichever is larger, on the passing side of the written value and must work, and another places it as far on the failing side and must fail. A table whose output moves also gets a reference instance, with the constrained edge 2.5 ns ahead of the related edge for setup and left out for hold, and its delays are the reference of P.

.. list-table::
   :header-rows: 1

   * - cell
     - table
     - works when
   * - dfxbp_1
     - setup_rising, hold_rising
     - Q moves to the captured value within P of the CLK-to-Q reference and then stays within G of its rail
   * - dlxtp_1
     - setup_falling
     - Q follows D within P of the D-to-Q delay taken with GATE open, and stays within G of the new rail after GATE falls
   * - dlxtp_1
     - hold_falling
     - Q keeps the old value within G after GATE falls
   * - dlclkp_2
     - setup_rising rise, hold_rising fall
     - GCLK rises within P of the CLK-to-GCLK reference, stays within G of the supply until CLK falls, and falls within P
   * - dlclkp_2
     - setup_rising fall, hold_rising rise
     - GCLK stays within G of ground through the whole CLK pulse
   * - dfrtp_4
     - setup_rising, hold_rising
     - as dfxbp_1, with RESET_B held high
   * - dfrtp_4
     - recovery_rising
     - Q rises within P of the CLK-to-Q reference, taken with RESET_B released 2.5 ns before CLK, and then stays within G of the supply
   * - dfrtp_4
     - removal_rising
     - Q stays within G of ground from the first of the CLK and RESET_B ramps to the end of the window
   * - sdfxtp_1
     - D, SCD setup_rising, hold_rising
     - as dfxbp_1, with SCE low and SCD at D's old level for D, and SCE high and D low or high for SCD
   * - sdfxtp_1
     - SCE setup_rising, hold_rising, in the orders D=0 SCD=1 and D=1 SCD=0
     - as dfxbp_1, where Q follows SCE in the first order and SCE inverted in the second
   * - edfxtp_1
     - D setup_rising, hold_rising
     - as dfxbp_1, with DE held high
   * - edfxtp_1
     - DE setup_rising rise, hold_rising fall, in the orders D=1 and D=0
     - Q moves to D within P of the CLK-to-Q reference and then stays within G of its rail
   * - edfxtp_1
     - DE setup_rising fall, hold_rising rise, in the orders D=1 and D=0
     - Q keeps the value opposite D within G from the first of the CLK and DE ramps to the end of the window

The timing group of every written table must carry the arc's own ``when`` and ``sdf_cond``. The written SCE and DE tables are the larger of their two orders, and the SCD tables the larger over both levels of D, which leaves the other side state far from tight. Each side state is therefore checked at its own value from the results store, the entry's ``sides`` list under the configuration's table criterion, with the margin taken from that value, and the larger of the two stored values must equal the written value as the Liberty prints it. The store is read from the configuration's ``results_dir`` unless ``--results`` names another folder or ``--orders`` names an orders file. CI builds no release results, so it reads ``doc/samples/bistable_tt.orders.json``, which ``make sample`` writes beside the release library from that run's results and which must carry the provenance hash of the library's own record. A store or orders file that lacks ``sides`` for these arcs, or holds other orders or levels, stops the command and names the arc. In the DE instances of edfxtp_1, DE is high while a CLK pulse from 0.1 to 0.5 ns stores D's level and a second from 1.2 to 1.6 ns, with D opposite, stores the other value, so Q makes a real transition before the measured edges. D returns to its level and DE takes its old level at 2.0 ns.

Recovery and removal have a rise_constraint table only. With D high, a CLK pulse from 0.1 to 0.5 ns stores a 1, and RESET_B falls at 0.8 ns and stays low for at least 1 ns before it rises, so Q has fallen to ground before the measured edges. The written capacitance of every input pin must lie within 5 % of the charge drawn through a 20 kOhm resistor over a rising and a falling step, divided by the supply and taken at the side state that draws the most. ``tests/test_crosscheck.py`` swaps setup with hold, recovery with removal, and the rise with the fall table of every timing group that holds both, and negates the recovery and removal values, in copies of the CI library, and every cell that a copy changes must show an unexpected outcome. It also exchanges the stored tables of the two orders of SCE and, separately, of DE in copies of the CI sample's results, and the cross-check must then fail in the rows of those orders and in no other.

Kit comparison
--------------

``bistable kitcompare`` reads the pairs of table entries that signoff writes and takes the error of each as ``|own - kit| / max(|kit|, 10 ps)``. signoff names an arc by its related pin and pin, and adds the ``when`` of a conditional arc after an ``@`` with the white space around its operators removed (``CLK-D@!SCE``, ``CLK-SCD@SCE``, ``CLK-D@DE``). Each constraint table of the library is paired with the rows of the same cell, arc name, timing type and table, and every table must have at least one row. A constraint row that names no table of the library, an entry that appears twice, and two tables of the library that signoff would write under one name fail the comparison. The kit's constraint arcs of sdfxtp_1 and edfxtp_1 have no ``when``, so signoff pairs each conditional table with the kit's single table of the same pin and timing type. The gate is the median over every constraint entry of the library, which must be at most 25 %. The report also gives the median and the worst entry of each cell and of each constraint table (cell, arc, timing type, rise or fall table), so you can see which tables pull the median. These figures are not judged. A line that cannot be read fails the comparison.

Timed paths
-----------

``bistable paths CONFIG --lib LIBRARY`` times five small designs in OpenSTA on the library that you give it, simulates each of them at transistor level in ngspice, and compares the two. Each design has its own Verilog netlist and Tcl script under ``sta/`` and its own deck template under ``bistable/decks/``, and one runner drives them all.

.. list-table::
   :header-rows: 1

   * - design
     - files
     - path
     - capture check
   * - ff2ff
     - ``sta/ff2ff.v``, ``sta/ff2ff.tcl``, ``path_ff2ff.sp``
     - dfxbp_1 Q into the D pin of a second dfxbp_1
     - D setup_rising and hold_rising at CLK rising
   * - ff2latch
     - ``sta/ff2latch.v``, ``sta/ff2latch.tcl``, ``path_ff2latch.sp``
     - dfxbp_1 Q into the D pin of a dlxtp_1 latch
     - D setup_falling and hold_falling at GATE falling, when the latch closes
   * - gated
     - ``sta/gated.v``, ``sta/gated.tcl``, ``path_gated.sp``
     - dfxbp_1 Q into the GATE pin of a dlclkp_2, whose GCLK clocks a second dfxbp_1
     - OpenSTA's clock gating setup and hold checks on GATE at CLK rising
   * - reset
     - ``sta/reset.v``, ``sta/reset.tcl``, ``path_reset.sp``
     - dfxbp_1 Q into the RESET_B pin of a dfrtp_4 whose D is tied high
     - RESET_B recovery_rising and removal_rising at CLK rising, RESET_B rising only
   * - scan
     - ``sta/scan.v``, ``sta/scan.tcl``, ``path_scan.sp``
     - sdfxtp_1 Q through an RC wire into the SCD pin of a second sdfxtp_1, SCE tied high on both
     - SCD setup_rising and hold_rising (when SCE) at CLK rising

In every design the launch flop drives a 5 fF wire to the capture pin, and every clock and data input has a 50 ps transition. In the gated design GCLK drives the same 5 fF wire to the CLK pin of the gated flop. In the scan design the 5 fF lie along 2 kOhm in two pi segments (1 kOhm each, with 1.25, 2.5 and 1.25 fF from the launch Q to the capture SCD). ``bistable/paths/wires.py`` writes that wire as a SPEF of the path net, which ``sta/scan.tcl`` reads with ``read_spef``, and the scan deck takes its resistors and capacitors from the same function, so OpenSTA and ngspice time the same net. ``doc/samples/paths_scan.spef`` is a copy of it. The report (``build/reports/paths.txt``) lists every figure of every design with its OpenSTA value, its ngspice value and its error, the worst figure of each design, and the worst over all of them. The gate passes when every figure lies within 10 % of ngspice's.

.. list-table::
   :header-rows: 1

   * - figure
     - OpenSTA
     - ngspice
   * - arrival rise, fall
     - data arrival time at the capture pin, from the launch clock edge
     - launch CLK to the capture pin, both at their input thresholds, in the reference copy
   * - setup offset rise, fall
     - launch edge to closing capture edge at zero setup slack
     - least offset at which the setup side passes
   * - hold offset rise, fall
     - launch edge to closing capture edge at zero hold slack
     - greatest offset at which the hold side passes
   * - recovery offset rise (reset only)
     - launch edge to capture edge at zero recovery slack
     - least offset at which the recovery side passes
   * - removal offset rise (reset only)
     - launch edge to capture edge at zero removal slack
     - greatest offset at which the removal side passes
   * - clock rise, fall (gated only)
     - network latency of the gated flop's CLK (``report_clock_latency``)
     - CLK to GCLK of a whole pulse, at the gated flop's CLK pin

Before any simulation, OpenSTA's arrivals and clock latencies must equal a table lookup done by hand within 0.5 ps. The lookup reads cell_rise or cell_fall of the launch flop's CLK to Q, and of the clock gate's CLK to GCLK, at 50 ps into the wire plus the rise_capacitance or fall_capacitance of the pin it drives. A swapped edge, a doubled table or a wrong load therefore stops the run. The reset design has a rising arrival only. In the scan design the lookup is taken at the whole wire and SCD's pin capacitance and the wire's Elmore delay to SCD is added. The wire hides part of its capacitance from the driver, so OpenSTA's arrival may lie up to 5 ps below that sum and 0.5 ps above it. OpenSTA's delay of the wire itself must lie between 1 ps below and 0.5 ps above the Elmore delay, so a SPEF read in the wrong unit or with a wrong resistance stops the run too. Any warning that OpenSTA prints for the scan design fails the run, a SPEF that names an unknown pin among them. The latch's own GATE to Q and D to Q arcs are not on any timed path, so they are not looked up.

ngspice finds each capture offset, the time from the launch clock edge to the closing capture edge at which the capture cell's outcome changes, with the same bisection as the tables (``search.Bracket``). Each search ends at the configured resolution (0.1 ps) and takes the passing end. The setup side passes at large offsets. The hold side passes at small ones and is searched on the negated offset. Every open search of one design and data edge puts its probe into the same deck as a copy of the design, one deck a round. The first deck also holds the reference copies, whose capture edge lies far from the data edge, and those give the reference delays and the arrival. Every outcome is judged by the pushout criterion with P and G of the run configuration (10 % each).

Flop to flop
~~~~~~~~~~~~

The capture flop must move to the new value within P of its own clock-to-output delay on the setup side and keep the old value within G on the hold side. The hold side is searched from both prior values of the capture flop, and the lesser offset is kept.

Flop to latch
~~~~~~~~~~~~~

GATE rises 1.0 ns into the transient, long before the launch edge, so the latch is transparent and Q settles at the old value. GATE falls at the capture offset.

.. list-table::
   :header-rows: 1

   * - side
     - passes when
   * - setup
     - Q follows D within P of the latch's D to Q delay, and keeps the new value within G after GATE falls
   * - hold
     - Q keeps the old value within G to the end of the transient, while D changes after GATE falls

The D to Q delay is measured in a reference copy whose GATE falls 1.5 ns after the launch edge.

OpenSTA counts data that arrive while a latch is transparent as borrowed time, and it reports zero slack up to the borrow limit, which would hide the setup margin. ``sta/ff2latch.tcl`` therefore opens the latch 1 ns before the launch edge and closes it 1 ps after, so every arrival lies past the limit and the slack is measured at the closing edge. The setup offset is the closing edge less the setup slack. OpenSTA checks hold against the closing edge one period before the next launch edge, and the hold offset is that closing edge plus the hold slack, measured from that launch edge. A latch setup report whose actual time borrow is below its max time borrow fails the run.

Gated clock
~~~~~~~~~~~

The clock gate's CLK gets two preconditioning pulses, stays low while GATE settles at the old value, and then rises at the capture offset for a pulse 1.0 ns wide. The gated flop's D is tied low, and only GCLK is judged.

.. list-table::
   :header-rows: 1

   * - GATE edge
     - setup side expects
     - hold side expects
   * - rise
     - pulse passed
     - pulse blocked
   * - fall
     - pulse blocked
     - pulse passed

A passed pulse must rise within P of its reference CLK to GCLK delay, stay within G of the supply until CLK falls, and fall within P of its reference delay. A blocked pulse must stay within G of ground. The reference pulse comes 1.5 ns after the launch edge for a rising GATE and 0.4 ns before it for a falling GATE, so GATE is high when CLK rises in both. The rising GATE's reference pulse gives the ngspice clock figures.

OpenSTA takes the dlclkp_2 library's setup_rising and hold_rising tables of GATE as clock gating checks (the report names the clock gate a "clock gating-check end-point"). The capture clock reaches the clock gate's CLK without cells, so the offsets follow from the slacks as in the flop path.

Scan shift
~~~~~~~~~~

Both flops have SCE tied to the supply, so OpenSTA takes the SCD checks, whose ``when`` is SCE, and leaves out those of D. The launch flop's SCD carries the launch data. Both flops share D, as the port ``d`` of ``sta/scan.v``. D is tied to SCD's old level for the setup side. The capture flop is judged as the flop-to-flop path's FF2, and its hold side is searched from both prior values, each with D at SCD's old level and again at its new level, because the SCD hold tables hold at either. The hold offset is the least of the four, and the report gives each of them. The report also gives ngspice's delay of the wire, from the launch Q to the capture SCD, which is not judged.

Reset release
~~~~~~~~~~~~~

The launch flop holds RESET_B high while the dfrtp_4 clocks in a 1 at 1.0 ns, takes a 0 at 1.4 ns that clears Q, and releases RESET_B at the launch edge. Every measured edge of Q is therefore a real transition. The dfrtp_4's CLK rises at the capture offset, and only its Q is judged.

.. list-table::
   :header-rows: 1

   * - side
     - passes when
   * - recovery
     - Q rises on CLK within P of the dfrtp_4's CLK to Q delay, and keeps the 1
   * - removal
     - Q stays within G of ground to the end of the transient

The CLK to Q delay is measured in a reference copy whose CLK rises 1.5 ns after the launch edge. OpenSTA reports both checks in its ``asynchronous`` path group. Recovery is the setup-like check and removal the hold-like one, so the recovery offset is the arrival plus the recovery time and the removal offset is the arrival less the removal time. Recovery and removal are rise_constraint tables only, so the design has no falling data edge.

Runs and failures
~~~~~~~~~~~~~~~~~

The gate is the package ``bistable/paths``: the runner and report in ``gate.py``, the testbench and its bisection in ``testbench.py`` and ``bisection.py``, the OpenSTA runs and report parsing in ``sta.py``, one module per design (``flop_to_flop.py``, ``flop_to_latch.py``, ``gated_clock.py``, ``reset_release.py``, ``scan_shift.py``, and ``enable_flop.py`` for the SDF sample alone), the SDF code in ``sdf.py`` and the scan wire and its SPEF in ``wires.py``. The nine searches (two data edges of each of the first three designs and of the scan design, and the release of the reset design) run at most three ngspice processes at once, and every deck sets ``.option num_threads=1`` through the run configuration's options line. The command fails, and writes no report, when OpenSTA or ngspice is missing, when a section or a check is missing from an OpenSTA report (OpenSTA prints "No paths found." for a check that the library lacks), when a report line does not parse, when OpenSTA runs longer than 120 s or an ngspice deck longer than 600 s, or when a search cannot form its bracket. When one search fails, the queued searches are not started and the running ones stop at their next round. A figure past the bound never fails the command early. It is reported with its error, and the command exits 1.

SDF
~~~

Before any simulation, ``bistable paths`` has OpenSTA write the SDF of every design (``sta/sdf_write.tcl``, ``write_sdf -no_timestamp -digits 4``) with the same wires and transitions, and of one edfxtp_1 on its own (``sta/enable.v``), which is not timed and stands only for the enable flop's conditional checks. The SETUP, HOLD, RECOVERY and REMOVAL checks of every instance must be exactly those of its cell in the library, one for each table of a timing group with the table's data edge and the group's ``sdf_cond`` as the COND, such as ``(SETUP (COND SCE == 1'b0 (posedge D)) (COND SCE == 1'b0 (posedge CLK)) ...)``. A fresh OpenSTA then reads the design and the SDF (``sta/sdf_read.tcl``), and every check and delay must be annotated with no warning. A missing, unbalanced or unreadable SDF, a missing, extra or changed check, or any warning fails the command, and no report is written. The report lists each SDF with its checks and those with a COND.

``doc/samples`` holds the SDF of the scan, enable and reset designs (``paths_scan.sdf``, ``paths_enable.sdf``, ``paths_reset.sdf``) and the scan design's SPEF, written from the release library by ``bistable.paths.write_samples``. ``tests/test_paths.py`` makes them afresh from the release library and expects the same text.
