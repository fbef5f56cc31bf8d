// rangecmp6 at gate level, written by hand in the form of a routed netlist: our twelve cells, a
// kit buf_2 on every address bit, an or2_1 for hit and ten conb_1 ties
module rangecmp6 (eq,
    gt,
    hit,
    parity,
    top_eq,
    addr);
 output eq;
 output gt;
 output hit;
 output parity;
 output top_eq;
 input [5:0] addr;

 wire a0;
 wire a1;
 wire a2;
 wire a3;
 wire a4;
 wire a5;
 wire \eq_c[1] ;
 wire \eq_c[2] ;
 wire \eq_c[3] ;
 wire \eq_c[4] ;
 wire \eq_c[5] ;
 wire \gt_c[1] ;
 wire \gt_c[2] ;
 wire \gt_c[3] ;
 wire \gt_c[4] ;
 wire \gt_c[5] ;
 wire chain_eq;
 wire chain_gt;
 wire stored0;
 wire stored1;
 wire stored2;
 wire stored3;
 wire stored4;
 wire stored5;
 wire group1;
 wire group0;
 wire p01;
 wire p23;
 wire p45;
 wire p0123;

 sky130_fd_sc_hd__buf_2 input1 (.A(addr[0]),
    .X(a0));
 sky130_fd_sc_hd__buf_2 input2 (.A(addr[1]),
    .X(a1));
 sky130_fd_sc_hd__buf_2 input3 (.A(addr[2]),
    .X(a2));
 sky130_fd_sc_hd__buf_2 input4 (.A(addr[3]),
    .X(a3));
 sky130_fd_sc_hd__buf_2 input5 (.A(addr[4]),
    .X(a4));
 sky130_fd_sc_hd__buf_2 input6 (.A(addr[5]),
    .X(a5));
 sa_cmpgt_1 \slice[5].cmp  (.EQ_in(chain_eq),
    .GT_in(chain_gt),
    .A(a5),
    .B(stored5),
    .EQ_out(\eq_c[5] ),
    .GT_out(\gt_c[5] ));
 sky130_fd_sc_hd__conb_1 \slice[5].cmp_1  (.HI(chain_eq));
 sky130_fd_sc_hd__conb_1 \slice[5].cmp_2  (.LO(chain_gt));
 sky130_fd_sc_hd__conb_1 \slice[5].cmp_3  (.HI(stored5));
 sa_cmpgt_1 \slice[4].cmp  (.EQ_in(\eq_c[5] ),
    .GT_in(\gt_c[5] ),
    .A(a4),
    .B(stored4),
    .EQ_out(\eq_c[4] ),
    .GT_out(\gt_c[4] ));
 sky130_fd_sc_hd__conb_1 \slice[4].cmp_4  (.LO(stored4));
 sa_cmpgt_1 \slice[3].cmp  (.EQ_in(\eq_c[4] ),
    .GT_in(\gt_c[4] ),
    .A(a3),
    .B(stored3),
    .EQ_out(\eq_c[3] ),
    .GT_out(\gt_c[3] ));
 sky130_fd_sc_hd__conb_1 \slice[3].cmp_5  (.LO(stored3));
 sa_cmpgt_1 \slice[2].cmp  (.EQ_in(\eq_c[3] ),
    .GT_in(\gt_c[3] ),
    .A(a2),
    .B(stored2),
    .EQ_out(\eq_c[2] ),
    .GT_out(\gt_c[2] ));
 sky130_fd_sc_hd__conb_1 \slice[2].cmp_6  (.LO(stored2));
 sa_cmpgt_1 \slice[1].cmp  (.EQ_in(\eq_c[2] ),
    .GT_in(\gt_c[2] ),
    .A(a1),
    .B(stored1),
    .EQ_out(\eq_c[1] ),
    .GT_out(\gt_c[1] ));
 sky130_fd_sc_hd__conb_1 \slice[1].cmp_7  (.LO(stored1));
 sa_cmpgt_1 \slice[0].cmp  (.EQ_in(\eq_c[1] ),
    .GT_in(\gt_c[1] ),
    .A(a0),
    .B(stored0),
    .EQ_out(eq),
    .GT_out(gt));
 sky130_fd_sc_hd__conb_1 \slice[0].cmp_8  (.LO(stored0));
 sky130_fd_sc_hd__or2_1 _2_ (.A(gt),
    .B(eq),
    .X(hit));
 sa_eq2_1 top_group (.A1(a5),
    .A0(a4),
    .B1(group1),
    .B0(group0),
    .X(top_eq));
 sky130_fd_sc_hd__conb_1 top_group_9 (.HI(group1));
 sky130_fd_sc_hd__conb_1 top_group_10 (.LO(group0));
 sa_xnor2_1 par01 (.A(a0),
    .B(a1),
    .Y(p01));
 sa_xnor2_1 par23 (.A(a2),
    .B(a3),
    .Y(p23));
 sa_xor2_1 par45 (.A(a4),
    .B(a5),
    .X(p45));
 sa_xor2_1 par0123 (.A(p01),
    .B(p23),
    .X(p0123));
 sa_xor2_1 par_out (.A(p0123),
    .B(p45),
    .X(parity));
endmodule
