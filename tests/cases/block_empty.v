// Block test netlist: ports and no instance
module empty (a, y);
    input a;
    output y;
endmodule
