* sa_xnor2_1: Y = !(A ^ B), a NAND2 into an OAI21
* Widths are the sizer's, except where a device line gives its reason.
.SUBCKT sa_xnor2_1 A B VGND VNB VPB VPWR Y
*.PININFO A:I B:I VGND:I VNB:I VPB:I VPWR:I Y:O
MNnanda inand A nnand VNB nfet_01v8 w=0.42 l=0.15
MNnandb nnand B VGND VNB nfet_01v8 w=0.42 l=0.15
MPnanda inand A VPWR VPB pfet_01v8_hvt w=1.0 l=0.15 $ delay: with 0.42 um, B falling to Y falling is 1.37 times the kit's; the least-leakage state A=0 B=0 does not use these devices
MPnandb inand B VPWR VPB pfet_01v8_hvt w=1.0 l=0.15 $ delay: with 0.42 um, B falling to Y falling is 1.37 times the kit's; the least-leakage state A=0 B=0 does not use these devices
MNoaia noai A VGND VNB nfet_01v8 w=0.65 l=0.15
MNoaib noai B VGND VNB nfet_01v8 w=0.65 l=0.15
MNoaic Y inand noai VNB nfet_01v8 w=0.65 l=0.15
MPoaia VPWR A poai VPB pfet_01v8_hvt w=1.0 l=0.15
MPoaib poai B Y VPB pfet_01v8_hvt w=1.0 l=0.15
MPoaic Y inand VPWR VPB pfet_01v8_hvt w=1.0 l=0.15
.ENDS sa_xnor2_1
