#!/usr/bin/env tclsh
# DLY4 sizing sweep

set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here .. ..]]
source [file join $root spice ngspice.tcl]

namespace eval dly_sizing {
    variable root $::root
    variable script [file join $::here sizing.tcl]
    variable bench [file join $::here sizing.sp]
    variable cdl [file join $::here zoted__dly4.cdl]
    variable report [file join $::root reports dly4_sizing.md]
    variable sources {cells/dly/sizing.sp cells/dly/sizing.tcl spice/ngspice.tcl}
    variable maxjobs 2

    # Points: a corner of the specification and the run's temperature.
    # The time unit scales the first run (P1's reset, 2000 units); P1's
    # reset spans about 1e5 between tt 100 C and ss -40 C.
    variable points {
        tt_25  {corner tt temp 25  tunit 1e-8}
        tt_m40 {corner tt temp -40 tunit 3e-6}
        tt_100 {corner tt temp 100 tunit 3e-10}
        ss_m40 {corner ss temp -40 tunit 3e-5}
    }

    # Chain windows: half a window for each edge, in P1's reset times,
    # each run in a fixed number of steps
    variable ladder {0.03 1 30 1000 30000}
    variable nstep 20000
    # A delay must span this many steps of its window
    variable resolution 50
    # X must end each half within 5 % of its rail to count as settled
    variable settle 0.05
    # Tracking figures within 1 % of the least count as equal in the choice
    variable near 0.01

    # Candidates: two stages each, pull-up kind (svt pfet_01v8, hvt
    # pfet_01v8_hvt), pull-down kind (lvt nfet_01v8_lvt, svt nfet_01v8),
    # widths and lengths in um.
    variable candidates {
        s1  {{p svt wp 1 lp 0.15 n lvt wn 0.42 ln 0.15} {p svt wp 1 lp 0.15 n lvt wn 0.42 ln 0.15}}
        s2  {{p svt wp 1 lp 0.5 n lvt wn 0.42 ln 0.5} {p svt wp 1 lp 0.5 n lvt wn 0.42 ln 0.5}}
        s3  {{p svt wp 1 lp 1 n lvt wn 0.42 ln 1} {p svt wp 1 lp 1 n lvt wn 0.42 ln 1}}
        s4  {{p svt wp 1 lp 2 n lvt wn 0.42 ln 2} {p svt wp 1 lp 2 n lvt wn 0.42 ln 2}}
        s5  {{p svt wp 1 lp 1 n svt wn 0.42 ln 1} {p svt wp 1 lp 1 n svt wn 0.42 ln 1}}
        h1  {{p hvt wp 1 lp 0.15 n lvt wn 0.42 ln 0.15} {p hvt wp 1 lp 0.15 n lvt wn 0.42 ln 0.15}}
        h2  {{p hvt wp 1 lp 0.5 n lvt wn 0.42 ln 0.5} {p hvt wp 1 lp 0.5 n lvt wn 0.42 ln 0.5}}
        h3  {{p hvt wp 1 lp 1 n lvt wn 0.42 ln 1} {p hvt wp 1 lp 1 n lvt wn 0.42 ln 1}}
        h4  {{p hvt wp 1 lp 2 n lvt wn 0.42 ln 2} {p hvt wp 1 lp 2 n lvt wn 0.42 ln 2}}
        h5  {{p hvt wp 1 lp 0.15 n lvt wn 0.42 ln 0.5} {p hvt wp 1 lp 0.15 n lvt wn 0.42 ln 0.5}}
        h6  {{p hvt wp 1 lp 0.15 n lvt wn 0.42 ln 1} {p hvt wp 1 lp 0.15 n lvt wn 0.42 ln 1}}
        h7  {{p hvt wp 1 lp 0.15 n lvt wn 0.42 ln 2} {p hvt wp 1 lp 0.15 n lvt wn 0.42 ln 2}}
        h8  {{p hvt wp 0.42 lp 0.15 n lvt wn 0.42 ln 0.15} {p hvt wp 0.42 lp 0.15 n lvt wn 0.42 ln 0.15}}
        h9  {{p hvt wp 0.42 lp 0.5 n lvt wn 0.42 ln 0.5} {p hvt wp 0.42 lp 0.5 n lvt wn 0.42 ln 0.5}}
        h10 {{p hvt wp 1 lp 0.15 n svt wn 0.42 ln 0.15} {p hvt wp 1 lp 0.15 n svt wn 0.42 ln 0.15}}
        h11 {{p hvt wp 1 lp 0.15 n lvt wn 0.84 ln 0.15} {p hvt wp 1 lp 0.15 n lvt wn 0.84 ln 0.15}}
        h12 {{p hvt wp 1 lp 0.15 n lvt wn 1.26 ln 0.15} {p hvt wp 1 lp 0.15 n lvt wn 1.26 ln 0.15}}
        h13 {{p hvt wp 1 lp 0.15 n lvt wn 1.26 ln 0.15} {p hvt wp 1 lp 0.15 n lvt wn 0.42 ln 0.15}}
        h14 {{p hvt wp 1.5 lp 0.15 n lvt wn 0.84 ln 0.15} {p hvt wp 1.5 lp 0.15 n lvt wn 0.84 ln 0.15}}
    }
    variable kinds {
        p {svt pfet_01v8 hvt pfet_01v8_hvt}
        n {lvt nfet_01v8_lvt svt nfet_01v8}
    }
    variable figures {dr df ta_rise tx_rise ta_fall tx_fall}
}

