* pass_gate_1: a transmission gate has no net shared by a pull-up and a pull-down
.SUBCKT pass_gate_1 A S SB VGND VNB VPB VPWR Y
*.PININFO A:I S:I SB:I VGND:I VNB:I VPB:I VPWR:I Y:O
MN1 Y S A VNB nfet_01v8 w=0.42 l=0.15
MP1 Y SB A VPB pfet_01v8_hvt w=0.42 l=0.15
.ENDS pass_gate_1
