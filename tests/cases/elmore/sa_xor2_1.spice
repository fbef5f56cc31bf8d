* sa_xor2_1, a Magic extraction with parasitics rc made by `signoff extract` in a build of the main tree
.subckt sa_xor2_1 A B VGND VNB VPB VPWR X
X0 paoi__a_299_297t1 A__label1xt2 VPWR__label4xt1 VPB__label5xt2 sky130_fd_pr__pfet_01v8_hvt ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=0.15
X1 inor__a_192_297t2 B__label2xt3 pnor VPB__label5xt3 sky130_fd_pr__pfet_01v8_hvt ad=0.265 pd=2.53 as=0.105 ps=1.21 w=1 l=0.15
X2 X__label0xt0 inor paoi__a_299_297t0 VPB__label5xt0 sky130_fd_pr__pfet_01v8_hvt ad=0.265 pd=2.53 as=0.14 ps=1.28 w=1 l=0.15
X3 VGND__label3xt1 B__label2xt1 naoi VNB__label6xt3 sky130_fd_pr__nfet_01v8 ad=0.25137 pd=1.45 as=0.06825 ps=0.86 w=0.65 l=0.15
X4 naoi__a_120_47t0 A__label1xt1 X__label0xt2 VNB__label6xt1 sky130_fd_pr__nfet_01v8 ad=0.06825 pd=0.86 as=0.17225 ps=1.83 w=0.65 l=0.15
X5 X__label0xt1 inor__a_192_297t3 VGND__label3xt2 VNB__label6xt0 sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.0588 ps=0.7 w=0.42 l=0.15
X6 pnor__a_120_297t0 A__label1xt3 VPWR__label4xt2 VPB__label5xt1 sky130_fd_pr__pfet_01v8_hvt ad=0.105 pd=1.21 as=0.265 ps=2.53 w=1 l=0.15
X7 inor__a_192_297t1 B__label2xt0 VGND__label3xt0 VNB__label6xt4 sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.25137 ps=1.45 w=0.42 l=0.15
X8 VPWR__label4xt0 B__label2xt2 paoi VPB__label5xt4 sky130_fd_pr__pfet_01v8_hvt ad=0.14 pd=1.28 as=0.265 ps=2.53 w=1 l=0.15
X9 VGND__label3xt3 A__label1xt0 inor__a_192_297t0 VNB__label6xt2 sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42 l=0.15
Rw0 VGND__label3xn2 VGND__label3xt2 472.212
Rw1 VGND__label3xn2 VGND__label3xt3 472.212
Rw2 VGND__label3xn0 VGND__label3xn2 219.411
Rw3 VGND__label3xn0 VGND__label3xt0 81.4291
Rw4 VGND__label3xn0 VGND__label3xt1 73.8467
Rw5 VGND__label3xt2 VGND__label3xt3 87.405
Rw6 VGND VGND__label3xn2 0.469743
Rw7 X__label0xn0 X__label0xt0 796.869
Rw8 X__label0xn0 X__label0xt1 265.574
Rw9 X X__label0xt2 373.051
Rw10 X X__label0xn0 129.553
Rw11 VPWR__label4xn1 VPWR__label4xt2 881.84
Rw12 VPWR__label4xn1 VPWR__label4xt1 1257.67
Rw13 VPWR__label4xn1 VPWR__label4xt0 1257.67
Rw14 VPWR__label4xt0 VPWR__label4xt1 56.3978
Rw15 VPWR VPWR__label4xn1 0.0602246
Rw16 B__label2xn0 B__label2xt2 212.081
Rw17 B__label2xn0 B__label2xt0 176.733
Rw18 B__label2xn0 B__label2xn2 69.3793
Rw19 B__label2xn1 B__label2xt3 212.081
Rw20 B__label2xn1 B__label2xt1 139.78
Rw21 B__label2xn1 B__label2xn2 69.3793
Rw22 B B__label2xn2 175.341
Rw23 A__label1xn0 A__label1xt2 241.536
Rw24 A__label1xn0 A__label1xt0 206.19
Rw25 A__label1xn1 A__label1xt3 241.536
Rw26 A__label1xn1 A__label1xt1 169.237
Rw27 A A__label1xn1 185.462
Rw28 A A__label1xn0 183.625
Rw29 VPB__label5xt3 VPB__label5xt4 562.306
Rw30 VPB__label5xt2 VPB__label5xt4 254.518
Rw31 VPB__label5xt0 VPB__label5xt2 254.518
Rw32 VPB__label5xt1 VPB__label5xt3 213.084
Rw33 VPB VPB__label5xt1 174.612
Rw34 VNB__label6xt3 VNB__label6xt4 2705.5
Rw35 VNB__label6xt2 VNB__label6xt4 1224.6
Rw36 VNB__label6xt0 VNB__label6xt2 1224.6
Rw37 VNB__label6xt1 VNB__label6xt3 1025.24
Rw38 VNB VNB__label6xt1 840.13
Rw39 naoi naoi__a_120_47t0 38.7697
Rw40 paoi__a_299_297n0 paoi__a_299_297t1 27.5805
Rw41 paoi__a_299_297n0 paoi__a_299_297t0 27.5805
Rw42 paoi paoi__a_299_297n0 1216.69
Rw43 pnor pnor__a_120_297t0 41.3705
Rw44 inor__a_192_297t0 inor__a_192_297t1 87.5486
Rw45 inor__a_192_297n2 inor__a_192_297t2 696.25
Rw46 inor__a_192_297n2 inor__a_192_297t1 463.988
Rw47 inor__a_192_297n2 inor__a_192_297t0 463.988
Rw48 inor__a_192_297n1 inor__a_192_297n2 164.03
Rw49 inor__a_192_297n1 inor__a_192_297t3 206.19
Rw50 inor inor__a_192_297n1 241.536
Cw0 A__label1xn0 B__label2xn0 4.92725e-17
Cw1 A__label1xn0 VGND__label3xn0 8.935e-18
Cw2 A__label1xn0 VNB 4.105e-17
Cw3 A__label1xn0 VPB__label5xt0 1.45525e-17
Cw4 A__label1xn0 VPWR__label4xn1 1.04125e-17
Cw5 A__label1xn0 X__label0xn0 5.1655e-17
Cw6 A__label1xn0 inor__a_192_297n1 8.29125e-17
Cw7 A__label1xn0 paoi__a_299_297n0 8.7475e-18
Cw8 A__label1xn0 pnor__a_120_297t0 5.325e-19
Cw9 A__label1xn1 B__label2xn1 4.92725e-17
Cw10 A__label1xn1 VGND__label3xn2 8.935e-18
Cw11 A__label1xn1 VNB 4.105e-17
Cw12 A__label1xn1 VPB__label5xt1 1.45525e-17
Cw13 A__label1xn1 VPWR__label4xn1 1.04125e-17
Cw14 A__label1xn1 X__label0xn0 5.1655e-17
Cw15 A__label1xn1 inor__a_192_297n2 8.29125e-17
Cw16 A__label1xn1 paoi__a_299_297n0 8.7475e-18
Cw17 A__label1xn1 pnor__a_120_297t0 5.325e-19
Cw18 A__label1xt1 B__label2xn2 4.92725e-17
Cw19 A__label1xt1 VGND__label3xn2 8.935e-18
Cw20 A__label1xt1 VNB 4.105e-17
Cw21 A__label1xt1 VPB__label5xt3 1.45525e-17
Cw22 A__label1xt1 VPWR__label4xn1 1.04125e-17
Cw23 A__label1xt1 X__label0xt0 5.1655e-17
Cw24 A__label1xt1 inor__a_192_297n2 8.29125e-17
Cw25 A__label1xt1 paoi__a_299_297n0 8.7475e-18
Cw26 A__label1xt1 pnor__a_120_297t0 5.325e-19
Cw27 A__label1xt3 B__label2xt2 4.92725e-17
Cw28 A__label1xt3 VGND__label3xt0 8.935e-18
Cw29 A__label1xt3 VNB 4.105e-17
Cw30 A__label1xt3 VPB__label5xt4 1.45525e-17
Cw31 A__label1xt3 VPWR__label4xt1 1.04125e-17
Cw32 A__label1xt3 X__label0xt2 5.1655e-17
Cw33 A__label1xt3 inor__a_192_297t2 8.29125e-17
Cw34 A__label1xt3 paoi__a_299_297t1 8.7475e-18
Cw35 A__label1xt3 pnor__a_120_297t0 5.325e-19
Cw36 B__label2xn0 VGND__label3xn0 1.11075e-17
Cw37 B__label2xn0 VNB 4.65375e-17
Cw38 B__label2xn0 VPB__label5xt0 2.1775e-17
Cw39 B__label2xn0 VPWR__label4xn1 7.49e-18
Cw40 B__label2xn0 X__label0xn0 2.7265e-17
Cw41 B__label2xn0 inor__a_192_297n1 1.13975e-17
Cw42 B__label2xn0 paoi__a_299_297n0 2.9925e-18
Cw43 B__label2xn1 VGND__label3xn2 1.11075e-17
Cw44 B__label2xn1 VNB 4.65375e-17
Cw45 B__label2xn1 VPB__label5xt1 2.1775e-17
Cw46 B__label2xn1 VPWR__label4xn1 7.49e-18
Cw47 B__label2xn1 X__label0xn0 2.7265e-17
Cw48 B__label2xn1 inor__a_192_297n2 1.13975e-17
Cw49 B__label2xn1 paoi__a_299_297n0 2.9925e-18
Cw50 B__label2xn2 VGND__label3xn2 1.11075e-17
Cw51 B__label2xn2 VNB 4.65375e-17
Cw52 B__label2xn2 VPB__label5xt3 2.1775e-17
Cw53 B__label2xn2 VPWR__label4xn1 7.49e-18
Cw54 B__label2xn2 X__label0xt0 2.7265e-17
Cw55 B__label2xn2 inor__a_192_297n2 1.13975e-17
Cw56 B__label2xn2 paoi__a_299_297n0 2.9925e-18
Cw57 B__label2xt2 VGND__label3xt0 1.11075e-17
Cw58 B__label2xt2 VNB 4.65375e-17
Cw59 B__label2xt2 VPB__label5xt4 2.1775e-17
Cw60 B__label2xt2 VPWR__label4xt1 7.49e-18
Cw61 B__label2xt2 X__label0xt2 2.7265e-17
Cw62 B__label2xt2 inor__a_192_297t2 1.13975e-17
Cw63 B__label2xt2 paoi__a_299_297t1 2.9925e-18
Cw64 VGND__label3xn0 VNB 9.97875e-17
Cw65 VGND__label3xn0 VPB__label5xt0 1.775e-18
Cw66 VGND__label3xn0 VPWR__label4xn1 2.765e-18
Cw67 VGND__label3xn0 X__label0xn0 2.94025e-17
Cw68 VGND__label3xn0 inor__a_192_297n1 7.9845e-17
Cw69 VGND__label3xn0 naoi__a_120_47t0 1.3525e-18
Cw70 VGND__label3xn2 VNB 1.99575e-16
Cw71 VGND__label3xn2 VPB__label5xt1 1.775e-18
Cw72 VGND__label3xn2 VPB__label5xt3 1.775e-18
Cw73 VGND__label3xn2 VPWR__label4xn1 5.53e-18
Cw74 VGND__label3xn2 X__label0xn0 2.94025e-17
Cw75 VGND__label3xn2 X__label0xt0 2.94025e-17
Cw76 VGND__label3xn2 inor__a_192_297n2 1.5969e-16
Cw77 VGND__label3xn2 naoi__a_120_47t0 2.705e-18
Cw78 VGND__label3xt0 VNB 9.97875e-17
Cw79 VGND__label3xt0 VPB__label5xt4 1.775e-18
Cw80 VGND__label3xt0 VPWR__label4xt1 2.765e-18
Cw81 VGND__label3xt0 X__label0xt2 2.94025e-17
Cw82 VGND__label3xt0 inor__a_192_297t2 7.9845e-17
Cw83 VGND__label3xt0 naoi__a_120_47t0 1.3525e-18
Cw84 VNB VPB__label5xt0 1.7334e-16
Cw85 VNB VPB__label5xt1 1.7334e-16
Cw86 VNB VPB__label5xt3 1.7334e-16
Cw87 VNB VPB__label5xt4 1.7334e-16
Cw88 VNB VPWR__label4xn1 2.4843e-16
Cw89 VNB VPWR__label4xt1 8.281e-17
Cw90 VNB X__label0xn0 5.598e-17
Cw91 VNB X__label0xt0 2.799e-17
Cw92 VNB X__label0xt2 2.799e-17
Cw93 VNB inor__a_192_297n1 5.153e-17
Cw94 VNB inor__a_192_297n2 1.0306e-16
Cw95 VNB inor__a_192_297t2 5.153e-17
Cw96 VNB paoi__a_299_297n0 1.344e-17
Cw97 VNB paoi__a_299_297t1 4.48e-18
Cw98 VPB__label5xt0 VPWR__label4xn1 2.61225e-17
Cw99 VPB__label5xt0 X__label0xn0 1.02825e-17
Cw100 VPB__label5xt0 inor__a_192_297n1 1.26075e-17
Cw101 VPB__label5xt0 paoi__a_299_297n0 4.035e-18
Cw102 VPB__label5xt1 VPWR__label4xn1 2.61225e-17
Cw103 VPB__label5xt1 X__label0xn0 1.02825e-17
Cw104 VPB__label5xt1 inor__a_192_297n2 1.26075e-17
Cw105 VPB__label5xt1 paoi__a_299_297n0 4.035e-18
Cw106 VPB__label5xt3 VPWR__label4xn1 2.61225e-17
Cw107 VPB__label5xt3 X__label0xt0 1.02825e-17
Cw108 VPB__label5xt3 inor__a_192_297n2 1.26075e-17
Cw109 VPB__label5xt3 paoi__a_299_297n0 4.035e-18
Cw110 VPB__label5xt4 VPWR__label4xt1 2.61225e-17
Cw111 VPB__label5xt4 X__label0xt2 1.02825e-17
Cw112 VPB__label5xt4 inor__a_192_297t2 1.26075e-17
Cw113 VPB__label5xt4 paoi__a_299_297t1 4.035e-18
Cw114 VPWR__label4xn1 X__label0xn0 4.7045e-17
Cw115 VPWR__label4xn1 X__label0xt0 2.35225e-17
Cw116 VPWR__label4xn1 inor__a_192_297n1 2.495e-17
Cw117 VPWR__label4xn1 inor__a_192_297n2 4.99e-17
Cw118 VPWR__label4xn1 paoi__a_299_297n0 1.00065e-16
Cw119 VPWR__label4xn1 pnor__a_120_297t0 5.745e-18
Cw120 VPWR__label4xt1 X__label0xt2 2.35225e-17
Cw121 VPWR__label4xt1 inor__a_192_297t2 2.495e-17
Cw122 VPWR__label4xt1 paoi__a_299_297t1 3.3355e-17
Cw123 VPWR__label4xt1 pnor__a_120_297t0 1.915e-18
Cw124 X__label0xn0 inor__a_192_297n1 5.911e-17
Cw125 X__label0xn0 inor__a_192_297n2 5.911e-17
Cw126 X__label0xn0 naoi__a_120_47t0 2.655e-18
Cw127 X__label0xn0 paoi__a_299_297n0 3.501e-17
Cw128 X__label0xn0 pnor__a_120_297t0 7.5e-19
Cw129 X__label0xt0 inor__a_192_297n2 5.911e-17
Cw130 X__label0xt0 naoi__a_120_47t0 1.3275e-18
Cw131 X__label0xt0 paoi__a_299_297n0 1.7505e-17
Cw132 X__label0xt0 pnor__a_120_297t0 3.75e-19
Cw133 X__label0xt2 inor__a_192_297t2 5.911e-17
Cw134 X__label0xt2 naoi__a_120_47t0 1.3275e-18
Cw135 X__label0xt2 paoi__a_299_297t1 1.7505e-17
Cw136 X__label0xt2 pnor__a_120_297t0 3.75e-19
Cw137 inor__a_192_297n1 naoi__a_120_47t0 8.075e-19
Cw138 inor__a_192_297n1 paoi__a_299_297n0 1.04825e-17
Cw139 inor__a_192_297n1 pnor__a_120_297t0 2.475e-18
Cw140 inor__a_192_297n2 naoi__a_120_47t0 1.615e-18
Cw141 inor__a_192_297n2 paoi__a_299_297n0 2.0965e-17
Cw142 inor__a_192_297n2 pnor__a_120_297t0 4.95e-18
Cw143 inor__a_192_297t2 naoi__a_120_47t0 8.075e-19
Cw144 inor__a_192_297t2 paoi__a_299_297t1 1.04825e-17
Cw145 inor__a_192_297t2 pnor__a_120_297t0 2.475e-18
.ends sa_xor2_1
