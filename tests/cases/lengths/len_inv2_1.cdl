* len_inv2_1: Y = A through two inverters, the nfets drawn at L = 0.18 um under 0.15 um pfets
* A test cell of mixed gate lengths, not a library cell.
.SUBCKT len_inv2_1 A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O
MN1 mid A VGND VNB nfet_01v8 w=0.42 l=0.18
MP1 mid A VPWR VPB pfet_01v8_hvt w=1.0 l=0.15
MN2 Y mid VGND VNB nfet_01v8 w=0.42 l=0.18
MP2 Y mid VPWR VPB pfet_01v8_hvt w=1.0 l=0.15
.ENDS len_inv2_1
