#!/usr/bin/env tclsh
# XOR sizing sweep

set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here .. ..]]
source [file join $root spice ngspice.tcl]

namespace eval xor2_sizing {
    variable root $::root
    variable script [file join $::here sizing.tcl]
    variable bench [file join $::here sizing.sp]
    variable cdl [file join $::here zoted__xor2_2.cdl]
    variable report [file join $::root reports xor2_sizing.md]
    variable sources {cells/xor2/sizing.sp cells/xor2/sizing.tcl spice/ngspice.tcl}
    # Time unit per corner (s): ss at -40 C runs about a hundred times
    # slower than tt.  The bench scales every time by it.
    variable tunit {tt 1e-9 ss 1e-7}
    # The grid: input-inverter scale (times the unit 0.42/0.65), core
    # pull-down width, pull-up width on AN and BN, output pull-up width.
    variable sis {1 2}
    variable wncs {0.84 1.26}
    variable wpxs {0.65 1.3 2.0}
    variable wpos {0.65 1.3}
    # Held in the bench: the pull-ups on A and B, the output pull-downs
    variable wpd 0.42
    variable wno 0.42
    variable fingers 2
    variable maxjobs 2
    # X must reach 95 % of vdd in each pulse and end each half within 5 % of 0
    variable settle 0.05
    variable figures {td_rise tx_rise1 tx_fall1 td_fall tx_rise2 tx_fall2
                      tb_rise tb_fall tan_fall tan_rise tbn_fall tbn_rise
                      xpk1 xpk2 xend1 xend2 cin_a_rise cin_a_fall cin_b_rise cin_b_fall cin_drv}
}

# ---- one session -----------------------------------------------------------

proc xor2_sizing::session {corner} {
    variable root; variable bench; variable tunit
    variable sis; variable wncs; variable wpxs; variable wpos
    if {![dict exists $tunit $corner]} { error "xor2 sizing: no time unit for corner '$corner'" }
    set fd [open $bench]; set body [read $fd]; close $fd
    set body [string map [list @TUNIT@ [dict get $tunit $corner] @SIS@ [join $sis " "] \
        @WNCS@ [join $wncs " "] @WPXS@ [join $wpxs " "] @WPOS@ [join $wpos " "]] $body]
    set folder [file join $root build sizing xor2 $corner]
    set t0 [clock milliseconds]
    set log [zoted::spice::run $folder sizing $corner $body]
    set seconds [expr {([clock milliseconds] - $t0) / 1000.0}]
    set values [zoted::spice::values $log]
    set points [points $values $corner]
    zoted::spice::need $values {ion_p_l015 ion_p_l050} $corner
    return [dict create seconds $seconds points $points \
        ion_p_l015 [dict get $values ion_p_l015] ion_p_l050 [dict get $values ion_p_l050]]
}

# The points of one session's values, each checked before it is used.
proc xor2_sizing::points {values what} {
    variable figures
    zoted::spice::need $values {vdd cpg} $what
    set vdd [dict get $values vdd]
    set points {}
    for {set k 1} {[dict exists $values si_k$k]} {incr k} {
        set names {}
        foreach f [list si wnc wpx wpo {*}$figures] { lappend names ${f}_k$k }
        zoted::spice::need $values $names "$what point $k"
        set p [dict create vdd $vdd cpg [dict get $values cpg]]
        foreach f [list si wnc wpx wpo {*}$figures] { dict set p $f [dict get $values ${f}_k$k] }
        check_point $p "$what point $k"
        lappend points [derive $p]
    }
    check_grid $points $what
    return $points
}

proc xor2_sizing::key {p} {
    return [format %g/%.2f/%.2f/%.2f [dict get $p si] [dict get $p wnc] [dict get $p wpx] [dict get $p wpo]]
}

proc xor2_sizing::check_grid {points what} {
    variable sis; variable wncs; variable wpxs; variable wpos
    set want {}
    foreach si $sis { foreach wnc $wncs { foreach wpx $wpxs { foreach wpo $wpos {
        lappend want [key [dict create si $si wnc $wnc wpx $wpx wpo $wpo]]
    } } } }
    set got [lmap p $points {key $p}]
    if {[lsort $got] ne [lsort $want]} {
        error "xor2 sizing: $what swept {$got}, not the grid {$want}"
    }
}

