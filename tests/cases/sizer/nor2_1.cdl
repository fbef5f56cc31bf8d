* nor2_1: Y = !(A | B), two pfets in series
.SUBCKT nor2_1 A B VGND VNB VPB VPWR Y
*.PININFO A:I B:I VGND:I VNB:I VPB:I VPWR:I Y:O
MNa Y A VGND VNB nfet_01v8 w=0.42 l=0.15
MNb Y B VGND VNB nfet_01v8 w=0.42 l=0.15
MPa VPWR A py VPB pfet_01v8_hvt w=1.0 l=0.15
MPb py B Y VPB pfet_01v8_hvt w=1.0 l=0.15
.ENDS nor2_1
