* sa_cmpgt_before_1: EQ_out = EQ_in & !(A ^ B), GT_out = GT_in | (EQ_in & A & !B), one compare slice
* GT takes A & !B as A & (A ^ B) from the XOR2 structure instead of an inverted B, which saves an
* inverter and its leakage. We take the address to be parked at zero in sleep, so most slices sit at
* EQ_in = GT_in = A = 0; there the AOI31 pull-down keeps EQ_in, A and x off in one three-high stack.
.SUBCKT sa_cmpgt_before_1 EQ_in GT_in A B VGND VNB VPB VPWR EQ_out GT_out
*.PININFO EQ_in:I GT_in:I A:I B:I VGND:I VNB:I VPB:I VPWR:I EQ_out:O GT_out:O
MNnora inor A VGND VNB nfet_01v8 w=0.42 l=0.15
MNnorb inor B VGND VNB nfet_01v8 w=0.42 l=0.15
MPnora VPWR A pnor VPB pfet_01v8_hvt w=0.47 l=0.15
MPnorb pnor B inor VPB pfet_01v8_hvt w=0.47 l=0.15
MNaoia x A naoi VNB nfet_01v8 w=0.42 l=0.15
MNaoib naoi B VGND VNB nfet_01v8 w=0.42 l=0.15
MNaoic x inor VGND VNB nfet_01v8 w=0.42 l=0.15
MPaoia VPWR A paoi VPB pfet_01v8_hvt w=1.0 l=0.15
MPaoib VPWR B paoi VPB pfet_01v8_hvt w=1.0 l=0.15
MPaoic paoi inor x VPB pfet_01v8_hvt w=1.0 l=0.15
MNinv eqb EQ_in VGND VNB nfet_01v8 w=0.42 l=0.15
MPinv eqb EQ_in VPWR VPB pfet_01v8_hvt w=0.42 l=0.15
MNeqx EQ_out x VGND VNB nfet_01v8 w=0.65 l=0.15
MNeqe EQ_out eqb VGND VNB nfet_01v8 w=0.65 l=0.15
MPeqx VPWR x peq VPB pfet_01v8_hvt w=1.0 l=0.15
MPeqe peq eqb EQ_out VPB pfet_01v8_hvt w=1.0 l=0.15
MNgte gtb EQ_in ngt1 VNB nfet_01v8 w=0.42 l=0.15
MNgta ngt1 A ngt2 VNB nfet_01v8 w=0.42 l=0.15
MNgtx ngt2 x VGND VNB nfet_01v8 w=0.42 l=0.15
MNgtg gtb GT_in VGND VNB nfet_01v8 w=0.42 l=0.15
MPgte VPWR EQ_in pgt VPB pfet_01v8_hvt w=0.68 l=0.15
MPgta VPWR A pgt VPB pfet_01v8_hvt w=0.68 l=0.15
MPgtx VPWR x pgt VPB pfet_01v8_hvt w=0.68 l=0.15
MPgtg pgt GT_in gtb VPB pfet_01v8_hvt w=0.68 l=0.15
MNgto GT_out gtb VGND VNB nfet_01v8 w=0.65 l=0.15
MPgto GT_out gtb VPWR VPB pfet_01v8_hvt w=1.0 l=0.15
.ENDS sa_cmpgt_before_1
