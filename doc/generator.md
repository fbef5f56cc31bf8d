# The cell generator

A cell starts as a hand-written CDL subcircuit in cells/ and leaves as GDS, LEF, a short
layout report and a sizing report in build/. The steps run in one direction: the reader, the
sizer check, the folder, the placer, the front-end drawing, the router and the two writers. Every number comes from
rules/sky130.toml (read from the kit's KLayout deck and Magic tech file) or from
template/sky130_hd.toml (measured from the kit's cells), in integer nanometres.

## Reading the netlist

The reader takes nfet_01v8 and pfet_01v8_hvt devices with w and l in um. Every size must be one
that ngspice can simulate with the kit's combined models, which are binned by length and width,
because ngspice stops with "could not find a valid modelname" on a device that no bin holds. The
reader reads the bins once from the kit's models_fet.spice (combined, continuous) under
$PDK_ROOT, and refuses a device whose L is off the 5 nm grid, whose L no bin of its model covers,
or whose W and L no single bin holds, naming the file and line. The bins abut (0.15 to 0.18 um,
0.18 to 0.25 um and so on), and ngspice takes a size on an edge, so the reader does as well. For
both devices the bins run from 0.15 to 20.2 um long and from 0.42 to 1010 um wide at every
length, which is also why an nfet under 0.42 um is refused although the drawing rules allow 0.36 um.
A model file that is missing or cannot be parsed stops the reader.

## Rows and columns

The cell is two diffusion rows: nfets grow up from y 0.235 um and pfets grow down from
y 2.485 um. Each column carries one gate signal, with at most one nfet finger and one pfet
finger, and the poly of the column runs through the npc band where its contact pad sits
(licon centred at y 1.16 um). Pairing is by gate signal, so a gate with more fingers in one
row gets extra columns with poly over that row only.

Each finger keeps the gate length of its CDL line. A gate line is split about the column's
centre into a left and a right half on the 5 nm grid (0.155 um becomes 0.075 and 0.08 um).
Neighbouring columns are as close as the rule table allows for what lies between them, where
L is the right half of the left gate plus the left half of the right gate, both in the row of
the gap. The pitches below are those at 0.15 um:

| Between two gates | Pitch (um) | Rules |
|---|---|---|
| shared diffusion with a contact | 0.43 | L + 2 licon.11 + licon.1 |
| shared diffusion, no contact (a net with just these two terminals) | 0.36 | L + poly.2 |
| shared diffusion between fingers of different widths | 0.475 | L + poly.4 + poly.7 |
| a diffusion break | 0.95 | L + 2 (licon.11 + licon.1 + licon.5a) + difftap.3 |
| a finger on one side only | 0.49 | L + 0.265 + poly.4 |

The stepped pitch is there because the taller finger must keep the 0.25 um poly.7 overhang
along its whole width, while the step must stay 0.075 um (poly.4) from the shorter gate. The
column pitch is the larger of the two rows' pitches. A column with no finger in a row faces
that row's gap with its poly in the pad band, which is as wide as the wider of its two parts.

Where the nfet and the pfet of one column have different lengths, the line is drawn as two
rectangles that meet at the pad centre (y 1.16 um), so the width changes inside the poly pad
bar, which covers both. Over each row and between the row and the bar the line keeps its
finger's length, so poly.4, poly.7 and licon.11 are met in the row as they are at 0.15 um.
A pad may sit wherever the pad and the gate line cover one another: up to 0.06 um off the
centre of a 0.15 um gate, and inside the line where the line is wider than the 0.27 um pad.
tests/test_gate_length.py holds every gap at 0.15 and 1.0 um on both sides exactly at its rule
(the drawn spacing passes a KLayout check at the rule and fails one 5 nm wider), and the
columns with a longer nfet or pfet to one polygon that passes poly.1a.

Two test cells in tests/cases/lengths are built and checked by signoff's drawn checks with
their own configuration (tests/cases/lengths/lengths.toml, run by hand as its first lines say).
len_nand2_1 has its pfets at 0.25 um and len_inv2_1 its nfets at 0.18 um under 0.15 um pfets.

The placer first cuts the cell into stages, the groups of devices joined through diffusion
other than the rails, and merges related stages into blocks of at most 12 fingers. Two stages
are related by each gate net they share, and twice as strongly by each net that one drives
into the other's gates. Within a block the placer searches every column order for the least
sum of pitches (about 0.1 s for 10 fingers, while 16 fingers take 4 s and a whole compare
slice never finished). The blocks are then ordered as units, each as one of a few of its best
orders. The XOR and XNOR cells are one block each. Every order is laid out on the 5 nm grid. Poly pads of different nets keep poly.2 between them by moving sideways (a pad
may sit 0.06 um off its gate) and, where that is not enough, by pushing the next gate out. The
first and last diffusion stay 0.135 um inside the cell edge, so a kit neighbour keeps
difftap.3, and the width is rounded up to whole 0.46 um sites. Pads are then moved back
towards their gates as far as their neighbours allow, to leave li1 room beside the gates.

The placer hands the router the orders that fit the least number of sites first (up to 16),
then up to 8 that are one site wider. Among orders of the same width it prefers fewer split
gates (a gate net whose columns are not neighbours needs its own route through the pad band)
and then less estimated wiring. A cell that only routes one site wider than the kit's cell is
reported so by the tests (see below).

## Contacts and routing

Power diffusion gets one contact next to its rail, joined to the rail by a straight li1 strip.
A signal's diffusion contact is left to the router, which puts it where its route reaches the
diffusion, with the li1 enclosure (li.5) taken vertically or sideways.

The router is a maze router on li1 and met1 over a grid of the contact, pad and gate centres,
the met1 and li1 tracks, and a y grid of 85 nm. Each step is checked against the other nets'
shapes with the real spacing, so the result needs no clean-up. Fixed shapes (rails, power
contacts, pads) always block. A route of another net only costs more to cross, and the net it
crosses is ripped up and routed again with the crossed places made dearer (rip-up and reroute,
up to 60 passes). Gaps narrower than the spacing inside one net's own metal are filled
afterwards. All metal stays half a spacing inside both cell edges, so the cell can sit beside
a mirrored copy of itself.

The router negotiates: each round reroutes every net against the others' present routes,
running into another net costs a price that grows from round to round, and the places where
two nets met keep a history cost. It gives up a placement after 4 rounds and tries the next,
since the central cells came out the same, byte for byte in the LEF, with 3, 4, 10 and 30
rounds, and a failing placement costs a round's time for every round it is given. The prices of every wire step and
via on the grid are worked out at once from summed-area tables before each search, and an A*
bound (the Manhattan distance to the nearest goal) keeps the search near its goal.

## Cells of several blocks

sa_eq2_1 and sa_cmpgt_1 did not route in one piece. Their knots are local, for example a stage
output whose contacts flank another net's pad at the cell end, but every failed try cost the
whole cell. So a cell of more than one block is built in two steps:

1. Each block is built as a small cell of its own (placed, routed and checked), whose ports are
   the cell's ports it uses and the nets it shares with other blocks. Each port gets its access
   point, as in any cell.
2. The blocks are set side by side under one row frame, and the cell is routed again. A net
   inside one block starts from the block's route and is routed afresh only where it clashes.
   A net between blocks keeps its blocks' pieces and is joined from access point to access
   point, where each block kept room for exactly that via.

sameheightsynth/cell.py reads the CDL, folds it and splits it into blocks. A cell of one block
goes to sameheightsynth/flat.py, which places, draws and routes it and checks the drawn metal. A
cell of several goes to sameheightsynth/compose.py, which builds each block with flat.py and then
joins them. Neither flat.py nor compose.py imports cell.py, so the imports run one way only.

The block orders (every order of the blocks, each either way round) are tried by their
estimated wiring, twelve of them, and then the same twelve with an empty site between blocks.
Blocks abut as cells do, since each keeps its diffusion 0.135 um and its metal half a spacing
inside its edges.

| Cell | Blocks (fingers) | Nets between blocks |
|---|---|---|
| sa_eq2_1 | XOR1 (10), XOR0 (10), NOR2 (4) | x1, x0 |
| sa_cmpgt_1 | XOR (10), EQ_in inverter and NOR2 (6), AOI31 and GT inverter (10) | x, A, EQ_in |

## Pins

Pins are the li1 of their net, and the LEF lists the net's met1 in the pin as well. Each pin
has at least one access point: a point on a met1 y track (y = 0.17 + 0.34 k) inside its li1
where the block router's via (mcon with a 0.29 by 0.23 um met1 pad) fits, and from which a met1
wire can leave along the track, east or west, for 0.49 um (three 0.14 um wire widths and the
wire's end), all clear of our other nets' met1 and mcons. Only the y tracks matter here because
cells are placed on 0.46 um sites and the met1 x tracks are 0.34 um apart, so the x tracks fall
at a different place in each placement. An own via on a y track serves when its room is clear;
otherwise the router extends the pin's li1 to a free point and keeps that room free of other
nets.

The way out is what OpenROAD's detailed router asks of an access point on a lower-layer pin: it
tries the via and then a wire of three widths in each direction, and takes the point only if one
of them is clean. Before we kept it, pin B of sa_xor2_1 had a pad boxed in between pin A's met1
above and the cell's own met1 below, and the block flow stopped in pin access (doc/block.md).
Only a cell's own ports need the way out. A port of one block that only joins another block
of the same cell (x0 and x1 in sa_eq2_1, x in sa_cmpgt_1) keeps the pad's room alone, because
the block router never reaches it. With the way out on those too, the NOR2 block of sa_eq2_1
needed 5 sites instead of 3 and the cell 19 instead of 17.

The LEF gives ANTENNAGATEAREA on each input (the drawn channel area of its gates) and
ANTENNADIFFAREA on each output (the drawn source and drain area on it), so the block router can
protect our gates.

## Elmore delay of the wired nets

Once a cell is routed, sameheightsynth/elmore.py turns every net that the router wired into an
RC network and writes build/reports/CELL.elmore.csv: for each sink the net's wiring
capacitance, its total load and the Elmore delay from the source. The source is the pin of an
input, the driving diffusion terminal nearest the pin of an output, and for an internal net the
driving terminal nearest its poly contacts. A stack node that feeds no gate (paoi of sa_xor2_1)
is timed from a finger that joins it to a rail, at the leftmost contact that feeds one, because
that finger charges it. Where no finger reaches a rail the leftmost contact is taken. Every gate,
every other diffusion terminal and the pin of an output are sinks. A stack node that no contact
reaches (naoi of sa_xor2_1) is listed by name with no figure. A net that the model cannot read,
such as a finger that reaches its net through no contact, is written with its reason in the
problem column, and the cell's views are still written so that LVS judges the layout.

The resistors of li1 and met1 come from a mesh. The net's merged metal of the layer is cut on
the rectilinear grid through every corner of it and of every cut and the pin, so that each cell is
wholly metal or not, and each metal cell is a node joined to its neighbours by sheet resistance
times the distance between their middles over the edge they share. That treats both directions
and parallel paths alike, where a chain through the router's overlapping wire steps would act as
resistors in parallel and a cut into slabs splits a wire at a 15 nm notch into two thinner ones
(pin A of sa_xnor2_1 read 1.2 times the extracted resistance that way). Poly is drawn as plain
columns and bars, so it is taken as Magic's extraction takes it: slabs, each a chain in order
along its long side through the points on it (the contact, the middle of each channel and the
joins to its neighbours), so that a column's resistance starts at the edge of the bar that feeds
it. Each cut adds its contact resistance, and a diffusion terminal sits at the gate edge, fed
across the finger from the nearest contact of its island, which is where Magic's extraction puts
it. All values are in rules/sky130.toml, read from the kit's Magic tech file:

| Item | Value |
|---|---|
| li1, met1, poly sheet | 12.8, 0.125, 48.2 ohm/sq |
| ndiff, pdiff sheet | 120, 197 ohm/sq |
| mcon, poly licon, ndiff licon, pdiff licon | 9.3, 152, 185, 585 ohm each |
| Gate capacitance (build/gate_capacitance.json, tt, L = 0.15 um) | nfet_01v8 1.2572 fF/um, pfet_01v8_hvt 1.0030 fF/um |

A gate sink carries C'(L) W, where C'(L) is the gate capacitance per um of width at the finger's own
length. `make gate-capacitance` measures it in one ngspice run at W = 1 um and every length at which
devices are measured, by the charge taken over a 1.8 V gate ramp at tt. A finger at a length that
is not in the table makes its net a problem row. The 0.15 um pair of widths and its small-signal
cross-check ramp first, and the other lengths ramp in a second window after they have settled. A
gate that is held still sets no time step, so the 0.15 um figures are exactly those of a deck
without the other lengths, and the Elmore reports of the four central cells came out byte for
byte the same as before the table.

| L (um) | 0.15 | 0.16 | 0.17 | 0.18 | 0.2 | 0.25 | 0.3 | 0.5 | 1 |
|---|---|---|---|---|---|---|---|---|---|
| nfet_01v8 (fF/um) | 1.2572 | 1.3200 | 1.3828 | 1.4456 | 1.5698 | 1.8808 | 2.1825 | 3.3526 | 6.3318 |
| pfet_01v8_hvt (fF/um) | 1.0030 | 1.0581 | 1.1137 | 1.1697 | 1.2394 | 1.3999 | 1.6187 | 2.5238 | 4.8068 |

From 0.15 to 0.25 um the figure grows 1.50 times for the nfet and 1.40 times for the pfet, less
than the 1.67 of the length, because the intrinsic part scales with L and the overlap part does
not. At 0.25 um both figures lie inside bounds worked out by hand from the model cards (1.451 to
2.409 and 1.184 to 2.240 fF/um, tests/test_gate_capacitance.py). At 1 um ngspice prints a warning
from the kit's pfet card phighvt_model.37 (A2 = 1 is set to its limit). It is not an error, and
the figure is kept.

The capacitance follows Magic's default rules of the same tech file: each area over the
nearest conductor beneath it or over the substrate, the metal of other nets above it, sidewall
coupling to the nearest shape of the layer (25.5 aF um / (s + 0.14 um) for li1, half counted from
each edge) and each edge's fringe, spread over the distance d from the edge as
0.6366 atan(0.02 c d) up to the 8 um halo, so that a near neighbour or a conductor beneath takes
its share from the substrate. Area and perimeter alone gave 0.57 to 0.69 of the extracted wiring
capacitance, because most of it is coupling: net A of sa_xor2_1 couples 332 aF to inor, 207 aF to
X and 197 aF to B in the extraction, against 164 aF to the substrate. The Elmore delay at each node
is the first moment of the step response, G m = C 1 with the source held, which on a tree is the
usual sum of each resistance times the capacitance beyond it. A cell's report takes 0.3 s
(sa_xor2_1) to 1.7 s (sa_cmpgt_1).

tests/test_elmore.py works one two-segment input net out by hand: li1 from the pin at x 0.085 um
to a poly contact 2 um away, the contact (152 ohm) and 0.715 um of poly to the middle of a 0.42 um
nfet channel (229.75 ohm), with 0.3 fF of li1, 0.2 fF of poly and 0.528 fF of gate. The li1 is
three mesh cells, so two steps of 75.29 ohm with 1.005 and 0.752 fF beyond them, then the
contact with 0.728 fF and the poly with 0.645 fF beyond it, 391.1 fs in all, which the report
gives to 1e-9. Twice the resistance or twice the capacitance doubles it.

### Against the extraction

benches/elmore.py is the [[bench]] elmore of signoff/cells.toml, run once since no device corner
moves wire R and C. For each wired net it reads the extracted resistors and capacitors out of the
netlist that `signoff extract` writes, puts the measured gate capacitance at the extracted gate
nodes, drives the source with a step and has ngspice integrate v(source) - v(sink), the first
moment, at every sink. It took 4.9 s for the four central cells on one core. The figures come
from `signoff run signoff/cells.toml --only spec` on the build of commit 519143a:

| Cell | Ratio (farthest from 1) | Wiring capacitance ratio | Small-net error |
|---|---|---|---|
| sa_xor2_1 | 0.51 (paoi) | 0.84 (B) | 0.0009 ps |
| sa_xnor2_1 | 1.73 (Y) | 0.89 (A) | 0.0072 ps |
| sa_eq2_1 | 0.48 (paoi1) | 0.85 (A0) | 0.142 ps (paoi0) |
| sa_cmpgt_1 | 0.45 (EQ_out) | 0.86 (B) | 0.052 ps (EQ_out) |

The largest nets of each cell, at the sink with the largest ngspice moment:

| Cell | Net | Sink | Router (ps) | ngspice (ps) | Ratio |
|---|---|---|---|---|---|
| sa_xor2_1 | inor | MPaoic.0:g | 1.297 | 1.273 | 1.02 |
| sa_xor2_1 | B | MPaoib.0:g | 1.051 | 1.094 | 0.96 |
| sa_xnor2_1 | inand | MPoaic.0:g | 2.589 | 2.796 | 0.93 |
| sa_xnor2_1 | A | MPoaia.0:g | 0.852 | 0.787 | 1.08 |
| sa_eq2_1 | x0 | MPeq0.0:g | 1.635 | 1.557 | 1.05 |
| sa_eq2_1 | x1 | MPeq1.0:g | 1.583 | 1.524 | 1.04 |
| sa_cmpgt_1 | x | MPeqx.0:g | 2.474 | 2.382 | 1.04 |
| sa_cmpgt_1 | eqb | MPeqe.0:g | 1.746 | 1.635 | 1.07 |

The resistance and the total capacitance agree. From pin to gate the router's resistance is
0.99 to 1.06 of the extracted network's at all 48 gates of the input nets (378 against 382 ohm
from pin A of sa_cmpgt_1 to MNgta, 406 against 385 ohm from pin B of sa_xor2_1 to MNaoib), by a
one-off script on the build of 519143a that solved both resistor networks with numpy and is not
committed, and every wired net's capacitance is 0.84 to 0.97 of the extraction's (the bench's cap
ratio). The ratio rows miss on nets where wire capacitance dominates, because of where the
extraction puts it.

`signoff extract` runs Magic's extresist and then rewrites its network. It drops the inner
nodes that carry no terminal (a star of three resistors becomes a triangle) and puts each net's
capacitance in four equal shares on a few of the remaining nodes. Magic itself had spread the
capacitance over every node of its network (flat.res.ext and the rc flat.spice beside it). On paoi
of sa_xor2_1 the driving terminal and the contact pair are 1.2 kOhm apart with no node between
them. Magic puts 149 of the net's 310 aF on the driving terminal, and signoff's netlist puts none
there, so every share sits behind the whole resistance. The moment at the far terminal reads
0.40 ps on signoff's netlist and 0.21 ps on Magic's nodes, and the router gives 0.20 ps. The two
mirror-image nets paoi0 and paoi1 of sa_eq2_1 show the same thing. They read 0.006 ps and
0.35 ps on signoff's netlist (all the capacitance on one side of the 1.26 kOhm resistor, the
source on the near side of one and the far side of the other), and 0.173 and 0.178 ps on Magic's
nodes. So the six Elmore ratio and small-error rows are tool rows in signoff/pending.

We measured the same bench on Magic's own nodes with a one-off script, not committed, on the
netlists of the signoff run of 4fd33cb. It takes Magic's rc network and places each net's
capacitance (the total of signoff's netlist) on its nodes in proportion to Magic's node
capacitance:

| Cell | Ratio on Magic's nodes | Small-net error |
|---|---|---|
| sa_xor2_1 | 0.67 (X, MPaoic's drain) | 0.0004 ps |
| sa_xnor2_1 | 1.28 (pin Y) | 0.0013 ps |
| sa_eq2_1 | 0.85 (paoi0) | 0.0008 ps |
| sa_cmpgt_1 | 0.52 (GT_out, MPgto's drain) | 0.019 ps |

Every input and inner net is then within the band. The outputs of sa_xor2_1 and sa_cmpgt_1 are
not, and that is Magic's approximation, not the route. Magic spreads a net's capacitance over its
nodes by the area of the tiles around each node, whatever their layer, so the 0.27 um2 of pfet
drain diffusion at the far end of X takes 131 aF, where the li1 and met1 that carry the
capacitance run mostly between the nfet contact and the pin. Copying either placement into the
router would only copy an approximation.

While the tool rows stand, the bench also prints the router's resistance from each source to each
sink over the extracted network's (the diagonal of the inverse of its conductance matrix with the
source held), paired with the same sinks as the moments. Resistance does not depend on where the
capacitance is placed, and with the capacitance ratio rows it holds both halves of each moment.
signoff/cells.toml judges it in the rows elmore_r_CELL with the band of the Elmore rows:

| Cell | Resistance ratio (farthest from 1) |
|---|---|
| sa_xor2_1 | 0.82 (X, MPaoic's drain, 1068 against 1300 ohm) |
| sa_xnor2_1 | 0.83 (inand, MPnanda's source) |
| sa_eq2_1 | 0.78 (pin X, 629 against 810 ohm) |
| sa_cmpgt_1 | 0.80 (GT_out, MPgto's drain) |

The farthest sinks are all diffusion terminals of output or inner nets, where the router's
resistance is 0.78 to 0.83 of the extraction's. The router feeds a terminal straight across the
finger from one contact, and the extraction's path through the diffusion is longer. The gap is
inside the band, and it is the next thing to look at if these rows tighten (design review 43).

The sleep designs of the leakage study (doc/leakage.md) draw some pfets at 0.25 um in two 1.0 um
fingers, and on them the bench first read 23.6 for the resistance of paoi in sa_xor2_1 and of pnor
in sa_cmpgt_1. Both are stack nodes that feed no gate, and the router timed them from their
leftmost contact, which sat on the far one of two twin fingers, while the bench took the twin on
the island that the two nets share with the rail finger. The report now times such a node from a
finger that joins it to a rail. Twin fingers that the extraction cannot tell apart are paired by
resistance for the resistance figure, as they are paired by delay for the moments. On the sleep
designs the signoff run of 5dd1398 gives:

| Cell | Ratio | Resistance ratio | Capacitance ratio | Small error |
|---|---|---|---|---|
| sa_xor2_1 | 0.390 (pnor) | 0.82 (pnor) | 0.852 | 0.0049 ps |
| sa_xnor2_1 | 1.735 (pin Y) | 0.83 (inand) | 0.894 | 0.0072 ps |
| sa_eq2_1 | 1.779 (peq) | 0.77 (x1) | 0.892 | 0.018 ps |
| sa_cmpgt_1 | 0.377 (GT_out) | 0.82 (pin GT_out) | 0.856 | 0.0047 ps |

The same one-off computation on Magic's own nodes as above, on the build of 6c71ce5, reads 0.78 on pnor
of sa_xor2_1 (all of its 189 aF sits behind the 1548 ohm in signoff's netlist, half of it at the
driving terminal in Magic's) and 0.87 on peq of sa_eq2_1. Every input and inner net is then within
the band, and the outputs are not: X of sa_xor2_1 reads 0.61, X of sa_eq2_1 0.68 and GT_out of
sa_cmpgt_1 0.54 (signoff/pending, library:elmore_outputs).

## What the tests hold

| Test | What it holds |
|---|---|
| tests/test_cells.py | whole sites; edges equal the kit's template cells at both sides and flipped; an access point on every pin, found again from the GDS and LEF; no finger under 0.42 um; the LEF antenna areas against the CDL and the GDS; each cell no wider than the kit's cell or composition (sa_xnor2_1 is; the three sleep designs are listed misses) |
| tests/test_placer.py | six distinct contacted gates, NOR2 with three pfet fingers per input, sharing only on one net, the pitches |
| tests/test_folder.py | 0.65, 0.655, 0.835 and 0.84 um nfets, the 0.38 um finger and its model reason |
| tests/test_netlist.py | the CDL reader on the kit's excerpt and on every bad input, lengths on and past the edges of the model bins |
| tests/test_bins.py | the model bins of a hand-written model file (abutting bins, a gap, a W that only some bins take) and of the kit, and every missing or garbled model file |
| tests/test_compose.py | stages and blocks of the central cells, block ports, a block set either way round, the wiring estimate |
| tests/test_build_imports.py | flat.py loads neither compose.py nor cell.py, compose.py does not load cell.py, no import inside a function, cell.py's names unchanged |
| tests/test_sizer.py | the 3 and 5.33 split, the stack rule on a NAND3 and a NOR2, the beta limit, the band rounding, a missing or garbled strength.json, the strength check and its reciprocal, every CDL width against the sizer's |
| tests/test_versus_kit.py | the delay, energy and leakage bench's parsing and picks, on ngspice output excerpts, and one real leakage run |
| tests/test_bench_cells.py | the one-core build benchmark's reading of the layout report |
| tests/test_elmore.py, tests/test_elmore_bench.py | the Elmore report (a two-segment net by hand, the capacitance rules on lone and paired wires, a net it cannot read) and its bench (hand-worked moments, each limit, the picks in both orders, twice the R, a swapped source and sink, every bad input) |
| tests/test_rules.py, tests/test_template.py | the committed tables equal a fresh read of the kit |

The figures of each cell (width, placements tried, rip-ups, build time) are printed by
`make cells` and written to build/reports/CELL.layout.json. `make bench-cells` builds each
listed cell alone on one core and prints the same figures (doc/ci_budget.md).

## Sizing

The sizer (sameheightsynth/sizer.py) follows the path-sizing card of the Playbook (digital VLSI
design exam cards, Path sizing). Each stage is a normalized inverter whose nfet width s sets an
nfet of depth n to n s and a pfet of depth n to r n s, where the depth counts the series
devices from the output to the rail through it and r is the strength ratio. Each output
stage drives a reference load of four of our own inputs, and the stage gains are made equal
with the scale set by the input limit, which for a _1 cell is one finger (0.65 um nfet). The
beta limit holds every pfet of a _1 cell to one 1.0 um finger, and the rise over fall gain
this leaves is printed for every stage. Widths are rounded to 0.01 um, every nfet is at least
0.42 um, and nfets between 0.65 and 0.84 um go to the nearer of the two.

The strength ratio comes from one ngspice run of nfet_01v8 and pfet_01v8_hvt at L = 0.15 um,
W = 1 um and |Vgs| = |Vds| = 1.8 V, tt, 25 C (`make strength`, build/strength.json):

| Figure | Value |
|---|---|
| In, nfet_01v8 | 476.9 uA |
| Ip, pfet_01v8_hvt | 133.7 uA |
| Ratio In/Ip | 3.566 |
| Second estimate: rise over fall delay of an inverter with equal widths, 100 fF, 0.1 ns ramp | 3.444 (779.2 ps over 226.2 ps) |

The two estimates must agree within 40%; they differ by 3.5%. With a 1 ns input ramp the
inverter's ratio falls to 2.39, because the input slope then weighs in, so the check keeps
the sharp ramp.

A device at a longer gate length is first sized as a 0.15 um device and then drawn wider by
its strength factor, which is 0.15 / L in the first order. `make strength` also measures the
on-current of both devices at every length the sizer knows (0.15 to 1.0 um, same bias), and
where I(L) / I(0.15) is more than 10% from 0.15 / L the measured ratio is used instead. At tt
this is the case for nfet_01v8 from 0.25 um on (0.703 at 0.25 um against 0.6), while the hvt
pfet stays within 10% of the first order at every length. The input limit holds the
strongest nfet as a 0.15 um width, and the pfet cap holds the drawn width. A gate loads its
input net as W L / 0.15, because its capacitance goes with its area. The sizing report gives
each device's length.

The CDL files carry the final widths, and `make cells` writes each device's CDL width beside
the sizer's in build/reports/CELL.sizing.csv. A test fails when the two differ by more than
0.01 um without a reason on the device line. Every width is the sizer's except the
first-stage pfets of sa_xor2_1 and sa_xnor2_1, which are 1.0 um where the sizer gives 0.42 um.
The sizer puts the first stage far under the minimum (about 0.05 um nfets) and rounds it up,
and two 0.42 um pfets in series then make B falling to X falling 1.58 times the kit's delay.

## Widths against the kit

From `make cells` on commit 79410b7. The kit's set is the narrowest set of sky130_fd_sc_hd
cells with the same function that we found.

| Cell | Sites | Kit | Kit sites |
|---|---|---|---|
| sa_xor2_1 | 7 | xor2_1 | 7 |
| sa_xnor2_1 | 7 | xnor2_1 | 7 |
| sa_eq2_1 | 17 | two xor2_1 into a nor2_1 | 17 |
| sa_cmpgt_1 | 19 | xor2_1, nor2b_1 (EQ_out) and a31o_1 (GT_out) | 19 |

## Delay against sleep leakage

The goal is each cell within 10% of the kit's delay at the sizer's reference load (four of its
own inputs) with its least-leakage state leaking less than the kit's least. The figures come
from benches/versus_kit.py at tt, 1.80 V, 25 C, with a 0.1 ns input ramp, delay from 50% to
50% over every sensitising arc, and leakage from an operating point of every input state with
the [spice] options of signoff/cells.toml. Each kit cell is benched at our cell's reference
load.

`signoff extract` writes the kit's cells with wiring capacitance and no resistors, while our
sign-off set-up extracts ours with "rc". Measured the same way, with both sides extracted with
capacitance only (`make versus-kit-c` on the build of commit e989554, the same cells as
79410b7), both goals hold:

| Cell | Reference load | Worst delay | Kit | Ratio | Mean delay | Kit | Ratio | Least leakage | Kit least |
|---|---|---|---|---|---|---|---|---|---|
| sa_xor2_1 | 19.42 fF | 423.6 ps | 408.2 ps | 1.04 | 311.5 ps | 296.3 ps | 1.05 | 0.357 pW (A=1 B=0) | 0.549 pW (A=1 B=0) |
| sa_xnor2_1 | 18.34 fF | 387.1 ps | 387.6 ps | 1.00 | 249.9 ps | 241.5 ps | 1.03 | 0.328 pW (A=0 B=0) | 0.340 pW (A=0 B=0) |

With our resistors as sign-off extracts them (`make versus-kit` on the build of 79410b7), the
same cells are slower against the same kit figures: sa_xor2_1 487.2 ps worst and 346.9 ps
mean (1.19 and 1.17 times the kit's) and sa_xnor2_1 429.9 ps and 280.6 ps (1.11 and 1.16).
The largest resistances are a few hundred ohms to 2.7 kOhm on VPWR, VNB and the internal
nets, where each power diffusion has one contact, and more contacts per diffusion should
lower them. No resistor figure of the kit's cells is at hand to set beside it (see
signoff/pending, library:kit_extraction).

The schematics alone also meet both goals, within 1.00 (worst) and 1.02 (mean) of the kit's own
schematic for sa_xor2_1 and 1.00 and 1.02 for sa_xnor2_1, with least-state leakage of 0.472
against 0.629 pW and 0.430 against 0.449 pW. That study ran benches/versus_kit.py with
`--netlist` on spice copies of the CDL and of the kit's spice subcircuits, whose conversion
script was not committed.

sa_eq2_1 and sa_cmpgt_1 have no single kit cell. Their leakage at tt in the same C-only run:

| Cell | Least state | Least (pW) | All inputs 0 (pW) | Largest state | Largest (pW) |
|---|---|---|---|---|---|
| sa_eq2_1 | A1=1 A0=1 B1=0 B0=1 | 3.196 | 6.046 | A1=0 A0=0 B1=0 B0=1 | 8.233 |
| sa_cmpgt_1 | EQ_in=1 GT_in=0 A=1 B=0 | 5.004 | 8.373 | EQ_in=1 GT_in=0 A=1 B=1 | 10.991 |

Note that the state we took as the sleep state (the address parked at zero) is not the least
for either cell. In the compare chain against the stored 100000, a parked address puts the top
slice at EQ_in=1 GT_in=0 A=0 B=1 (10.600 pW) and the other five at all inputs 0 (8.373 pW). The
leakage study (`make leakage-study`, doc/leakage.md) sets every state of every cell beside the
kit's at tt and ss, with the candidate designs for the sleep states.

Most of the sleep leakage at tt is not channel current. An hvt pfet that is off with its gate at
VPWR and a drain at ground draws 1.5 pA per um of width from the well at 0.15 um, and only a few
fA of it flow through the channel (a single device probed at W = 1 um). The kit's models bin this
current by length and width: 0.033 pA per um at 0.25 um and 1.0 um, but 4.3 pA per um at 0.25 um
and 0.42 um. In sa_xor2_1 at A = B = 1 it is MPnorb, whose drain is inor, and at A = B = 0 it is
MPaoic, whose drain is X. At ss (100 C) the channel current of the off nfets leads instead, so a
design for one corner does little at the other (signoff/pending, library:sleep_aim_ss).

In the least state of sa_xor2_1 (A=1, B=0) the leaking devices are MNaoic (0.42 um, gate inor
at 0, full Vds), MNaoib (0.65 um, under the on A nfet, 1.5 V) and MPnora through its
gate-induced drain leakage. The kit leaks more there because its inor nfet is 0.65 um, which is
why MNaoic stays at 0.42 um. In sa_xnor2_1 (A=0, B=0) the two OAI21 nfets carry most of it, as
in the kit, and the margin comes from the 0.42 um NAND2 stack.

Each kind of figure the bench reports was checked once by other means. The leakage of
sa_xor2_1 at A=1 B=0 from a hand-written operating-point deck (benches/checks/leakage_sa_xor2_1.sp)
gave 0.363197 pW against the bench's 0.363197 pW, and the delay of A rising (B=0) to X at
20 fF read from a saved waveform by interpolation (benches/checks/delay_sa_xor2_1.sp) gave
526.347 ps against the bench's 526.347 ps. Both ran on the layout of the first landing. For the
energy, the mean per transition of sa_xor2_1 grows by 24.25 fJ from 5 fF to 20 fF in the run
above, against 24.30 fJ for half of 15 fF times (1.8 V) squared, so the load is counted once
and on the right edge. For the input capacitance, pin A of sa_xor2_1 carries 3.07 um of gate
at L = 0.15 um, which at about 8 fF/um2 of thin gate oxide is 3.7 fF before overlap and
wiring, against the bench's 4.86 fF.

## Gate length against current

`make lengths` sweeps both devices at W = 1 um from 0.15 to 1.0 um at tt and ss, with the
[spice] options of signoff/cells.toml, and writes build/reports/lengths.csv, which the leakage
study chooses lengths from. The off current is the drain current at Vgs = 0 and |Vds| = vdd,
the on current at |Vgs| = |Vds| = vdd. Three of its lengths, from the run on the build of
commit 3fb74b1:

| Device | Corner | Off at 0.15 / 0.18 / 0.25 um (pA/um) | On at 0.15 / 0.18 / 0.25 um (uA/um) |
|---|---|---|---|
| nfet_01v8 | tt | 0.217 / 0.021 / 0.042 | 476.9 / 413.3 / 335.4 |
| nfet_01v8 | ss | 2.37 / 0.341 / 1.57 | 281.9 / 244.8 / 199.3 |
| pfet_01v8_hvt | tt | 1.52 / 0.342 / 0.033 | 133.7 / 120.5 / 79.2 |
| pfet_01v8_hvt | ss | 0.710 / 0.255 / 0.040 | 85.2 / 72.3 / 46.1 |

The currents are not monotonic in L, because the kit's models are binned by length. The off
current of an nfet is least near 0.18 um at both corners, where it keeps 87% of its 0.15 um on
current at tt. That of an hvt pfet is least near 0.25 um at tt (59% of the on current) and
0.30 um at ss.