# ---- the deck --------------------------------------------------------------

proc dly_sizing::kind {side short} {
    variable kinds
    if {![dict exists $kinds $side $short]} { error "dly sizing: no $side-device kind '$short'" }
    return [dict get $kinds $side $short]
}

# The instance lines of every chain: driver, DUT (a to x) and load, each
# cell two stage instances of its candidate.
proc dly_sizing::chains {} {
    variable candidates
    set lines {}
    set k 0
    dict for {name stages} $candidates {
        incr k
        if {[llength $stages] != 2} { error "dly sizing: candidate $name has [llength $stages] stages, not 2" }
        set calls {}
        foreach s $stages {
            kind p [dict get $s p]; kind n [dict get $s n]
            lappend calls [format "stage_%s_%s wp=%s lup=%s wn=%s ldn=%s" [dict get $s p] [dict get $s n] \
                [dict get $s wp] [dict get $s lp] [dict get $s wn] [dict get $s ln]]
        }
        lappend lines "* $name"
        foreach {role in out} [list d in a$k u a$k x$k l x$k o$k] {
            lappend lines "X${role}${k}a $in ${role}m$k vp 0 [lindex $calls 0]"
            lappend lines "X${role}${k}b ${role}m$k $out vp 0 [lindex $calls 1]"
        }
    }
    return [join $lines \n]
}

proc dly_sizing::body {point} {
    variable bench; variable points; variable ladder; variable nstep; variable candidates
    if {![dict exists $points $point]} { error "dly sizing: no point '$point'" }
    set p [dict get $points $point]
    set fd [open $bench]; set text [read $fd]; close $fd
    set ids {}; set windows {}
    for {set k 1} {$k <= [dict size $candidates]} {incr k} { lappend ids $k }
    for {set j 1} {$j <= [llength $ladder]} {incr j} { lappend windows $j }
    return [string map [list @TUNIT@ [dict get $p tunit] @TEMP@ [dict get $p temp] @LADDER@ $ladder \
        @WINDOWS@ $windows @NSTEP@ $nstep @IDS@ $ids @CHAINS@ [chains]] $text]
}

# ---- one session -----------------------------------------------------------

proc dly_sizing::session {point} {
    variable root; variable points
    if {![dict exists $points $point]} { error "dly sizing: no point '$point'" }
    set p [dict get $points $point]
    zoted::spice::corner [dict get $p corner]
    set folder [file join $root build sizing dly $point]
    set t0 [clock milliseconds]
    set log [zoted::spice::run $folder sizing [dict get $p corner] [body $point] [dict get $p temp]]
    set seconds [expr {([clock milliseconds] - $t0) / 1000.0}]
    return [dict merge [readlog $log $point] [dict create seconds $seconds]]
}

