* Test input written for the pin-access probe: an inverter whose two pins are li1 only
.SUBCKT pa_boxed_1 A VGND VNB VPB VPWR Z
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Z:O
MN Z A VGND VNB nfet_01v8 w=0.42 l=0.15
MP Z A VPWR VPB pfet_01v8_hvt w=0.42 l=0.15
.ENDS pa_boxed_1
