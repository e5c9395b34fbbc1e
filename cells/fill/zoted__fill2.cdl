* zoted__fill2: two sites, rails and n-well only
.SUBCKT zoted__fill2 VPWR VGND
.ENDS zoted__fill2
