* W at the 100 um plausibility bound, L at the top of the longest model bin
.SUBCKT t_inv A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O
MN0 Y A VGND VNB nfet_01v8 w=100 l=0.15
MP0 Y A VPWR VPB pfet_01v8_hvt w=0.42 l=20.2
.ENDS t_inv
