#!/usr/bin/env tclsh
# CLKD chain study: zoted__dlyl variants across the supply

set root [file normalize [file join [file dirname [file normalize [info script]]] ..]]
source [file join $root spice ngspice.tcl]
source [file join $root tech template.tcl]

namespace eval study {
    variable root $::root
    variable out [file join $::root build chain_study]
    variable report [file join $::root reports tdtb_chain_study.md]
    variable cdl [file join $::root cells dly zoted__dlyl.cdl]
    # Each variant: its name, what it is, and its device lines (name model
    # W L), which replace the committed cell's lines of those names
    variable variants {
        l050 {long-L lvt pull-down in the first stage, L 0.5 um (the committed cell)} {}
        l100 {long-L lvt pull-down in the first stage, L 1.0 um} {XN1 nfet_01v8_lvt 0.42 1.0}
        l200 {long-L lvt pull-down in the first stage, L 2.0 um} {XN1 nfet_01v8_lvt 0.42 2.0}
        svt050 {svt pull-downs (nfet_01v8), the first at L 0.5 um} {XN1 nfet_01v8 0.42 0.5 XN2 nfet_01v8 0.42 0.15}
    }
    # The folders a variant's copy of the project needs
    variable copied {Makefile block cells layout tech signoff spice sizing benches char}
}

# The cell's schematic TEXT with each device of LINES ({name model W L ...})
# on its model, W and L
proc study::patch {text lines} {
    foreach {name model w l} $lines {
        set pattern "^($name \\S+ \\S+ \\S+ \\S+) sky130_fd_pr__\\S+ w=\\S+ l=\\S+$"
        if {[regsub -line $pattern $text "\\1 sky130_fd_pr__$model w=$w l=$l" text] != 1} {
            error "study: the schematic has no single device line $name"
        }
    }
    return $text
}

# A cell's width (um) and area (um^2) from the LEF at PATH
proc study::lef_area {path} {
    if {![file readable $path]} { error "study: no LEF $path" }
    set fd [open $path]; set text [read $fd]; close $fd
    if {![regexp {\n\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;} $text -> w h] || $w <= 0 || $h <= 0} {
        error "study: $path states no SIZE"
    }
    return [list $w [expr {$w * $h}]]
}

# A variant's result from the chain file the copy's sizing wrote
proc study::read_chain {path} {
    if {![file readable $path]} { error "study: no chain result $path" }
    set fd [open $path]; set text [read $fd]; close $fd
    if {[catch {dict size $text}] || ![dict exists $text chain] || ![dict exists $text cleared] || ![dict exists $text points] || ![dict exists $text none]} {
        error "study: $path is no chain result"
    }
    return $text
}

# The least of FIGURE over a variant's points, and its point; a point
# without the figure is skipped, and none at all is an error
proc study::least {points figure} {
    set found ""
    dict for {point p} $points {
        if {![dict exists $p $figure]} continue
        set v [dict get $p $figure]
        if {![string is double -strict $v]} { error "study: $figure at $point is '$v'" }
        if {$found eq "" || $v < [lindex $found 0]} { set found [list $v $point] }
    }
    if {$found eq ""} { error "study: no point gives $figure" }
    return $found
}

# t_d minus the guard at each point (ns), from the printed values
proc study::guard_slack {points} {
    set slack [dict create]
    dict for {point p} $points {
        if {[dict exists $p void]} continue
        set v [dict get $p values]
        dict set slack $point [dict create slack [expr {[dict get $v td_ns] - [dict get $v guard_ns]}]]
    }
    return $slack
}

# The chosen variant: of those that clear every point, the least t_d at
# tt 25 C, then the smaller chain area; none where none clears
proc study::choose {results} {
    set best ""
    dict for {name r} $results {
        if {![dict get $r cleared]} continue
        set key [list [dict get $r td_ns] [dict get $r chain_area]]
        if {$best eq "" || [lindex $key 0] < [lindex $best 1 0] ||
            ([lindex $key 0] == [lindex $best 1 0] && [lindex $key 1] < [lindex $best 1 1])} {
            set best [list $name $key]
        }
    }
    return [lindex $best 0]
}

# Run one variant in a copy of the project: draw and extract, then the
# fewest zoted__dlyl stages for the committed latch
proc study::run_variant {name lines} {
    variable root; variable out; variable cdl; variable copied
    set dir [file join $out $name]
    file delete -force $dir
    file mkdir $dir
    foreach sub $copied { file copy [file join $root $sub] $dir }
    set fd [open $cdl]; set text [read $fd]; close $fd
    set fd [open [file join $dir cells dly zoted__dlyl.cdl] w]; puts -nonewline $fd [patch $text $lines]; close $fd
    variable started
    set fd [open [file join $dir commit.txt] w]; puts $fd [lrange $started 0 1]; close $fd
    puts "study: $name: drawing and extracting in $dir"
    if {[catch {exec make -C $dir layout extract >& [file join $dir build.log]}]} { error "study: $name: make layout extract failed (see $dir/build.log)" }
    puts "study: $name: the fewest zoted__dlyl stages"
    set status [catch {exec tclsh [file join $dir sizing sizing.tcl] -chain >& [file join $dir chain.log]}]
    set r [read_variant $name]
    if {$status && [dict get $r cleared]} { error "study: $name: sizing -chain failed (see $dir/chain.log)" }
    return $r
}

