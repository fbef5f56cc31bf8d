* case_nand2: Y = !(A & B), a hand-made cell for the elmore bench tests, with a two-finger pfet
.SUBCKT case_nand2 A B VGND VNB VPB VPWR Y
*.PININFO A:I B:I VGND:I VNB:I VPB:I VPWR:I Y:O
MNa Y A nst VNB nfet_01v8 w=0.42 l=0.15
MNb nst B VGND VNB nfet_01v8 w=0.42 l=0.15
MPa Y A VPWR VPB pfet_01v8_hvt w=1.0 l=0.15
MPb Y B VPWR VPB pfet_01v8_hvt w=1.0 l=0.15 m=2
.ENDS case_nand2
