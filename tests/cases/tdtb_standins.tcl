# Stand-ins for zoted__tdtb_1 that misbehave on purpose
#
# Each entry names the edits that turn a copy of cells/tdtb/zoted__tdtb_1.cdl
# into the stand-in: a line pattern (regexp, -line) and its replacement,
# applied in order; every pattern must match once.  "append" adds a line
# before .ENDS; "every" takes a pattern and its replacement, applied to
# every line it matches (at least one), such as each finger of a device.
# The stuck stand-ins take ERROR's output stage I10 off ERROR, which a
# resistor then holds at a rail; the keeper loop is left as drawn.
# With P1 cut off nothing sets K, so error_never_resets adds a pull-up
# that holds K high at the operating point and lets go 1 ns later: the
# stand-in then starts from a reset latch whatever the keeper's sizes.
set standins {
    error_stuck_high {
        {^(XNI10) ERROR } {\1 EI }
        {^(XPI10) ERROR } {\1 EI }
        append {RSTUCK ERROR VPWR 1}
    }
    error_stuck_low {
        {^(XNI10) ERROR } {\1 EI }
        {^(XPI10) ERROR } {\1 EI }
        append {RSTUCK ERROR VGND 1}
    }
    error_never_resets {
        every {{^(XP1(?:_\d+)? K) RP } {\1 VPWR }}
        append {VSET KSETB VGND PWL(0 0 1n {vdd})}
        append {XSET K KSETB VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15}
    }
    q_holds_old_d {
        {^(XNTI M) CLK } {\1 VGND }
        {^(XPTI M) CLKB } {\1 VPWR }
    }
}
