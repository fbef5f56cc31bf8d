* sa_feedback_1: X = A ^ X, a function that reads its own output
.SUBCKT sa_feedback_1 A B VGND VNB VPB VPWR X
*.PININFO A:I B:I VGND:I VNB:I VPB:I VPWR:I X:O
.ENDS sa_feedback_1
