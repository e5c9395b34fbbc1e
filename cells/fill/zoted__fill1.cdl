* zoted__fill1: one site, rails and n-well only
.SUBCKT zoted__fill1 VPWR VGND
.ENDS zoted__fill1
