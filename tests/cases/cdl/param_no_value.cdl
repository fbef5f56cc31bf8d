* width with no value before the length
.SUBCKT t_inv A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O
MN0 Y A VGND VNB nfet_01v8 w= l=0.15
MP0 Y A VPWR VPB pfet_01v8_hvt w=1.0 l=0.15
.ENDS t_inv
