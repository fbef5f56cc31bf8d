* sa_doubleequals_1: X == A ^ B, a comparison where the output should be assigned
.SUBCKT sa_doubleequals_1 A B VGND VNB VPB VPWR X
*.PININFO A:I B:I VGND:I VNB:I VPB:I VPWR:I X:O
.ENDS sa_doubleequals_1
