* sa_xor2_1 ports only, for runs that stop before ngspice
.subckt sa_xor2_1 A B VGND VNB VPB VPWR X
.ends sa_xor2_1
