# CLKD of zoted__tdtb_1: CLK through this many zoted__dly4 and one
# zoted__clkbuf_8.  The one statement of the count: sizing/chain.tcl writes
# the chain into benches/tdtb_margin.sp and block/ted_reg8.v from it, and
# make sizing's second aim (architecture, section 6, Window sizing) sets it.
set dly4_stages 4