# D rises in the first half and falls in the second; each half holds one
# whole X pulse, which starts after the D edge and ends before the next.
# B, AN and BN each switch between their own input edge and the next.
proc xor2_sizing::check_point {p what} {
    set order {td_rise tx_rise1 tx_fall1 td_fall tx_rise2 tx_fall2}
    foreach a [lrange $order 0 end-1] b [lrange $order 1 end] {
        if {!([dict get $p $a] < [dict get $p $b])} {
            error "xor2 sizing: $what: $a ([dict get $p $a]) is not before $b ([dict get $p $b]): an edge is out of place"
        }
    }
    foreach {from node to} {td_rise tb_rise td_fall  td_rise tan_fall td_fall  tb_rise tbn_fall td_fall
                            td_fall tb_fall {}     td_fall tan_rise {}      tb_fall tbn_rise {}} {
        if {!([dict get $p $from] < [dict get $p $node])} {
            error "xor2 sizing: $what: $node ([dict get $p $node]) is not after $from ([dict get $p $from])"
        }
        if {$to ne "" && !([dict get $p $node] < [dict get $p $to])} {
            error "xor2 sizing: $what: $node ([dict get $p $node]) is not before $to ([dict get $p $to])"
        }
    }
    variable settle
    set vdd [dict get $p vdd]
    foreach k {1 2} {
        if {!([dict get $p xpk$k] >= (1 - $settle) * $vdd)} {
            error "xor2 sizing: $what: pulse $k peaks at [dict get $p xpk$k] V, below [format %g [expr {(1 - $settle) * 100}]] % of $vdd V"
        }
        if {!([dict get $p xend$k] <= $settle * $vdd)} {
            error "xor2 sizing: $what: X ended half $k at [dict get $p xend$k] V, not within [format %g [expr {$settle * 100}]] % of 0"
        }
    }
    foreach f {cin_a_rise cin_a_fall cin_b_rise cin_b_fall cin_drv} {
        if {!([dict get $p $f] > 0)} { error "xor2 sizing: $what: $f is [dict get $p $f], not positive" }
    }
}

# Widths, delays and the inner paths from the crossing times.
proc xor2_sizing::derive {p} {
    foreach f {td_rise tx_rise1 tx_fall1 td_fall tx_rise2 tx_fall2 tb_rise tb_fall tan_fall tan_rise tbn_fall tbn_rise} {
        set $f [dict get $p $f]
    }
    dict set p width_rise [expr {$tx_fall1 - $tx_rise1}]
    dict set p width_fall [expr {$tx_fall2 - $tx_rise2}]
    dict set p delay_rise [expr {$tx_rise1 - $td_rise}]
    dict set p delay_fall [expr {$tx_rise2 - $td_fall}]
    dict set p tau_rise [expr {$tb_rise - $td_rise}]
    dict set p tau_fall [expr {$tb_fall - $td_fall}]
    dict set p inv_a_fall [expr {$tan_fall - $td_rise}]
    dict set p inv_a_rise [expr {$tan_rise - $td_fall}]
    dict set p inv_b_fall [expr {$tbn_fall - $tb_rise}]
    dict set p inv_b_rise [expr {$tbn_rise - $tb_fall}]
    dict set p cin_a [expr {([dict get $p cin_a_rise] + [dict get $p cin_a_fall]) / 2}]
    dict set p cin_b [expr {([dict get $p cin_b_rise] + [dict get $p cin_b_fall]) / 2}]
    return $p
}

# ---- the choice ------------------------------------------------------------

# How far a ratio is from 1, the same for r and 1/r.
proc xor2_sizing::imbalance {ratio} {
    if {![string is double -strict $ratio] || !($ratio > 0)} {
        error "xor2 sizing: width ratio '$ratio' is not a positive number"
    }
    return [expr {max($ratio, 1.0 / $ratio)}]
}

# Rising-D pulse width over falling-D pulse width.
proc xor2_sizing::ratio {p} {
    return [expr {[dict get $p width_rise] / [dict get $p width_fall]}]
}

