* zoted__tdtb_1 -- transition-detector timing-error latch (TDTBsubII)
* Written by hand; never extracted from the layout.  make sizing writes the
* W and L of every device that sizing/steps.tcl names, the device and the
* parallel fingers where its candidates set them, and the count of I3's
* fingers.
.SUBCKT zoted__tdtb_1 D CLK CLKD Q ERROR VPWR VGND

* Latch, transparent while CLK is high
XNCB CLKB CLK VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XPCB CLKB CLK VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XNTI M CLK D VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XPTI M CLKB D VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XNLA MB M VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XPLA MB M VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XNLB MF MB VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XPLB MF MB VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XNTF M CLKB MF VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XPTF M CLK MF VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XNQ Q MB VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XPQ Q MB VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.65 l=0.15

* Pulse generator: I6, TG3 and I7 delay D into DD; PULSE = D xor DD.  The
* weak pull-ups of I6 and I7 put one slow edge in the delay for either
* edge of D.
XNI6 X1 D VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XPI6 X1 D VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.21
XNT3 X2 VPWR X1 VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XPT3 X2 VGND X1 VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XNI7 DD X2 VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XPI7 DD X2 VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.65 l=0.21
XPG D DD PULSE VPWR VGND zoted__xor2_2

* Switching network: N1 on PULSE above N2 on CLKD; P1 resets K while RP is low
XN1 K PULSE NS VGND sky130_fd_pr__nfet_01v8 w=1 l=0.5
XN2 NS CLKD VGND VGND sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15
XP1_0 K RP VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15
XP1_1 K RP VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15
XP1_2 K RP VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15
XP1_3 K RP VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15

* Keeper: I9 makes KB from K; I8 feeds it back through TG2, which is
* open while RP is low so that P1 alone sets K.  I10 makes ERROR from K
* outside the loop, so that ERROR's load does not slow the loop when TG2
* closes at RP's end.  The feedback yields where
* it fights: TG2's pull-up path (I8's and TG2's p-devices on pfet_01v8_hvt)
* to N1 and N2 during PULSE, and its pull-down path (I8's and TG2's
* n-devices on nfet_01v8) to P1's reset.
XNI9 KB K VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XPI9 KB K VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XNI10 ERROR K VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XPI10 ERROR K VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XNI8 KF KB VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPI8 KF KB VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNT2 K RP KF VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPT2 K RPB KF VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNRB RPB RP VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XPRB RPB RP VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.65 l=0.15

* Reset and delay: RP = !(CLK & CLKLB), low for the CLK-L delay after each
* CLK rise.  I2's pull-up is a copy of P1 (the same device, half its
* fingers) charging the gates of I3's fingers, so the pulse outlasts P1's
* reset of K by a like factor at every corner and temperature.
XNI1 R1 CLK VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XPI1 R1 CLK VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XNT1 R2 VPWR R1 VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XPT1 R2 VGND R1 VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XNI2 R3 R2 VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XPI2_0 R3 R2 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15
XPI2_1 R3 R2 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15
XNI30 CLKLB R3 VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XNI31 CLKLB R3 VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XNI32 CLKLB R3 VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XNI33 CLKLB R3 VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XNI34 CLKLB R3 VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XNI35 CLKLB R3 VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XNI36 CLKLB R3 VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XNI37 CLKLB R3 VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XPI30 CLKLB R3 VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XPI31 CLKLB R3 VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XPI32 CLKLB R3 VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XPI33 CLKLB R3 VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XPI34 CLKLB R3 VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XPI35 CLKLB R3 VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XPI36 CLKLB R3 VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XPI37 CLKLB R3 VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XP3 RP CLK VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XP2 RP CLKLB VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XN4 RP CLK NR VGND sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15
XN3 NR CLKLB VGND VGND sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15
.ENDS zoted__tdtb_1
