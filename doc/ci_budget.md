# CI budget

CI has 60 minutes on a 2-core machine. The figures below come from one run of `.ci/run` on a
fresh clone of commit 79410b7, restricted to two cores with `taskset -c 0,1`, with an empty
HOME and the shared folder beside the clone, on 2026-12-21. Step times are read from the build
lines and from the step lines of `signoff run`.

| Step | Budget on 2 cores | Measured | Notes |
|---|---|---|---|
| Install (virtualenv and pip) | 2 min | under 30 s | klayout, networkx, numpy and pytest from PyPI |
| Strength ratio | | about 2 s | one ngspice run (`make strength`) |
| Cells (generation) | 10 s per cell | about 2.5 min for four | built two at a time; sa_xor2_1 35.1 s, sa_xnor2_1 58.7 s, sa_eq2_1 12.4 s, sa_cmpgt_1 109.6 s |
| Extraction | 5 s per cell | a few seconds | `signoff extract` |
| pytest | 3 min | 26 s | 418 tests |
| signoff run, faults included | 15 min | about 3.5 min | the two faults took 156 s, each rebuilding sa_xor2_1 |
| Whole run | under 60 min | 6 min 37 s | |

That run had the router give up a placement after 30 rounds. Commit e989554 gives up after 10
rounds (4 for the join of a cell's blocks), which yields the same cells, byte for byte in the
LEF, in about half the time.

## Build time of each cell on one core

`make bench-cells` builds each listed cell alone with `taskset` on one core. On commit e989554
with the join limited to 4 rounds, on core 5 of an otherwise lightly loaded machine:

| Cell | Sites | Placements tried | Build (s) |
|---|---|---|---|
| sa_xor2_1 | 7 | 3 | 11.8 to 15.0 |
| sa_xnor2_1 | 7 | 5 | 17.2 to 22.9 |
| sa_eq2_1 | 17 | 5 | 8.1 to 9.2 |
| sa_cmpgt_1 | 19 | 7 | 55.8 to 58.3 |

The ranges are two runs of the benchmark while other work shared the machine. For sa_eq2_1 and
sa_cmpgt_1 the placements tried are summed over their blocks. Only sa_eq2_1 meets the 10 s
share. The time goes to placements that do not route: each costs up to ten rounds before the
next is tried (two of three for sa_xor2_1, four of five for sa_xnor2_1), and sa_cmpgt_1 also
tries four orders of its blocks before one joins. The miss is listed in signoff/pending
(library:router_time).

Characterisation and the block flow are not built yet and have no measured figure.
