# Characterisation

`make liberty` simulates the netlist that `signoff extract` writes for each cell
(build/extracted/CELL.spice, with resistors and capacitors) at the two corners of the
specification, tt (1.80 V, 25 C) and ss (1.60 V, 100 C), with the kit's libs.tech/combined models
and the [spice] options of signoff/cells.toml. Each cell, corner and output is one ngspice process
(`python -m sameheightsynth.characterise job CELL CORNER OUTPUT`), so the model library loads once
per process. Python drives the process through a pipe, runs a transient per request and reads the
waveforms back with `wrdata`. Every ngspice run of the project starts with the kit's own start-up
lines (libs.tech/combined/spinit, HSPICE compatibility). Without them ngspice evaluates some of
the kit's model bins differently, and an nfet_01v8 of 0.42 um at 0.18 um carried 7% less current
at ss than in signoff's runs, so the ss tables of the sleep designs were 5 to 9% off those of
`signoff run`. make -j shares the cores among the processes, and the last output of each cell also
takes its input capacitance and leakage. `sameheightsynth.liberty` then writes one Liberty file
per corner into build/lib, and `sameheightsynth.verilog` writes the Verilog models from the tt
Liberty. `make views` copies both over the committed lib/ and verilog/.

## Timing groups

Every input has one timing group per sense in which it can switch an output, as in the kit's
xor2_1 (a positive_unate and a negative_unate group for each XOR input). A group's side states are
the states of the other inputs that let the input switch the output with that sense. When they
are exactly one cube of the side inputs, the group carries it as `when` (for example `!B` for A of
sa_xor2_1, or `EQ_in&!GT_in&!B` for A to GT_out of sa_cmpgt_1); otherwise it has none. The four
central cells give these groups:

| Cell | Groups | (input, side state) pairs |
|---|---|---|
| sa_xor2_1 | 4 | 4 |
| sa_xnor2_1 | 4 | 4 |
| sa_eq2_1 | 8 | 16 |
| sa_cmpgt_1 | 9 | 22 |

A group with one side state is swept over the full 7 by 7 grid of input slew and load (the kit's
index values). A group with more is first screened: every side state at the four corners and the
centre of the grid. The full grid is then swept for the slowest state at the centre, for each
output edge, and for any other state that is slower than it at a screened point by more than 1%
and 0.5 ps. Each table entry is the slowest of the swept states at that point, so a table is
never faster than a state that the screen found slower.

## Measurements

| Figure | How |
|---|---|
| Delay | input 50% to output 50%, on a straight input ramp whose 20% to 80% time is the slew index |
| Output slew | 20% to 80% of the output edge |
| Internal energy | charge from VPWR and VPB times vdd, less leakage and less the charge that the load took from the supply |
| Input capacitance | charge through the input source over vdd, the mean over every side state at the centre of the grid, rising and falling apart |
| Leakage | operating point of every input state, summing VPWR and VPB |

Every edge starts from its own operating point. A transient that rises and then falls an input
gave the second edge the charge that the first left inside series stacks, and at ss that made some
delays of sa_xor2_1 4% shorter than signoff's run from an operating point.

ngspice's default charge tolerance (1e-14 C) is larger than the charge on most nodes of our cells,
so its error control let the time step grow across fast edges. With `trtol=1 chgtol=1e-16` and a
step of at most 0.2 ns, the delays and slews of a sa_cmpgt_1 arc at ss came within 0.3% and 1.5%
of a run with a 1 ps step, at a fiftieth of its time. Crossings are found on a monotone cubic
through ngspice's time points. The supply and input charges are integrated inside the circuit, on
a capacitor fed by a current-controlled source, so that they follow ngspice's own integration.

For leakage, every rail is moved down by vdd (VPWR and VPB at 0, VGND and VNB at -vdd). ngspice
resolves the small current through the 0.06 ohm VPWR strap of the extraction poorly when it sits
at 1.8 V, and a plain deck read the least state of sa_xor2_1 3.4% low.

## Limits

Inputs carry max_transition 1.5 ns, as the kit's do. An output carries max_transition 1.5 ns,
or its largest table transition if that is smaller, and max_capacitance at the load where its
slowest transition reaches 1.5 ns (linear between grid loads). Our _1 outputs pass 1.5 ns
before the largest load of the grid (0.0769 pF): at ss the limits of sa_xor2_1, sa_xnor2_1,
sa_eq2_1 and EQ_out of sa_cmpgt_1 come to 0.040 to 0.045 pF, so a flow buffers such a net
rather than drive it into an edge that the next input may not take.

## Checks

signoff's logic, liberty and arcs checks judge the Liberty and Verilog at both corners. Its arcs
check re-simulates one grid point of every table and capacitance, energy and three leakage states.
They run on sa_eq2_1 as on the other cells since its output was renamed from EQ to X (commit
0479709, where its 4 logic and 82 arcs items passed at tt and ss): signoff's decks could not probe
a pin named EQ, because `v(eq)` is a syntax error in ngspice's control language, and a test of our
own stood in until then. tests/test_pin_names.py keeps every pin clear of those operators.
The leakage bench (benches/leakage.py) compares every state with its own deck on signoff's header
and netlist. tests/test_hand_checks.py compares one leakage state and one internal energy of
sa_xor2_1 with hand-built decks (benches/checks/energy_sa_xor2_1.md).
