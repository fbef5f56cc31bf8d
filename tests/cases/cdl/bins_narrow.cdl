* an L that the bins cover, at a W that the bins of that L do not take
.SUBCKT t_bins A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O
MN0 Y A VGND VNB nfet_01v8 w=0.42 l=0.25
MN1 Y A VGND VNB nfet_01v8 w=0.995 l=0.255
.ENDS t_bins
