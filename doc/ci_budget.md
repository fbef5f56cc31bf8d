# CI budget

CI has 60 minutes on a 2-core machine. The figures below come from one run of `.ci/run` on a
fresh clone of commit fd95d65, restricted to two cores with `taskset -c 0,1`, with an empty
HOME and the shared folder beside the clone, on 2026-12-21. Each output line was stamped with
the seconds since the start, so the step times below are good to a second.

| Step | Budget on 2 cores | Measured | Notes |
|---|---|---|---|
| Install (virtualenv and pip) | 2 min | 17 s | klayout, networkx, numpy and pytest from PyPI |
| Strength ratio | | 6 s | one ngspice run (`make strength`), mostly the model library's load |
| Cells (generation) | 10 s per cell | 33 s for four | built two at a time |
| Extraction | 5 s per cell | 3 s for four | `signoff extract` |
| Characterisation | 25 min for eight cells; 8 min aimed at for the four central cells | 489 s | four cells at tt and ss, ten ngspice processes two at a time, then the two Liberty files |
| Verilog models | | 1 s | from the tt Liberty |
| pytest | 3 min | 69 s | 791 tests, of which the leakage bench, hand checks and sa_eq2_1 stand-in run ngspice |
| signoff run, faults included | 15 min | 100 s | arcs 44 s, logic 28 s, the three faults 55 s |
| Whole run | under 60 min | 719 s | |

Two more runs of the same kind ran the same characteriser. On commit 4ccfa0d the whole run took
681 s, with 460 s of characterisation, 65 s of pytest and 94 s of signoff. On commit 6b4acab it
took 724 s, with 495 s of characterisation, 70 s of pytest and 101 s of signoff. The 8-minute
aim for characterisation was met in one run of three, so it stays listed in signoff/pending
(library:char_time). The ten processes of that run took these times, each one process on one
core with the models loaded once (the sum is 962 s, so two cores cannot finish in under 481 s):

| Cell | Output | tt (s) | ss (s) | Transients at each corner |
|---|---|---|---|---|
| sa_xor2_1 | X | 27 | 28 | 400 |
| sa_xnor2_1 | Y | 29 | 28 | 400 |
| sa_eq2_1 | X (then named EQ) | 204 | 203 | 928 |
| sa_cmpgt_1 | EQ_out | 118 | 113 | 560 and 561 |
| sa_cmpgt_1 | GT_out | 112 | 100 | 516 |

A transient is one input edge of one instance from its own operating point. The last output of
each cell also takes the input capacitance (one transient per edge, pin and side state) and
the leakage (operating points). sa_eq2_1 and sa_cmpgt_1 start first, since make -j then ends
with the short jobs.

Before the characteriser was written, one transient of the plan's kind was timed: a hand deck
(not committed) with seven instances of the extracted sa_cmpgt_1 at ss, the slowest input slew
(1.5 ns), the seven loads of the grid and 40 ns of simulated time. It took 93 s with a 10 ps step,
31 s with a 50 ps step and 21 s with KLU as well, of which about 12 s were the model library's
load. That is what led to the persistent ngspice processes, KLU in the [spice] options and the
error-controlled steps of the characteriser. The step bound itself (0.2 ns) costs nothing: the
GT_out job of sa_cmpgt_1 at tt took 101 s with bounds of 0.2, 0.5 and 1 ns alike.

Earlier `make -j2 lib-files` runs of the working code on two cores, before fd95d65, give the
effect of each choice. Seven instances per transient with a rising and a falling edge in one
transient, and a full grid for every state within 1% of the slowest, took 776 s. One instance
per transient took 500 s with the same rules. Each edge from its own operating point, with the
2% and 1 ps rule for extra states, took 512 s, and starting the two slowest cells first brought
that to the 489 s above. The CI run of commit c15b5d9, before characterisation, took 140 s in
all.

## The routed block

The CI run of commit 5a7f8c7, of the same kind as above (a fresh clone, two cores, an empty
HOME), added the routed block and took 1128 s in all. Its steps:

