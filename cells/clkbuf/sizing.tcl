#!/usr/bin/env tclsh
# Clock buffer sizing sweep

set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here .. ..]]
source [file join $root spice ngspice.tcl]

namespace eval clkbuf_sizing {
    variable root $::root
    variable script [file join $::here sizing.tcl]
    variable bench [file join $::here sizing.sp]
    variable cdl [file join $::here zoted__clkbuf_8.cdl]
    variable report [file join $::root reports clkbuf_sizing.md]
    variable sources {cells/clkbuf/sizing.sp cells/clkbuf/sizing.tcl spice/ngspice.tcl}
    # Time unit per corner (s): ss at -40 C runs about a hundred times
    # slower than tt.  The bench scales every time by it.
    variable tunit {tt 1e-9 ss 1e-7}
    # Pull-up width per finger, both stages.  The grid stops at 2.1 um
    # because at 2.2 um the pull-up's li1 columns come within 0.17 um of
    # the VPWR strap (li.3, seen by signoff's drc on clkbuf.tcl).
    variable wps {0.84 1.0 1.2 1.4 1.6 1.8 2.0 2.1}
    variable wpmax_fails 2.2
    # First-stage finger counts: the bench's three copies
    variable firsts {1 2 3}
    variable wn 0.42
    variable l 0.15
    variable drive 8
    variable cload_pf 0.064
    variable maxjobs 2
    # The output must end each half period within 5 % of its rail
    variable settle 0.05
    variable figures {df dr tfall trise ta_fall tx80_fall tx20_fall ta_rise
                      tx20_rise tx80_rise xend1 xend2 cin_fall cin_rise}
}

# ---- one session -----------------------------------------------------------

proc clkbuf_sizing::session {corner} {
    variable root; variable bench; variable tunit; variable wps
    if {![dict exists $tunit $corner]} { error "clkbuf sizing: no time unit for corner '$corner'" }
    set fd [open $bench]; set body [read $fd]; close $fd
    set body [string map [list @TUNIT@ [dict get $tunit $corner] @WPS@ [join $wps " "]] $body]
    set folder [file join $root build sizing clkbuf $corner]
    set t0 [clock milliseconds]
    set log [zoted::spice::run $folder sizing $corner $body]
    set seconds [expr {([clock milliseconds] - $t0) / 1000.0}]
    set points [points [zoted::spice::values $log] $corner]
    return [dict create seconds $seconds points $points]
}

# The points of one session's values, each checked: every figure present,
# the grid as asked, the edges where they belong.
proc clkbuf_sizing::points {values what} {
    variable figures; variable firsts
    zoted::spice::need $values {vdd cload} $what
    set vdd [dict get $values vdd]
    set points {}
    for {set k 1} {[dict exists $values wp_k$k]} {incr k} {
        zoted::spice::need $values [list ion_n_k$k ion_p_k$k] "$what point $k"
        foreach n $firsts {
            set names {}
            foreach f $figures { lappend names ${f}_n${n}_k$k }
            zoted::spice::need $values $names "$what point $k, first stage $n"
            set p [dict create first $n wp [dict get $values wp_k$k] \
                       ion_n [dict get $values ion_n_k$k] ion_p [dict get $values ion_p_k$k] \
                       vdd $vdd cload [dict get $values cload]]
            foreach f $figures { dict set p $f [dict get $values ${f}_n${n}_k$k] }
            check_point $p "$what point $k, first stage $n"
            lappend points $p
        }
    }
    check_grid $points $what
    return $points
}

proc clkbuf_sizing::check_grid {points what} {
    variable wps; variable firsts
    set want {}
    foreach n $firsts { foreach wp $wps { lappend want [format %d/%.2f $n $wp] } }
    set got {}
    foreach p $points { lappend got [format %d/%.2f [dict get $p first] [dict get $p wp]] }
    if {[lsort $got] ne [lsort $want]} {
        error "clkbuf sizing: $what swept {$got}, not the grid {$want}"
    }
}

