* sa_missing_1: EQ_out = EQ_in & !(A ^ B), a slice that leaves GT_out without a function
.SUBCKT sa_missing_1 EQ_in GT_in A B VGND VNB VPB VPWR EQ_out GT_out
*.PININFO EQ_in:I GT_in:I A:I B:I VGND:I VNB:I VPB:I VPWR:I EQ_out:O GT_out:O
.ENDS sa_missing_1
