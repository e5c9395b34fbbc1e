* zoted test case (tests/test_clkbuf_sizing.tcl): zoted__clkbuf_8 with one output pull-down (XN2_7) left out
.SUBCKT zoted__clkbuf_8 A X VPWR VGND
XN1_0 AN A VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP1_0 AN A VPWR VPWR sky130_fd_pr__pfet_01v8 w=2.1 l=0.15
XN2_0 X AN VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN2_1 X AN VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN2_2 X AN VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN2_3 X AN VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN2_4 X AN VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN2_5 X AN VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN2_6 X AN VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP2_0 X AN VPWR VPWR sky130_fd_pr__pfet_01v8 w=2.1 l=0.15
XP2_1 X AN VPWR VPWR sky130_fd_pr__pfet_01v8 w=2.1 l=0.15
XP2_2 X AN VPWR VPWR sky130_fd_pr__pfet_01v8 w=2.1 l=0.15
XP2_3 X AN VPWR VPWR sky130_fd_pr__pfet_01v8 w=2.1 l=0.15
XP2_4 X AN VPWR VPWR sky130_fd_pr__pfet_01v8 w=2.1 l=0.15
XP2_5 X AN VPWR VPWR sky130_fd_pr__pfet_01v8 w=2.1 l=0.15
XP2_6 X AN VPWR VPWR sky130_fd_pr__pfet_01v8 w=2.1 l=0.15
XP2_7 X AN VPWR VPWR sky130_fd_pr__pfet_01v8 w=2.1 l=0.15
.ENDS zoted__clkbuf_8