# X must fall after A falls and rise after A rises, each slew must be the
# time between its own edge's crossings, and X must settle at each rail.
proc clkbuf_sizing::check_point {p what} {
    set order {ta_fall tx80_fall tx20_fall ta_rise tx20_rise tx80_rise}
    foreach a [lrange $order 0 end-1] b [lrange $order 1 end] {
        if {!([dict get $p $a] < [dict get $p $b])} {
            error "clkbuf sizing: $what: $a ([dict get $p $a]) is not before $b ([dict get $p $b]): an edge is out of place"
        }
    }
    foreach {slew from to} {tfall tx80_fall tx20_fall trise tx20_rise tx80_rise} {
        set span [expr {[dict get $p $to] - [dict get $p $from]}]
        if {abs([dict get $p $slew] - $span) > 1e-3 * $span} {
            error "clkbuf sizing: $what: $slew ([dict get $p $slew]) is not $to - $from ($span): rise and fall are swapped or misread"
        }
    }
    foreach {slew delay} {tfall df trise dr} {
        foreach f [list $slew $delay] {
            if {!([dict get $p $f] > 0)} { error "clkbuf sizing: $what: $f is [dict get $p $f], not positive" }
        }
    }
    variable settle
    set vdd [dict get $p vdd]
    if {!([dict get $p xend1] <= $settle * $vdd)} {
        error "clkbuf sizing: $what: X ended the falling half at [dict get $p xend1] V, not within [format %g [expr {$settle * 100}]] % of 0"
    }
    if {!([dict get $p xend2] >= (1 - $settle) * $vdd)} {
        error "clkbuf sizing: $what: X ended the rising half at [dict get $p xend2] V, not within [format %g [expr {$settle * 100}]] % of $vdd V"
    }
}

# ---- the choice ------------------------------------------------------------

# How far a ratio is from 1, the same for r and 1/r.
proc clkbuf_sizing::imbalance {ratio} {
    if {![string is double -strict $ratio] || !($ratio > 0)} {
        error "clkbuf sizing: slew ratio '$ratio' is not a positive number"
    }
    return [expr {max($ratio, 1.0 / $ratio)}]
}

proc clkbuf_sizing::ratio {p} {
    return [expr {[dict get $p trise] / [dict get $p tfall]}]
}

# The point whose worse corner has the rise/fall slew ratio nearest 1.
# RESULTS is a dict corner -> list of points.  Returns {first wp worst}.
proc clkbuf_sizing::choose {results} {
    set worst [dict create]
    dict for {corner points} $results {
        foreach p $points {
            set key [list [dict get $p first] [format %.2f [dict get $p wp]]]
            set m [imbalance [ratio $p]]
            if {![dict exists $worst $key] || $m > [dict get $worst $key]} { dict set worst $key $m }
        }
    }
    set n [dict size $results]
    set best {}
    dict for {key m} $worst {
        set seen 0
        dict for {corner points} $results {
            foreach p $points {
                if {[dict get $p first] == [lindex $key 0] && abs([dict get $p wp] - [lindex $key 1]) < 1e-6} { incr seen }
            }
        }
        if {$seen != $n} { error "clkbuf sizing: point $key is not at every corner" }
        # Ties go to the smaller first stage, then the narrower pull-up
        if {$best eq "" || $m < [lindex $best 2] ||
            ($m == [lindex $best 2] && [lrange $key 0 1] ne [lrange $best 0 1] &&
             [lsort -command clkbuf_sizing::bysize [list $key [lrange $best 0 1]]] eq [list $key [lrange $best 0 1]])} {
            set best [list {*}$key $m]
        }
    }
    if {$best eq ""} { error "clkbuf sizing: no point to choose from" }
    return $best
}

proc clkbuf_sizing::bysize {a b} {
    foreach i {0 1} {
        if {[lindex $a $i] < [lindex $b $i]} { return -1 }
        if {[lindex $a $i] > [lindex $b $i]} { return 1 }
    }
    return 0
}

