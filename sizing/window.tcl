#!/usr/bin/env tclsh
# TDTB_1 window spread under mismatch

set root [file normalize [file join [file dirname [file normalize [info script]]] ..]]
source [file join $root sizing sizing.tcl]

namespace eval zoted::window {
    variable root $::root
    variable script [file join $::root sizing window.tcl]
    variable report [file join $::root reports tdtb_window.md]
    variable out [file join $::root build window]
    variable samples 200
    # Device groups whose mismatch is kept while every other device has
    # none: latch instances by pattern, and whole cells by name
    variable groups {
        p1 {latch {XP1 XP1_*} cells {}}
        rp {latch {XNI1 XPI1 XNT1 XPT1 XNI2 XPI2 XPI2_* XNI3* XPI3* XP2 XP3 XN3 XN4 XNRB XPRB} cells {}}
        clock_delay {latch {} cells {zoted__dly4 zoted__dlyl zoted__clkbuf_8}}
        other {latch {XNCB XPCB XNTI XPTI XNLA XPLA XNLB XPLB XNTF XPTF XNQ XPQ XNI6 XPI6 XNT3 XPT3 XNI7 XPI7
                      XN1 XN1_* XN2 XN2_* XNI8 XPI8 XNI9 XPI9 XNI10 XPI10 XNT2 XPT2} cells {zoted__xor2_2 zoted__inv_4}}
    }
    # A device's mismatch scales as 1/sqrt(l w mult) in the kit's models,
    # and mult enters nothing else, so this factor removes it
    variable quiet_mult 1e12
}

# A CDL text with every device line outside KEEP (instance patterns) given
# the mult that removes its mismatch
proc zoted::window::mask {text keep} {
    variable quiet_mult
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^(X\S+)\s.*\ssky130_fd_pr__\S+\s} $line -> name]} {
            set kept 0
            foreach pattern $keep { if {[string match $pattern $name]} { set kept 1 } }
            if {!$kept} {
                if {[regexp {\smult=} $line]} { error "window: $name already has a mult" }
                set line "$line mult=$quiet_mult"
            }
        }
        lappend lines $line
    }
    return [join $lines \n]
}

# The cells' schematics for GROUP in DIR, and the latch's text for it
proc zoted::window::group_netlists {group text dir} {
    variable groups
    if {![dict exists $groups $group]} { error "window: no group '$group'" }
    set g [dict get $groups $group]
    file mkdir $dir
    set saved $margin::use_extracted
    set margin::use_extracted 0
    set paths [margin::cell_paths]
    set margin::use_extracted $saved
    foreach path $paths {
        set name [file rootname [file tail $path]]
        set fd [open $path]; set cell [read $fd]; close $fd
        set keep [expr {$name in [dict get $g cells] ? "*" : ""}]
        set fd [open [file join $dir $name.cdl] w]; puts -nonewline $fd [mask $cell $keep]; close $fd
    }
    set keep [dict get $g latch]
    if {"zoted__tdtb_1" in [dict get $g cells]} { set keep * }
    return [mask $text $keep]
}

# The spread figures of one sample's log, ns
proc zoted::window::sample_figures {path} {
    set values [tdtb::read_log $path]
    set r [tdtb::figures $values $tdtb::schedule]
    foreach name {k_reset_ns window_margin_ns} {
        if {![dict exists $r $name]} { error "window: $path gives no $name" }
    }
    return [dict create td_ns [dict get $values td_ns] \
        rp_end_ns [expr {[dict get $values rp_delay_ns] + [dict get $values rp_width_ns]}] \
        k_reset_ns [dict get $r k_reset_ns] window_margin_ns [dict get $r window_margin_ns]]
}

# Least, median and greatest of a figure over samples (seed -> figures),
# with the seeds that hold the least and the greatest
proc zoted::window::spread {samples name} {
    if {![dict size $samples]} { error "window: no samples" }
    set pairs {}
    dict for {seed f} $samples {
        if {![dict exists $f $name]} { error "window: sample $seed has no $name" }
        lappend pairs [list $seed [dict get $f $name]]
    }
    set sorted [lsort -real -index 1 $pairs]
    set n [llength $sorted]
    set median [expr {$n % 2 ? [lindex $sorted [expr {$n / 2}] 1]
                              : ([lindex $sorted [expr {$n / 2 - 1}] 1] + [lindex $sorted [expr {$n / 2}] 1]) / 2.0}]
    return [dict create least [lindex $sorted 0 1] least_seed [lindex $sorted 0 0] median $median \
        greatest [lindex $sorted end 1] greatest_seed [lindex $sorted end 0]]
}

# Run GROUP (or all, with every device's mismatch) and read its samples
proc zoted::window::run_group {group text} {
    variable out; variable samples
    if {$group eq "all"} {
        set t [zoted::sizing::screen $text $samples "" 0]
    } else {
        set celldir [file join $out $group cells]
        set t [zoted::sizing::screen [group_netlists $group $text $celldir] $samples $celldir 0]
    }
    if {[dict get $t samples] != $samples} { error "window: group $group ran [dict get $t samples] of $samples samples" }
    set found [dict create]
    for {set seed 1} {$seed <= $samples} {incr seed} {
        dict set found $seed [sample_figures [file join [dict get $t dir] seed_$seed.log]]
    }
    return [list $found [dict get $t failed]]
}

