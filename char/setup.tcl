# What the characteriser knows of each cell and corner

# Cells: kind comb (one output, its Liberty function of its inputs), tie
# (a constant output), physical (no signal pin: taps and fills, which
# Liberty lists with their area and supply pins only) or latch (the
# timing-error latch, char/latch.tcl).  A latch's setup and hold tables take
# the index slews at constraint_points, and each entry is found in
# bisection_steps halvings of its bracket; phase_steps and trial_steps bound
# its arc and constraint transients.  ERROR's tables take the index loads up
# to ERROR_LOAD, its max_capacitance: the project's one stated load on
# ERROR (architecture, section 6), which the margin bench sets and loads
# itself and error_load reads from there.
#
# Loads are pF.  The slews (20-80 % times of the input ramp, ns) come from
# the ring oscillator's run of the same corner (benches/ring5.tcl, make
# ring).  tprobe_ns is the stop time of the first, generous run in each
# session, which measures the slowest delay; every later window is derived
# from it.  A cell may give its own tprobe_ns for each corner, read through
# probe_ns: the hvt pull-ups of zoted__dly4 at the largest load take 43 us
# at tt and 0.14 s at ss -40 C, past the corners' windows.  zoted__dlyl
# drives the largest load through one pfet_01v8 of 0.42 um, a sixth of
# zoted__inv_4's pull-up, so its windows are five times the corners'.

source [file join [file dirname [file normalize [info script]]] .. benches ring5.tcl]

namespace eval zoted::char {
    variable cells [dict create \
        zoted__inv_4 {kind comb inputs A output Y function {!A}} \
        zoted__clkbuf_8 {kind comb inputs A output X function {A}} \
        zoted__xor2_2 {kind comb inputs {A B} output X function {A^B}} \
        zoted__dly4 {kind comb inputs A output X function {A} tprobe_ns {tt 1e6 ss 3e9} steps 20000} \
        zoted__dlyl {kind comb inputs A output X function {A} tprobe_ns {tt 1e5 ss 1e7} steps 20000} \
        zoted__tiehi {kind tie output HI function 1} \
        zoted__tielo {kind tie output LO function 0} \
        zoted__tap   {kind physical} \
        zoted__fill1 {kind physical} \
        zoted__fill2 {kind physical} \
        zoted__tdtb_1 {kind latch data D enable CLK window CLKD output Q error ERROR \
                       constraint_points {0 2 4} bisection_steps 10 phase_steps 500 trial_steps 1000} \
    ]
    variable index [dict create \
        tt {load {0.001 0.004 0.016 0.064 0.256} tprobe_ns 2e4} \
        ss {load {0.001 0.004 0.016 0.064 0.256} tprobe_ns 2e6} \
    ]
    # Thresholds (percent of vdd): delay at 50 %, slew from 20 to 80 %.
    variable thresholds {delay 50 slew_low 20 slew_high 80}
    # The deck that holds ERROR_LOAD
    variable margin_bench [file normalize [file join [file dirname [file normalize [info script]]] .. benches tdtb_margin.sp]]
    # Steps per transient window: each run is bounded by a count, not by time.
    # A cell may give its own, read through steps_of.  Both edges of a run
    # share one step: at ss, 0.256 pF and a 3.2 us slew, the output of
    # zoted__dly4 rises 20-80 % in 0.2 s but falls in 0.78 ms, which 4000
    # steps put 6.7 % high (signoff's arcs); 20000 steps come within 1 %.
    # zoted__dlyl, whose edges differ too, takes as many.
    variable steps 4000
}

proc zoted::char::cell_info {cell} {
    variable cells
    if {![dict exists $cells $cell]} { error "char: no description of cell '$cell' in char/setup.tcl" }
    return [dict get $cells $cell]
}

# ERROR_LOAD (pF), from the line ".param error_load=VALUEp" of the margin
# bench, or of the deck at PATH.
proc zoted::char::error_load {{path ""}} {
    variable margin_bench
    if {$path eq ""} { set path $margin_bench }
    if {[catch {open $path} fd]} { error "char: cannot read ERROR_LOAD: no deck $path" }
    set text [read $fd]; close $fd
    set found [regexp -all -inline -line {^\.param\s+error_load\s*=\s*(\S+)\s*$} $text]
    if {[llength $found] != 2} {
        error "char: $path holds [expr {[llength $found] / 2}] lines \".param error_load=VALUEp\", not one"
    }
    set value [lindex $found 1]
    if {![regexp {^([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)p$} $value -> pf] || !($pf > 0)} {
        error "char: ERROR_LOAD in $path is '$value', not a positive number of pF written as NUMBERp"
    }
    return [expr {double($pf)}]
}

# How many of the index LOADS (pF, rising) ERROR's tables take: those up to
# ERROR_LOAD, which must be one of them.
proc zoted::char::error_load_count {loads {eload ""}} {
    if {$eload eq ""} { set eload [error_load] }
    set n [lsearch -exact -real $loads $eload]
    if {$n < 0} { error "char: ERROR_LOAD $eload pF is no index load ([join $loads {, }] pF)" }
    return [expr {$n + 1}]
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

# The probe window (ns) of CELL at CORNER: the cell's own, else the corner's.
proc zoted::char::probe_ns {cell corner} {
    set info [cell_info $cell]
    if {[dict exists $info tprobe_ns]} {
        set own [dict get $info tprobe_ns]
        if {[catch {dict size $own}]} { error "char: tprobe_ns of $cell in char/setup.tcl is no corner list: '$own'" }
    }
    if {[info exists own] && [dict exists $own $corner]} {
        set value [dict get $own $corner]
        set from "$cell at $corner"
    } else {
        variable index
        if {![dict exists $index $corner tprobe_ns]} { error "char: no tprobe_ns for corner '$corner' in char/setup.tcl" }
        set value [dict get $index $corner tprobe_ns]
        set from "corner $corner"
    }
    if {![string is double -strict $value] || !($value > 0)} {
        error "char: tprobe_ns of $from in char/setup.tcl is '$value', not a positive number of ns"
    }
    return $value
}

# The steps of each transient window of CELL: its own, else the default.
proc zoted::char::steps_of {cell} {
    variable steps
    set info [cell_info $cell]
    set value $steps
    set from "the default"
    if {[dict exists $info steps]} {
        set value [dict get $info steps]
        set from $cell
    }
    if {![string is integer -strict $value] || $value < 1} {
        error "char: steps of $from in char/setup.tcl is '$value', not a positive whole number"
    }
    return $value
}

# The characterisation's jobs ({cell corner}), the longest first so that
# none is left running alone at the end: the latch's (a chain of sessions,
# char/latch.tcl, that runs its later sessions side by side in as many
# slots as the run has), then the combinational cells with more than one
# input (more arcs a point), the other combinational cells, the tie cells
# and the physical ones; in the order given within each (lsort is stable).
proc zoted::char::job_order {queue} {
    set ranked {}
    foreach job $queue {
        set info [cell_info [lindex $job 0]]
        switch -- [dict get $info kind] {
            latch { set rank 0 }
            comb { set rank [expr {[llength [dict get $info inputs]] > 1 ? 1 : 2}] }
            tie { set rank 3 }
            default { set rank 4 }
        }
        lappend ranked [list $rank $job]
    }
    return [lmap r [lsort -integer -index 0 $ranked] { lindex $r 1 }]
}
