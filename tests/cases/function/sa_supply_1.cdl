* sa_supply_1: X = A & VPWR, a function that reads a supply pin
.SUBCKT sa_supply_1 A B VGND VNB VPB VPWR X
*.PININFO A:I B:I VGND:I VNB:I VPB:I VPWR:I X:O
.ENDS sa_supply_1
