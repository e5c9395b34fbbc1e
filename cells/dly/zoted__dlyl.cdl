* zoted__dlyl -- long-L delay cell
* Two inverter stages.  Stage 1's long-L pull-down slows X's rise, the edge
* that opens the latch's window, more against the FO4 delay at 1.0 to 1.8 V
* than at 0.5 V (the CLKD chain study, reports/tdtb_chain_study.md).
* Written by hand; never extracted from the layout.  cells/dly/dly4.tcl
* takes every device's model, W and L from these lines when it draws.
.SUBCKT zoted__dlyl A X VPWR VGND
XN1 AN A VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
XP1 AN A VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XN2 X AN VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP2 X AN VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ENDS zoted__dlyl
