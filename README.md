# bistable-drift-bench

bistable-drift-bench characterises the setup, hold, recovery, removal and clock-to-output timing of sequential cells of the sky130A `sky130_fd_sc_hd` library with ngspice and writes Liberty that OpenSTA and Yosys read. Every number in the written library comes from the bench's own ngspice runs on the kit's device models (`libs.tech/combined/sky130.lib.spice`) and on netlists that Magic extracts from the kit's layouts. Whenever a model file, an ngspice option or a corner changes, `bistable drift` solves the CI sample again and compares it with a committed baseline, entry by entry, and names the provenance field that moved each drifted entry (`doc/drift.rst`).

The library holds these cells at the typical corner.

| cell | kind | constraint arcs | delay arcs |
|---|---|---|---|
| `sky130_fd_sc_hd__dfxbp_1` | flip-flop, `ff` group, outputs Q and Q_N | D setup_rising and hold_rising (CLK) | CLK to Q and Q_N, rising_edge |
| `sky130_fd_sc_hd__dlxtp_1` | latch transparent while GATE is high, `latch` group | D setup_falling and hold_falling (GATE) | GATE to Q, rising_edge; D to Q, combinational |
| `sky130_fd_sc_hd__dlclkp_2` | integrated clock gate, `clock_gating_integrated_cell : "latch_posedge"` with a statetable | GATE setup_rising and hold_rising (CLK) | CLK to GCLK, combinational |
| `sky130_fd_sc_hd__dfrtp_4` | flip-flop with active-low reset, `ff` group with `clear : "!RESET_B"` | D setup_rising and hold_rising (CLK) with RESET_B high; RESET_B recovery_rising and removal_rising (CLK), rise_constraint only | CLK to Q, rising_edge; RESET_B to Q, clear, cell_fall and fall_transition only |
| `sky130_fd_sc_hd__sdfxtp_1` | scan flip-flop, `ff` group with next_state `(D&!SCE) \| (SCD&SCE)` and a `test_cell` | D setup_rising and hold_rising when `!SCE`; SCD setup_rising and hold_rising when `SCE`, the larger over both levels of D; SCE setup_rising and hold_rising, the larger of its two orders (CLK) | CLK to Q, rising_edge, the slowest of four side states |
| `sky130_fd_sc_hd__edfxtp_1` | flip-flop with data enable, `ff` group with next_state `(D&DE) \| (IQ&!DE)` | D setup_rising and hold_rising when `DE`; DE setup_rising and hold_rising, the larger of its two orders (CLK) | CLK to Q, rising_edge, with DE high |

Each conditional arc is written with its `when` and its `sdf_cond` in SDF condition syntax (`SCE == 1'b0`).

The release library is built outside CI and committed, and CI characterises a fixed sample of it afresh and ties the two together. On a fresh machine of the project's kind:

```
make library sample    # extracts netlists, solves every committed grid and the CI sample, copies both libraries into doc/samples
make check             # characterises the CI sample only, then runs the tests, both sign-off runs and every gate
```

| command | builds | time on this machine |
|---|---|---|
| `make library` | `build/lib/tt/bistable_tt.lib` from every point of the committed grids, the CI sample's points first, and `build/lib/ci/bistable_ci.lib` from the sample alone | 50 min with 8 workers on 8 cores |
| `make sample` | copies both libraries and their provenance records into `doc/samples/`, writes the side states of SCE, DE and SCD beside the release library (`bistable_tt.orders.json`, read by the cross-check in CI) and the SDF and SPEF samples, to be committed | seconds |
| `make check` | `build/lib/ci/bistable_ci.lib` only, then judges it and the committed release library, and checks the fresh sample against the drift baseline | 51 min for `.ci/run` on 2 cores (commit 72304d6, `doc/results.rst`) |

`.ci/run` installs the system and Python packages it uses and then calls `make check`.

## Tools

| tool | used for |
|---|---|
| ngspice 45 | every transient |
| Magic | C-only extraction of the kit's cell layouts |
| OpenSTA (`sta`) | reading the Liberty, timing the flop-to-flop, flop-to-latch, gated-clock, reset-release and scan-shift paths, and writing and reading back their SDF |
| Yosys | mapping a small sequential design onto the library |
| `signoff` | the sign-off of the written library |

`signoff` is the project's sign-off and it is a tool that the project needs. Only its last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, and such a library is not released.

## Commands

