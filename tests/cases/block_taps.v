// Block test netlist: inverters only, enough for rows wider than two tap distances
module taps (a, y);
    input [23:0] a;
    output [23:0] y;

    zoted__inv_4 drive_0 (.A(a[0]), .Y(y[0]));
    zoted__inv_4 drive_1 (.A(a[1]), .Y(y[1]));
    zoted__inv_4 drive_2 (.A(a[2]), .Y(y[2]));
    zoted__inv_4 drive_3 (.A(a[3]), .Y(y[3]));
    zoted__inv_4 drive_4 (.A(a[4]), .Y(y[4]));
    zoted__inv_4 drive_5 (.A(a[5]), .Y(y[5]));
    zoted__inv_4 drive_6 (.A(a[6]), .Y(y[6]));
    zoted__inv_4 drive_7 (.A(a[7]), .Y(y[7]));
    zoted__inv_4 drive_8 (.A(a[8]), .Y(y[8]));
    zoted__inv_4 drive_9 (.A(a[9]), .Y(y[9]));
    zoted__inv_4 drive_10 (.A(a[10]), .Y(y[10]));
    zoted__inv_4 drive_11 (.A(a[11]), .Y(y[11]));
    zoted__inv_4 drive_12 (.A(a[12]), .Y(y[12]));
    zoted__inv_4 drive_13 (.A(a[13]), .Y(y[13]));
    zoted__inv_4 drive_14 (.A(a[14]), .Y(y[14]));
    zoted__inv_4 drive_15 (.A(a[15]), .Y(y[15]));
    zoted__inv_4 drive_16 (.A(a[16]), .Y(y[16]));
    zoted__inv_4 drive_17 (.A(a[17]), .Y(y[17]));
    zoted__inv_4 drive_18 (.A(a[18]), .Y(y[18]));
    zoted__inv_4 drive_19 (.A(a[19]), .Y(y[19]));
    zoted__inv_4 drive_20 (.A(a[20]), .Y(y[20]));
    zoted__inv_4 drive_21 (.A(a[21]), .Y(y[21]));
    zoted__inv_4 drive_22 (.A(a[22]), .Y(y[22]));
    zoted__inv_4 drive_23 (.A(a[23]), .Y(y[23]));
endmodule
