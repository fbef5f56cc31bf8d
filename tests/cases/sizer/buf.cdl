* buf: two inverters in a chain, named without a drive suffix so that no pfet cap applies
.SUBCKT buf A VGND VNB VPB VPWR X
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I X:O
MN1 mid A VGND VNB nfet_01v8 w=0.42 l=0.15
MP1 mid A VPWR VPB pfet_01v8_hvt w=0.42 l=0.15
MN2 X mid VGND VNB nfet_01v8 w=0.42 l=0.15
MP2 X mid VPWR VPB pfet_01v8_hvt w=0.42 l=0.15
.ENDS buf