| command | what it does |
|---|---|
| `bistable netlist CONFIG` | extracts each cell with Magic into `build/netlists/CELL.spice` and checks its port order against the kit's subcircuit |
| `bistable characterise CONFIG` | solves the constraint and delay tables and the pin capacitances into `build/results/CORNER/CELL.json` |
| `bistable liberty CONFIG` | writes `build/lib/.../LIBRARY.lib` from the results store |
| `bistable unseen CONFIG` | solves fresh constraint points off the grid and compares them with the interpolated tables |
| `bistable kitcompare CONFIG --csv FILE` | constraint agreement with the kit's tables, from the pairs that signoff writes |
| `bistable crosscheck CONFIG` | written setup, hold, recovery, removal and pin capacitance against a separately written ngspice deck |
| `bistable paths CONFIG` | times the flop-to-flop, flop-to-latch, gated-clock, reset-release and scan-shift paths in OpenSTA and in ngspice, arrival and capture, and checks the SDF that OpenSTA writes for them |
| `bistable synth CONFIG` | maps `synth/regs.v` onto the library with Yosys |
| `bistable refine CONFIG` | the grid study that chooses the committed grids, for every cell or those that `--cells` names, and the timing classes that `--classes` names; `--cap-ps` holds its bound to at most that many ps |
| `bistable bench CONFIG` | solves the corners of every constraint table in chunks of alter-driven probes and again with one ngspice process per probe, on the same workers, and prints both costs and their ratio |
| `bistable drift CONFIG` | solves the CI sample's points (or reads them from the results store when it holds this run) and compares them with `baselines/CORNER.json` of the run's kit corner; `--set SECTION.KEY=VALUE` states a change, `--baseline` names another corner's baseline, `--record` writes the baseline; exits 1 when an entry drifted (`doc/drift.rst`) |
| `bistable tie CONFIG --release LIB` | recomputes the release library's provenance hash from the checkout, and compares every entry of the fresh CI library with the release library's |

A run configuration (`configs/sky130hd_tt.toml`) names the corner, the shipped Liberty header whose thresholds are used, the cells, the committed grids, the ngspice options, the search limits, the pushout limit P, the glitch limit G, the table criterion and the constraint load. An unknown key, a missing file, a cell that is not in the kit, or a kit that is not installed stops the command before any simulation, and so does any of the checks below. `configs/ci.toml` is a sample configuration: it names its own run, library and folders and takes everything else from the release configuration that its `sample_of` names. Its constraint tables hold the four corners of each committed grid, and its delay tables and pin capacitances are the whole committed grid.

## Inputs, results and work folders

A configuration is checked whole when it is loaded, before any simulation. Every number must be finite and within its range below, and a value past either end is refused with the setting's name. The corner's `vdd` and `temperature` must be the operating conditions of its Liberty header, whose thresholds, derate and supplies must be finite too. The ngspice method must be `gear`, `trap` or `trapezoidal`. For any other name ngspice 45 prints "unsupported integration method" and runs its default, so a log with that line fails the run as well. `cells` names at least one cell, each once, and every cell has a grid for each timing class of its arcs, with exactly the axes of that kind (`constrained` and `related` for a constraint table, `transition` and `load_ff` for a delay table). `window_ps` is two numbers from -10000 to 10000 ps, low first, and `warm_window_ps` lies between `resolution_ps` and half the window.