# The point whose worse corner has the width ratio nearest 1.  RESULTS is
# a dict corner -> list of points.  Returns {key worst}; ties go to the
# point that sorts first (smaller inverters, then narrower devices).
proc xor2_sizing::choose {results} {
    set worst [dict create]
    set seen [dict create]
    dict for {corner points} $results {
        foreach p $points {
            set k [key $p]
            set m [imbalance [ratio $p]]
            dict incr seen $k
            if {![dict exists $worst $k] || $m > [dict get $worst $k]} { dict set worst $k $m }
        }
    }
    set n [dict size $results]
    set best {}
    foreach k [lsort -command xor2_sizing::bysize [dict keys $worst]] {
        if {[dict get $seen $k] != $n} { error "xor2 sizing: point $k is not at every corner" }
        set m [dict get $worst $k]
        if {$best eq "" || $m < [lindex $best 1]} { set best [list $k $m] }
    }
    if {$best eq ""} { error "xor2 sizing: no point to choose from" }
    return $best
}

proc xor2_sizing::bysize {a b} {
    foreach x [split $a /] y [split $b /] {
        if {$x < $y} { return -1 }
        if {$x > $y} { return 1 }
    }
    return 0
}

proc xor2_sizing::point {results corner k} {
    foreach p [dict get $results $corner] {
        if {[key $p] eq $k} { return $p }
    }
    error "xor2 sizing: no point $k at $corner"
}

# The sizes in the hand-written CDL: input-inverter scale, core and
# output widths, each device found by its gate and drain.
proc xor2_sizing::drawn {path} {
    variable fingers
    if {![file readable $path]} { error "xor2 sizing: cannot read $path" }
    set fd [open $path]; set text [read $fd]; close $fd
    set found [dict create]
    set outn 0
    foreach line [split $text \n] {
        if {![regexp -nocase {^X\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+sky130_fd_pr__(\w+)\s+(.*)$} $line -> d g s kind params]} continue
        if {![regexp {w=([0-9.]+)} $params -> w]} { error "xor2 sizing: no w= in '$line'" }
        set type [expr {[string match nfet* $kind] ? "n" : "p"}]
        if {$d in {AN BN} && $g in {A B}} {
            set role inv$type
        } elseif {$d eq "X" || $s eq "X"} {
            set role out$type
            if {$type eq "n"} { incr outn }
        } elseif {$type eq "n"} {
            set role core_n
        } elseif {$g in {A B}} {
            set role core_pd
        } elseif {$g in {AN BN}} {
            set role core_px
        } else {
            error "xor2 sizing: '$line' has no place in the XOR"
        }
        dict lappend found $role $w
    }
    foreach role {invn invp core_n core_pd core_px outn outp} {
        if {![dict exists $found $role] || [llength [lsort -unique -real [dict get $found $role]]] != 1} {
            error "xor2 sizing: $path has no single width for $role"
        }
        set width($role) [lindex [dict get $found $role] 0]
    }
    if {$outn != $fingers} { error "xor2 sizing: $path has $outn output pull-downs, not $fingers" }
    set si [expr {$width(invn) / 0.42}]
    if {abs($width(invp) - 0.65 * $si) > 1e-6} {
        error "xor2 sizing: $path has input inverters of $width(invn)/$width(invp), not a multiple of the unit 0.42/0.65"
    }
    return [dict create si [format %g $si] wnc $width(core_n) wpd $width(core_pd) wpx $width(core_px) wno $width(outn) wpo $width(outp)]
}

# ---- the parent: sessions in parallel ------------------------------------

proc xor2_sizing::runall {} {
    variable maxjobs; variable script
    set queue {}
    foreach corner [dict keys [zoted::spice::corners]] { lappend queue [list -run $corner] }
    set sessions [dict create]
    dict for {job out} [zoted::spice::parallel $script $queue $maxjobs] {
        set last [lindex [split [string trim $out] \n] end]
        if {[catch {dict get $last points}]} { error "xor2 sizing: no result in the output of $job: $out" }
        dict set sessions [lindex $job 1] $last
    }
    return $sessions
}

# ---- the report ------------------------------------------------------------

