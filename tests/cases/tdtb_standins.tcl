# Stand-ins for zoted__tdtb_1 that misbehave on purpose
#
# Each entry names the edits that turn a copy of cells/tdtb/zoted__tdtb_1.cdl
# into the stand-in: a line pattern (regexp, -line) and its replacement,
# applied in order; every pattern must match once.  "append" adds a line
# before .ENDS; "every" takes a pattern and its replacement, applied to
# every line it matches (at least one), such as each finger of a device.
set standins {
    error_stuck_high {
        {^(XNI9) ERROR } {\1 EI }
        {^(XPI9) ERROR } {\1 EI }
        {^(XNI8 KF) ERROR } {\1 EI }
        {^(XPI8 KF) ERROR } {\1 EI }
        append {RSTUCK ERROR VPWR 1}
    }
    error_stuck_low {
        {^(XNI9) ERROR } {\1 EI }
        {^(XPI9) ERROR } {\1 EI }
        {^(XNI8 KF) ERROR } {\1 EI }
        {^(XPI8 KF) ERROR } {\1 EI }
        append {RSTUCK ERROR VGND 1}
    }
    error_never_resets {
        every {{^(XP1(?:_\d+)? K) RP } {\1 VPWR }}
    }
    q_holds_old_d {
        {^(XNTI M) CLK } {\1 VGND }
        {^(XPTI M) CLKB } {\1 VPWR }
    }
}
