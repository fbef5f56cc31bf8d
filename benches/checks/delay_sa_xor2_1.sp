* Hand check of sa_xor2_1 delay, A rising with B=0 into 20 fF, tt, 1.8 V, 25 C
* Run from the project root after the bench, with the bench's header and start-up file:
*   SPICE_USERINIT_DIR=build/versus_kit/sa_xor2_1 ngspice -b benches/checks/delay_sa_xor2_1.sp
* The waveform goes to build/versus_kit/checks/delay_sa_xor2_1.txt (time, v(a), time, v(x)).
.include ../../build/versus_kit/sa_xor2_1/header.spice
.include ../../build/extracted/sa_xor2_1.spice

Xcell A B VGND VNB VPB VPWR X sa_xor2_1
Vpwr VPWR 0 1.8
Vpb VPB 0 1.8
Vgnd VGND 0 0
Vnb VNB 0 0
Va A 0 pwl(0 0 1n 0 1.1n 1.8)
Vb B 0 0
Cl X 0 20f

.tran 1p 4n
.control
run
shell mkdir -p build/versus_kit/checks
wrdata build/versus_kit/checks/delay_sa_xor2_1.txt v(a) v(x)
.endc
.end