# Three significant figures, never an exponent; times in the corner's unit.
proc xor2_sizing::num {v} {
    set v [format %.3g $v]
    if {abs($v) >= 100} { return [format %.0f $v] }
    if {abs($v) >= 10} { return [format %.1f $v] }
    return [format %.2f $v]
}
proc xor2_sizing::ns {seconds} { return [num [expr {$seconds * 1e9}]] }
proc xor2_sizing::ns1 {seconds} { return [format %.1f [expr {$seconds * 1e9}]] }
proc xor2_sizing::ff {farads} { return [format %.2f [expr {$farads * 1e15}]] }

proc xor2_sizing::sizes {k} {
    lassign [split $k /] si wnc wpx wpo
    return [format "| %s/%s | %s | %s | %s |" [format %.2f [expr {0.42 * $si}]] [format %.2f [expr {0.65 * $si}]] $wnc $wpx $wpo]
}

proc xor2_sizing::table {results corner} {
    set lines {}
    lappend lines "| inverters n/p (um) | wnc (um) | wpx (um) | wpo (um) | width, D rise (ns) | width, D fall (ns) | rise/fall | delay, D rise (ns) | delay, D fall (ns) | tau, D rise (ns) | tau, D fall (ns) | Cin A (fF) | Cin B (fF) |"
    lappend lines "|---|---|---|---|---|---|---|---|---|---|---|---|---|"
    foreach p [lsort -command xor2_sizing::bysize [lmap p [dict get $results $corner] {key $p}]] {
        set q [point $results $corner $p]
        lappend lines [format "%s %s | %s | %.3f | %s | %s | %s | %s | %s | %s |" [sizes $p] \
            [ns [dict get $q width_rise]] [ns [dict get $q width_fall]] [ratio $q] \
            [ns [dict get $q delay_rise]] [ns [dict get $q delay_fall]] \
            [ns [dict get $q tau_rise]] [ns [dict get $q tau_fall]] \
            [ff [dict get $q cin_a]] [ff [dict get $q cin_b]]]
    }
    return [join $lines \n]
}

