* Hand check of sa_xor2_1 leakage at A=1 B=0, tt, 1.8 V, 25 C
* Run from the project root after the bench, with the bench's header and start-up file:
*   SPICE_USERINIT_DIR=build/versus_kit/sa_xor2_1 ngspice -b benches/checks/leakage_sa_xor2_1.sp
* Leakage (pW) = -1.8 V * (i(vpwr) + i(vpb)) * 1e12, from the printed currents.
.include ../../build/versus_kit/sa_xor2_1/header.spice
.include ../../build/extracted/sa_xor2_1.spice

Xcell A B VGND VNB VPB VPWR X sa_xor2_1
Vpwr VPWR 0 1.8
Vpb VPB 0 1.8
Vgnd VGND 0 0
Vnb VNB 0 0
Va A 0 1.8
Vb B 0 0

.op
.print op v(x) i(vpwr) i(vpb)
.end
