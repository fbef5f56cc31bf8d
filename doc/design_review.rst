Design review
=============

This table holds the concrete cases that break the plan, with what was done about each.
Findings 1 to 12 come from the design review of the first plan. Findings 13 to 16 turned up
while the first two cells went through sign-off, and 17 and 18 come from a second reading of
the plan. Findings 19 to 23 come from the design review of the characteriser, block and study
plans, 24 to 28 turned up while the sizer and the other two central cells were built, 29 to 33
while the characteriser and the routed block were built, and 39 onwards while the router's
Elmore report and its bench were built (34 to 38 are kept for the findings of the design review
of the sleep-state, study and datasheet plans). Each row names the test or run that covers it, or
says that the part is not built yet. "make check" is the test command of the README; the sign-off runs are
``signoff run signoff/cells.toml`` inside it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - Gate columns one site wide. Contacted gates of different nets 0.46 um apart leave 0.19 um
       between 0.27 um poly pads (poly.2 wants 0.21), and sa_xor2_1 needs 9 sites against the
       kit's 7.
     - high
     - Gates sit on the 5 nm grid at pitches computed from the rule table (0.43 um contacted,
       0.36 um shared, 0.95 um across a break). Pads move sideways up to 0.06 um to keep 0.21 um
       apart. Diffusion ends 0.135 um inside the edge and the width is rounded up to whole sites.
     - ``tests/test_placer.py`` (six distinct contacted gates), the abutment check of sign-off
       (each cell beside itself and kit cells in both flips), ``tests/test_cells.py`` (7 sites).
   * - 2
     - Folded fingers cannot pair: pull-up A A A B B B over pull-down A B has no common order.
     - high
     - The placer pairs by gate signal and gives a gate max(p, n) columns, with poly over one
       row only in the extra ones.
     - ``tests/test_placer.py`` (NOR2 with three pfet fingers per input).
   * - 3
     - No skew limit in the sizer: series pfets near 2.2 um grow sa_xor2_1 to about 15 columns.
     - high
     - The sizer caps every pfet of a _1 cell at one 1.0 um finger and prints the rise over fall
       gain that this leaves for each stage (build/reports/CELL.sizing.csv and the make cells
       log).
     - ``tests/test_sizer.py`` (test_pfets_of_a_1_cell_stay_within_one_finger, on a cell whose
       balanced pfets would be about 3 um).
   * - 4
     - nfet widths from 0.655 to 0.835 um cannot be folded without a finger under 0.42 um.
     - medium
     - The folder stops with the cell, device and widths, and suggests 0.65 or 0.84 um.
     - ``tests/test_folder.py`` (0.65, 0.655, 0.835 and 0.84 um).
   * - 5
     - The strength-ratio check compared In/Ip with fall over rise delay, the reciprocal.
     - medium
     - The check compares In/Ip with the rise over fall delay (output rising over output falling)
       of an inverter with equal widths at 100 fF and a 0.1 ns input ramp, and passes when the
       larger over the smaller is within 1.40.
     - ``tests/test_sizer.py`` (the reciprocal fails, cases just inside and outside in both
       orders), and the strength run of ``make strength`` (In 476.9 uA, Ip 133.7 uA, ratio 3.566,
       delay ratio 3.444).
   * - 6
     - Elmore bench without gate capacitance: net A reads about 10 times the extraction.
     - high
     - Both sides carry the gate capacitance (the router's report and benches/elmore.py at the
       extracted gate nodes), wiring capacitance is its own figure, the ratio is taken only on
       sinks of 0.1 ps or more and an absolute bound holds below, and an output net is driven
       from its diffusion terminal nearest the pin.
     - The elmore rows of signoff's spec check; ``tests/test_elmore.py`` (a two-segment net worked
       out by hand, twice the R and twice the C); ``tests/test_elmore_bench.py`` (a net with no
       extracted resistor, a swapped source and sink, twice the wire R).
   * - 7
     - ngspice's default gmin adds about 1.8 pA per reverse-biased junction, as large as a cell's
       leakage at tt.
     - high
     - gmin = 1e-15 and abstol = 1e-15 are set once in the [spice] options of
       signoff/cells.toml, which the characteriser, the leakage bench and signoff's own runs read.
     - ``tests/test_leakage_bench.py`` (the least state of sa_xor2_1 at tt through the bench with
       gmin 1e-15 and 1e-12: the second leaves the band at a ratio of 0.018); the leakage rows
       of signoff's spec check and the leakage items of its arcs check.
   * - 8
     - A leakage bench comparing only the two maxima misses exchanged ``when`` strings.
     - medium
     - benches/leakage.py compares every state, matched by the pin values of its ``when``, prints
       the ratio farthest from 1 and holds the worst state's name equal on both sides.
     - ``tests/test_leakage_bench.py`` (copies of a Liberty with two ``when`` strings exchanged,
       ratios just inside and outside 0.95 and 1.05, the worst in both orders).
   * - 9
     - The block at step 5 would instantiate cells made at step 7.
     - medium
     - The first block, rangecmp6, uses the central cells only: six sa_cmpgt_1, one sa_eq2_1
       and a parity tree of three sa_xor2_1 and two sa_xnor2_1, each instantiated by name.
       The second parity tree comes with the other four cells (doc/block.md).
     - signoff's routed check on ``make block`` (build/block/6_final.odb and 6_final.gds), and
       ``make block-sim`` over all 64 addresses on the RTL and on the routed netlist.
   * - 10
     - Characterisation of every sensitising pair on the full grid runs past the 60 minute limit.
     - high
     - Every pair is screened at five grid points, and the full grid is swept only for the
       slowest state of each group and edge, and for a state slower than it by more than 2% and
       1 ps at a screened point. One process per cell, corner and output keeps its models loaded.
     - doc/ci_budget.md (characterisation of the four central cells at both corners on two
       cores), ``tests/test_characterise.py`` (the choice of states).
   * - 11
     - Each fault rebuilt all cells.
     - medium
     - Each [[fault]] rebuilds only sa_xor2_1, the cell it breaks.
     - signoff/cells.toml; the fault times in doc/ci_budget.md.
   * - 12
     - A 0.36 um nfet is legal under the standard-cell marker but has no model bin in
       libs.tech/combined.
     - high
     - The reader and the folder take 0.42 um as the nfet minimum and say why. The rule table
       keeps the 0.36 um rule (diff/tap.2.stdcell).
     - ``tests/test_netlist.py`` (0.38 um rejected with the model reason), ``tests/test_folder.py``
       (0.76 um folds into two 0.38 um fingers and is rejected), the planted 0.30 um finger.
   * - 13
     - Shared diffusion between fingers of different widths: the taller gate loses the 0.25 um
       poly.7 overhang beside its upper part when the step sits 0.075 um from the shorter gate.
       Seen as a Magic error in the first sign-off run of sa_xnor2_1.
     - high
     - Such a gap gets the stepped pitch, L + poly.4 + poly.7 = 0.475 um.
     - ``tests/test_placer.py`` (stepped pitch in both orders), the drc check of sign-off.
   * - 14
     - A contact centred in a 0.325 um gap lands off the 5 nm grid (x.1b OFFGRID in KLayout).
     - medium
     - Contact centres are rounded down to the grid, which still leaves licon.11 on both sides.
     - The drc check of sign-off.
   * - 15
     - Metal near the cell edge meets a mirrored copy of the same cell (ct.2 and m1.2 in the
       abutment check).
     - high
     - The router keeps li1, mcon and met1 half a spacing inside both edges.
     - The abutment check of sign-off.
   * - 16
     - Pins held to met1 x tracks: cells sit on 0.46 um sites and the met1 x tracks are 0.34 um
       apart, so the x tracks shift from one placement to the next and only the y tracks line up.
     - medium
     - A pin needs a point on a met1 y track inside its li1 where the block router's mcon and
       0.29 by 0.23 um met1 pad fit, clear of our other nets. The router keeps that room free.
     - ``tests/test_cells.py`` (access point found again from the GDS and LEF).
   * - 17
     - No antenna data in the LEF, so the block router cannot protect our gates: 400 um of met1
       on input A gives a ratio near 560 against 400 and nothing is repaired.
     - high
     - The LEF gives ANTENNAGATEAREA on each input and ANTENNADIFFAREA on each output, from the
       drawn channels and diffusion.
     - ``tests/test_cells.py`` (gate area against W times L of the CDL, checked by hand for input A
       of sa_xor2_1 as 0.15 x 2.75 = 0.4125 um2; drain area found again from the GDS).
   * - 18
     - An Elmore bench that takes the router's gate capacitance cancels an error in it: a doubled
       value doubles both sides.
     - high
     - sameheightsynth/gate_capacitance.py measures the gate capacitance per um of width of both
       devices by charge over swing and checks it against a small-signal sweep (1.2572 and
       1.0030 fF/um). The bench reads build/gate_capacitance.json itself and never the report's
       gate column.
     - ``tests/test_gate_capacitance.py`` (both methods, bounds worked out from the model cards);
       ``tests/test_elmore_bench.py`` (the bench's decks take the file's figures).
   * - 19
     - ABC's mapper stops with "Cannot find inverter gate in the library" when every kit logic
       cell but ties, buffers and one OR gate is dont_use, and none of our cells has one input.
     - high
     - Not built yet. Every cell of ours in the block is instantiated by name, the kit's
       inverters and buffers stay usable and only its XOR and XNOR cells are dont_use.
     - Listed in signoff/pending (library:block, cells:routed).
   * - 20
     - Left to ABC, the parity may use one XOR type only, and Yosys may merge the two equal
       parity trees of the second block, so the routed check would miss a listed cell.
     - high
     - Not built yet. The trees are instantiated by name, with keep attributes.
     - Listed in signoff/pending (library:block, cells:routed).
   * - 21
     - Two timing groups per XOR input give about 45 groups over the eight cells and about 2,600
       transients a corner on a 7 by 7 grid, past the CI limit.
     - high
     - Only groups with more than one side state are screened. The seven loaded instances per
       transient of the plan were measured and dropped: in a process that keeps its models, 21
       requests of sa_cmpgt_1 at ss took 11.4 s on seven instances and 5.5 s on one, because
       the edges of seven loads fall at different times and every instance is solved at the
       union of their time points.
     - doc/ci_budget.md; the comment at ``SLOTS`` in sameheightsynth/characterise.py.
   * - 22
     - The placer's exact search grows with the product over gates of their finger subsets: no
       result for a 28-transistor compare slice in 20 minutes.
     - medium
     - The placer cuts a cell into channel-connected stages and merges related stages into
       blocks of at most 12 fingers (about 0.1 s of exact search for 10 fingers, 4 s for 16).
       Each block's orders are searched exactly and the blocks are then ordered as units.
       The search for sa_cmpgt_1 in one piece took 2.3 s in a probe.
     - ``make bench-cells`` (doc/ci_budget.md), ``tests/test_placer.py``.
   * - 23
     - The extraction holds resistors and capacitance on the uncontacted stack nodes, which the
       router never draws, so an Elmore bench that reads every extracted net fails.
     - medium
     - The report lists a diffusion-only net by name with no figure. The bench compares only
       the wired nets, and puts the largest moment of each diffusion-only net into the
       small-error figure against the router's 0 (under 0.002 ps on every central cell).
     - ``tests/test_elmore_bench.py`` (the diffusion net of its case cell, and an extracted net
       with resistors that the report leaves out, which fails).
   * - 24
     - The flat router could not route sa_eq2_1 or sa_cmpgt_1 in one piece. Their knots are local
       (a stage output whose contacts flank another net's pad at the cell end, as X and inor in
       sa_xor2_1), but each failed try costs the whole cell, and the same placement routes or
       not depending on its mirror image. Three placements of each failed after 20 rounds of
       negotiation.
     - high
     - A cell of more than one block is built as its blocks, each placed and routed alone with
       its own tries, set side by side and routed again: nets inside one block start from the
       block's route, and nets between blocks are joined from access point to access point.
       Twelve block orders are tried, then the same with an empty site between blocks.
     - The drc, lvs, abutment and lef checks of sign-off on sa_eq2_1 (17 sites) and sa_cmpgt_1
       (19 sites), ``tests/test_cells.py``.
   * - 25
     - The second estimate of the strength ratio depends on the input ramp: the inverter's rise
       over fall delay is 3.44 with a 0.1 ns ramp and 2.39 with a 1 ns ramp at 100 fF, and the
       second would fail the 40% window against 3.57.
     - low
     - The check uses the 0.1 ns ramp, near a step, since the on-current ratio carries no input
       slope. The ramp is stated in the deck that strength.py writes.
     - The strength run of ``make strength``; ``tests/test_sizer.py``.
   * - 26
     - The sizer's first stage of the XOR and XNOR cells comes out far under the minimum (about
       0.05 um) and is rounded up to 0.42 um, which leaves the two series pfets of the NOR2 so
       weak that B falling to X falling in sa_xor2_1 is 1.58 times the kit's.
     - medium
     - The first-stage pfets of sa_xor2_1 and sa_xnor2_1 are 1.0 um, with the reason on their
       CDL lines. Every other width is the sizer's.
     - ``tests/test_sizer.py`` (test_cdl_widths_follow_the_sizer), the width study in
       doc/generator.md.
   * - 27
     - The versus-kit delays were not measured the same way. ``signoff extract`` writes the kit's
       cells with capacitance and no resistors, while ours carry "rc", so our extracted cells
       read 11 to 19% slower than the kit's at the same load although their schematics are
       within 3%.
     - medium
     - ``make versus-kit-c`` extracts both sides with capacitance only, in a copy of the sign-off
       set-up, and there both cells come within 1.05 of the kit's delay. The resistor-to-resistor
       comparison stays open as a tool row.
     - doc/generator.md (the runs on e989554 and 79410b7); signoff/pending
       (library:kit_extraction).
   * - 28
     - A mutant of the CDL reader that takes a token with an empty name (``=0.5``) as a parameter
       survived the tests, and ``nfet_01v8 =0.5`` or ``w= l=0.15`` were joined into other tokens
       with misleading reasons.
     - low
     - An ``=`` is joined only when spaced on both sides, and a parameter with no name or no value
       is refused with the file, line and token.
     - ``tests/test_netlist.py`` (tests/cases/cdl/param_*.cdl and spaced_params.cdl).
   * - 29
     - A transient that rises and then falls an input measures the falling edge from the charge
       that the rise left on nodes inside series stacks. At ss that made some delays of
       sa_xor2_1 and sa_eq2_1 3 to 4% shorter than from an operating point, which is how signoff
       measures them.
     - high
     - Every edge is its own transient from its own operating point.
     - signoff's arcs check, on every cell (on sa_eq2_1 since its output became X, finding 31).
   * - 30
     - ngspice's default charge tolerance (1e-14 C) is larger than the charge on most nodes of a
       cell, so its error control let the step grow across fast edges: a 72 ps slew of
       sa_cmpgt_1 at ss read 200 ps, and a 40 ps slew read 10% long with a 0.1 ns step bound.
     - high
     - The characteriser runs with ``trtol=1 chgtol=1e-16`` and a step of at most 0.2 ns, and
       finds crossings on a monotone cubic through the time points. Against a run with a 1 ps
       step, delays came within 0.3% and slews within 1.5% at a fiftieth of the time.
     - signoff's arcs check; ``tests/test_characterise.py`` (crossings on an RC edge).
   * - 31
     - signoff's logic and arcs decks probed the output of sa_eq2_1, then named EQ, as
       ``v(eq)``, which ngspice's control language reads as its equality operator, so no run
       finished, and no user's script could probe that pin either.
     - medium
     - The plan names a single output as the kit names it on the cell of the same function, and X
       where the kit has no such cell, and no pin like an operator of the control language (eq,
       ne, gt, lt, ge, le, and, or, not). The output of sa_eq2_1 is now X. signoff's own logic
       and arcs checks now run on sa_eq2_1 at tt and ss and pass (``signoff run
       signoff/cells.toml`` on commit 0479709: its 4 logic and 82 arcs items), so the two tool
       rows of signoff/pending and the stand-in test that took their place are gone.
     - signoff's logic and arcs checks; ``tests/test_pin_names.py`` (every pin of
       ``cells/*.cdl``, and the refused cases of tests/cases/pin_names).
   * - 32
     - OpenROAD's detailed router takes an access point on a li1 pin only if a met1 wire can
       leave its via for three wire widths (0.42 um) east, west, north or south. Pin B of
       sa_xor2_1 had room for the via's pad between pin A's met1 and the cell's own met1, but no
       way out, so the block flow stopped in pin access (DRT-0073) at every placement.
     - high
     - The cell router keeps a way out, 0.49 um of met1 track east or west of the pad, free of
       other nets at the access point of each port of the cell. A join point between two blocks
       of one cell needs none, and with one there sa_eq2_1 became two sites wider.
     - ``make pin-access`` (OpenROAD's pin access on each cell in four orientations, and with
       ``PIN_ACCESS_PHASES=17`` at every met1 track phase), ``tests/test_pin_access.py``,
       ``tests/test_cells.py`` (the way out, and the old sa_xor2_1 LEF as a case).
   * - 33
     - Our LEF had no mcon shapes, so the detailed router dropped its own mcons on our li1 pins
       within 0.19 um of the cell's mcons (5 ct.2 and 10 of Magic's mcon.2 in the routed block,
       in sa_eq2_1 and sa_xor2_1 instances), including next to a pin's own mcon.
     - high
     - The LEF lists every mcon, under its pin where the net is a port and under OBS otherwise,
       as the platform's LEF of the kit's cells does.
     - signoff's routed check (DRC of the block).
   * - 34
     - Sleep states of the parity cells taken as "every input at 0". In rangecmp6 at address zero
       the two first-level sa_xnor2_1 give 1, so par0123 (sa_xor2_1) sits at A = B = 1, where it
       leaked 2.93 pW at tt against a least state of 0.36 pW.
     - high
     - sameheightsynth/sleep.py derives every instance's state from the block's gate-level
       netlist at address zero, over all 64 stored values put in place of the stored-bit ties,
       from the Liberty functions. study/sleep_states.toml holds the plan's table, which the
       leakage study reads.
     - ``tests/test_sleep.py`` (the derived states equal the table, a state one bit away fails,
       the routed block's states); `make sleep-states-check`.
   * - 35
     - The block's sleep-leakage check as one ngspice total against a Liberty total. The kit's
       CDL is an LVS netlist that ngspice cannot run, the kit's Liberty gives each conb_1 3.24 pW
       that its resistors do not draw, and our instances are a third of the total, so a
       tolerance that passes a correct block also passes our cells off by two.
     - high
     - sameheightsynth/block_sleep.py gives every instance its own supply sources, prefixes the
       node names, compares each of our instances with its Liberty state within 0.95 to 1.05, and
       reports the kit's instances, simulated from its SPICE netlists, beside their Liberty figures.
     - ``tests/test_block_sleep.py`` (an instance at twice its Liberty fails, the rank of address
       zero with unequal totals in both orders); `make block-sleep`.
   * - 36
     - A longer channel could not be drawn. tech.py fixed the gate length at 0.15 um, every
       pitch and the pad positions used it, one poly line spanned both rows of a column, and
       Finger.l was carried but never read, so a CDL line with l=0.25 built a 0.15 um gate and
       failed LVS. The sizer's stack rule, the gate capacitance of the Elmore report and the
       CDL reader ignored L.
     - medium
     - Each finger keeps its CDL length. A pitch adds the facing half-lengths of the two gates
       in the row of the gap to the rule's spacing, a column whose nfet and pfet differ in
       length changes width inside the pad bar, and a pad may sit anywhere that it and its gate
       line cover one another. The sizer sizes at 0.15 um and draws the width over the strength
       factor (0.15 / L, or the measured on-current ratio where that differs by more than 10%),
       and counts a gate's load by its area. The router and the Elmore bench take the gate
       capacitance measured at each length. The CDL reader refuses a length off the 5 nm grid or
       outside the kit's model bins, with the file and line.
     - ``tests/test_gate_length.py`` (every gap at 0.15 and 1.0 um on both sides exactly at its
       rule, the jog, the antenna areas of both test cells); the test cells
       tests/cases/lengths/len_nand2_1 and len_inv2_1 through signoff's drc, lvs and abutment
       checks with tests/cases/lengths/lengths.toml, run by hand; ``tests/test_sizer.py`` (a NAND2
       at 0.25 um, the 10% switch both ways); ``tests/test_bins.py``, ``tests/test_netlist.py``;
       ``tests/test_lengths.py``; the central cells' LEF unchanged (signoff's rebuilt check).
   * - 37
     - The 1.1 times delay guard of the leakage study was broken before any lever was used: our
       rc netlists against the kit's capacitance-only ones put sa_xor2_1 at 1.19 and sa_xnor2_1 at
       1.11 times the kit's worst arc, where both sides with capacitance only give 1.04 and 1.00.
     - medium
     - benches/leakage_study.py compares like netlists, both sides extracted with capacitance
       only at the kit's reference slew and load, and gives our rc figure beside it.
     - ``tests/test_leakage_study.py``; the worst-arc tables of doc/leakage.md.
   * - 39
     - The router draws a wire as overlapping rectangles, one per grid step. Taken one by one as
       resistors they act in parallel wherever they overlap, and the li1 from the driving contact
       of X in sa_xor2_1 to its pin came out at about 33 ohm against about 160 ohm in the
       extraction. Merged and cut into horizontal slabs, a wire with a 15 nm notch at one end
       became two 85 nm slabs of which the path used one, so pin A of sa_xnor2_1 read 1.2 times
       the extracted resistance, and a vertical wire cut into short slabs lost its length.
     - high
     - li1 and met1 are a finite-volume mesh on the grid through every corner of the merged metal,
       its cuts and its pin. Poly, drawn as plain columns and bars, stays as slabs chained along
       their length as Magic's extraction takes them, with each step counting both directions.
       From pin to gate the router's resistance is now 0.99 to 1.06 of the extracted network's
       at all 48 gates of the input nets (a one-off numpy solve of both networks on the build of
       519143a, not committed).
     - ``tests/test_elmore.py`` (a wire drawn as two overlapping rectangles, a wire with a notch
       and a vertical wire give the hand figures).
   * - 40
     - Area and perimeter capacitance to the substrate alone gave 0.57 to 0.69 of the extracted
       wiring capacitance of sa_xor2_1's nets. Coupling to the neighbours is most of it: in the
       extraction net A couples 332 aF to inor, 207 aF to X and 197 aF to B, against 164 aF to
       the substrate.
     - high
     - The rule table carries Magic's default overlap, sidewall and fringe rules of the kit's
       tech file, and the router counts them as Magic does: the nearest conductor beneath an
       area, coupling to a neighbour by sidewall, and each edge's fringe spread by the distance
       to its nearest neighbour. The router's wiring capacitance is now 0.84 to 0.97 of the
       extraction's on every wired net of the four central cells.
     - ``tests/test_elmore.py`` (a lone wire, two parallel wires and a wire over poly worked out
       by hand); ``tests/test_rules.py``; the elmore_cap rows of signoff's spec check.
   * - 41
     - A layout that the Elmore model cannot read stopped the cell build. The planted shared
       diffusion leaves a finger that reaches its net through no contact, so the fault's build
       failed before the GDS was written, and the LVS fault would have been a crash.
     - high
     - Such a net is written to the report with its reason in a problem column, the cell's views
       are written as usual, and the bench fails on the row.
     - ``tests/test_elmore.py`` (a port with no metal), ``tests/test_elmore_bench.py`` (a row with
       a problem fails), and the placer_shared_diffusion fault in signoff's run.
   * - 42
     - The bench's pick of the ratio farthest from 1 by max(r, 1/r) ranks 0.7505 (inside) above
       1.331 (outside), so a failing sink could be hidden behind a passing one.
     - medium
     - The distance is taken against the band of the spec row, which the bench reads from the
       locked limits file.
     - ``tests/test_elmore_bench.py`` (1.331 and 0.7505 in both orders, and missing or garbled
       limits).
   * - 43
     - The rc netlist of ``signoff extract`` drops the inner nodes of Magic's extresist network
       and carries each net's capacitance in four equal parts at a few of the remaining nodes,
       none at some driving terminals where Magic put nearly half of it. Where wire capacitance
       dominates, the ngspice moment then differs from the router's distributed one by up to
       about two times (paoi of sa_xor2_1 reads 0.40 ps on signoff's netlist, 0.21 ps on Magic's
       own nodes and 0.20 ps in the router), and the mirror-image nets paoi0 and paoi1 of
       sa_eq2_1 read 0.006 and 0.35 ps.
     - medium
     - None in the router, whose capacitance stays on the route. The six Elmore ratio and
       small-error rows are tool rows in signoff/pending. While they stand, the bench prints the
       router's resistance from each source to each sink over the extracted network's, which
       does not depend on where capacitance is placed, and signoff/cells.toml judges it in the
       elmore_r rows with the Elmore band (0.78 to 0.83 on the four central cells). On Magic's
       own nodes the outputs of sa_xor2_1 and sa_cmpgt_1 still read 0.67 and 0.52, because
       Magic spreads capacitance by tile area and gives the far pfet drain diffusion a large
       share.
     - The elmore_r rows of signoff's spec check; ``tests/test_elmore_bench.py`` (resistance by
       hand on the case cell and on a bridge, twice the router's resistance, the band's edges,
       the farthest sink in both orders, a sink with no extracted resistance); the tool rows of
       the elmore rows.
   * - 44
     - The characteriser and the sweeps started ngspice without the kit's start-up lines, while
       signoff's runs and our benches used HSPICE compatibility. At ss the two modes give some
       of the kit's model bins different currents (an nfet_01v8 of 0.42 um at 0.18 um carries
       84.5 uA in one and 90.6 uA in the other at 1.6 V and 100 C), so the ss tables of the sleep designs were
       5 to 9% off signoff's arcs check and two ss leakage rows read 0.947 and 0.942.
     - high
     - Every ngspice run of the project starts with the kit's lines
       (``sameheightsynth.batch.KIT_INIT``, from libs.tech/combined/spinit).
     - ``tests/test_batch.py`` (the lines equal the kit's file, and a run reports the
       compatibility mode); signoff's arcs check (265 of 265) and the leakage rows at ss.
   * - 45
     - The flow's platform GDS holds older copies of clkdlybuf4s15_1, clkdlybuf4s18_1 and buf_16
       that Magic's DRC fails on licon.8a, where the kit's GDS under PDK_ROOT passes. The
       resizer put a clkdlybuf4s15_1 into the block once the central cells took their sleep
       designs, and the routed check failed on it.
     - medium
     - block/config.mk lists the three cells as dont-use (doc/block.md).
     - signoff's routed check on the block.
