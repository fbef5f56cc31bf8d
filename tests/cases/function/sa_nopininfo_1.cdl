* sa_nopininfo_1: X = A ^ B, a subckt without its PININFO line
.SUBCKT sa_nopininfo_1 A B VGND VNB VPB VPWR X
.ENDS sa_nopininfo_1