proc clkbuf_sizing::point {results corner first wp} {
    foreach p [dict get $results $corner] {
        if {[dict get $p first] == $first && abs([dict get $p wp] - $wp) < 1e-6} { return $p }
    }
    error "clkbuf sizing: no point $first/$wp at $corner"
}

# The sizes in the hand-written CDL: first-stage fingers and the widths.
proc clkbuf_sizing::drawn {path} {
    variable drive
    if {![file readable $path]} { error "clkbuf sizing: cannot read $path" }
    set fd [open $path]; set text [read $fd]; close $fd
    set count [dict create 1 0 2 0]
    set widths [dict create]
    foreach line [split $text \n] {
        if {![regexp -nocase {^X\S+\s+(\S+)\s+(\S+)\s+\S+\s+\S+\s+sky130_fd_pr__(\w+)\s+(.*)$} $line -> d g kind params]} continue
        if {![regexp {w=([0-9.]+)} $params -> w]} { error "clkbuf sizing: no w= in '$line'" }
        set stage [expr {$g eq "A" ? 1 : ($d eq "X" ? 2 : 0)}]
        if {!$stage} { error "clkbuf sizing: '$line' is in neither stage" }
        set type [expr {[string match nfet* $kind] ? "n" : "p"}]
        dict lappend widths $type $w
        if {$type eq "n"} { dict incr count $stage }
    }
    if {[dict get $count 2] != $drive} { error "clkbuf sizing: $path has [dict get $count 2] output pull-downs, not $drive" }
    foreach type {n p} {
        if {![dict exists $widths $type] || [llength [lsort -unique -real [dict get $widths $type]]] != 1} {
            error "clkbuf sizing: $path has no single $type width"
        }
    }
    return [dict create first [dict get $count 1] wn [lindex [dict get $widths n] 0] wp [lindex [dict get $widths p] 0]]
}

# ---- the parent: sessions in parallel ------------------------------------

proc clkbuf_sizing::runall {} {
    variable maxjobs; variable script
    set queue {}
    foreach corner [dict keys [zoted::spice::corners]] { lappend queue [list -run $corner] }
    set sessions [dict create]
    dict for {job out} [zoted::spice::parallel $script $queue $maxjobs] {
        set last [lindex [split [string trim $out] \n] end]
        if {[catch {dict get $last points}]} { error "clkbuf sizing: no result in the output of $job: $out" }
        dict set sessions [lindex $job 1] $last
    }
    return $sessions
}

# ---- the report ------------------------------------------------------------

# Three significant figures, never an exponent.
proc clkbuf_sizing::ns {seconds} {
    set v [format %.3g [expr {$seconds * 1e9}]]
    if {abs($v) >= 100} { return [format %.0f $v] }
    if {abs($v) >= 10} { return [format %.1f $v] }
    return [format %.2f $v]
}
proc clkbuf_sizing::ns1 {seconds} { return [format %.1f [expr {$seconds * 1e9}]] }
proc clkbuf_sizing::ff {farads} { return [format %.2f [expr {$farads * 1e15}]] }
proc clkbuf_sizing::na {amps} { return [format %.3g [expr {$amps * 1e9}]] }

proc clkbuf_sizing::table {results corner} {
    variable firsts; variable wps
    set lines {}
    lappend lines "| first stage | wp (um) | delay, X rise (ns) | delay, X fall (ns) | rise 20-80 (ns) | fall 80-20 (ns) | rise/fall | Cin (fF) |"
    lappend lines "|---|---|---|---|---|---|---|---|"
    foreach n $firsts {
        foreach wp $wps {
            set p [point $results $corner $n $wp]
            lappend lines [format "| %d | %.2f | %s | %s | %s | %s | %.3f | %s |" $n $wp \
                [ns [dict get $p dr]] [ns [dict get $p df]] [ns [dict get $p trise]] [ns [dict get $p tfall]] \
                [ratio $p] [ff [expr {([dict get $p cin_rise] + [dict get $p cin_fall]) / 2}]]]
        }
    }
    return [join $lines \n]
}