proc xor2_sizing::write_report {sessions command started} {
    variable report; variable tunit; variable wpd; variable wno; variable fingers
    variable cdl; variable sources; variable sis; variable wncs; variable wpxs; variable wpos
    lassign [zoted::spice::runinfo $sources] head state
    set corners [dict keys [zoted::spice::corners]]
    set results [dict create]
    foreach corner $corners {
        if {![dict exists $sessions $corner]} { error "xor2 sizing: no session for corner $corner" }
        dict set results $corner [dict get $sessions $corner points]
    }
    lassign [choose $results] chosen cworst
    lassign [split $chosen /] csi cwnc cwpx cwpo
    set tt [lindex $corners 0]
    set first [point $results $tt $chosen]
    set cpg [dict get $first cpg]

    set L {}
    lappend L "# XOR sizing (0.5 V)" ""
    lappend L "Generated by cells/xor2/sizing.tcl from the bench cells/xor2/sizing.sp; do not edit by hand."
    lappend L "Run: `$command`, started $started, commit $head, $state." ""
    lappend L "zoted__xor2_2 is the XOR of the TDTB's pulse generator, which makes PULSE from D and a delayed copy of D."
    lappend L "Two input inverters make AN and BN. An XNOR core pulls its node Y down through A.BN and AN.B (two series"
    lappend L "pairs of nfet_01v8_lvt) and up through (A | BN) in series with (B | AN) (pfet_01v8), and an output inverter of"
    lappend L "$fingers fingers drives X from Y. Every device has l = 0.15 um."
    lappend L ""
    lappend L "In the pulse generator A follows D and B follows it a delay tau later. On a rising D the pulse starts"
    lappend L "when A pulls Y down directly through the core, and ends when BN falls and the core pulls Y up through the"
    lappend L "pull-ups on BN and AN. On a falling D the pulse starts only after AN rises and the core pulls Y down"
    lappend L "through AN.B, and ends when B pulls Y up directly through the pull-ups on A and B. The inverted copies"
    lappend L "thus lengthen the rising-D pulse at its end and shorten the falling-D pulse at its start: left to"
    lappend L "itself, the rising-D pulse is the longer by up to two input-inverter delays (B's fall and A's rise)."
    lappend L "The core can make up for them. A wide pull-up on AN and BN (wpx) ends the rising-D pulse sooner, and the"
    lappend L "pull-ups on A and B are kept at the kit's narrowest, $wpd um, so that B ends the falling-D pulse late. The"
    lappend L "sweep also varies the input inverters, the core pull-downs (wnc) and the output pull-ups (wpo, each of the"
    lappend L "$fingers fingers; the output pull-downs are $wno um)."
    lappend L ""

    # The paths at the smallest point
    set base [lindex [lsort -command xor2_sizing::bysize [lmap p [dict get $results $tt] {key $p}]] 0]
    set rows [list "| corner | width, D rise - width, D fall (ns) | B to BN fall (ns) | A to AN rise (ns) | sum (ns) |" "|---|---|---|---|---|"]
    foreach c $corners {
        set q [point $results $c $base]
        lappend rows [format "| %s | %s | %s | %s | %s |" $c [ns [expr {[dict get $q width_rise] - [dict get $q width_fall]}]] \
            [ns [dict get $q inv_b_fall]] [ns [dict get $q inv_a_rise]] [ns [expr {[dict get $q inv_b_fall] + [dict get $q inv_a_rise]}]]]
    }
    lassign [split $base /] bsi bwnc bwpx bwpo
    lappend L [format "At the smallest point of the grid (unit input inverters, wnc %s um, wpx %s um, wpo %s um) the two" $bwnc $bwpx $bwpo]
    lappend L "widths and the two inverter delays (input at 50 % to output at 50 %) are:" ""
    lappend L [join $rows \n] ""
    set short 0
    foreach c $corners {
        set q [point $results $c $base]
        if {[dict get $q width_rise] - [dict get $q width_fall] < [dict get $q inv_b_fall] + [dict get $q inv_a_rise]} { incr short }
    }
    if {$short == [llength $corners]} {
        lappend L "The difference is smaller than the two delays at every corner, so even there the core makes up for"
        lappend L "part of them."
    } else {
        lappend L "The difference reaches the two delays at [expr {[llength $corners] - $short}] of [llength $corners] corners."
    }
    lappend L ""

    lappend L "## Bench" ""
    lappend L "An ideal ramp drives a copy of zoted__inv_4 (four fingers of nfet_01v8_lvt 0.42/0.15 and pfet_01v8 0.65/0.15),"
    lappend L "whose output is D. D drives A directly and B through two unit inverters (nfet_01v8_lvt 0.42, pfet_01v8 0.65)"
    lappend L "and a transmission gate (nfet_01v8_lvt 0.42 with its gate at vdd, pfet_01v8 0.65 with its gate at 0), as in"
    lappend L [format "the thesis's pulse generator. Each inverter output carries %.0f fF, which sets the delay tau in place of" [expr {$cpg * 1e15}]]
    lappend L "the thesis's long gates, and being equal on both inverters keeps tau alike on both edges. Long gates are"
    lappend L "no use here: with its gate at 0 and its drain at vdd/2, a pfet_01v8 0.65 um wide conducts"
    lappend L [join [lmap c $corners {format "%s nA at l = 0.15 um and %s nA at l = 0.5 um (%s)" \
        [format %.3g [expr {[dict get $sessions $c ion_p_l015] * 1e9}]] [format %.3g [expr {[dict get $sessions $c ion_p_l050] * 1e9}]] $c}] ", "]
    lappend L "in the same decks. X is loaded by the gate of an nfet_01v8 1/0.5 um, the size N1 is likely to have, with"
    lappend L "its other terminals on ground. 0 V sources read the charge into A and into B over each half period; Cin is"
    lappend L "that charge over vdd, the mean of both edges, and includes the core's Miller charge while X pulses."
    lappend L ""
    lappend L "Widths are X at 50 % rising to X at 50 % falling; delays run from D at 50 % to the pulse's rise at 50 %;"
    lappend L "tau runs from D at 50 % to B at 50 %. Each transient spans 4020 time units in 8000 fixed steps; the unit is"
    lappend L [format "%s. The grid is a loop inside one deck, so one ngspice session covers a corner" \
        [join [lmap c $corners {format "%s ns at %s" [expr {[dict get $tunit $c] * 1e9}] $c}] ", "]]
    lappend L "(build/sizing/xor2/CORNER), at most two at once. Every point is checked before it is used: D rises in the"
    lappend L "first half and falls in the second, each half holds one whole X pulse between its D edge and the next,"
    lappend L "each pulse reaches 95 % of vdd, X ends each half within 5 % of 0, and B, AN and BN each switch after"
    lappend L "their own input."
    lappend L ""
    lappend L "The grid: input inverters [join [lmap s $sis {format %.2f/%.2f [expr {0.42 * $s}] [expr {0.65 * $s}]}] {, }] um (n/p);"
    lappend L "wnc [join $wncs {, }] um; wpx [join $wpxs {, }] um; wpo [join $wpos {, }] um."
    lappend L ""
    foreach corner $corners {
        set c [zoted::spice::corner $corner]
        set u [expr {[dict get $tunit $corner] * 1e9}]
        lappend L "## $corner ([dict get $c process], [dict get $c vdd] V, [dict get $c temp] C)" ""
        lappend L [table $results $corner] ""
    }

    # The choice
    lappend L "## Chosen sizes" ""
    lappend L "For each point the worse corner's ratio counts, as max(r, 1/r) with r = (width, D rise)/(width, D fall), and"
    lappend L "the point where it is least is chosen."
    set ranked {}
    foreach p [dict get $results $tt] {
        set k [key $p]
        set m 0
        foreach c $corners { set m [expr {max($m, [imbalance [ratio [point $results $c $k]]])}] }
        lappend ranked [list $m $k]
    }
    set ranked [lsort -real -index 0 $ranked]
    set rows [list "| rank | inverters n/p (um) | wnc (um) | wpx (um) | wpo (um) | [join [lmap c $corners {string cat "$c rise/fall"}] { | }] | worse max(r, 1/r) |" \
                   "|---|---|---|---|---|[string repeat ---| [llength $corners]]---|"]
    set rank 0
    foreach r [lrange $ranked 0 4] {
        lassign $r m k
        set cells [lmap c $corners {format %.3f [ratio [point $results $c $k]]}]
        lappend rows [format "| %d %s %s | %.3f |" [incr rank] [sizes $k] [join $cells { | }] $m]
    }
    lappend L "" [join $rows \n] ""
    lappend L [format "Chosen: input inverters %.2f/%.2f um, core pull-downs %s um, pull-ups %s um on A and B and %s um on AN" \
        [expr {0.42 * $csi}] [expr {0.65 * $csi}] $cwnc $wpd $cwpx]
    lappend L [format "and BN, output fingers %s/%s um (worse max(r, 1/r) %.3f)." $wno $cwpo $cworst]
    set rows [list "| corner | width, D rise (ns) | width, D fall (ns) | rise/fall | delay, D rise (ns) | delay, D fall (ns) | tau, D rise (ns) | tau, D fall (ns) | Cin A (fF) | Cin B (fF) |" \
                   "|---|---|---|---|---|---|---|---|---|---|"]
    foreach corner $corners {
        set p [point $results $corner $chosen]
        lappend rows [format "| %s | %s | %s | %.3f | %s | %s | %s | %s | %s | %s |" $corner \
            [ns [dict get $p width_rise]] [ns [dict get $p width_fall]] [ratio $p] \
            [ns [dict get $p delay_rise]] [ns [dict get $p delay_fall]] \
            [ns [dict get $p tau_rise]] [ns [dict get $p tau_fall]] [ff [dict get $p cin_a]] [ff [dict get $p cin_b]]]
    }
    lappend L "" [join $rows \n] ""
    set spread [lmap c $corners {format %.3f [ratio [point $results $c $chosen]]}]
    lappend L "The two corners pull the ratio apart ([join $spread { and }]), so no point of the grid brings both to 1;"
    lappend L "the chosen one splits the difference."
    set q [point $results $tt $chosen]
    lappend L [format "The bench's own generator is not quite even either: at %s tau is %s ns on a rising D and %s ns on a" \
        $tt [ns [dict get $q tau_rise]] [ns [dict get $q tau_fall]]]
    lappend L [format "falling one (%.3f), part of the ratio above." [expr {[dict get $q tau_rise] / [dict get $q tau_fall]}]]

    set d [drawn $cdl]
    set agree [expr {abs([dict get $d si] - $csi) < 1e-6 && abs([dict get $d wnc] - $cwnc) < 1e-6 &&
                     abs([dict get $d wpx] - $cwpx) < 1e-6 && abs([dict get $d wpo] - $cwpo) < 1e-6 &&
                     abs([dict get $d wpd] - $wpd) < 1e-6 && abs([dict get $d wno] - $wno) < 1e-6}]
    lappend L "" [format "The hand-written cells/xor2/zoted__xor2_2.cdl holds input inverters of %s/%s um, core pull-downs of %s um," \
        [format %.2f [expr {0.42 * [dict get $d si]}]] [format %.2f [expr {0.65 * [dict get $d si]}]] [dict get $d wnc]]
    lappend L [format "pull-ups of %s and %s um and output fingers of %s/%s um: %s." [dict get $d wpd] [dict get $d wpx] \
        [dict get $d wno] [dict get $d wpo] [expr {$agree ? "the chosen sizes" : "NOT the chosen sizes"}]]

    # Hand check of the rising-D width and of A's capacitance
    set p $first
    set gate_a [expr {1.07 * $csi + $cwnc + $wpd}]
    set gate_drv [expr {4 * 1.07}]
    set per_um [expr {[dict get $p cin_drv] / $gate_drv}]
    set est [expr {$per_um * $gate_a}]
    lappend L "" "## Hand check" ""
    lappend L [format "The rising-D width at %s, chosen point. D rises at %s ns; X rises at %s ns and falls at %s ns, both before" \
        $tt [ns1 [dict get $p td_rise]] [ns1 [dict get $p tx_rise1]] [ns1 [dict get $p tx_fall1]]]
    lappend L [format "D falls at %s ns, so %s - %s = %s ns is the rising-D pulse, as tabled (%s ns); the falling-D pulse runs" \
        [ns1 [dict get $p td_fall]] [ns1 [dict get $p tx_fall1]] [ns1 [dict get $p tx_rise1]] \
        [ns1 [expr {[dict get $p tx_fall1] - [dict get $p tx_rise1]}]] [ns1 [dict get $p width_rise]]]
    lappend L [format "from %s to %s ns. B rises at %s ns, inside the first pulse, %s ns after D (tau)." \
        [ns1 [dict get $p tx_rise2]] [ns1 [dict get $p tx_fall2]] [ns1 [dict get $p tb_rise]] [ns1 [dict get $p tau_rise]]]
    lappend L ""
    lappend L [format "A's capacitance. The driver's input (four unit fingers, %.2f um of gate) takes %s fF in the same run," \
        $gate_drv [ff [dict get $p cin_drv]]]
    lappend L [format "%.3f fF for each um of gate. A drives %.2f um of gate (the input inverter %.2f, a core pull-down %s and a" \
        [expr {$per_um * 1e15}] $gate_a [expr {1.07 * $csi}] $cwnc]
    lappend L [format "core pull-up %s), so about %s fF; the bench reads %s fF (%.2f times the estimate). A capacitance off by a" \
        $wpd [ff $est] [ff [dict get $p cin_a]] [expr {[dict get $p cin_a] / $est}]]
    lappend L [format "factor of 2 would put that near %.2f or %.2f." [expr {2 * [dict get $p cin_a] / $est}] [expr {[dict get $p cin_a] / $est / 2}]]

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
        puts [xor2_sizing::session [lindex $argv 1]]
        exit 0
    }
    if {[llength $argv] != 0} { puts stderr "usage: tclsh cells/xor2/sizing.tcl"; exit 2 }
    set started [clock format [clock seconds] -format "%Y-%m-%d %H:%M:%S %Z"]
    set command "tclsh [string range $xor2_sizing::script [string length $root/] end]"
    puts "xor2 sizing: [llength [dict keys [zoted::spice::corners]]] corners, at most $xor2_sizing::maxjobs sessions at once"
    set sessions [xor2_sizing::runall]
    dict for {corner s} $sessions { puts "xor2 sizing: $corner took [format %.0f [dict get $s seconds]] s" }
    xor2_sizing::write_report $sessions $command $started
    puts "wrote $xor2_sizing::report"
}
