# bistable-drift-bench

bistable-drift-bench characterises the setup, hold and clock-to-output timing of sequential cells of the sky130A `sky130_fd_sc_hd` library with ngspice and writes Liberty that OpenSTA and Yosys read. Every number in the written library comes from the bench's own ngspice runs on the kit's device models (`libs.tech/combined/sky130.lib.spice`) and on netlists that Magic extracts from the kit's layouts.

On a fresh machine of the project's kind, these two commands are all you need:

```
make library    # installs the package, extracts netlists, solves every table, writes build/lib/tt and build/lib/ci
make check      # installs, builds the library, runs the tests, signoff and every gate that CI runs
```

`.ci/run` installs the system and Python packages it uses and then calls `make check`.

## Tools

| tool | used for |
|---|---|
| ngspice 45 | every transient |
| Magic | C-only extraction of the kit's cell layouts |
| OpenSTA (`sta`) | reading the Liberty and timing the flop-to-flop path |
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
| `bistable crosscheck CONFIG` | written setup, hold and pin capacitance against a separately written ngspice deck |
| `bistable paths CONFIG` | times a flop-to-flop path in OpenSTA and in ngspice, arrival and capture |
| `bistable synth CONFIG` | maps `synth/regs.v` onto the library with Yosys |
| `bistable refine CONFIG` | the grid study that chooses the committed grids |
| `bistable bench CONFIG` | times a characterisation with 2 workers and with every core |

A run configuration (`configs/sky130hd_tt.toml`) names the corner, the shipped Liberty header whose thresholds are used, the cells, the committed grids, the ngspice options, the search limits, the pushout limit P, the glitch limit G, the table criterion and the constraint load. An unknown key, a missing file, a cell that is not in the kit, or a kit that is not installed stops the command before any simulation.

## Gates

`make check` runs every gate below after the tests and both sign-off runs, and fails when any of them fails.

| gate | bound |
|---|---|
| `signoff run signoff/ci.toml` and `signoff run signoff/bistable.toml` | last line SIGNOFF PASS, or SIGNOFF OPEN with every failure listed in `signoff/pending` |
| constraint agreement with the kit | median error at most 25 % over max(\|kit\|, 10 ps), the specification's figure; 10 % is the goal |
| unseen constraint points | worst error at most 5 % or 2 ps, whichever is larger |
| cross-check of written values | setup and hold work 5 % or 2 ps above the written value and fail as far below it; pin capacitance within 5 % |
| timed flop-to-flop path | arrival and capture offsets within 10 % of ngspice |
| Yosys mapping | every register of `synth/regs.v` mapped onto the library |

The method is described in `doc/method.rst`, the latest figures in `doc/results.rst`, and the design review in `doc/design_review.rst`. What is not met yet is listed in `signoff/pending`. `doc/samples/bistable_tt.lib` is a copy of the generated tt library, written by `make sample` after `make library`, which signoff's rebuilt check compares with every new build.
