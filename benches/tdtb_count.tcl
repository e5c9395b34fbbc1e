#!/usr/bin/env tclsh
# TDTB margin figures from the bench's log

namespace eval tdtb {
    # Cycles of the main run: warm-up and eight cases, and what each case's
    # D edges must ask of ERROR
    variable cycles 9
    variable d_edges 6
    variable schedule {none none none error error none error none none}
    # The measures that place edges and may fall back to stand-ins
    variable measures {pd pw pdf pwf rpd rpw}
}

# The last value printed under each name, as "name = number"
proc tdtb::read_log {path} {
    if {![file readable $path]} { error "tdtb: cannot read the bench's log $path" }
    set fd [open $path]; set text [read $fd]; close $fd
    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)} $line -> name value]} {
            set name [string tolower $name]
            if {[string is double -strict $value]} { dict set values $name $value }
        }
    }
    return $values
}

proc tdtb::need {values names} {
    set missing [lmap name $names { expr {[dict exists $values $name] ? [continue] : $name} }]
    if {[llength $missing]} { error "tdtb: the bench printed no [join $missing {, }]" }
}

# The count of edge-placing measures that fell back, checked against the
# PULSE and RP flags
proc tdtb::fallbacks {values} {
    variable measures
    need $values {fallbacks pulse_fallback rp_fallback}
    set n [dict get $values fallbacks]
    if {![string is integer -strict $n] || $n < 0 || $n > [llength $measures]} {
        error "tdtb: fallbacks is $n, not a count from 0 to [llength $measures] ([join $measures {, }])"
    }
    set flags {}
    foreach flag {pulse_fallback rp_fallback} {
        set f [dict get $values $flag]
        if {$f != 0 && $f != 1} { error "tdtb: $flag is $f, not 0 or 1" }
        if {$f == 1} { lappend flags $flag }
    }
    if {$n == 0 && [llength $flags]} {
        error "tdtb: fallbacks is 0, but [join $flags { and }] [expr {[llength $flags] > 1 ? "are" : "is"}] 1"
    }
    if {$n > 0 && ![llength $flags]} {
        error "tdtb: fallbacks is $n, but pulse_fallback and rp_fallback are both 0"
    }
    return [expr {$n}]
}

# Every edge time (s) of the main run, checked for order
proc tdtb::edges {values} {
    variable cycles; variable d_edges
    set names {}
    for {set k 1} {$k <= $cycles + 1} {incr k} { lappend names clk_rise_$k }
    for {set k 1} {$k <= $cycles} {incr k} { lappend names clk_fall_$k clkd_rise_$k clkd_fall_$k error_end_$k q_end_$k }
    for {set k 1} {$k <= $d_edges} {incr k} { lappend names d_edge_$k }
    need $values $names
    for {set k 1} {$k <= $cycles} {incr k} {
        set c [dict get $values clk_rise_$k]
        set next [dict get $values clk_rise_[expr {$k + 1}]]
        foreach name [list clk_fall_$k clkd_rise_$k] {
            set t [dict get $values $name]
            if {$t <= $c || $t >= $next} { error "tdtb: $name at $t s lies outside cycle $k ($c to $next s)" }
        }
    }
    set last 0
    for {set k 1} {$k <= $d_edges} {incr k} {
        set t [dict get $values d_edge_$k]
        if {$t <= $last} { error "tdtb: d_edge_$k at $t s does not follow the edge before it" }
        set last $t
    }
}

# What a D edge at time T asks of ERROR in a cycle whose CLKD rises at W and
# falls at X: none (no ERROR), band (a clean level only), error.
proc tdtb::region {t w x guard hold} {
    if {$t < $w - $guard} { return none }
    if {$t < $w + $guard} { return band }
    if {$t <= $x} { return error }
    if {$t < $x + $hold} { return band }
    return none
}