# A variant's result from its copy: the chain file, the cell's LEF
proc study::read_variant {name} {
    variable out
    set dir [file join $out $name]
    set r [read_chain [file join $dir build sizing chain.dict]]
    set path [file join $dir commit.txt]
    if {![file readable $path]} { error "study: $name: no $path naming the commit it ran at" }
    set fd [open $path]; set commit [string trim [read $fd]]; close $fd
    if {[llength $commit] != 2} { error "study: $name: $path names no commit" }
    lassign [lef_area [file join $dir build lef zoted__dlyl.lef]] width area
    lassign [dict get $r chain] n m
    set tt [dict get $r points tt_25]
    set none [dict get $r none tt_25]
    foreach p [list $tt $none] { if {[dict exists $p void]} { error "study: $name: the tt 25 C run was void: [dict get $p void]" } }
    return [dict create commit $commit chain [dict get $r chain] cleared [dict get $r cleared] width $width area $area \
        chain_area [expr {$m * $area}] td_ns [dict get $tt td_ns] clkd_fo4 [dict get $tt clkd_fo4] \
        td_none_ns [dict get $none td_ns] clkd_fo4_none [dict get $none clkd_fo4] \
        margin [least [dict get $r points] window_margin_ns] slack [least [guard_slack [dict get $r points]] slack] \
        points [dict get $r points]]
}

proc study::write_report {results chosen {done 1}} {
    variable report; variable variants; variable started
    lassign $started head state when
    set l {}
    lappend l "# CLKD chain study across the supply" ""
    lappend l "Generated by sizing/chain_study.tcl; do not edit by hand."
    lappend l "Run: `tclsh sizing/chain_study.tcl`, last started $when, commit $head, $state. With -reuse, a variant" \
              "whose copy already holds a result is read from it, and the table names the commit each variant ran at." ""
    lappend l "CLKD's chain is CLK through the zoted__dly4 stages, then the zoted__dlyl stages, then a zoted__clkbuf_8." \
              "The zoted__dly4 stages have hvt pull-ups that track P1 at 0.5 V, but they speed up faster than the PULSE" \
              "and RP logic as the supply rises, so the chain adds stages whose delay covers PULSE and RP at 1.0 and" \
              "1.8 V. Each variant of zoted__dlyl below is drawn by cells/dly/dly4.tcl from its schematic and extracted" \
              "by `signoff extract` in a copy of the project, and `tclsh sizing/sizing.tcl -chain` then finds the fewest" \
              "of its stages with which the margin bench on the committed latch, as drawn and extracted, clears every" \
              "supply point of the specification, counting up from none. t_d and clkd_fo4 are those of the tt 25 C" \
              "run at 0.5 V. The least window margin and the least t_d minus the guard (the later PULSE end plus two" \
              "FO4) are taken over every point of the specification's nominal rows. The chain area counts the" \
              "zoted__dlyl cells only. Times in ns." ""
    lappend l "| variant | run at | devices | cell width (um) | cell area (um^2) | zoted__dlyl stages | chain area added (um^2) | t_d at tt 25 C | clkd_fo4 | t_d with no zoted__dlyl | clkd_fo4 with none | least window margin (point) | least t_d - guard (point) | clears every point |"
    lappend l "|[string repeat ---| 14]"
    foreach {name what lines} $variants {
        if {![dict exists $results $name]} { lappend l "| $name | not run | $what | | | | | | | | | | | |"; continue }
        set r [dict get $results $name]
        lappend l [format "| %s | %s | %s | %.3f | %.2f | %d | %.2f | %.4g | %.3g | %.4g | %.3g | %.4g (%s) | %.4g (%s) | %s |" $name [join [dict get $r commit] ", "] $what \
            [dict get $r width] [dict get $r area] [lindex [dict get $r chain] 1] [dict get $r chain_area] \
            [dict get $r td_ns] [dict get $r clkd_fo4] [dict get $r td_none_ns] [dict get $r clkd_fo4_none] \
            {*}[dict get $r margin] {*}[dict get $r slack] [expr {[dict get $r cleared] ? "yes" : "no"}]]
    }
    lappend l ""
    if {!$done} {
        lappend l "The study had not finished when this report was written."
    } elseif {$chosen eq ""} {
        lappend l "No variant clears every point."
    } else {
        lappend l "Chosen: $chosen, the variant that clears every point with the least t_d at tt 25 C."
    }
    lappend l ""
    set fd [open $report w]; puts $fd [join $l \n]; close $fd
    puts "study: wrote $report"
}

# Every variant, or with REUSE only those whose copy holds no result yet;
# the others are read from their copies
proc study::main {{reuse 0}} {
    variable variants; variable started; variable out
    # Name the commit and time the study starts from
    set started [list {*}[zoted::spice::runinfo {sizing/chain_study.tcl sizing/sizing.tcl sizing/chain.tcl cells/dly/zoted__dlyl.cdl cells/dly/dly4.tcl benches/tdtb_margin.sp benches/tdtb_count.tcl}] \
        [clock format [clock seconds] -gmt 1 -format {%Y-%m-%d %H:%M:%S UTC}]]
    set results [dict create]
    foreach {name what lines} $variants {
        if {$reuse && [file exists [file join $out $name build sizing chain.dict]]} {
            puts "study: $name: read from its copy"
            dict set results $name [read_variant $name]
        } else {
            dict set results $name [run_variant $name $lines]
        }
        write_report $results "" 0
    }
    set chosen [choose $results]
    write_report $results $chosen
    return $chosen
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {$argv ni {{} -reuse}} { puts stderr "usage: tclsh sizing/chain_study.tcl ?-reuse?"; exit 2 }
    if {[catch {study::main [expr {$argv eq "-reuse"}]} msg]} { puts stderr $msg; exit 1 }
}
