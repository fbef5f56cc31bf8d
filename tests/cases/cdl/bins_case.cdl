* sizes against the bins of tests/cases/bins/models.spice
.SUBCKT t_bins A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O
MN0 Y A VGND VNB nfet_01v8 w=0.42 l=0.25
MN1 Y A VGND VNB nfet_01v8 w=1.0 l=0.3
MN2 Y A VGND VNB nfet_01v8 w=0.42 l=1.0
MN3 Y A VGND VNB nfet_01v8 w=0.42 l=2.0
MP0 Y A VPWR VPB pfet_01v8_hvt w=1.0 l=0.5
.ENDS t_bins
