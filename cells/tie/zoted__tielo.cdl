* zoted__tielo -- tie-low cell
* LO comes from a pull-down whose gate is the inner node hi, and hi from a
* pull-up whose gate is LO, so that no gate is tied to a rail.
* Written by hand; never extracted from the layout.
.SUBCKT zoted__tielo LO VPWR VGND
XN LO hi VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP hi LO VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ENDS zoted__tielo
