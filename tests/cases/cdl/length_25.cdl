* L past the longest model bin (20.2 um)
.SUBCKT t_inv A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O
MN0 Y A VGND VNB nfet_01v8 w=0.65 l=25
MP0 Y A VPWR VPB pfet_01v8_hvt w=1.0 l=0.15
.ENDS t_inv
