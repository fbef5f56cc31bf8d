* nand3_1: Y = !(A & B & C), three nfets in series
.SUBCKT nand3_1 A B C VGND VNB VPB VPWR Y
*.PININFO A:I B:I C:I VGND:I VNB:I VPB:I VPWR:I Y:O
MNa Y A na VNB nfet_01v8 w=0.65 l=0.15
MNb na B nb VNB nfet_01v8 w=0.65 l=0.15
MNc nb C VGND VNB nfet_01v8 w=0.65 l=0.15
MPa Y A VPWR VPB pfet_01v8_hvt w=0.42 l=0.15
MPb Y B VPWR VPB pfet_01v8_hvt w=0.42 l=0.15
MPc Y C VPWR VPB pfet_01v8_hvt w=0.42 l=0.15
.ENDS nand3_1
