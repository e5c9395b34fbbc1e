* zoted__tiehi -- tie-high cell
* HI comes from a pull-up whose gate is the inner node lo, and lo from a
* pull-down whose gate is HI, so that no gate is tied to a rail.
* Written by hand; never extracted from the layout.
.SUBCKT zoted__tiehi HI VPWR VGND
XP HI lo VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XN lo HI VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
.ENDS zoted__tiehi
