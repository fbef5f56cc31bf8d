* sa_eq2_before_1: X = (A1 == B1) & (A0 == B0), two XOR2 structures into a NOR2
* We take the address to be parked at zero in sleep (A1 = A0 = 0). With the stored bits also 0,
* both XOR structures give 0, the NOR2 holds X = 1 through its two series pfets, which are on,
* and its two nfets are off with their gates at 0. This topology needs 24 devices, where two
* XNOR2 structures into an AND2 would need 26.
.SUBCKT sa_eq2_before_1 A1 A0 B1 B0 VGND VNB VPB VPWR X
*.PININFO A1:I A0:I B1:I B0:I VGND:I VNB:I VPB:I VPWR:I X:O
MNnor1a inor1 A1 VGND VNB nfet_01v8 w=0.42 l=0.15
MNnor1b inor1 B1 VGND VNB nfet_01v8 w=0.42 l=0.15
MPnor1a VPWR A1 pnor1 VPB pfet_01v8_hvt w=0.65 l=0.15
MPnor1b pnor1 B1 inor1 VPB pfet_01v8_hvt w=0.65 l=0.15
MNaoi1a x1 A1 naoi1 VNB nfet_01v8 w=0.42 l=0.15
MNaoi1b naoi1 B1 VGND VNB nfet_01v8 w=0.42 l=0.15
MNaoi1c x1 inor1 VGND VNB nfet_01v8 w=0.42 l=0.15
MPaoi1a VPWR A1 paoi1 VPB pfet_01v8_hvt w=0.97 l=0.15
MPaoi1b VPWR B1 paoi1 VPB pfet_01v8_hvt w=0.97 l=0.15
MPaoi1c paoi1 inor1 x1 VPB pfet_01v8_hvt w=0.97 l=0.15
MNnor0a inor0 A0 VGND VNB nfet_01v8 w=0.42 l=0.15
MNnor0b inor0 B0 VGND VNB nfet_01v8 w=0.42 l=0.15
MPnor0a VPWR A0 pnor0 VPB pfet_01v8_hvt w=0.65 l=0.15
MPnor0b pnor0 B0 inor0 VPB pfet_01v8_hvt w=0.65 l=0.15
MNaoi0a x0 A0 naoi0 VNB nfet_01v8 w=0.42 l=0.15
MNaoi0b naoi0 B0 VGND VNB nfet_01v8 w=0.42 l=0.15
MNaoi0c x0 inor0 VGND VNB nfet_01v8 w=0.42 l=0.15
MPaoi0a VPWR A0 paoi0 VPB pfet_01v8_hvt w=0.97 l=0.15
MPaoi0b VPWR B0 paoi0 VPB pfet_01v8_hvt w=0.97 l=0.15
MPaoi0c paoi0 inor0 x0 VPB pfet_01v8_hvt w=0.97 l=0.15
MNeq1 X x1 VGND VNB nfet_01v8 w=0.65 l=0.15
MNeq0 X x0 VGND VNB nfet_01v8 w=0.65 l=0.15
MPeq1 VPWR x1 peq VPB pfet_01v8_hvt w=1.0 l=0.15
MPeq0 peq x0 X VPB pfet_01v8_hvt w=1.0 l=0.15
.ENDS sa_eq2_before_1