| Step | Measured | Notes |
|---|---|---|
| Install, strength ratio, cells, extraction | 60 s | as before |
| Characterisation and Verilog | 543 s | the same ten processes, 539 s to the two Liberty files |
| `make block` | 198 s | ORFS from synthesis to the final GDS with NUM_CORES=2, and the two checks of doc/block.md |
| `make pin-access` | 49 s | the four cells in four orientations, first track phase |
| pytest | 124 s | 841 tests and one expected failure; tests/test_pin_access.py runs OpenROAD |
| `make block-sim` | under 1 s | the RTL and the routed netlist, 64 addresses each |
| signoff run, faults included | 154 s | routed 21 s, faults 78 s (four faults) |

The CI run of commit 555db18, with sa_eq2_1 back at 17 sites, took 999 s: 563 s of
characterisation, 108 s for `make block` (the detailed router was done in four iterations
instead of six), 45 s for `make pin-access`, 117 s for pytest (842 tests) and 108 s for
signoff.

Commit 0479709 renamed the output of sa_eq2_1 from EQ to X, which signoff's decks can probe, so
signoff's own logic and arcs checks now run on sa_eq2_1 at tt and ss, and the stand-in test that
ran its own ngspice decks (tests/test_standin_eq2.py, 36 tests) is gone. On that commit, on the
shared development machine rather than a CI run, pytest held 813 tests and took 95 s, and
`signoff run signoff/cells.toml` took 68 s (logic and arcs 24 s each, the four faults 38 s).

## The Elmore report and bench

The CI run of commit 67e10af, of the same kind as above (a fresh clone, two cores, an empty HOME),
added the router's Elmore report, the gate capacitance run and the elmore bench, and took 885 s
in all: 14 s to the strength ratio and the gate capacitance, 26 s for the cells, 488 s of
characterisation, pytest with 1005 tests passed, and 136 s for signoff, whose spec check (both
benches) took 33 s and the four faults 68 s. On the development machine, the report of the code
of commit 519143a takes 0.3 s (sa_xor2_1) to 2.1 s (sa_cmpgt_1) of a cell's build,
`make gate-capacitance` 8.7 s (one ngspice run, mostly the model library's load), and the elmore
bench 4.9 s for the four central cells on one core.

## With the sleep designs

The CI run of commit c6387e5 (`.ci/run` on a fresh clone with an empty HOME, on two cores), the
first with the sleep designs of the leakage study, took 1572 s in all. Of that, pytest took 222 s for 1389 tests and four expected failures, and in
the signoff run arcs took 110 s and the four faults 95 s.

## Build time of each cell on one core

`make bench-cells` builds each listed cell alone with `taskset` on one core. On the code of
commit c15b5d9, on core 5 while other work used other cores:

| Cell | Sites | Placements tried | Build (s) |
|---|---|---|---|
| sa_xor2_1 | 7 | 3 | 8.7 |
| sa_xnor2_1 | 7 | 5 | 10.4 |
| sa_eq2_1 | 17 | 5 | 7.1 |
| sa_cmpgt_1 | 19 | 7 | 31.3 |

On commit c6387e5, with the sleep designs of the leakage study, on core 5 while a CI run used
cores 0 and 1:

| Cell | Sites | Placements tried | Build (s) |
|---|---|---|---|
| sa_xor2_1 | 12 | 3 | 10.3 |
| sa_xnor2_1 | 7 | 5 | 16.4 |
| sa_eq2_1 | 22 | 5 | 17.9 |
| sa_cmpgt_1 | 23 | 3 | 17.9 |

sa_xnor2_1 is the same cell in both runs, so part of the change from the first run is the load
of the machine, not the design.

For sa_eq2_1 and sa_cmpgt_1 the placements tried are summed over their blocks. sa_xor2_1 and
sa_eq2_1 meet the 10 s share, sa_xnor2_1 misses it by 0.4 s and sa_cmpgt_1 takes three times
as long. The time goes to placements that do not route (two of three for sa_xor2_1, four of
five for sa_xnor2_1) and, for sa_cmpgt_1, to four orders of its blocks that do not join before
the fifth does. Among the first sixteen placements of the XOR and XNOR structures only three to
five route, and no order of the candidates that we tried (split gates first, wiring first)
puts a routable one first for every cell. The miss is listed in signoff/pending
(library:router_time).

The block flow is not built yet and has no measured figure.
