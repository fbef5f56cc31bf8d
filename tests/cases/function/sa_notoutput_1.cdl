* sa_notoutput_1: X = A ^ B, Y = A & B, a function for a pin that is not an output
.SUBCKT sa_notoutput_1 A B VGND VNB VPB VPWR X
*.PININFO A:I B:I VGND:I VNB:I VPB:I VPWR:I X:O
.ENDS sa_notoutput_1