# A session's log, read for POINT: its own corner and temperature, P1's
# figures, and for each candidate the figures of the shortest window in
# which X settled, or X's levels at the end of the longest.
proc dly_sizing::readlog {log point} {
    variable points; variable ladder; variable candidates; variable figures; variable settle
    set p [dict get $points $point]
    if {![regexp -line {^Circuit: \* \S+ at (\S+)\s*$} $log -> corner]} {
        error "dly sizing: $point: the log names no corner"
    }
    if {$corner ne [dict get $p corner]} {
        error "dly sizing: $point: the log is of corner $corner, not [dict get $p corner]"
    }
    set values [zoted::spice::values $log]
    zoted::spice::need $values {temp tempc vdd p1_reset p1_half p1_tg p1_tk p1_ihold p1_capbd hold_w042 hold_w4} $point
    foreach key {temp tempc} {
        if {abs([dict get $values $key] - [dict get $p temp]) > 1e-9} {
            error "dly sizing: $point: the log ran at $key [dict get $values $key] C, not [dict get $p temp] C"
        }
    }
    set vdd [dict get $values vdd]
    set out [dict create point $point corner $corner temp [dict get $p temp] vdd $vdd]
    foreach key {p1_reset p1_half p1_tg p1_tk p1_ihold p1_capbd hold_w042 hold_w4} {
        if {!([dict get $values $key] > 0)} { error "dly sizing: $point: $key is [dict get $values $key], not positive" }
        dict set out $key [dict get $values $key]
    }
    check_p1 $out $point

    set windows {}
    for {set j 1} {$j <= [llength $ladder]} {incr j} {
        zoted::spice::need $values [list half_w$j step_w$j] "$point window $j"
        lappend windows [dict create half [dict get $values half_w$j] step [dict get $values step_w$j]]
    }
    dict set out windows $windows

    set k 0
    dict for {name stages} $candidates {
        incr k
        set what "$point candidate $name"
        set c [dict create settled 0]
        for {set j 1} {$j <= [llength $ladder]} {incr j} {
            zoted::spice::need $values [list xend1_c${k}_w$j xend2_c${k}_w$j] "$what window $j"
            set x1 [dict get $values xend1_c${k}_w$j]
            set x2 [dict get $values xend2_c${k}_w$j]
            dict set c xend1 $x1
            dict set c xend2 $x2
            if {$x1 >= (1 - $settle) * $vdd && $x2 <= $settle * $vdd} {
                zoted::spice::need $values [lmap f $figures {string cat ${f}_c${k}_w$j}] "$what window $j"
                dict set c settled 1
                dict set c window $j
                foreach f $figures { dict set c $f [dict get $values ${f}_c${k}_w$j] }
                check_candidate $c [lindex $windows [expr {$j - 1}]] $what
                break
            }
        }
        dict set out candidates $name $c
    }
    return $out
}

# P1's reset must run from the gate's edge to K's 90 % crossing, and K
# must pass 50 % on the way.
proc dly_sizing::check_p1 {p what} {
    if {!([dict get $p p1_half] < [dict get $p p1_reset])} {
        error "dly sizing: $what: K reached 50 % ([dict get $p p1_half]) no sooner than 90 % ([dict get $p p1_reset])"
    }
    set span [expr {[dict get $p p1_tk] - [dict get $p p1_tg]}]
    if {!([dict get $p p1_reset] > 0) || abs([dict get $p p1_reset] - $span) > 1e-3 * $span} {
        error "dly sizing: $what: P1's reset time [dict get $p p1_reset] is not K's 90 % crossing less the gate's edge ($span)"
    }
}

# X must rise after A rises and fall after A falls, in that order, each
# delay must be its own edge's, and each must span enough steps.
proc dly_sizing::check_candidate {c window what} {
    variable resolution
    set order {ta_rise tx_rise ta_fall tx_fall}
    foreach a [lrange $order 0 end-1] b [lrange $order 1 end] {
        if {!([dict get $c $a] < [dict get $c $b])} {
            error "dly sizing: $what: $a ([dict get $c $a]) is not before $b ([dict get $c $b]): an edge is out of place"
        }
    }
    foreach {delay from to} {dr ta_rise tx_rise df ta_fall tx_fall} {
        set span [expr {[dict get $c $to] - [dict get $c $from]}]
        if {abs([dict get $c $delay] - $span) > 1e-3 * $span} {
            error "dly sizing: $what: $delay ([dict get $c $delay]) is not $to - $from ($span): rise and fall are swapped or misread"
        }
        if {[dict get $c $delay] < $resolution * [dict get $window step]} {
            error "dly sizing: $what: $delay ([dict get $c $delay]) spans fewer than $resolution steps of [dict get $window step] s"
        }
    }
}

# ---- the figures and the choice ------------------------------------------

# Rise delay over P1's reset time, each from the same point's session.
proc dly_sizing::ratio {session name {delay dr}} {
    set c [dict get $session candidates $name]
    if {![dict get $c settled]} { return "" }
    return [expr {[dict get $c $delay] / [dict get $session p1_reset]}]
}

