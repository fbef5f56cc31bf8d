* sa_twice_1: X = A ^ B, X = A & B, two functions for one output
.SUBCKT sa_twice_1 A B VGND VNB VPB VPWR X
*.PININFO A:I B:I VGND:I VNB:I VPB:I VPWR:I X:O
.ENDS sa_twice_1
