* gate lengths that some model bin holds, three of them on the edge between two bins or at the top
.SUBCKT t_long A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O
MN0 Y A VGND VNB nfet_01v8 w=0.42 l=0.15
MN1 Y A VGND VNB nfet_01v8 w=0.42 l=0.18
MN2 Y A VGND VNB nfet_01v8 w=0.65 l=0.25
MN3 Y A VGND VNB nfet_01v8 w=0.65 l=20.0
MP0 Y A VPWR VPB pfet_01v8_hvt w=1.0 l=0.25
MP1 Y A VPWR VPB pfet_01v8_hvt w=1.0 l=20.2
.ENDS t_long
