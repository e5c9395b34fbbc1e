* zoted__xor2_2 -- XOR, drive 2: input inverters, an XNOR core and an output stage.
* Sizes from cells/xor2/sizing.tcl (reports/xor2_sizing.md): input inverters
* 0.84/1.3, core pull-downs 1.26, core pull-ups 0.42 on A and B and 2.0 on AN
* and BN, two output fingers 0.42/0.65, every l 0.15.
* Written by hand; never extracted from the layout.
.SUBCKT zoted__xor2_2 A B X VPWR VGND
XNIA AN A VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XPIA AN A VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.3 l=0.15
XNIB BN B VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XPIB BN B VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.3 l=0.15
XNA N1 A Y VGND sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15
XNBN VGND BN N1 VGND sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15
XNB Y B N2 VGND sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15
XNAN N2 AN VGND VGND sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15
XPA M A VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPBN M BN VPWR VPWR sky130_fd_pr__pfet_01v8 w=2.0 l=0.15
XPB Y B M VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPAN Y AN M VPWR sky130_fd_pr__pfet_01v8 w=2.0 l=0.15
XNO0 X Y VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XNO1 X Y VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XPO0 X Y VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XPO1 X Y VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
.ENDS zoted__xor2_2