# The largest over the smallest of RATIOS, or "" when any is missing.
proc dly_sizing::spread {ratios} {
    if {![llength $ratios]} { error "dly sizing: no ratios to compare" }
    foreach r $ratios {
        if {$r eq ""} { return "" }
        if {![string is double -strict $r] || !($r > 0)} { error "dly sizing: ratio '$r' is not a positive number" }
    }
    return [expr {[tcl::mathfunc::max {*}$ratios] / [tcl::mathfunc::min {*}$ratios]}]
}

# A candidate's tracking figure over every point of SESSIONS (point ->
# session): "" when X does not settle at some point.
proc dly_sizing::tracking {sessions name {delay dr}} {
    set ratios {}
    dict for {point s} $sessions {
        if {![dict exists $s candidates $name]} { error "dly sizing: candidate $name is not in the session of $point" }
        lappend ratios [ratio $s $name $delay]
    }
    return [spread $ratios]
}

# Gate area of a candidate (um2), the tie-break of the choice.
proc dly_sizing::area {stages} {
    set a 0.0
    foreach s $stages {
        set a [expr {$a + [dict get $s wp] * [dict get $s lp] + [dict get $s wn] * [dict get $s ln]}]
    }
    return $a
}

# The candidate of least tracking figure.  Figures within NEAR (a share)
# of the least count as equal, and of those the smallest gate area wins.
# Returns {name figure}.
proc dly_sizing::choose {sessions candidates} {
    variable near
    set figures {}
    dict for {name stages} $candidates {
        set t [tracking $sessions $name]
        if {$t ne ""} { lappend figures [list $name $t [area $stages]] }
    }
    if {![llength $figures]} { error "dly sizing: no candidate settles at every point" }
    set least [tcl::mathfunc::min {*}[lmap f $figures {lindex $f 1}]]
    set best {}
    foreach f $figures {
        if {[lindex $f 1] > $least * (1 + $near)} continue
        if {$best eq "" || [lindex $f 2] < [lindex $best 2] ||
            ([lindex $f 2] == [lindex $best 2] && [lindex $f 1] < [lindex $best 1])} {
            set best $f
        }
    }
    return [lrange $best 0 1]
}

# ---- the drawn cell --------------------------------------------------------

# The stages of the hand-written CDL: for each, its pull-up and pull-down
# kind, width and length, A to the internal node, that node to X.
proc dly_sizing::drawn {path} {
    variable kinds
    if {![file readable $path]} { error "dly sizing: cannot read $path" }
    set fd [open $path]; set text [read $fd]; close $fd
    set stages [dict create]
    foreach line [split $text \n] {
        if {![regexp -nocase {^X\S+\s+(\S+)\s+(\S+)\s+\S+\s+\S+\s+sky130_fd_pr__(\w+)\s+(.*)$} $line -> d g model params]} continue
        if {![regexp {w=([0-9.]+)} $params -> w] || ![regexp {l=([0-9.]+)} $params -> l]} {
            error "dly sizing: no w= or l= in '$line'"
        }
        set stage [expr {$g eq "A" ? 1 : ($d eq "X" ? 2 : 0)}]
        if {!$stage} { error "dly sizing: '$line' is in neither stage" }
        set side [expr {[string match nfet* $model] ? "n" : "p"}]
        set short ""
        dict for {s full} [dict get $kinds $side] { if {$full eq $model} { set short $s } }
        if {$short eq ""} { error "dly sizing: $model is no kind of the sweep" }
        if {[dict exists $stages $stage $side]} { error "dly sizing: $path has two ${side}-devices in stage $stage" }
        dict set stages $stage $side $short
        dict set stages $stage w$side $w
        dict set stages $stage l$side $l
    }
    foreach stage {1 2} {
        foreach side {n p} {
            if {![dict exists $stages $stage $side]} { error "dly sizing: $path has no $side-device in stage $stage" }
        }
    }
    return [list [dict get $stages 1] [dict get $stages 2]]
}

proc dly_sizing::same {a b} {
    foreach sa $a sb $b {
        foreach key {p n} { if {[dict get $sa $key] ne [dict get $sb $key]} { return 0 } }
        foreach key {wp lp wn ln} { if {abs([dict get $sa $key] - [dict get $sb $key]) > 1e-6} { return 0 } }
    }
    return 1
}

# ---- the parent: sessions in parallel ------------------------------------

