* an L in the gap between two bins
.SUBCKT t_bins A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O
MN0 Y A VGND VNB nfet_01v8 w=1.0 l=0.5
MN1 Y A VGND VNB nfet_01v8 w=1.0 l=0.505
.ENDS t_bins
