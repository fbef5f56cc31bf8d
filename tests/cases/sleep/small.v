// A few of our cells and a tie, with nets named eq and gt, for one operating point
module small (eq,
    gt,
    x,
    addr);
 output eq;
 output gt;
 output x;
 input [1:0] addr;

 wire p;
 wire hi;
 wire lo;

 sa_xnor2_1 first (.A(addr[0]),
    .B(addr[1]),
    .Y(p));
 sa_xor2_1 second (.A(p),
    .B(lo),
    .X(x));
 sa_cmpgt_1 slice (.EQ_in(hi),
    .GT_in(lo),
    .A(addr[1]),
    .B(hi),
    .EQ_out(eq),
    .GT_out(gt));
 sky130_fd_sc_hd__conb_1 tie (.HI(hi),
    .LO(lo));
endmodule
