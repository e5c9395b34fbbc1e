// ted_reg8, Release 1 block
module ted_reg8 (clk, d, q_n, parity, clkd, id);
    input clk;
    input [7:0] d;
    output [7:0] q_n;
    output parity;
    output clkd;
    output [1:0] id;

    zoted__inv_4 drive_0 (.A(d[0]), .Y(q_n[0]));
    zoted__inv_4 drive_1 (.A(d[1]), .Y(q_n[1]));
    zoted__inv_4 drive_2 (.A(d[2]), .Y(q_n[2]));
    zoted__inv_4 drive_3 (.A(d[3]), .Y(q_n[3]));
    zoted__inv_4 drive_4 (.A(d[4]), .Y(q_n[4]));
    zoted__inv_4 drive_5 (.A(d[5]), .Y(q_n[5]));
    zoted__inv_4 drive_6 (.A(d[6]), .Y(q_n[6]));
    zoted__inv_4 drive_7 (.A(d[7]), .Y(q_n[7]));

    // Parity of the outputs, a tree of three levels
    wire [3:0] pair;
    wire [1:0] quad;
    zoted__xor2_2 parity_0 (.A(q_n[0]), .B(q_n[1]), .X(pair[0]));
    zoted__xor2_2 parity_1 (.A(q_n[2]), .B(q_n[3]), .X(pair[1]));
    zoted__xor2_2 parity_2 (.A(q_n[4]), .B(q_n[5]), .X(pair[2]));
    zoted__xor2_2 parity_3 (.A(q_n[6]), .B(q_n[7]), .X(pair[3]));
    zoted__xor2_2 parity_4 (.A(pair[0]), .B(pair[1]), .X(quad[0]));
    zoted__xor2_2 parity_5 (.A(pair[2]), .B(pair[3]), .X(quad[1]));
    zoted__xor2_2 parity_6 (.A(quad[0]), .B(quad[1]), .X(parity));

    // CLKD: the delay chain and the CLKD spine's buffer, as the margin
    // bench makes it (benches/tdtb_margin.sp)
    // CLKD chain: written by sizing/chain.tcl from cells/tdtb/clkd.tcl; do not edit
    wire [3:0] delayed;
    wire [4:0] delayed_long;
    zoted__dly4 delay_0 (.A(clk), .X(delayed[0]));
    zoted__dly4 delay_1 (.A(delayed[0]), .X(delayed[1]));
    zoted__dly4 delay_2 (.A(delayed[1]), .X(delayed[2]));
    zoted__dly4 delay_3 (.A(delayed[2]), .X(delayed[3]));
    zoted__dlyl delay_long_0 (.A(delayed[3]), .X(delayed_long[0]));
    zoted__dlyl delay_long_1 (.A(delayed_long[0]), .X(delayed_long[1]));
    zoted__dlyl delay_long_2 (.A(delayed_long[1]), .X(delayed_long[2]));
    zoted__dlyl delay_long_3 (.A(delayed_long[2]), .X(delayed_long[3]));
    zoted__dlyl delay_long_4 (.A(delayed_long[3]), .X(delayed_long[4]));
    zoted__clkbuf_8 clkd_buffer (.A(delayed_long[4]), .X(clkd));
    // End of the CLKD chain

    zoted__tiehi id_high (.HI(id[1]));
    zoted__tielo id_low (.LO(id[0]));
endmodule
