* sa_xor2_1: X = A ^ B, a NOR2 into an AOI21
* Designed for its sleep states A = B = 0 and A = B = 1, where X = 0. In both the leakage is not
* the channel but the drain-to-well current of an off pfet whose gate is at VPWR and whose drain
* is at ground: MPaoic at X in 00 and MPnorb at inor in 11. That current falls from 1.5 pA at
* 0.15 um to 0.033 pA at 0.25 um for a 1.0 um pfet (make lengths), and it is several times larger
* per um in narrower pfets, so both are drawn at 0.25 um with 1.0 um fingers, and MPaoic gets two
* fingers to keep X rising. The NOR2 nfets, off in 00, are two 0.42 um fingers at 0.18 um. At tt
* this takes the worst sleep state from 2.93 to 0.13 pW (doc/leakage.md), at 1.07 times the kit's
* xor2_1 worst arc at tt and 1.11 at ss with both extracted with capacitance only, and 12 sites
* against 7. At ss its worst sleep state stays at 11.3 pW.
* Widths are the sizer's, except where a device line gives its reason.
.SUBCKT sa_xor2_1 A B VGND VNB VPB VPWR X
*.PININFO A:I B:I VGND:I VNB:I VPB:I VPWR:I X:O
MNnora inor A VGND VNB nfet_01v8 w=0.84 l=0.18 $ leakage: off in sleep state 00; two 0.42 um fingers at 0.18 um leak least of the nfet bins and keep the NOR2 fall at the kit's pace
MNnorb inor B VGND VNB nfet_01v8 w=0.84 l=0.18 $ leakage: off in sleep state 00; two 0.42 um fingers at 0.18 um leak least of the nfet bins and keep the NOR2 fall at the kit's pace
MPnora VPWR A pnor VPB pfet_01v8_hvt w=1.0 l=0.15 $ delay: two 0.42 um pfets in series make B falling to X falling 1.58 times the kit's; 1.0 um leaves the least-leakage state A=1 B=0 unchanged
MPnorb pnor B inor VPB pfet_01v8_hvt w=1.0 l=0.25 $ leakage: off with inor at ground in sleep state 11; 0.25 um and a 1.0 um finger
MNaoia X A naoi VNB nfet_01v8 w=0.65 l=0.15
MNaoib naoi B VGND VNB nfet_01v8 w=0.65 l=0.15
MNaoic X inor VGND VNB nfet_01v8 w=0.65 l=0.15 $ delay: X falls through it after the slower NOR2 rise; it is on in 00 and has no drain voltage in 11, so it costs no sleep leakage
MPaoia VPWR A paoi VPB pfet_01v8_hvt w=1.0 l=0.15
MPaoib VPWR B paoi VPB pfet_01v8_hvt w=1.0 l=0.15
MPaoic paoi inor X VPB pfet_01v8_hvt w=2.0 l=0.25 $ leakage: off with X at ground in sleep state 00; 0.25 um, and two 1.0 um fingers to keep X rising within 1.1 times the kit's
.ENDS sa_xor2_1
