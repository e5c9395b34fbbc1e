// Test input of tests/test_verilog.tcl: zoted__tdtb_1's model from start-up.
// STYLE 1 gives CLK, D and CLKD their first 0 in the declaration (no event
// under IEEE 1800), STYLE 2 in an initial block (an event), STYLE 3 leaves
// CLK unknown until its first rise.  CLK rises at 100 ns and again 10 us
// later; D rises once while CLKD is high in the second cycle.
`timescale 1ns / 1ps
module tb;
`ifdef STYLE1
    reg clk = 0, d = 0, clkd = 0;
`else
    reg clk, d, clkd;
`endif
    wire q, error;
    zoted__tdtb_1 dut (.D(d), .CLK(clk), .CLKD(clkd), .Q(q), .ERROR(error));
    initial begin
`ifdef STYLE2
        clk = 0; d = 0; clkd = 0;
`endif
`ifdef STYLE3
        d = 0; clkd = 0;
`endif
        #100 clk = 1;
        #2000 $display("error_first_rise = %b", error);
        clk = 0;
        #3000 clkd = 1;
        #1000 d = 1;
        #2000 $display("error_d_edge = %b", error);
        clkd = 0;
        #1900 clk = 1;
        #2000 $display("error_second_rise = %b", error);
        $finish;
    end
endmodule
