# CI budget

CI has 60 minutes on a 2-core machine. The figures below come from one run of `.ci/run` on a
fresh clone of commit c15b5d9, restricted to two cores with `taskset -c 0,1`, with an empty
HOME and the shared folder beside the clone, on 2026-12-21. Each output line was stamped with
the seconds since the start, so the step times below are good to a second.

| Step | Budget on 2 cores | Measured | Notes |
|---|---|---|---|
| Install (virtualenv and pip) | 2 min | 21 s | klayout, networkx, numpy and pytest from PyPI |
| Strength ratio | | 11 s | one ngspice run (`make strength`), mostly the model library's load |
| Cells (generation) | 10 s per cell | 39 s for four | built two at a time; sa_xor2_1 6.5 s, sa_xnor2_1 10.5 s, sa_eq2_1 4.9 s, sa_cmpgt_1 26.1 s |
| Extraction | 5 s per cell | 4 s for four | `signoff extract` |
| pytest | 3 min | 19 s | 432 tests |
| signoff run, faults included | 15 min | 46 s | the two faults took 24 s, each rebuilding sa_xor2_1 |
| Whole run | under 60 min | 140 s | |

An earlier run of the same kind on commit 79410b7, whose router gave up a placement only after
30 rounds, took 6 min 37 s, with 109.6 s for sa_cmpgt_1 alone. Commits since give up after 4
rounds (4 as well for the join of a cell's blocks) and keep the vias of a path per search
state. They give the same cells, byte for byte in the LEF, and the whole run takes about a
third of the time.

## Build time of each cell on one core

`make bench-cells` builds each listed cell alone with `taskset` on one core. On the code of
commit c15b5d9, on core 5 while other work used other cores:

| Cell | Sites | Placements tried | Build (s) |
|---|---|---|---|
| sa_xor2_1 | 7 | 3 | 8.7 |
| sa_xnor2_1 | 7 | 5 | 10.4 |
| sa_eq2_1 | 17 | 5 | 7.1 |
| sa_cmpgt_1 | 19 | 7 | 31.3 |

For sa_eq2_1 and sa_cmpgt_1 the placements tried are summed over their blocks. sa_xor2_1 and
sa_eq2_1 meet the 10 s share, sa_xnor2_1 misses it by 0.4 s and sa_cmpgt_1 takes three times
as long. The time goes to placements that do not route (two of three for sa_xor2_1, four of
five for sa_xnor2_1) and, for sa_cmpgt_1, to four orders of its blocks that do not join before
the fifth does. Among the first sixteen placements of the XOR and XNOR structures only three to
five route, and no order of the candidates that we tried (split gates first, wiring first)
puts a routable one first for every cell. The miss is listed in signoff/pending
(library:router_time).

Characterisation and the block flow are not built yet and have no measured figure.
