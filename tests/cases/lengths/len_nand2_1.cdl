* len_nand2_1: Y = !(A & B), a NAND2 whose pfets are drawn at L = 0.25 um
* A test cell of mixed gate lengths, not a library cell.
.SUBCKT len_nand2_1 A B VGND VNB VPB VPWR Y
*.PININFO A:I B:I VGND:I VNB:I VPB:I VPWR:I Y:O
MNa Y A mid VNB nfet_01v8 w=0.65 l=0.15
MNb mid B VGND VNB nfet_01v8 w=0.65 l=0.15
MPa Y A VPWR VPB pfet_01v8_hvt w=1.0 l=0.25
MPb Y B VPWR VPB pfet_01v8_hvt w=1.0 l=0.25
.ENDS len_nand2_1
