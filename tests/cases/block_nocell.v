// Block test netlist: one cell that no LEF defines
module ted_reg8 (clk, d, q_n, clkd, id);
    input clk;
    input [7:0] d;
    output [7:0] q_n;
    output clkd;
    output [1:0] id;

    zoted__inv_4 drive_0 (.A(d[0]), .Y(q_n[0]));
    zoted__nocell_1 stray (.A(d[1]), .Y(q_n[1]));
endmodule
