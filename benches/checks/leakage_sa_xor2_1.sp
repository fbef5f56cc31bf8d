* Hand check of sa_xor2_1 leakage at A=1 B=0, tt, 1.8 V, 25 C
* tests/test_hand_checks.py writes the path of the kit's combined model library and of
* build/extracted/sa_xor2_1.spice over the two marks below, then runs the deck in its own folder.
* Leakage (W) = -1.8 V * (i(vvpwr) + i(vvpb)). The same current also comes back through the
* ground rails, where ngspice resolves it better because they sit at 0 V.
.lib @LIBRARY@ tt
.option gmin=1e-15 abstol=1e-15
.temp 25
.include @NETLIST@

Xcell A B VGND VNB VPB VPWR X sa_xor2_1
Vvpwr VPWR 0 1.8
Vvpb VPB 0 1.8
Vvgnd VGND 0 0
Vvnb VNB 0 0
Va A 0 1.8
Vb B 0 0

.control
set num_threads=1
set numdgt=10
op
let supply = -1.8 * (i(vvpwr) + i(vvpb))
let ground = 1.8 * (i(vvgnd) + i(vvnb))
print v(x) i(vvpwr) i(vvpb) supply ground
.endc
.end
