# What the characteriser knows of each cell and corner

# Cells: kind comb (one output, its Liberty function of its inputs), tie
# (a constant output) or physical (no signal pin: taps and fills, which
# Liberty lists with their area and supply pins only).
#
# Loads are pF.  The slews (20-80 % times of the input ramp, ns) come from
# the ring oscillator's run of the same corner (benches/ring5.tcl, make
# ring).  tprobe_ns is the stop time of the first, generous run in each
# session, which measures the slowest delay; every later window is derived
# from it.

source [file join [file dirname [file normalize [info script]]] .. benches ring5.tcl]

namespace eval zoted::char {
    variable cells [dict create \
        zoted__inv_4 {kind comb inputs A output Y function {!A}} \
        zoted__clkbuf_8 {kind comb inputs A output X function {A}} \
        zoted__xor2_2 {kind comb inputs {A B} output X function {A^B}} \
        zoted__tiehi {kind tie output HI function 1} \
        zoted__tielo {kind tie output LO function 0} \
        zoted__tap   {kind physical} \
        zoted__fill1 {kind physical} \
        zoted__fill2 {kind physical} \
    ]
    variable index [dict create \
        tt {load {0.001 0.004 0.016 0.064 0.256} tprobe_ns 2e4} \
        ss {load {0.001 0.004 0.016 0.064 0.256} tprobe_ns 2e6} \
    ]
    # Thresholds (percent of vdd): delay at 50 %, slew from 20 to 80 %.
    variable thresholds {delay 50 slew_low 20 slew_high 80}
    # Steps per transient window: each run is bounded by a count, not by time.
    variable steps 4000
}

proc zoted::char::cell_info {cell} {
    variable cells
    if {![dict exists $cells $cell]} { error "char: no description of cell '$cell' in char/setup.tcl" }
    return [dict get $cells $cell]
}

# A corner's index; its slews from the ring's result unless the entry
# names its own.
proc zoted::char::corner_index {corner} {
    variable index
    if {![dict exists $index $corner]} { error "char: no index points for corner '$corner' in char/setup.tcl" }
    set entry [dict get $index $corner]
    if {![dict exists $entry slew]} {
        dict set entry slew [dict get [ring::load $corner] slew_index]
    }
    return $entry
}
