* sa_xor2_1: X = A ^ B, a NOR2 into an AOI21
* Widths are the sizer's, except where a device line gives its reason.
.SUBCKT sa_xor2_1 A B VGND VNB VPB VPWR X
*.PININFO A:I B:I VGND:I VNB:I VPB:I VPWR:I X:O
MNnora inor A VGND VNB nfet_01v8 w=0.42 l=0.15
MNnorb inor B VGND VNB nfet_01v8 w=0.42 l=0.15
MPnora VPWR A pnor VPB pfet_01v8_hvt w=1.0 l=0.15 $ delay: two 0.42 um pfets in series make B falling to X falling 1.58 times the kit's; 1.0 um leaves the least-leakage state A=1 B=0 unchanged
MPnorb pnor B inor VPB pfet_01v8_hvt w=1.0 l=0.15 $ delay: two 0.42 um pfets in series make B falling to X falling 1.58 times the kit's; 1.0 um leaves the least-leakage state A=1 B=0 unchanged
MNaoia X A naoi VNB nfet_01v8 w=0.65 l=0.15
MNaoib naoi B VGND VNB nfet_01v8 w=0.65 l=0.15
MNaoic X inor VGND VNB nfet_01v8 w=0.42 l=0.15
MPaoia VPWR A paoi VPB pfet_01v8_hvt w=1.0 l=0.15
MPaoib VPWR B paoi VPB pfet_01v8_hvt w=1.0 l=0.15
MPaoic paoi inor X VPB pfet_01v8_hvt w=1.0 l=0.15
.ENDS sa_xor2_1
