# CLKD of zoted__tdtb_1: CLK through this many zoted__dly4, then this many
# zoted__dlyl, and one zoted__clkbuf_8.  The one statement of the chain:
# sizing/chain.tcl writes it into benches/tdtb_margin.sp and
# block/ted_reg8.v, and make sizing's second aim (architecture, section 6,
# Window sizing) sets both counts.
set dly4_stages 4
set dlyl_stages 5