# The second simulation of one sample: the bench in a deck of its own with
# the kit's mismatch drawn by SEED, against the session's figures
proc zoted::window::second {text seed figures {tolerance 1e-3}} {
    variable out
    set dir [file join $out second]
    file mkdir $dir
    set path [file join $dir zoted__tdtb_1.cdl]
    set fd [open $path w]; puts -nonewline $fd $text; close $fd
    set margin::use_extracted 0
    set body [margin::body $zoted::sizing::corner $path]
    zoted::spice::run $dir seed_$seed $zoted::sizing::corner $body "" $seed 1
    set again [sample_figures [file join $dir seed_$seed.log]]
    foreach name {td_ns rp_end_ns k_reset_ns} {
        zoted::spice::within "window: sample $seed's $name alone against the session's" \
            [dict get $again $name] [dict get $figures $name] $tolerance
    }
    return $again
}

proc zoted::window::report {} {
    variable groups; variable report; variable samples
    set fd [open $zoted::sizing::cdl]; set text [read $fd]; close $fd
    set results [dict create]
    foreach group [concat all [dict keys $groups]] {
        puts "window: group $group"
        dict set results $group [run_group $group $text]
    }
    lassign [dict get $results all] all failed
    set least [spread $all window_margin_ns]
    set seed [dict get $least least_seed]
    set again [second $text $seed [dict get $all $seed]]

    lassign [zoted::spice::runinfo {sizing/window.tcl sizing/sizing.tcl benches/tdtb_margin.sp benches/tdtb_count.tcl benches/tdtb_margin.tcl cells/tdtb/zoted__tdtb_1.cdl spice/ngspice.tcl}] head state
    set l {}
    lappend l "# TDTB_1 window under mismatch (0.5 V, tt 25 C)" ""
    lappend l "Generated by sizing/window.tcl; do not edit by hand."
    lappend l "Run: `tclsh sizing/window.tcl`, [clock format [clock seconds] -gmt 1 -format {%Y-%m-%d %H:%M:%S UTC}], commit $head, $state." ""
    lappend l "The margin bench runs on the committed zoted__tdtb_1 with seeds 1 to $samples of the kit's mismatch at tt" \
              "25 C, every cell on its schematic, in the sessions of `make sizing`. Each figure is taken in the" \
              "sample's own run: t_d from CLK's rise to CLKD's rise at the cell, RP's end from CLK's rise to RP's" \
              "rise, and K's reset from RP's fall to K at half the supply after a late D. In the group rows, only" \
              "that group's devices draw mismatch and every other device has none; the same seed draws the same" \
              "values for the group's devices as in the first row. Times in ns." ""
    lappend l "| mismatch in | t_d least | median | greatest | RP's end least | median | greatest | K's reset least | median | greatest | window margin least (sample) | failing samples |"
    lappend l "|[string repeat ---| 12]"
    foreach group [concat all [dict keys $groups]] {
        lassign [dict get $results $group] found nfailed
        set cells [list [expr {$group eq "all" ? "every device" : $group}]]
        foreach name {td_ns rp_end_ns k_reset_ns} {
            set s [spread $found $name]
            foreach k {least median greatest} { lappend cells [format %.4g [dict get $s $k]] }
        }
        set m [spread $found window_margin_ns]
        lappend cells "[format %.4g [dict get $m least]] ([dict get $m least_seed])" $nfailed
        lappend l "| [join $cells { | }] |"
    }
    lappend l "" "Groups:" ""
    dict for {group g} $groups {
        set what [concat [dict get $g latch] [dict get $g cells]]
        lappend l "- $group: [join $what {, }]"
    }
    set f [dict get $all $seed]
    lappend l "" "Sample $seed sets the least window margin with every device's mismatch: t_d [format %.4g [dict get $f td_ns]] ns," \
              "RP's end [format %.4g [dict get $f rp_end_ns]] ns and K's reset [format %.4g [dict get $f k_reset_ns]] ns." \
              "Run again alone, in a deck of its own whose mismatch is drawn by seed $seed, it gives t_d" \
              [format "%.4g ns, RP's end %.4g ns and K's reset %.4g ns, each within 0.1 %% of the session's." \
                  [dict get $again td_ns] [dict get $again rp_end_ns] [dict get $again k_reset_ns]] ""
    set fd [open $report w]; puts $fd [join $l \n]; close $fd
    puts "window: wrote $report"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] > 1 || ([llength $argv] && ![string is integer -strict [lindex $argv 0]])} {
        puts stderr "usage: tclsh sizing/window.tcl ?samples?"
        exit 2
    }
    if {[llength $argv]} { set zoted::window::samples [lindex $argv 0] }
    if {[catch {zoted::window::report} msg]} {
        puts stderr $msg
        exit 1
    }
}