proc clkbuf_sizing::write_report {sessions command started} {
    variable report; variable tunit; variable wps; variable firsts; variable wn; variable l
    variable drive; variable cload_pf; variable wpmax_fails; variable cdl; variable sources
    lassign [zoted::spice::runinfo $sources] head state
    set corners [dict keys [zoted::spice::corners]]
    set results [dict create]
    foreach corner $corners {
        if {![dict exists $sessions $corner]} { error "clkbuf sizing: no session for corner $corner" }
        dict set results $corner [dict get $sessions $corner points]
    }
    lassign [choose $results] cn cwp cworst
    set L {}
    lappend L "# Clock buffer sizing (0.5 V)" ""
    lappend L "Generated by cells/clkbuf/sizing.tcl from the bench cells/clkbuf/sizing.sp; do not edit by hand."
    lappend L "Run: `$command`, started $started, commit $head, $state." ""
    lappend L "zoted__clkbuf_8 is two inverter stages. Every finger is an nfet_01v8_lvt pull-down of $wn um and a"
    lappend L "pfet_01v8 pull-up of wp, both at l = $l um, as in the library's inverter. The output stage has $drive fingers;"
    lappend L "the sweep varies wp (the same in both stages) and the number of first-stage fingers, and keeps the point"
    lappend L "whose output rise and fall slews (20-80 %) are closest to equal at both corners, because the cell drives"
    lappend L "the CLK and CLKD spines of the block." ""
    lappend L "## Bench" ""
    lappend L "An ideal ramp drives a unit inverter (nfet_01v8_lvt 0.42 um, pfet_01v8 0.65 um), which drives the buffer's"
    lappend L "input A through a 0 V source that reads A's charge on each edge (Cin is that charge over vdd, the mean of both"
    lappend L [format "edges). X is loaded by %.3f pF, the fourth load of the Liberty index. The spine in the block carries" $cload_pf]
    lappend L "the CLK or CLKD pins of eight zoted__tdtb_1 latches and the wire between them. The latch is not drawn yet, so"
    lappend L [format "its pin capacitance is not known; %.3f pF is about %.0f inputs of zoted__inv_4 (4.71 fF each in the committed" \
        $cload_pf [expr {$cload_pf / 0.00471354}]]
    lappend L "tt Liberty), and being an index point it can be read beside the characterised tables."
    lappend L ""
    lappend L "Delays run from A at 50 % to X at 50 %; slews are 20-80 % of X. Each transient spans 6020 time units in"
    lappend L [format "12000 fixed steps; the unit is %s. The three first-stage sizes are three copies in one deck, so one" \
        [join [lmap c $corners {format "%s ns at %s" [expr {[dict get $tunit $c] * 1e9}] $c}] ", "]]
    lappend L "ngspice session covers a corner (build/sizing/clkbuf/CORNER), at most two at once. Every point is checked"
    lappend L "before it is used: X falls after A falls and rises after A rises, each slew is the time between its own"
    lappend L "edge's crossings, and X ends each half period within 5 % of its rail."
    lappend L ""
    foreach corner $corners {
        set c [zoted::spice::corner $corner]
        lappend L "## $corner ([dict get $c process], [dict get $c vdd] V, [dict get $c temp] C)" ""
        lappend L [table $results $corner] ""
    }

    # The choice
    lappend L "## Chosen sizes" ""
    lappend L "For each point the worse corner's ratio counts, as max(r, 1/r) with r = rise/fall, and the point where it is"
    lappend L "least is chosen."
    set ranked {}
    foreach n $firsts { foreach wp $wps {
        set m 0
        foreach corner $corners { set m [expr {max($m, [imbalance [ratio [point $results $corner $n $wp]]])}] }
        lappend ranked [list $m $n $wp]
    } }
    set ranked [lsort -real -index 0 $ranked]
    set rows [list "| rank | first stage | wp (um) | [join [lmap c $corners {string cat "$c rise/fall"}] { | }] | worse max(r, 1/r) |" \
                   "|---|---|---|[string repeat ---| [llength $corners]]---|"]
    set rank 0
    foreach r [lrange $ranked 0 4] {
        lassign $r m n wp
        set cells [lmap c $corners {format %.3f [ratio [point $results $c $n $wp]]}]
        lappend rows [format "| %d | %d | %.2f | %s | %.3f |" [incr rank] $n $wp [join $cells { | }] $m]
    }
    lappend L "" [join $rows \n] ""
    lappend L [format "Chosen: a first stage of %d finger%s and wp = %.2f um in both stages (worse max(r, 1/r) %.3f)." \
        $cn [expr {$cn == 1 ? "" : "s"}] $cwp $cworst]
    set rows [list "| corner | delay, X rise (ns) | delay, X fall (ns) | rise 20-80 (ns) | fall 80-20 (ns) | rise/fall | Cin (fF) |" \
                   "|---|---|---|---|---|---|---|"]
    foreach corner $corners {
        set p [point $results $corner $cn $cwp]
        lappend rows [format "| %s | %s | %s | %s | %s | %.3f | %s |" $corner [ns [dict get $p dr]] [ns [dict get $p df]] \
            [ns [dict get $p trise]] [ns [dict get $p tfall]] [ratio $p] [ff [expr {([dict get $p cin_rise] + [dict get $p cin_fall]) / 2}]]]
    }
    lappend L "" [join $rows \n] ""
    set widest [lindex $wps end]
    if {abs($cwp - $widest) < 1e-6} {
        lappend L [format "The chosen wp is the widest of the grid, which stops short of %.1f um: there the pull-up's li1 columns" $wpmax_fails]
        lappend L "come within 0.17 um of the VPWR strap (li.3)."
    }

    # The first stage's size at the chosen wp
    set rows [list "| first stage | [join [lmap c $corners {string cat "$c rise/fall"}] { | }] | [join [lmap c $corners {string cat "$c mean delay (ns)"}] { | }] | Cin (fF) |" \
                   "|---|[string repeat ---| [expr {2 * [llength $corners]}]]---|"]
    foreach n $firsts {
        set cells [lmap c $corners {format %.3f [ratio [point $results $c $n $cwp]]}]
        foreach c $corners {
            set q [point $results $c $n $cwp]
            lappend cells [ns [expr {([dict get $q dr] + [dict get $q df]) / 2}]]
        }
        set q [point $results [lindex $corners 0] $n $cwp]
        lappend rows [format "| %d | %s | %s |" $n [join $cells { | }] [ff [expr {([dict get $q cin_rise] + [dict get $q cin_fall]) / 2}]]]
    }
    lappend L "" [format "At wp = %.2f um, by the first stage's size:" $cwp] "" [join $rows \n] ""
    set few [lindex $firsts 0]; set many [lindex $firsts end]
    foreach c $corners {
        set a [point $results $c $few $cwp]; set b [point $results $c $many $cwp]
        lappend L [format "From %d fingers to %d at %s the rise slew grows by %.0f %% and the fall slew by %.0f %%." $many $few $c \
            [expr {100 * ([dict get $a trise] / [dict get $b trise] - 1)}] [expr {100 * ([dict get $a tfall] / [dict get $b tfall] - 1)}]]
    }
    set d [drawn $cdl]
    set agree [expr {[dict get $d first] == $cn && abs([dict get $d wp] - $cwp) < 1e-6 && abs([dict get $d wn] - $wn) < 1e-6}]
    lappend L "" [format "The hand-written cells/clkbuf/zoted__clkbuf_8.cdl holds a first stage of %d finger%s, wn %s um and wp %s um: %s." \
        [dict get $d first] [expr {[dict get $d first] == 1 ? "" : "s"}] [dict get $d wn] [dict get $d wp] \
        [expr {$agree ? "the chosen sizes" : "NOT the chosen sizes"}]]

    # Hand check of one slew
    set tt [lindex $corners 0]
    set p [point $results $tt $cn $cwp]
    set vdd [dict get $p vdd]; set c [dict get $p cload]
    set swing [expr {0.6 * $vdd}]
    set estn [expr {$c * $swing / [dict get $p ion_n]}]
    set estp [expr {$c * $swing / [dict get $p ion_p]}]
    set p3 [point $results $tt [lindex $firsts end] $cwp]
    set est3 [expr {$c * $swing / [dict get $p3 ion_n]}]
    lappend L "" "## Hand check" ""
    lappend L [format "The fall slew at %s, chosen point. A falls at %s ns; X passes 80 %% at %s ns and 20 %% at %s ns, both before" \
        $tt [ns1 [dict get $p ta_fall]] [ns1 [dict get $p tx80_fall]] [ns1 [dict get $p tx20_fall]]]
    lappend L [format "A rises at %s ns, so %s - %s = %s ns is the falling edge's, as measured (%s ns). The output stage's" \
        [ns1 [dict get $p ta_rise]] [ns1 [dict get $p tx20_fall]] [ns1 [dict get $p tx80_fall]] \
        [ns1 [expr {[dict get $p tx20_fall] - [dict get $p tx80_fall]}]] [ns1 [dict get $p tfall]]]
    lappend L [format "pull-down sinks %s nA with its gate at vdd and X held at vdd/2 (a copy in the same deck). The load alone" \
        [na [dict get $p ion_n]]]
    lappend L [format "would take %.0f fF x %.2f V / %s nA = %s ns from 80 %% to 20 %%. The measured %s ns is %.2f times that, above it" \
        [expr {$c * 1e15}] $swing [na [dict get $p ion_n]] [ns1 $estn] [ns1 [dict get $p tfall]] [expr {[dict get $p tfall] / $estn}]]
    lappend L "because the stage's own drains add to the load and its gate is still moving while X falls. With a first stage"
    lappend L [format "of %d fingers the same estimate gives %s ns against %s ns measured (%.2f times)." \
        [dict get $p3 first] [ns1 $est3] [ns1 [dict get $p3 tfall]] [expr {[dict get $p3 tfall] / $est3}]]
    lappend L [format "A slew off by a factor of 2 would put these factors near %.2f or %.2f. The rise, from the pull-up's %s nA:" \
        [expr {2 * [dict get $p tfall] / $estn}] [expr {[dict get $p tfall] / $estn / 2}] [na [dict get $p ion_p]]]
    lappend L [format "%s ns estimated against %s ns measured (%.2f times)." \
        [ns1 $estp] [ns1 [dict get $p trise]] [expr {[dict get $p trise] / $estp}]]

    set secs {}
    foreach corner $corners { lappend secs "$corner [format %.0f [dict get $sessions $corner seconds]] s" }
    lappend L "" "ngspice sessions (wall clock): [join $secs {, }]."
    set fd [open $report w]
    puts $fd [join $L \n]
    close $fd
}

# ---- main ------------------------------------------------------------------

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[lindex $argv 0] eq "-run"} {
        if {[llength $argv] != 2} { puts stderr "usage: sizing.tcl -run CORNER"; exit 2 }
        puts [clkbuf_sizing::session [lindex $argv 1]]
        exit 0
    }
    if {[llength $argv] != 0} { puts stderr "usage: tclsh cells/clkbuf/sizing.tcl"; exit 2 }
    set started [clock format [clock seconds] -format "%Y-%m-%d %H:%M:%S %Z"]
    set command "tclsh [string range $clkbuf_sizing::script [string length $root/] end]"
    puts "clkbuf sizing: [llength [dict keys [zoted::spice::corners]]] corners, at most $clkbuf_sizing::maxjobs sessions at once"
    set sessions [clkbuf_sizing::runall]
    dict for {corner s} $sessions { puts "clkbuf sizing: $corner took [format %.0f [dict get $s seconds]] s" }
    clkbuf_sizing::write_report $sessions $command $started
    puts "wrote $clkbuf_sizing::report"
}
