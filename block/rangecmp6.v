// rangecmp6: a 6-bit range compare of addr against the stored value 100000, on the
// sameheightsynth cells. Six sa_cmpgt_1 slices run from the most significant bit, each passing
// "equal so far" and "greater so far" to the next, so the last slice gives eq and gt, and hit is
// their OR. sa_eq2_1 gives the equality of the top two bits as an early group result, and a tree
// of sa_xor2_1 and sa_xnor2_1 gives the parity of the address.
//
// ABC maps single-output functions only and may build the parity from one XOR type, so every cell
// of ours is instantiated by name, with keep so that Yosys neither removes nor merges it; Yosys
// maps only the OR for hit. The stored bits and the chain's top inputs are constants, which the
// flow's hilomap ties to the kit's conb_1.
`default_nettype none

module rangecmp6 (
    input  wire [5:0] addr,
    output wire       hit,     // addr >= 100000
    output wire       eq,      // addr == 100000, the chain's last EQ_out
    output wire       gt,      // addr >  100000, the chain's last GT_out
    output wire       top_eq,  // addr[5:4] == 10, from sa_eq2_1
    output wire       parity   // XOR of the six address bits
);
    localparam [5:0] STORED = 6'b100000;

    // eq_c[i + 1] and gt_c[i + 1] enter slice i; the top of the chain is "equal, not greater"
    wire [6:0] eq_c;
    wire [6:0] gt_c;
    assign eq_c[6] = 1'b1;
    assign gt_c[6] = 1'b0;

    genvar i;
    generate
        for (i = 5; i >= 0; i = i - 1) begin : slice
            (* keep *)
            sa_cmpgt_1 cmp (
                .EQ_in (eq_c[i + 1]),
                .GT_in (gt_c[i + 1]),
                .A     (addr[i]),
                .B     (STORED[i]),
                .EQ_out(eq_c[i]),
                .GT_out(gt_c[i])
            );
        end
    endgenerate

    assign eq  = eq_c[0];
    assign gt  = gt_c[0];
    assign hit = gt | eq;

    (* keep *)
    sa_eq2_1 top_group (
        .A1(addr[5]),
        .A0(addr[4]),
        .B1(STORED[5]),
        .B0(STORED[4]),
        .X(top_eq)
    );

    // Two XNOR2s, whose inversions cancel, and three XOR2s
    wire p01, p23, p45, p0123;
    (* keep *) sa_xnor2_1 par01   (.A(addr[0]), .B(addr[1]), .Y(p01));
    (* keep *) sa_xnor2_1 par23   (.A(addr[2]), .B(addr[3]), .Y(p23));
    (* keep *) sa_xor2_1  par45   (.A(addr[4]), .B(addr[5]), .X(p45));
    (* keep *) sa_xor2_1  par0123 (.A(p01),     .B(p23),     .X(p0123));
    (* keep *) sa_xor2_1  par_out (.A(p0123),   .B(p45),     .X(parity));
endmodule

`default_nettype wire
