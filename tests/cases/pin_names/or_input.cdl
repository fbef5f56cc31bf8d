* refused: an inverter whose input is named or, in lower case, the control language's or operator
.SUBCKT t_or or VGND VNB VPB VPWR Y
*.PININFO or:I VGND:I VNB:I VPB:I VPWR:I Y:O
MN0 Y or VGND VNB nfet_01v8 w=0.42 l=0.15
MP0 Y or VPWR VPB pfet_01v8_hvt w=0.42 l=0.15
.ENDS t_or
