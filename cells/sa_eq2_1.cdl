* sa_eq2_1: X = (A1 == B1) & (A0 == B0), two XOR2 structures into a NOR2
* Designed for its sleep states A1 = A0 = 0 with any B1 and B0. With a stored bit at 0 its XOR
* structure gives 0, and MPaoic sits off with its drain at ground; with a stored bit at 1 it gives
* 1, and MPnorb sits off with inor at ground. Behind them the NOR2 holds X = 1 with both nfets off,
* or X = 0 with MPeq0 or MPeq1 off over a grounded node. An off pfet with its gate at VPWR and a
* drain at ground leaks from drain to well, 1.5 pA at 0.15 um and 0.033 pA at 0.25 um for a 1.0 um
* finger, and more per um when narrower (make lengths), so every such pfet is drawn at 0.25 um
* with 1.0 um fingers, two for the NOR2 pfets to keep X rising. The nfets that are off with a drain
* at VPWR in a sleep state are 0.42 um at 0.18 um, the least-leaking bin. At tt this takes the worst
* sleep state from 8.23 to 0.51 pW (doc/leakage.md) at the same worst arc at tt, with 22 sites
* against 17. This topology needs 24 devices, where two XNOR2 structures into an AND2 would need 26.
* Widths are the sizer's, except where a device line gives its reason.
.SUBCKT sa_eq2_1 A1 A0 B1 B0 VGND VNB VPB VPWR X
*.PININFO A1:I A0:I B1:I B0:I VGND:I VNB:I VPB:I VPWR:I X:O
MNnor1a inor1 A1 VGND VNB nfet_01v8 w=0.42 l=0.18 $ leakage: off with inor1 at VPWR when B1 = 0 in sleep; 0.18 um is the least-leaking bin at 0.42 um
MNnor1b inor1 B1 VGND VNB nfet_01v8 w=0.42 l=0.18 $ leakage: off with inor1 at VPWR when B1 = 0 in sleep; 0.18 um is the least-leaking bin at 0.42 um
MPnor1a VPWR A1 pnor1 VPB pfet_01v8_hvt w=1.0 l=0.15 $ delay: it feeds the longer MPnor1b, and inor1 rising starts the worst arc
MPnor1b pnor1 B1 inor1 VPB pfet_01v8_hvt w=1.0 l=0.25 $ leakage: off with inor1 at ground when B1 = 1 in sleep; 0.25 um and a 1.0 um finger
MNaoi1a x1 A1 naoi1 VNB nfet_01v8 w=0.42 l=0.18 $ leakage: off with x1 at VPWR when B1 = 1 in sleep; 0.18 um is the least-leaking bin at 0.42 um
MNaoi1b naoi1 B1 VGND VNB nfet_01v8 w=0.42 l=0.15
MNaoi1c x1 inor1 VGND VNB nfet_01v8 w=0.65 l=0.18 $ delay: x1 falls through it in the worst arc; 0.18 um because it is off with x1 at VPWR when B1 = 1 in sleep
MPaoi1a VPWR A1 paoi1 VPB pfet_01v8_hvt w=0.97 l=0.15
MPaoi1b VPWR B1 paoi1 VPB pfet_01v8_hvt w=0.97 l=0.15
MPaoi1c paoi1 inor1 x1 VPB pfet_01v8_hvt w=1.0 l=0.25 $ leakage: off with x1 at ground when B1 = 0 in sleep; 0.25 um and a 1.0 um finger
MNnor0a inor0 A0 VGND VNB nfet_01v8 w=0.42 l=0.18 $ leakage: off with inor0 at VPWR when B0 = 0 in sleep; 0.18 um is the least-leaking bin at 0.42 um
MNnor0b inor0 B0 VGND VNB nfet_01v8 w=0.42 l=0.18 $ leakage: off with inor0 at VPWR when B0 = 0 in sleep; 0.18 um is the least-leaking bin at 0.42 um
MPnor0a VPWR A0 pnor0 VPB pfet_01v8_hvt w=1.0 l=0.15 $ delay: it feeds the longer MPnor0b, and inor0 rising starts the worst arc
MPnor0b pnor0 B0 inor0 VPB pfet_01v8_hvt w=1.0 l=0.25 $ leakage: off with inor0 at ground when B0 = 1 in sleep; 0.25 um and a 1.0 um finger
MNaoi0a x0 A0 naoi0 VNB nfet_01v8 w=0.42 l=0.18 $ leakage: off with x0 at VPWR when B0 = 1 in sleep; 0.18 um is the least-leaking bin at 0.42 um
MNaoi0b naoi0 B0 VGND VNB nfet_01v8 w=0.42 l=0.15
MNaoi0c x0 inor0 VGND VNB nfet_01v8 w=0.65 l=0.18 $ delay: x0 falls through it in the worst arc; 0.18 um because it is off with x0 at VPWR when B0 = 1 in sleep
MPaoi0a VPWR A0 paoi0 VPB pfet_01v8_hvt w=0.97 l=0.15
MPaoi0b VPWR B0 paoi0 VPB pfet_01v8_hvt w=0.97 l=0.15
MPaoi0c paoi0 inor0 x0 VPB pfet_01v8_hvt w=1.0 l=0.25 $ leakage: off with x0 at ground when B0 = 0 in sleep; 0.25 um and a 1.0 um finger
MNeq1 X x1 VGND VNB nfet_01v8 w=0.42 l=0.18 $ leakage: off with X at VPWR when B1 = B0 = 0 in sleep; 0.18 um is the least-leaking bin at 0.42 um
MNeq0 X x0 VGND VNB nfet_01v8 w=0.42 l=0.18 $ leakage: off with X at VPWR when B1 = B0 = 0 in sleep; 0.18 um is the least-leaking bin at 0.42 um
MPeq1 VPWR x1 peq VPB pfet_01v8_hvt w=2.0 l=0.25 $ leakage: off over a grounded peq when only B1 = 1 in sleep; 0.25 um, and two 1.0 um fingers to keep X rising
MPeq0 peq x0 X VPB pfet_01v8_hvt w=2.0 l=0.25 $ leakage: off with X at ground when B0 = 1 in sleep; 0.25 um, and two 1.0 um fingers to keep X rising
.ENDS sa_eq2_1
