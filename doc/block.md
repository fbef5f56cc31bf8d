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
phases (68 placements a cell), on the LEF files committed with this text, every pin of the four
cells was reached. Each cell ran on a core of its own, and took 136 s (sa_xor2_1), 114 s
(sa_xnor2_1), 421 s (sa_eq2_1) and 408 s (sa_cmpgt_1). An earlier run on the LEF files of
commit bc34a67 found each cell with the same number of access points at every phase.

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
