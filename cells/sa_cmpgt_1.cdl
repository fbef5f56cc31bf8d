* sa_cmpgt_1: EQ_out = EQ_in & !(A ^ B), GT_out = GT_in | (EQ_in & A & !B), one compare slice
* GT takes A & !B as A & (A ^ B) from the XOR2 structure instead of an inverted B, which saves an
* inverter and its leakage. Designed for its sleep states A = 0 and GT_in = 0 with any EQ_in and B.
* There GT_out = 0, and the leakage is the drain-to-well current of the pfets that are off with
* their gate at VPWR and a drain at ground: MPgto at GT_out always, MPeqe at EQ_out when EQ_in = 0,
* MPaoic at x when B = 0, MPnorb at inor when B = 1 and MPinv at eqb when EQ_in = 1. That current
* falls from 1.5 pA at 0.15 um to 0.033 pA at 0.25 um for a 1.0 um finger and is several times
* larger per um in narrower pfets (make lengths), so each of them is drawn at 0.25 um with 1.0 um
* fingers, two where the stage must keep its pace. The nfets of the EQ_out NOR2, both off with
* EQ_out at VPWR when EQ_in = 1 and B = 0, are 0.42 um at 0.18 um, the least-leaking bin. At tt this
* takes the worst sleep state from 10.6 to 0.59 pW (doc/leakage.md), with the worst arc of the
* design before at tt (660 against 667 ps) and 4% over it at ss, and 23 sites against 19.
* Widths are the sizer's, except where a device line gives its reason.
.SUBCKT sa_cmpgt_1 EQ_in GT_in A B VGND VNB VPB VPWR EQ_out GT_out
*.PININFO EQ_in:I GT_in:I A:I B:I VGND:I VNB:I VPB:I VPWR:I EQ_out:O GT_out:O
MNnora inor A VGND VNB nfet_01v8 w=0.42 l=0.15
MNnorb inor B VGND VNB nfet_01v8 w=0.42 l=0.15
MPnora VPWR A pnor VPB pfet_01v8_hvt w=1.0 l=0.15 $ delay: it feeds the longer MPnorb, and inor rising starts the worst arc
MPnorb pnor B inor VPB pfet_01v8_hvt w=2.0 l=0.25 $ leakage: off with inor at ground when B = 1 in sleep; 0.25 um, and two 1.0 um fingers to keep inor rising
MNaoia x A naoi VNB nfet_01v8 w=0.42 l=0.15
MNaoib naoi B VGND VNB nfet_01v8 w=0.42 l=0.15
MNaoic x inor VGND VNB nfet_01v8 w=0.65 l=0.18 $ delay: x falls through it in the worst arc; 0.18 um because it is off with x at VPWR when B = 1 in sleep
MPaoia VPWR A paoi VPB pfet_01v8_hvt w=1.0 l=0.15
MPaoib VPWR B paoi VPB pfet_01v8_hvt w=1.0 l=0.15
MPaoic paoi inor x VPB pfet_01v8_hvt w=2.0 l=0.25 $ leakage: off with x at ground when B = 0 in sleep; 0.25 um, and two 1.0 um fingers to keep x rising
MNinv eqb EQ_in VGND VNB nfet_01v8 w=0.42 l=0.15
MPinv eqb EQ_in VPWR VPB pfet_01v8_hvt w=1.0 l=0.25 $ leakage: off with eqb at ground when EQ_in = 1 in sleep; a 0.42 um pfet leaks 1.8 pA even at 0.25 um, a 1.0 um one 0.033 pA
MNeqx EQ_out x VGND VNB nfet_01v8 w=0.42 l=0.18 $ leakage: off with EQ_out at VPWR when EQ_in = 1 and B = 0 in sleep; 0.18 um is the least-leaking bin at 0.42 um
MNeqe EQ_out eqb VGND VNB nfet_01v8 w=0.42 l=0.18 $ leakage: off with EQ_out at VPWR when EQ_in = 1 and B = 0 in sleep; 0.18 um is the least-leaking bin at 0.42 um
MPeqx VPWR x peq VPB pfet_01v8_hvt w=1.0 l=0.15
MPeqe peq eqb EQ_out VPB pfet_01v8_hvt w=2.0 l=0.25 $ leakage: off with EQ_out at ground when EQ_in = 0 in sleep; 0.25 um, and two 1.0 um fingers to keep EQ_out rising
MNgte gtb EQ_in ngt1 VNB nfet_01v8 w=0.42 l=0.15
MNgta ngt1 A ngt2 VNB nfet_01v8 w=0.42 l=0.15
MNgtx ngt2 x VGND VNB nfet_01v8 w=0.42 l=0.15
MNgtg gtb GT_in VGND VNB nfet_01v8 w=0.42 l=0.15
MPgte VPWR EQ_in pgt VPB pfet_01v8_hvt w=0.68 l=0.15 $ delay: kept at 0.68 um, its width before MPgto went to 0.25 um; the sizer's 0.83 um counts MPgto's larger gate and would add input capacitance on EQ_in, A and GT_in, and GT_out rising is the worst arc only at ss, so this is the next width to try
MPgta VPWR A pgt VPB pfet_01v8_hvt w=0.68 l=0.15 $ delay: kept at 0.68 um, its width before MPgto went to 0.25 um; the sizer's 0.83 um counts MPgto's larger gate and would add input capacitance on EQ_in, A and GT_in, and GT_out rising is the worst arc only at ss, so this is the next width to try
MPgtx VPWR x pgt VPB pfet_01v8_hvt w=0.68 l=0.15 $ delay: kept at 0.68 um, its width before MPgto went to 0.25 um; the sizer's 0.83 um counts MPgto's larger gate and would add input capacitance on EQ_in, A and GT_in, and GT_out rising is the worst arc only at ss, so this is the next width to try
MPgtg pgt GT_in gtb VPB pfet_01v8_hvt w=0.68 l=0.15 $ delay: kept at 0.68 um, its width before MPgto went to 0.25 um; the sizer's 0.83 um counts MPgto's larger gate and would add input capacitance on EQ_in, A and GT_in, and GT_out rising is the worst arc only at ss, so this is the next width to try
MNgto GT_out gtb VGND VNB nfet_01v8 w=0.65 l=0.15
MPgto GT_out gtb VPWR VPB pfet_01v8_hvt w=2.0 l=0.25 $ leakage: off with GT_out at ground in every sleep state; 0.25 um, and two 1.0 um fingers to keep GT_out rising
.ENDS sa_cmpgt_1