proc dly_sizing::runall {} {
    variable maxjobs; variable script; variable points
    set queue {}
    foreach point [dict keys $points] { lappend queue [list -run $point] }
    set sessions [dict create]
    set results [zoted::spice::parallel $script $queue $maxjobs]
    foreach point [dict keys $points] {
        set out [dict get $results [list -run $point]]
        set last [lindex [split [string trim $out] \n] end]
        if {[catch {dict get $last point} got] || $got ne $point} { error "dly sizing: no result for $point in: $out" }
        dict set sessions $point $last
    }
    return $sessions
}

# ---- the report ------------------------------------------------------------

# A time with its unit, three significant figures.
proc dly_sizing::t {seconds} {
    foreach {scale unit} {1 s 1e-3 ms 1e-6 us 1e-9 ns} {
        if {abs($seconds) >= $scale} break
    }
    set v [format %.3g [expr {$seconds / $scale}]]
    if {abs($v) >= 100} { return "[format %.0f $v] $unit" }
    if {abs($v) >= 10} { return "[format %.1f $v] $unit" }
    return "[format %.2f $v] $unit"
}

proc dly_sizing::figure {value} {
    if {$value eq ""} { return "-" }
    return [format %.2f $value]
}

proc dly_sizing::describe {stage} {
    return [format "%s %s/%s, %s %s/%s" [kind p [dict get $stage p]] [dict get $stage wp] [dict get $stage lp] \
        [kind n [dict get $stage n]] [dict get $stage wn] [dict get $stage ln]]
}

proc dly_sizing::label {point} {
    variable points
    set p [dict get $points $point]
    return "[dict get $p corner] [dict get $p temp] C"
}

proc dly_sizing::point_table {sessions point} {
    variable candidates; variable ladder
    set s [dict get $sessions $point]
    set rows [list "| candidate | rise delay | fall delay | P1's reset | rise / P1 | fall / P1 | window (half, P1 resets) |" \
                   "|---|---|---|---|---|---|---|"]
    dict for {name stages} $candidates {
        set c [dict get $s candidates $name]
        if {[dict get $c settled]} {
            lappend rows [format "| %s | %s | %s | %s | %.3f | %.3f | %s |" $name [t [dict get $c dr]] [t [dict get $c df]] \
                [t [dict get $s p1_reset]] [ratio $s $name] [ratio $s $name df] [lindex $ladder [expr {[dict get $c window] - 1}]]]
        } else {
            lappend rows [format "| %s | not settled | not settled | %s | - | - | X at %.3f V and %.3f V after %s |" $name \
                [t [dict get $s p1_reset]] [dict get $c xend1] [dict get $c xend2] [lindex $ladder end]]
        }
    }
    return [join $rows \n]
}

