* zoted__dlyl -- long-L clock delay cell
* Two inverter stages; the first stage's long-L pull-down slows the rise
* of X, the edge that opens the latch's window, more at 1 to 1.8 V than at
* 0.5 V, relative to the FO4 delay (reports/tdtb_supply.md).
* Written by hand; never extracted from the layout.
.SUBCKT zoted__dlyl A X VPWR VGND
XN1 AN A VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
XP1 AN A VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XN2 X AN VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP2 X AN VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ENDS zoted__dlyl
