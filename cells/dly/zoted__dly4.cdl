* zoted__dly4 -- clock delay cell
* Two inverter stages, pull-ups pfet_01v8_hvt at P1's own size so that the
* delay follows P1's reset of K (cells/dly/sizing.tcl, reports/dly4_sizing.md).
* Written by hand; never extracted from the layout.
.SUBCKT zoted__dly4 A X VPWR VGND
XN1 AN A VGND VGND sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15
XP1 AN A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XN2 X AN VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP2 X AN VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ENDS zoted__dly4