# The figures of one run from its printed values; with SCHEDULE, each
# cycle's D edges must ask of ERROR what the schedule says, or the run does
# not test its cases
proc tdtb::figures {values {schedule ""}} {
    variable cycles; variable d_edges
    need $values {vdd_v d_level_0 guard_ns setup_ns fo4_ns td_ns pulse_delay_ns pulse_width_ns
                  rp_delay_ns rp_width_ns fallbacks pulse_fallback rp_fallback quiet_error quiet_clkd}
    edges $values
    set fallbacks [fallbacks $values]
    set substituted {}
    foreach {flag net} {pulse_fallback PULSE rp_fallback RP} {
        if {[dict get $values $flag] == 1} { lappend substituted $net }
    }
    set vdd [dict get $values vdd_v]
    if {$vdd <= 0} { error "tdtb: vdd_v is $vdd" }
    set half [expr {$vdd / 2.0}]
    set guard [expr {[dict get $values guard_ns] * 1e-9}]
    set setup [expr {[dict get $values setup_ns] * 1e-9}]
    set hold $guard
    set level0 [expr {[dict get $values d_level_0] > $half}]
    set edges {}
    for {set k 1} {$k <= $d_edges} {incr k} { lappend edges [dict get $values d_edge_$k] }

    set false 0; set missed 0; set wrong 0
    set swing 100.0
    set report {}
    for {set k 1} {$k <= $cycles} {incr k} {
        set c [dict get $values clk_rise_$k]
        set next [dict get $values clk_rise_[expr {$k + 1}]]
        set f [dict get $values clk_fall_$k]
        set w [dict get $values clkd_rise_$k]
        set x [dict get $values clkd_fall_$k]

        # What this cycle's D edges ask of ERROR
        set want none
        foreach t $edges {
            if {$t < $c || $t >= $next} continue
            set r [region $t $w $x $guard $hold]
            if {$r eq "error" || ($r eq "band" && $want eq "none")} { set want $r }
        }

        # Q must hold D as it was a setup time before CLK's fall, unless D
        # moved between half that time and a guard after the fall
        set qwant [expr {$level0 ^ ([llength [lmap t $edges { expr {$t <= $f - $setup / 2.0 ? $t : [continue]} }]] % 2)}]
        foreach t $edges { if {$t > $f - $setup / 2.0 && $t < $f + $guard} { set qwant "" } }

        if {$schedule ne "" && $want ne [lindex $schedule [expr {$k - 1}]]} {
            error "tdtb: cycle $k's D edges ask '$want' of ERROR, where its case wants '[lindex $schedule [expr {$k - 1}]]': the run does not test that case"
        }

        set e [dict get $values error_end_$k]
        set q [dict get $values q_end_$k]
        set high [expr {$e > $half}]
        set swing [expr {min($swing, 100.0 * ($high ? $e / $vdd : ($vdd - $e) / $vdd))}]
        if {$want eq "none" && $high} { incr false }
        if {$want eq "error" && !$high} { incr missed }
        if {$qwant ne "" && ($q > $half) != $qwant} { incr wrong }
        lappend report [list $k $want [expr {$high ? "high" : "low"}] $qwant [expr {$q > $half}]]
    }

    # The quiet window must have been open at its end, and no ERROR
    set qe [dict get $values quiet_error]
    if {[dict get $values quiet_clkd] <= $half} { error "tdtb: CLKD was low at the end of the quiet window, so it tested nothing" }
    if {$qe > $half} { incr false }
    set swing [expr {min($swing, 100.0 * ($qe > $half ? $qe / $vdd : ($vdd - $qe) / $vdd))}]

    set td [dict get $values td_ns]
    set fo4 [dict get $values fo4_ns]
    if {$fo4 <= 0} { error "tdtb: fo4_ns is $fo4" }
    set result [dict create false_errors $false missed_errors $missed wrong_q $wrong \
        clkd_fo4 [expr {$td / $fo4}] error_swing_pct $swing substituted $substituted fallbacks $fallbacks cycles $report]

    # No margin from a substituted PULSE or RP
    if {![llength $substituted]} {
        set rp_end [expr {[dict get $values rp_delay_ns] + [dict get $values rp_width_ns]}]
        set pulse_end [expr {[dict get $values pulse_delay_ns] + [dict get $values pulse_width_ns]}]
        dict set result window_margin_ns [expr {$td - max($rp_end, $pulse_end)}]
    }
    if {[dict exists $values reset_ns_raw]} {
        dict set result reset_fo4 [expr {[dict get $values reset_ns_raw] * 1e9 / $fo4}]
    }
    if {[dict exists $values k_reset_raw]} {
        dict set result k_reset_ns [expr {[dict get $values k_reset_raw] * 1e9}]
    }
    return $result
}

proc tdtb::print {result} {
    foreach name {false_errors missed_errors wrong_q window_margin_ns clkd_fo4 reset_fo4 error_swing_pct k_reset_ns} {
        if {[dict exists $result $name]} {
            puts "$name = [dict get $result $name]"
        } elseif {$name eq "window_margin_ns" && [llength [dict get $result substituted]]} {
            puts "no $name: the bench could not measure [join [dict get $result substituted] { or }] and placed its edges from substituted shares of t_d"
        } else {
            puts "no $name: the measure behind it failed in this run"
        }
    }
    foreach c [dict get $result cycles] {
        lassign $c k want error qwant q
        puts "cycle $k: ERROR wanted $want, read $error; Q wanted [expr {$qwant eq "" ? "either" : $qwant}], read $q"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set log [expr {[llength $argv] ? [lindex $argv 0] : [file join [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}] run.log]}]
    if {[catch {tdtb::print [tdtb::figures [tdtb::read_log $log] $tdtb::schedule]} msg]} {
        puts stderr $msg
        exit 1
    }
}
