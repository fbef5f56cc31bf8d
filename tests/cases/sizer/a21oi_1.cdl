* a21oi_1: Y = !((A1 & A2) | B1)
.SUBCKT a21oi_1 A1 A2 B1 VGND VNB VPB VPWR Y
*.PININFO A1:I A2:I B1:I VGND:I VNB:I VPB:I VPWR:I Y:O
MNa1 Y A1 na VNB nfet_01v8 w=0.65 l=0.15
MNa2 na A2 VGND VNB nfet_01v8 w=0.65 l=0.15
MNb1 Y B1 VGND VNB nfet_01v8 w=0.42 l=0.15
MPa1 VPWR A1 py VPB pfet_01v8_hvt w=1.0 l=0.15
MPa2 VPWR A2 py VPB pfet_01v8_hvt w=1.0 l=0.15
MPb1 py B1 Y VPB pfet_01v8_hvt w=1.0 l=0.15
.ENDS a21oi_1
