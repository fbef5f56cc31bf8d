* sa_cmpgt_g20_1: EQ_out = EQ_in & !(A ^ B), GT_out = GT_in | (EQ_in & A & !B), one compare slice
* As sa_cmpgt_1, with MPgto and MPeqe in one 1.0 um finger at 0.20 um instead of two at 0.25 um,
* which puts 1.24 fF on gtb and eqb instead of 2.8 fF. Built as the library's cell at 00eed0b it
* took the routed rangecmp6 from -0.33 to -0.03 ns of slack, but its worst sleep state at tt rose
* from 0.59 to 0.92 pW and its worst arc at the study's load from 1.17 to 1.22 times the kit
* composition's (doc/leakage.md), so the cell keeps the two 0.25 um fingers.
* Widths are the sizer's, except where a device line gives its reason.
.SUBCKT sa_cmpgt_g20_1 EQ_in GT_in A B VGND VNB VPB VPWR EQ_out GT_out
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
MPeqe peq eqb EQ_out VPB pfet_01v8_hvt w=1.0 l=0.2 $ leakage and delay: off with EQ_out at ground when EQ_in = 0 in sleep; one 1.0 um finger at 0.20 um leaks 0.15 pA against 0.066 pA for two at 0.25 um (make lengths), and puts 1.24 fF on eqb against 2.8 fF, which the chain of EQ_in to EQ_out arcs in the block pays six times
MNgte gtb EQ_in ngt1 VNB nfet_01v8 w=0.42 l=0.15
MNgta ngt1 A ngt2 VNB nfet_01v8 w=0.42 l=0.15
MNgtx ngt2 x VGND VNB nfet_01v8 w=0.42 l=0.15
MNgtg gtb GT_in VGND VNB nfet_01v8 w=0.42 l=0.15
MPgte VPWR EQ_in pgt VPB pfet_01v8_hvt w=0.68 l=0.15 $ routing: kept at 0.68 um, its width before the study; with the sizer's 0.73 um the cell does not route (library:router_cmpgt_widths)
MPgta VPWR A pgt VPB pfet_01v8_hvt w=0.68 l=0.15 $ routing: kept at 0.68 um, its width before the study; with the sizer's 0.73 um the cell does not route (library:router_cmpgt_widths)
MPgtx VPWR x pgt VPB pfet_01v8_hvt w=0.68 l=0.15 $ routing: kept at 0.68 um, its width before the study; with the sizer's 0.73 um the cell does not route (library:router_cmpgt_widths)
MPgtg pgt GT_in gtb VPB pfet_01v8_hvt w=0.68 l=0.15 $ routing: kept at 0.68 um, its width before the study; with the sizer's 0.73 um the cell does not route (library:router_cmpgt_widths)
MNgto GT_out gtb VGND VNB nfet_01v8 w=0.65 l=0.15
MPgto GT_out gtb VPWR VPB pfet_01v8_hvt w=1.0 l=0.2 $ leakage and delay: off with GT_out at ground in every sleep state; one 1.0 um finger at 0.20 um leaks 0.15 pA against 0.066 pA for two at 0.25 um (make lengths), and puts 1.24 fF on gtb against 2.8 fF, which the chain of GT_in to GT_out arcs in the block pays six times
.ENDS sa_cmpgt_g20_1
