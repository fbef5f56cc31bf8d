* sa_garbled_1: X = A & (B | A, an unbalanced parenthesis
.SUBCKT sa_garbled_1 A B VGND VNB VPB VPWR X
*.PININFO A:I B:I VGND:I VNB:I VPB:I VPWR:I X:O
.ENDS sa_garbled_1
