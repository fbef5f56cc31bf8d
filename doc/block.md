# The routed block

rangecmp6 puts the four central cells in a real row. It compares a 6-bit address with the
stored value 100000: six sa_cmpgt_1 slices run from the most significant bit, each passing
"equal so far" and "greater so far" to the next, and hit is the OR of the last slice's two
outputs. sa_eq2_1 gives the equality of the top two bits as an early group result, and a tree of
three sa_xor2_1 and two sa_xnor2_1 gives the parity of the address (the two XNOR2s cancel).

| Port | Direction | Meaning |
|---|---|---|
| addr[5:0] | in | address |
| hit | out | addr >= 100000 |
| eq, gt | out | the chain's last EQ_out and GT_out |
| top_eq | out | addr[5:4] == 10, from sa_eq2_1 |
| parity | out | XOR of the address bits |

The RTL (block/rangecmp6.v) instantiates every cell of ours by name, with `keep`, because ABC
maps single-output functions only and may build a 6-input parity from one XOR type. Yosys maps
only the OR for hit. The stored bits and the top of the chain are constants, which the flow ties
to the kit's conb_1, one tie per pin. The architecture plan had the parity written as a
reduction XOR for ABC to map; design review rows 19 and 20 replaced that with the named tree.

## Flow

`make block` runs OpenROAD-flow-scripts from $FLOW_HOME (/opt/orfs/flow) on the sky130hd
platform with block/config.mk and block/constraint.sdc, and every run folder and log goes to
build/block. Our LEF, tt Liberty and GDS come in as ADDITIONAL_LEFS, ADDITIONAL_LIBS and
ADDITIONAL_GDS from build/, and the tap and fill cells are the platform's. The kit's XOR and
XNOR cells are dont_use, and its inverters and buffers stay usable (design review row 19).

The flow runs in two parts. After synthesis, `python -m sameheightsynth.block synth` reads
build/block/1_2_yosys.v and stops the flow when it holds a kit XOR or XNOR or leaves out one of
our four cells. After the flow, `python -m sameheightsynth.block router` reads what pin access,
the detailed router and the antenna checks said and writes build/block/router_report.json. It
fails on a pin with no access point, a violation left after detailed routing or an antenna
violation.

The platform's power grid has met4 and met5 straps 27.1 um apart, starting 13.6 um in, and it
stops when the core is too narrow for them. A core sized for 30% utilisation (26 um wide) was,
so the die is set to 50.14 um by 48.96 um, with a core of 97 sites by 16 rows (1942 um2).

The block is combinational, so the SDC has a virtual clock of 3.5 ns with a fifth of the period
as input and output delay, a kit buf_2 driving each input and about 9 fF on each output. An
earlier run at 2.5 ns missed by 0.41 ns.

## Results

The figures below come from the CI run of commit 555db18 (`.ci/run` on a fresh clone, on two
cores, 2026-12-21). A local run of `make block` on the same tree gave the same figures, and the
hand check below was made on that run's build/block.

| Cell | Count | Area (um2) |
|---|---|---|
| sa_cmpgt_1 | 6 | 142.6 |
| sa_eq2_1 | 1 | 21.3 |
| sa_xor2_1 | 3 | 26.3 |
| sa_xnor2_1 | 2 | 17.5 |
| sky130_fd_sc_hd__conb_1 (ties) | 10 | |
| sky130_fd_sc_hd__or2_1 (hit) | 1 | |
| port and repair buffers (buf_2, buf_4, clkdlybuf4s50_1, dlygate4sd2_1) | 14 | 118.9 |
| sky130_fd_sc_hd__tapvpwrvgnd_1 | 27 | 33.8 |
| fill cells | 219 | 1537.7 |

The 37 logic instances (64 with the taps) take 404 um2, 21% of the core, and our cells take
208 um2 of it. The flow's buffer_ports put a buffer on each of the 11 ports, and the resizer
upsized some of them after clock tree synthesis to meet setup.

