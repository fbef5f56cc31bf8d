* refused: a NAND2 whose output is named EQ, which ngspice's control language reads in v(eq) as
* its equality operator
.SUBCKT t_eq A B VGND VNB VPB VPWR EQ
*.PININFO A:I B:I VGND:I VNB:I VPB:I VPWR:I EQ:O
MNa EQ A na VNB nfet_01v8 w=0.42 l=0.15
MNb na B VGND VNB nfet_01v8 w=0.42 l=0.15
MPa EQ A VPWR VPB pfet_01v8_hvt w=0.42 l=0.15
MPb EQ B VPWR VPB pfet_01v8_hvt w=0.42 l=0.15
.ENDS t_eq