proc dly_sizing::write_report {sessions command started} {
    variable report; variable points; variable candidates; variable ladder; variable nstep
    variable resolution; variable sources; variable cdl; variable near
    lassign [zoted::spice::runinfo $sources] head state
    foreach point [dict keys $points] {
        if {![dict exists $sessions $point]} { error "dly sizing: no session for $point" }
    }
    lassign [choose $sessions $candidates] chosen figure
    set L {}
    lappend L "# DLY4 sizing (0.5 V)" ""
    lappend L "Generated by cells/dly/sizing.tcl from the bench cells/dly/sizing.sp; do not edit by hand."
    lappend L "Run: `$command`, started $started, commit $head, $state." ""
    lappend L "zoted__dly4 is a non-inverting pair of inverter stages, chained to make CLKD from CLK. CLKD's rise opens the"
    lappend L "TDTB's detection window, which must come after P1 (pfet_01v8_hvt, the keeper's reset device) has charged node K."
    lappend L "At 0.5 V P1 slows far more than svt logic when cold, so the cell is chosen for the delay that follows P1's reset"
    lappend L "time best across tt 25 C, tt -40 C, tt 100 C and ss -40 C. Its tracking figure is the largest over the smallest"
    lappend L "ratio of rise delay to P1's reset time across these four points (1 would be exact tracking)."
    lappend L ""
    lappend L "## Bench" ""
    lappend L "Each candidate is measured in a chain: an ideal ramp drives a copy of the cell, which drives the cell measured,"
    lappend L "which drives a third copy. The rise delay runs from A at 50 % to X at 50 % on A's rise (the edge that makes"
    lappend L "CLKD rise), the fall delay likewise on A's fall. Every device has 0.29 um of contacted diffusion on each side"
    lappend L "of its gate."
    lappend L ""
    lappend L "P1's reset time is measured in the same session: a pfet_01v8_hvt of W 1 um and L 0.15 um, its gate stepped to"
    lappend L "0 V, charges node K (4 fF and its own drain) from 0 V. The time runs from the gate's 50 % crossing to K at 90 %"
    lappend L "of vdd. The TDTB is not sized yet, so W 1 um is the planning probe's smallest width."
    lappend L ""
    set units [lmap point [dict keys $points] {format "%s at %s" [t [dict get $points $point tunit]] [label $point]}]
    lappend L "One ngspice session a point (build/sizing/dly/POINT), at most two at once, with the corner's models from"
    lappend L "signoff/zoted.limits.toml and the run's own temperature. P1's run spans 2000 time units in 20000 steps; the unit"
    lappend L "is [join $units {, }]. The chain runs follow in the same session, each"
    lappend L [format "in %d steps, with half a window for each edge of %s times P1's reset time measured first. A candidate is" \
        $nstep [join $ladder {, }]]
    lappend L "read from the shortest window in which X ends both halves within 5 % of its rail. Its edges must come in order"
    lappend L "(A rises, X rises, A falls, X falls), each delay must equal its own edge's crossing times, and each must span"
    lappend L "at least $resolution steps of its window."
    lappend L ""
    lappend L "## Candidates" ""
    lappend L "| candidate | stage 1 (A in): pull-up, pull-down W/L (um) | stage 2 (X out): pull-up, pull-down W/L (um) | gate area (um2) |"
    lappend L "|---|---|---|---|"
    dict for {name stages} $candidates {
        lappend L [format "| %s | %s | %s | %.3f |" $name [describe [lindex $stages 0]] [describe [lindex $stages 1]] [area $stages]]
    }
    lappend L ""
    foreach point [dict keys $points] {
        set s [dict get $sessions $point]
        lappend L "## [label $point]" ""
        lappend L "P1's reset time: [t [dict get $s p1_reset]]." ""
        lappend L [point_table $sessions $point] ""
    }

    # Tracking
    lappend L "## Tracking" ""
    lappend L "| candidate | [join [lmap point [dict keys $points] {string cat "rise / P1, " [label $point]}] { | }] | tracking (rise) | tracking (fall) |"
    lappend L "|---|[string repeat ---| [dict size $points]]---|---|"
    dict for {name stages} $candidates {
        set cells {}
        foreach point [dict keys $points] {
            set r [ratio [dict get $sessions $point] $name]
            if {$r eq ""} { lappend cells "not settled" } else { lappend cells [format %.3f $r] }
        }
        set tr [tracking $sessions $name]
        set tf [tracking $sessions $name df]
        lappend L [format "| %s | %s | %s | %s |" $name [join $cells { | }] [figure $tr] [figure $tf]]
    }
    lappend L ""
    set best_svt ""; set best_hvt ""
    dict for {name stages} $candidates {
        set tr [tracking $sessions $name]
        if {$tr eq ""} continue
        set family [expr {[lsort -unique [lmap s $stages {dict get $s p}]] eq "hvt" ? "hvt" : "svt"}]
        set var best_$family
        if {[set $var] eq "" || $tr < [lindex [set $var] 1]} { set $var [list $name $tr] }
    }
    foreach family {svt hvt} {
        set b [set best_$family]
        if {$b eq ""} {
            lappend L "No candidate with $family pull-ups settles at every point."
        } else {
            lappend L [format "Best with %s pull-ups: %s, tracking figure %.2f." $family [lindex $b 0] [lindex $b 1]]
        }
    }
    lappend L ""

    # The choice
    set stages [dict get $candidates $chosen]
    lappend L "## Chosen" ""
    lappend L [format "Candidate %s, tracking figure %.2f: stage 1 %s; stage 2 %s." $chosen $figure \
        [describe [lindex $stages 0]] [describe [lindex $stages 1]]]
    set ranked {}
    dict for {name st} $candidates {
        set tr [tracking $sessions $name]
        if {$tr ne ""} { lappend ranked [list $name $tr [area $st]] }
    }
    set ranked [lsort -real -index 1 $ranked]
    set least [lindex $ranked 0 1]
    set close [lmap r $ranked {expr {[lindex $r 1] <= $least * (1 + $near) ? [format "%s (%.3f, %.3f um2)" {*}$r] : [continue]}}]
    lappend L [format "The least figure is %.3f (%s). Figures within %.0f %% of it count as equal, and of these the smallest" \
        $least [lindex $ranked 0 0] [expr {100 * $near}]]
    lappend L "gate area is chosen: [join $close {, }] (tracking figure, gate area)."
    lappend L ""
    set rows [list "| point | rise delay | fall delay | P1's reset | rise / P1 | fall / P1 |" "|---|---|---|---|---|---|"]
    set least ""
    foreach point [dict keys $points] {
        set s [dict get $sessions $point]
        set c [dict get $s candidates $chosen]
        set r [ratio $s $chosen]
        if {$least eq "" || $r < [lindex $least 1]} { set least [list $point $r] }
        lappend rows [format "| %s | %s | %s | %s | %.3f | %.3f |" [label $point] [t [dict get $c dr]] [t [dict get $c df]] \
            [t [dict get $s p1_reset]] $r [ratio $s $chosen df]]
    }
    lappend L [join $rows \n] ""
    set cells [expr {int(ceil(1.0 / [lindex $least 1] - 1e-9))}]
    lappend L [format "The least ratio is %.3f at %s, so a chain of %d cells is the shortest whose rise delay exceeds P1's reset" \
        [lindex $least 1] [label [lindex $least 0]] $cells]
    lappend L "at every point (before the CLKBUF_8 and any margin for the RP pulse, which the margin bench decides)."
    lappend L ""
    set d [drawn $cdl]
    lappend L [format "The hand-written cells/dly/zoted__dly4.cdl holds stage 1 %s and stage 2 %s: %s." \
        [describe [lindex $d 0]] [describe [lindex $d 1]] [expr {[same $d $stages] ? "the chosen sizes" : "NOT the chosen sizes"}]]
    lappend L ""

    # Why, from this run's figures
    lappend L "### Why" ""
    set base [dict get $sessions tt_25]
    set rows [list "| held current, relative to tt 25 C | [join [lmap point [dict keys $points] {label $point}] { | }] |" \
                   "|---|[string repeat ---| [dict size $points]]"]
    foreach {key what} {hold_w042 "W 0.42 um" p1_ihold "W 1 um (P1)" hold_w4 "W 4 um"} {
        set cells [lmap point [dict keys $points] {format %.3g [expr {[dict get $sessions $point $key] / [dict get $base $key]}]}]
        lappend rows "| $what | [join $cells { | }] |"
    }
    lappend L "The kit's pfet models are binned by width and length, and the bins differ in temperature. Held on with the"
    lappend L "drain at vdd/2 (copies in the same sessions), a pfet_01v8_hvt of L 0.15 um carries:" ""
    lappend L [join $rows \n] ""
    lappend L "By family, tracking figures (\"-\" where X does not settle at some point):"
    foreach {names what} {
        {s1 s2 s3 s4 s5} "svt pull-ups at L 0.15 to 2 um"
        {h2 h3 h4 h9} "hvt pull-ups at L 0.5 um and more"
        {h1 h8} "hvt pull-ups at L 0.15 um, W 1 um against W 0.42 um"
        {h1 h5 h6 h7 h10} "hvt pull-ups at L 0.15 um, pull-downs at L 0.15 to 2 um, and nfet_01v8"
        {h1 h11 h12 h13 h14} "hvt pull-ups at L 0.15 um, wider pull-downs"
    } {
        set parts {}
        foreach name $names {
            if {![dict exists $candidates $name]} continue
            set bad {}
            foreach point [dict keys $points] {
                if {[ratio [dict get $sessions $point] $name] eq ""} { lappend bad [label $point] }
            }
            if {[llength $bad]} {
                lappend parts "$name not settled at [join $bad { and }]"
            } else {
                lappend parts "$name [figure [tracking $sessions $name]]"
            }
        }
        if {[llength $parts]} { lappend L "- $what: [join $parts {, }];" }
    }
    set last [lindex $L end]
    lset L end "[string range $last 0 end-1]."
    lappend L ""
    set lengths [lsort -unique -real [concat {*}[lmap st $stages {list [dict get $st lp] [dict get $st ln]}]]]
    set widths [lsort -unique -real [lmap st $stages {dict get $st wp}]]
    lappend L [format "The chosen cell's gates are %s um long and its pull-ups %s um wide, P1 being 1/0.15." \
        [join $lengths { and }] [join $widths { and }]]
    lappend L ""
    set c [dict get $candidates $chosen]
    set half [lmap point [dict keys $points] {
        set s [dict get $sessions $point]
        expr {[dict get $s candidates $chosen dr] / [dict get $s p1_half]}
    }]
    set f50 [spread $half]
    lappend L [format "Against P1's time to 50 %% of vdd instead of 90 %%, %s's rise delay would track to %.2f (ratios %s)," \
        $chosen $f50 [join [lmap r $half {format %.3f $r}] {, }]]
    lappend L [format "so P1's swing from 50 %% to 90 %% accounts for %s of the spread." \
        [expr {abs($f50 - $figure) < 0.1 * $figure ? "little" : "part"}]]
    lappend L ""

    # Hand check
    set s $base
    set c [expr {4e-15 + [dict get $s p1_capbd]}]
    set vdd [dict get $s vdd]
    lappend L "## Hand check" ""
    lappend L [format "P1's reset time at tt 25 C. Its gate crosses 50 %% at %s and K crosses 90 %% of vdd at %s, so the reset takes" \
        [t [dict get $s p1_tg]] [t [dict get $s p1_tk]]]
    lappend L [format "%s, as measured (%s). A copy of P1 held on with its drain at vdd/2 carries %.3g nA, and its drain" \
        [t [expr {[dict get $s p1_tk] - [dict get $s p1_tg]}]] [t [dict get $s p1_reset]] [expr {[dict get $s p1_ihold] * 1e9}]]
    set est [expr {$c * 0.9 * $vdd / [dict get $s p1_ihold]}]
    lappend L [format "junction adds %.2f fF to the 4 fF on K. C x 0.9 vdd / I = %.2f fF x %.2f V / %.3g nA = %s, and the measured" \
        [expr {[dict get $s p1_capbd] * 1e15}] [expr {$c * 1e15}] [expr {0.9 * $vdd}] [expr {[dict get $s p1_ihold] * 1e9}] [t $est]]
    lappend L [format "time is %.2f times that (the estimate leaves out the fall of P1's current as K nears vdd). A factor" \
        [expr {[dict get $s p1_reset] / $est}]]
    lappend L [format "of 2 would put it near %.2f or %.2f, and a crossing at 50 %% instead of 90 %% would put it near %.2f." \
        [expr {2 * [dict get $s p1_reset] / $est}] [expr {[dict get $s p1_reset] / $est / 2}] [expr {[dict get $s p1_reset] / $est * 0.5 / 0.9}]]
    set others {}
    foreach point [lrange [dict keys $points] 1 end] {
        set q [dict get $sessions $point]
        set e [expr {(4e-15 + [dict get $q p1_capbd]) * 0.9 * [dict get $q vdd] / [dict get $q p1_ihold]}]
        lappend others [format "%.2f at %s" [expr {[dict get $q p1_reset] / $e}] [label $point]]
    }
    lappend L "The same factor is [join $others {, }]."
    lappend L ""
    set q [dict get $base candidates $chosen]
    lappend L [format "The chosen cell's edges at tt 25 C: A rises through 50 %% at %s and X at %s, a rise delay of %s (measured" \
        [t [dict get $q ta_rise]] [t [dict get $q tx_rise]] [t [expr {[dict get $q tx_rise] - [dict get $q ta_rise]}]]]
    lappend L [format "%s); A falls through 50 %% at %s and X at %s, a fall delay of %s (measured %s)." \
        [t [dict get $q dr]] [t [dict get $q ta_fall]] [t [dict get $q tx_fall]] \
        [t [expr {[dict get $q tx_fall] - [dict get $q ta_fall]}]] [t [dict get $q df]]]

    set secs [lmap point [dict keys $points] {format "%s %.0f s" [label $point] [dict get $sessions $point seconds]}]
    lappend L "" "ngspice sessions (wall clock): [join $secs {, }]."
    set fd [open $report w]
    puts $fd [join $L \n]
    close $fd
}

# ---- main ------------------------------------------------------------------

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[lindex $argv 0] eq "-run"} {
        if {[llength $argv] != 2} { puts stderr "usage: sizing.tcl -run POINT"; exit 2 }
        puts [dly_sizing::session [lindex $argv 1]]
        exit 0
    }
    if {[llength $argv] != 0} { puts stderr "usage: tclsh cells/dly/sizing.tcl"; exit 2 }
    set started [clock format [clock seconds] -format "%Y-%m-%d %H:%M:%S %Z"]
    set command "tclsh [string range $dly_sizing::script [string length $root/] end]"
    puts "dly sizing: [dict size $dly_sizing::points] points, [dict size $dly_sizing::candidates] candidates, at most $dly_sizing::maxjobs sessions at once"
    set sessions [dly_sizing::runall]
    dict for {point s} $sessions { puts "dly sizing: $point took [format %.0f [dict get $s seconds]] s" }
    dly_sizing::write_report $sessions $command $started
    puts "wrote $dly_sizing::report"
}