The worst path runs from addr[5] through all six slices to hit: 2.65 ns arrival against
2.80 ns required, a slack of 0.15 ns. Inside the block it takes 1.93 ns from the addr[5] pin to
hit, and 1.45 ns from slice 5's A input to slice 0's GT_out. Slice 5 gives its result through
EQ_out (0.27 ns from A), and each later slice passes it from GT_in to GT_out in 0.23 to
0.25 ns. These are OpenSTA's figures with our tt Liberty and the routed parasitics
(6_final.spef).

As a hand check of one step, slice 3 sees a falling GT_in with a 0.0591 ns slew and drives
2.88 fF (1.72 fF of slice 2's GT_in and 1.16 fF of wire). Interpolating the GT_in to GT_out
cell_fall table of sa_cmpgt_1 in the tt Liberty bilinearly between 0.0531 and 0.1225 ns and
between 2.68 and 6.20 fF (entries of 0.2268, 0.2518, 0.2548 and 0.2796 ns) gives 0.2306 ns,
and OpenSTA reports 0.2306 ns.

signoff's routed check passes: every row cell is in the block as now drawn, LVS matches
370 devices, and Magic's and KLayout's DRC find no violation. The Icarus testbench
(block/rangecmp6_tb.v, `make block-sim`) passes all 64 addresses on the RTL with our Verilog
models and on build/block/6_final.v with ours and the kit's functional models. `make
block-sim-rtl` fails, as it must, on tests/faults/block_stage_wiring.patch, which wires slice 2
to address bit 3 (the [[fault]] block_stage_wiring).

### With the sleep designs

The central cells now have the designs of the leakage study (doc/leakage.md), and the block was
built again with them (a local `make block` on commit 6c71ce5). The flow places the same twelve
cells of ours, which now take 263 um2 (sa_cmpgt_1 28.8 um2, sa_eq2_1 27.5, sa_xor2_1 15.0 and
sa_xnor2_1 8.8 each), and the design area is 469 um2, 24% of the core. The resizer used 16 port
and repair buffers (buf_2, buf_6, clkbuf_2 and clkdlybuf4s25_1). Pin access found an access
point for every pin (#stdCellPinNoAp = 0), and the signoff run of commit 5dd1398 passed the
routed check, with LVS matching 394 devices and no violation in Magic's or KLayout's DRC. The
Icarus testbench passes all 64 addresses on the routed netlist with the new Verilog models.

The block no longer meets its 3.5 ns clock. The worst path is the same, from addr[5] through the
six slices to hit, and it arrives at 3.13 ns against 2.80 ns required, a slack of -0.33 ns
(signoff/pending, library:block_timing). Each slice now passes its result from GT_in to GT_out
in 0.31 to 0.34 ns, against 0.23 to 0.25 ns before. In sleep GT_out sits at 0 with MPgto off,
so MPgto is drawn at 0.25 um in two 1.0 um fingers to cut its drain-to-well leakage, and its
gate now puts 2.8 fF on gtb, against 1.0 fF before.

A trial with MPgto and MPeqe (the EQ chain's pull-up, off in sleep when EQ_in is 0) in one
1.0 um finger at 0.20 um, the study's candidate sa_cmpgt_g20_1 built as the cell at commit
00eed0b, puts 1.24 fF on gtb and eqb and leaks 0.15 pA in each pfet instead of 0.066 pA. The
block then missed its clock by only 0.03 ns, with 0.25 to 0.27 ns a slice. But the cell's worst
sleep state at tt rose from 0.59 to 0.92 pW, and its worst arc at the study's load, where the
weaker pull-ups drive 18 fF, from 1.17 to 1.22 times its kit composition's (doc/leakage.md), so
the cell keeps the two 0.25 um fingers.

The flow's platform GDS holds older copies of three kit cells, clkdlybuf4s15_1,
clkdlybuf4s18_1 and buf_16, in which a poly contact overlaps its poly by less than the 0.08 um
of licon.8a. Read alone in Magic (sky130A rc file, drc(full)) each of them fails that rule,
while the same cells from the kit's GDS under PDK_ROOT pass. Once the central cells took their
sleep designs the resizer put a clkdlybuf4s15_1 into the block, and the routed check failed on
it, so block/config.mk lists all three as dont-use.

## Pin access and antennas

The first run stopped in pin access with `[ERROR DRT-0073] No access point for par0123/B
(sa_xor2_1)`. OpenROAD's detailed router takes an access point on a li1 pin only where a met1
wire can leave the via for three wire widths, and pin B of sa_xor2_1 had room for the via's pad
but no way out. Probed on its own at 68 placements (four orientations, 17 phases of the met1
tracks), pin B had no access point in any. The cell router now keeps such a way out
(doc/generator.md, design review row 32).

`make pin-access` (sameheightsynth/pin_access.py) places each cell in the four orientations
and runs OpenROAD's pin access on it, one run for each phase of the met1 x tracks, and a pin
that has no access point is left unconnected and the run repeated, so that every such pin is
named. One run a phase is needed because pin access finds access points for one instance of
each master and orientation and hands them to the rest, whatever their track phase. CI takes
the first phase (`PIN_ACCESS_PHASES=1`, 4 placements a cell, about a minute). With all 17
phases (68 placements a cell), on the LEF files of the sleep designs committed with this text,
every pin of the four cells was reached. Each cell ran on a core of its own, and took 59 s
(sa_xor2_1), 98 s (sa_xnor2_1), 879 s (sa_eq2_1) and 629 s (sa_cmpgt_1). An earlier run on the
LEF files of commit bc34a67 found each cell with the same number of access points at every
phase.

The second run routed, but its GDS failed DRC on mcon spacing: 5 ct.2 violations in KLayout's
deck and 10 mcon.2 in Magic's, and the places signoff listed lay in sa_eq2_1 and sa_xor2_1
instances. Our LEF had no mcon shapes, so the router dropped its own mcons on our li1 within
0.19 um of the cells' mcons. The LEF now lists them (design review row 33). The third run
passed signoff's routed check with a 19-site sa_eq2_1, whose join points between its blocks
also kept a way out. They need none, and the run above is on the 17-site cell.

In the run above, pin access found an access point for all 97 pins (#stdCellPinNoAp = 0).
The detailed router's violation counts by iteration were 39, 26, 41 and 0, so it wrote no
dump between iterations, and its final report is empty.
Antenna repair after global routing found no violation and inserted no diode, and the check
after detailed routing found no net or pin violation. The run report is in
build/block/router_report.json.

## Sleep

In sleep the decoder's address is parked at zero and the stored bits keep their values. `make
block-sleep` (sameheightsynth/sleep.py and sameheightsynth/block_sleep.py) finds the state that
every instance of the routed netlist then holds, adds up the Liberty leakage of those states,
and checks our instances against one ngspice operating point of the block.

### Sleep states

The states are derived from build/block/6_final.v, not written by hand. Every instance is
evaluated from the `function` attributes of the Liberty that holds its cell: ours from
lib/sameheightsynth__tt_025C_1v80.lib and the kit's from its tt Liberty, both read with the
liberty-parser package. The conb_1 ties give their constants. The stored bits reach the
netlist as ties, so the reader follows STORED in block/rangecmp6.v to the pins that take its
bits (B of each `slice[i].cmp`, B1 and B0 of `top_group`), checks that their ties hold
100000, and then puts each of the 64 stored values on those tie nets with the address at zero.
A cell's sleep states are every input state that one of its instances holds in those 64
evaluations.

| Cell | Pins | Sleep states | Held by |
|---|---|---|---|
| sa_cmpgt_1 | EQ_in GT_in A B | 0000, 0001, 1000, 1001 | the six slices (slice 5 only 1000 and 1001) |
| sa_eq2_1 | A1 A0 B1 B0 | 0000, 0001, 0010, 0011 | top_group |
| sa_xnor2_1 | A B | 00 | par01, par23 |
| sa_xor2_1 | A B | 00, 11 | par45 and par_out at 00, par0123 at 11 |

With the block's own value 100000, slice 5 sits at 1001 and slices 4 to 0 at 0000. The table is
written to build/reports/sleep_states.toml, one `[cells.NAME]` table a cell with `pins` in CDL
port order and `states` as strings of levels in that order (a state may also be given as an
inline table of pin levels). `make sleep-states-check SLEEP_TABLE=path` fails, naming every
state found on one side only, unless the table at the path holds exactly the derived states
of our cells. It defaults to study/sleep_states.toml.

### Leakage at every address

For each of the 64 addresses, with the stored value 100000, every instance takes the Liberty
leakage of the `when` group that holds its state. A cell without inputs (conb_1) takes its
cell_leakage_power. The totals are written to build/reports/block_sleep.csv, with our part and
the kit's apart. With the sleep designs, a local `make block` on commit 6c71ce5 and `make
block-sleep` on ff9d892 (the same cells) gave these figures at address 0. Before the study, on
commit f52aeec, the same sums were 67.36 pW for ours, 110.33 pW for the kit's 25 instances and
177.69 pW in all.

| Part | Instances | Leakage at address 0 (pW) |
|---|---|---|
| ours | 12 | 4.34 |
| the kit's | 27 | 110.68 |
| total | 39 | 115.03 |

Address 0 ranks 11 of the 64 addresses by the total and 1 by our part alone (1 = least), where
it ranked 53 and 38 before. The least total is 104.26 pW at 100000 and the greatest 132.26 pW at
000111. The ten ties give 32.40 pW of the kit's part, 3.24 pW each in the kit's Liberty.

### Operating point check

The check is one ngspice operating point of the routed netlist at address 0, at tt. Our
instances take their extracted netlists (build/extracted) and the kit's take the kit's SPICE
netlists (sky130_fd_sc_hd.spice), with the [spice] options of signoff/cells.toml. Every
instance has its own VPWR, VPB, VGND and VNB sources, and its leakage is read from its VPWR
and VPB sources alone. The rails are set as the characteriser sets them, with VPWR and VPB at
0 V and VGND, VNB and a low input at -1.8 V. Every net name takes a prefix in the deck,
because ngspice's control language reads nets named eq and gt as operators. The check also
fails when a net sits more than 2% of the supply away from its evaluated level.

Each of our instances must read its Liberty state to within 0.95 to 1.05, the band that the
Specification limits of the sameheightsynth library set for Liberty leakage (its leakage specs). In the run above our twelve
instances read 1.0000 to 1.0000 as printed. The kit's instances are listed beside the kit's
Liberty and not judged. Its buffers and or2_1 read 0.55 (or2_1) to 2.73 (buf_6) times their
Liberty states, and the ties draw nothing, because the resistors of conb_1 carry no current into a
gate. The DEF places 221 fill cells and 27 tapvpwrvgnd_1 that the routed netlist leaves out.
Their SPICE netlists hold no device, so they have no leakage path and are left out of both the
sum and the operating point. A decap would be left out too, because its transistors have drain,
source and body on one rail and the kit's models leave gate tunnelling out (igcmod and igbmod
are 0).

| Report | Contents |
|---|---|
| build/reports/sleep_states.toml | the derived sleep states, with the instances that hold each |
| build/reports/block_sleep.csv | address, its bits, our part, the kit's part and the total (pW) |
| build/reports/block_sleep_op.csv | every instance's state, Liberty figure, operating point and ratio |
| build/reports/block_sleep.json | all of the above and the rank |
| build/reports/block_sleep.md | the summary for the leakage study's report, with the instance table |
