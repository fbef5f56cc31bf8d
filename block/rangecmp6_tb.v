// rangecmp6_tb: applies all 64 addresses to rangecmp6 and checks every output against a model
// written here, with no cell of the library in it. The same bench runs on the RTL with our
// Verilog models and on the routed netlist with our models and the kit's. A mismatch prints the
// address and the output, and the run ends with $fatal; a clean run prints one PASS line.
`timescale 1ns / 1ps
`default_nettype none

module rangecmp6_tb;
    localparam [5:0] STORED = 6'b100000;
    localparam integer SETTLE_NS = 20;

    reg  [5:0] addr;
    wire       hit, eq, gt, top_eq, parity;

    rangecmp6 dut (
        .addr  (addr),
        .hit   (hit),
        .eq    (eq),
        .gt    (gt),
        .top_eq(top_eq),
        .parity(parity)
    );

    integer value;
    integer mismatches;
    integer applied;

    // a known value equal to the model's, and nothing else (x and z fail)
    task check(input [8*6-1:0] name, input got, input want);
        begin
            if (got !== want) begin
                $display("MISMATCH addr=%b (%0d) %0s: got %b, model %b", addr, addr, name, got, want);
                mismatches = mismatches + 1;
            end
        end
    endtask

    initial begin
        mismatches = 0;
        applied = 0;
        for (value = 0; value < 64; value = value + 1) begin
            addr = value[5:0];
            #SETTLE_NS;
            check("hit", hit, addr >= STORED);
            check("eq", eq, addr == STORED);
            check("gt", gt, addr > STORED);
            check("top_eq", top_eq, addr[5:4] == STORED[5:4]);
            check("parity", parity, ^addr);
            applied = applied + 1;
        end
        if (mismatches != 0 || applied != 64) begin
            $display("FAIL rangecmp6: %0d mismatches over %0d addresses", mismatches, applied);
            $fatal(1);
        end
        $display("PASS rangecmp6: all 5 outputs match the model at all %0d addresses", applied);
        $finish;
    end
endmodule

`default_nettype wire
