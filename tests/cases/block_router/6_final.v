// Test input written here: a routed netlist cut down from a rangecmp6 run
module rangecmp6 (addr, hit);
  input [5:0] addr;
  output hit;
  wire p01;
  wire net19;
  sky130_fd_sc_hd__conb_1 \slice[5].cmp_8  (.LO(net19));
  sa_xnor2_1 par01 (.A(addr[0]), .B(addr[1]), .Y(p01));
  sa_xor2_1 par_out (.A(p01), .B(addr[2]), .X(hit));
  sa_cmpgt_1 \slice[5].cmp  (.EQ_in(net19), .GT_in(net19), .A(addr[5]), .B(net19));
  sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_TAPCELL_ROW_0_0 ();
endmodule
