* Hand-written inverter with wiring capacitance, for the characteriser's tests
.subckt zoted__inv_4 A Y VPWR VGND
XN Y A VGND VGND sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15
XP Y A VPWR VPWR sky130_fd_pr__pfet_01v8 w=2.6 l=0.15
CA A VGND 0.5f
CY Y VGND 1f
.ends zoted__inv_4
