* sa_testcmp_1: EQ_out = EQ_in & !(A ^ B), GT_out = GT_in | (EQ_in & A & !B), a test cell with two outputs
.SUBCKT sa_testcmp_1 EQ_in GT_in A B VGND VNB VPB VPWR EQ_out GT_out
*.PININFO EQ_in:I GT_in:I A:I B:I VGND:I VNB:I VPB:I VPWR:I EQ_out:O GT_out:O
.ENDS sa_testcmp_1
