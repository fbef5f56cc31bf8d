* sa_stranger_1: X = A ^ C, a function that reads a pin the cell does not have
.SUBCKT sa_stranger_1 A B VGND VNB VPB VPWR X
*.PININFO A:I B:I VGND:I VNB:I VPB:I VPWR:I X:O
.ENDS sa_stranger_1
