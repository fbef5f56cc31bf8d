* nand2_1: Y = !(A & B), two nfets in series
.SUBCKT nand2_1 A B VGND VNB VPB VPWR Y
*.PININFO A:I B:I VGND:I VNB:I VPB:I VPWR:I Y:O
MNa Y A na VNB nfet_01v8 w=0.65 l=0.15
MNb na B VGND VNB nfet_01v8 w=0.65 l=0.15
MPa Y A VPWR VPB pfet_01v8_hvt w=1.0 l=0.15
MPb Y B VPWR VPB pfet_01v8_hvt w=1.0 l=0.15
.ENDS nand2_1
