* a NOR2 into an AOI21, with the function line missing
.SUBCKT sa_nohead_1 A B VGND VNB VPB VPWR X
*.PININFO A:I B:I VGND:I VNB:I VPB:I VPWR:I X:O
.ENDS sa_nohead_1