| setting | range |
|---|---|
| `vdd` | above 0, at most 1.95 V (the highest supply of the kit's hd corners) |
| `temperature` | -40 to 100 C |
| `reltol` | above 0, at most 0.01 |
| `abstol` | above 0, at most 1e-9 A |
| `tstep_ps`, `tmax_ps`, `delay_tmax_ps` | above 0, at most 100 ps |
| `resolution_ps` | above 0, at most 10 ps |
| `widen_count` | 0 to 16 |
| `max_rounds` | 1 to 64 |
| `warm_window_ps` | above 0, at most 1000 ps |
| `batch_size` | 1 to 1024 |
| `pushout_pct` (P) | above 0, at most 100 |
| `glitch_pct` (G) | above 0, below 50, so that a held level stays apart from a switching one |
| `constraint_load_ff` | above 0, at most 1000 fF |
| `capacitance_transition_ns` | above 0, at most 10 ns |
| `--workers` | 0 (every core the process may use) up to that number of cores |

Each cell's results are written to `build/results/CORNER/CELL.json` under a temporary name and then renamed. Every command that reads the results store goes through `bistable/store.py`, which recomputes the provenance hash from the file's own fields and checks the corner and the shape of every table. `bistable liberty` also computes the provenance that a run of the configuration would have now (grids, criterion, P, G, options, models, netlists, the ngspice version and its `spinit`, the Python version and the method code) and refuses results that differ in any field, naming each one. It refuses a cell that lacks an arc or a pin of its kind or holds one more, too. The library folder is made only when there is a library to write. The store tests read the CI sample's own results, so `make test` characterises the sample first.

## Probe cache

Every probe that `characterise`, `refine`, `unseen`, `crosscheck`, `bench` and `drift` solve is kept in the probe cache, `build/cache/` unless `--cache DIR` names another folder. An entry holds what the measurement takes from the waveforms (the crossings, the worst value of each hold window and the final value, or a pin's charge), never the waveforms, at most 512 bytes a probe. Its key is the SHA-256 of the deck that would run the probe alone, with each included file replaced by the digest of its contents and of every file that it includes in turn, together with the ngspice version line, the installed `spinit`, the Python version, the method code and every setting applied in Python (thresholds, P, G, the expected output and its windows). A changed model file, netlist, option or setting therefore misses, and a moved checkout or kit keeps its keys. The criteria are judged afresh from the kept figures on every run. A cross-check deck is kept whole under the key of its own text.

`--no-cache` simulates every probe and keeps none. Each command ends with a line that gives the cache's hits, misses and the ngspice CPU-s that the hits saved. A release run leaves about 79,000 entries, 23 MB of text that takes 330 MB of disk on a file system with 4 kB blocks. To clear the cache, delete its folder (`rm -rf build/cache`, or `make clean`, which removes all of `build/`). An entry that cannot be parsed, holds a number that is not finite, or holds another key than its file name stops the run and names the file. Delete that file or the whole cache. A failed run is never kept.

`make library` solves the CI sample's points (every delay table, the corners of every constraint table and every pin capacitance) with `--fresh-sample`, which simulates them without reading the cache and keeps what they give, so that the entry tie always compares two fresh runs. `bench` writes what it simulates and reads nothing, because a hit would void the cost it measures. `bistable paths` simulates its path decks every time and does not use the cache. CI starts from a clean clone with no cache, so `make ci-library` simulates the sample afresh and fills `build/cache/`. The later CI steps that simulate (`unseen` and `crosscheck`) look their probes up there, but none of them is a probe of the sample, so they simulate every probe too. The tests use caches of their own in temporary folders.

Each run locks its work folder through a `.lock` file beside it. A second run on the same folder, or on a folder that holds it, stops at once and names the first run's process, command and start time. The lock files may stay where they are. When one ngspice run of a round fails, the queued runs of that round are not started, and the error says how many were left.

## Gates

`make check` runs every gate below after the tests and both sign-off runs, and fails when any of them fails. Every gate but the CI sign-off and the drift check judges the committed release library `doc/samples/bistable_tt.lib`.

| gate | bound |
|---|---|
| `signoff run signoff/ci.toml` on the fresh CI library and `signoff run signoff/bistable.toml` on the committed release library | last line SIGNOFF PASS, or SIGNOFF OPEN with every failure listed in `signoff/pending` |
| provenance tie (`bistable tie`) | the provenance hash recomputed from the checkout (grids, method code, options, models, netlists) equals the release library's |
| entry tie (`bistable tie`) | every entry and index value of the fresh CI library equals the release library's at the same point, as printed |
| drift (`bistable drift configs/ci.toml --store-only`) | every entry of the fresh CI sample within the drift tolerance of `baselines/tt_025C_1v80.json`, read from the results store, so that nothing is simulated |
| constraint agreement with the kit | median error at most 25 % over max(\|kit\|, 10 ps), the specification's figure |
| unseen constraint points | worst error at most 5 % or 2 ps, whichever is larger |
| cross-check of written values | setup, hold, recovery and removal work 5 % or 2 ps above the written value and fail as far below it, each order of SCE and DE and each level of D under SCD at its own stored value; pin capacitance within 5 % |
| timed paths (flop to flop, flop to latch, gated clock, reset release, scan shift) | arrival and capture offsets within 10 % of ngspice, and each design's SDF holding every check of the library with its COND and read back whole with no warning |
| Yosys mapping | every register of `synth/regs.v` mapped onto the library, its enabled register `held_q` onto edfxtp_1, and none onto sdfxtp_1 |

When a tie fails, the report names the provenance fields or the entries that differ. Rebuild the release library with `make library sample` and commit it.

When the drift check fails, `build/reports/drift.txt` names each drifted entry and the changed provenance field that moved it. A drift that you made on purpose (a new method, a new model release) is accepted by recording the baseline again with `bistable drift configs/ci.toml --record` after `make ci-library`, and committing `baselines/tt_025C_1v80.json`. A drift with no changed field is irreproducible and must be found, never recorded.

The method is described in `doc/method.rst`, the latest figures in `doc/results.rst`, and the design review in `doc/design_review.rst`. What is not met yet is listed in `signoff/pending`.
