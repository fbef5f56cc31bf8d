* case_nand2, hand-made in the form of a Magic extraction with parasitics rc
.subckt case_nand2 A B VGND VNB VPB VPWR Y
X0 Y__t0 A__t1 nst VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.3 as=0.06 ps=0.7 w=0.42 l=0.15
X1 nst__t1 B__t0 VGND VNB sky130_fd_pr__nfet_01v8 ad=0.06 pd=0.7 as=0.1 ps=1.3 w=0.42 l=0.15
X2 Y__t1 A__n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.14 pd=1.28 as=0.26 ps=2.52 w=1 l=0.15
X3 VPWR B__t1 Y__t2 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.14 ps=1.28 w=1 l=0.15
X4 Y__t3 B__t2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.14 pd=1.28 as=0.26 ps=2.52 w=1 l=0.15
Rw0 A A__n1 1000
Rw1 A__n1 A__t1 2000
Rw2 B B__t0 10
Rw3 B B__n0 50
Rw4 B__n0 B__t1 100
Rw5 B__n0 B__t2 300
Rw6 Y__t0 Y__n0 100
Rw7 Y__n0 Y 150
Rw8 Y__n0 Y__n1 2000
Rw9 Y__n1 Y__t1 400
Rw10 Y__n1 Y__t2 50
Rw11 Y__n1 Y__t3 250
Rw12 nst nst__t1 40
Cw0 A__n1 VNB 1e-15
Cw1 A__t1 Y__n0 0.5f
Cw2 B__n0 VNB 2e-16
Cw3 Y__n0 VGND 2e-15
Cw4 Y VNB 5e-16
Cw5 Y__n1 VNB 2e-16
Cw6 Y__t1 VPWR 1e-16
Cw7 Y__t3 VPB 1e-16
Cw8 nst__t1 VNB 1e-16
Cw9 nst VGND 5e-17
.ends case_nand2
