* sa_xor2_wrong_1: X = !(A ^ B), a candidate for sa_xor2_1 whose function line is wrong
.SUBCKT sa_xor2_wrong_1 A B VGND VNB VPB VPWR X
*.PININFO A:I B:I VGND:I VNB:I VPB:I VPWR:I X:O
MNa X A VGND VNB nfet_01v8 w=0.42 l=0.15
MPa X A VPWR VPB pfet_01v8_hvt w=0.42 l=0.15
.ENDS sa_xor2_wrong_1
