* sa_prose_1: a NOR2 into an AOI21, X = !(A | B) | (A & B), with words ahead of the function
.SUBCKT sa_prose_1 A B VGND VNB VPB VPWR X
*.PININFO A:I B:I VGND:I VNB:I VPB:I VPWR:I X:O
.ENDS sa_prose_1
