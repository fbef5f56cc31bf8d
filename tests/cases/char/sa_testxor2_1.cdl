* sa_testxor2_1: X = A ^ B, a test cell for the Liberty and Verilog writers
.SUBCKT sa_testxor2_1 A B VGND VNB VPB VPWR X
*.PININFO A:I B:I VGND:I VNB:I VPB:I VPWR:I X:O
.ENDS sa_testxor2_1
