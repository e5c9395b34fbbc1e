#!/usr/bin/env tclsh
# Unit inverter sizing sweep

set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here .. ..]]
source [file join $root spice ngspice.tcl]

namespace eval sizing {
    variable root $::root
    variable script [file join $::here sizing.tcl]
    variable bench [file join $::here sizing.sp]
    variable report [file join $::root reports inv_sizing.md]
    # Pull-down kind per pairing; the pull-up is pfet_01v8 in both.
    variable pairings {svt nfet_01v8 lvt nfet_01v8_lvt}
    variable pfet pfet_01v8
    variable corners {tt ss}
    # Time unit per corner (seconds): tt delays are tens of ns, ss at -40 C
    # about a hundred times longer.  The bench scales every time by it.
    variable tunit {tt 1e-9 ss 1e-7}
    # The grid of sizing.sp's foreach loops (checked against the log).
    variable wns {0.42 0.65 0.84}
    variable wps {0.42 0.55 0.65 0.84 1.0 1.3}
    variable l 0.15
    # The unit the design chose (cells/inv/inv.tcl, zoted__inv_4.cdl).
    variable chosen {pairing lvt wn 0.42 wp 0.65}
    variable maxjobs 4
    variable figures {wn wp vm leak_lo leak_hi tplh tphl trise tfall
                      tin_rise tin_fall ta_fall ty_rise ta_rise ty_fall}
}

# ---- one session -----------------------------------------------------------

proc sizing::session {corner pairing} {
    variable root; variable bench; variable pairings; variable tunit
    variable figures
    if {![dict exists $pairings $pairing]} { error "sizing: no pairing '$pairing'" }
    if {![dict exists $tunit $corner]} { error "sizing: no time unit for corner '$corner'" }
    set fd [open $bench]; set body [read $fd]; close $fd
    set body [string map [list @NFET@ [dict get $pairings $pairing] \
                              @TUNIT@ [dict get $tunit $corner]] $body]
    set folder [file join $root build sizing $corner $pairing]
    set t0 [clock milliseconds]
    set log [zoted::spice::run $folder sizing $corner $body]
    set seconds [expr {([clock milliseconds] - $t0) / 1000.0}]
    set values [zoted::spice::values $log]
    set points {}
    for {set k 1} {[dict exists $values wn_k$k]} {incr k} {
        set names {}
        foreach f $figures { lappend names ${f}_k$k }
        zoted::spice::need $values $names "$corner $pairing point $k"
        set p [dict create]
        foreach f $figures { dict set p $f [dict get $values ${f}_k$k] }
        lappend points $p
    }
    check_grid $points "$corner $pairing"
    return [dict create seconds $seconds points $points]
}

proc sizing::check_grid {points what} {
    variable wns; variable wps
    set want {}
    foreach wn $wns { foreach wp $wps { lappend want [format %.2f/%.2f $wn $wp] } }
    set got {}
    foreach p $points { lappend got [format %.2f/%.2f [dict get $p wn] [dict get $p wp]] }
    if {[lsort $got] ne [lsort $want]} {
        error "sizing: $what swept {$got}, not the grid {$want}"
    }
}

# ---- the parent: sessions in parallel ------------------------------------

# Each session prints its result dict as its last line.
proc sizing::runall {} {
    variable corners; variable pairings; variable maxjobs; variable script
    set queue {}
    foreach corner $corners { foreach pairing [dict keys $pairings] { lappend queue [list -run $corner $pairing] } }
    set results [dict create]
    dict for {job out} [zoted::spice::parallel $script $queue $maxjobs] {
        set last [lindex [split [string trim $out] \n] end]
        if {[catch {dict get $last points}]} { error "sizing: no result in the output of $job: $out" }
        dict set results [lrange $job 1 end] $last
    }
    return $results
}

# ---- the report ------------------------------------------------------------

# Three significant figures, never an exponent.
proc sizing::ns {seconds} {
    set v [format %.3g [expr {$seconds * 1e9}]]
    if {abs($v) >= 100} { return [format %.0f $v] }
    if {abs($v) >= 10} { return [format %.1f $v] }
    return [format %.2f $v]
}
proc sizing::ns1 {seconds} { return [format %.1f [expr {$seconds * 1e9}]] }
proc sizing::pw {watts} { return [format %.3g [expr {$watts * 1e12}]] }

proc sizing::point {results corner pairing wn wp} {
    foreach p [dict get $results [list $corner $pairing] points] {
        if {abs([dict get $p wn] - $wn) < 1e-6 && abs([dict get $p wp] - $wp) < 1e-6} { return $p }
    }
    error "sizing: no point $pairing $wn/$wp at $corner"
}

proc sizing::table {results corner withleak} {
    variable pairings; variable wns; variable wps; variable pfet
    set head "| pairing | wn | wp | Vm (V) | tpHL (ns) | tpLH (ns) | tpLH/tpHL | rise 20-80 (ns) | fall 80-20 (ns) |"
    set rule "|---|---|---|---|---|---|---|---|---|"
    if {$withleak} {
        append head " leak, in low (pW) | leak, in high (pW) |"
        append rule "---|---|"
    }
    set lines [list $head $rule]
    dict for {pairing nfet} $pairings {
        foreach wn $wns {
            foreach wp $wps {
                set p [point $results $corner $pairing $wn $wp]
                set row [format "| %s + %s | %.2f | %.2f | %.3f | %s | %s | %.2f | %s | %s |" \
                    $nfet $pfet $wn $wp [dict get $p vm] [ns [dict get $p tphl]] [ns [dict get $p tplh]] \
                    [expr {[dict get $p tplh] / [dict get $p tphl]}] \
                    [ns [dict get $p trise]] [ns [dict get $p tfall]]]
                if {$withleak} {
                    append row [format " %s | %s |" [pw [dict get $p leak_lo]] [pw [dict get $p leak_hi]]]
                }
                lappend lines $row
            }
        }
    }
    return [join $lines \n]
}

# Claims of the design's exploratory sweep, each checked against this run.
proc sizing::verdicts {results} {
    variable chosen; variable corners; variable wns; variable wps
    set cp [dict get $chosen pairing]; set cwn [dict get $chosen wn]; set cwp [dict get $chosen wp]
    set out {}
    set ok 1      ;# claims about the chosen unit itself
    set other 1   ;# claims about the nfet_01v8 pairing it was chosen over
    # Vm about 0.30 V at tt.
    set vm [dict get [point $results tt $cp $cwn $cwp] vm]
    set hold [expr {abs($vm - 0.30) <= 0.015}]
    if {!$hold} { set ok 0 }
    lappend out [format "- Vm about 0.30 V at tt: %.3f V -- %s." $vm [expr {$hold ? "holds" : "does not hold"}]]
    # tpHL ~ tpLH within ~10 % at tt and ss.
    foreach corner $corners {
        set p [point $results $corner $cp $cwn $cwp]
        set r [expr {[dict get $p tplh] / [dict get $p tphl]}]
        set hold [expr {abs($r - 1.0) <= 0.10}]
        if {!$hold} { set ok 0 }
        lappend out [format "- tpHL and tpLH within about 10 %% at %s: tpHL %s ns, tpLH %s ns, tpLH/tpHL %.2f -- %s." \
            $corner [ns [dict get $p tphl]] [ns [dict get $p tplh]] $r [expr {$hold ? "holds" : "does not hold"}]]
    }
    # The svt pull-down at the same size: Vm about 0.32 V and about 3x slower.
    set s [point $results tt svt $cwn $cwp]
    set hold [expr {abs([dict get $s vm] - 0.32) <= 0.015}]
    if {!$hold} { set other 0 }
    set vms [lmap p [dict get $results [list tt svt] points] {dict get $p vm}]
    lappend out [format "- The nfet_01v8 pairing at %.2f/%.2f sits near Vm 0.32 V at tt: %.3f V (%.3f-%.3f V over the grid) -- %s." \
        $cwn $cwp [dict get $s vm] [tcl::mathfunc::min {*}$vms] [tcl::mathfunc::max {*}$vms] [expr {$hold ? "holds" : "does not hold"}]]
    foreach corner $corners {
        set s [point $results $corner svt $cwn $cwp]
        set c [point $results $corner $cp $cwn $cwp]
        set slow [expr {([dict get $s tphl] + [dict get $s tplh]) / ([dict get $c tphl] + [dict get $c tplh])}]
        set hl [expr {[dict get $s tphl] / [dict get $c tphl]}]
        set lh [expr {[dict get $s tplh] / [dict get $c tplh]}]
        set hold [expr {$slow >= 2.0 && $slow <= 4.5}]
        if {!$hold} { set other 0 }
        lappend out [format "- ... and about 3x slower at %s: mean of tpHL and tpLH %.2fx (tpHL %.2fx, tpLH %.2fx) -- %s." \
            $corner $slow $hl $lh [expr {$hold ? "holds" : "does not hold"}]]
    }
    # A wider pfet barely moves Vm.
    set v1 [dict get [point $results tt $cp $cwn $cwp] vm]
    set v2 [dict get [point $results tt $cp $cwn [lindex $wps end]] vm]
    set v0 [dict get [point $results tt $cp $cwn [lindex $wps 0]] vm]
    set hold [expr {abs($v2 - $v1) <= 0.01}]
    if {!$hold} { set ok 0 }
    lappend out [format "- A wider pfet barely moves Vm (tt, wn %.2f): wp %.2f -> %.3f V, %.2f -> %.3f V, %.2f -> %.3f V (vdd/2 = 0.250 V) -- %s." \
        $cwn [lindex $wps 0] $v0 $cwp $v1 [lindex $wps end] $v2 [expr {$hold ? "holds" : "does not hold"}]]
    return [list $ok $other [join $out \n]]
}

# The grid points best at each criterion, to see whether another size wins.
proc sizing::leaders {results} {
    variable corners; variable wns; variable wps
    set out {}
    foreach corner $corners {
        set bal {}; set fast {}; set mid {}
        foreach wn $wns { foreach wp $wps {
            set p [point $results $corner lvt $wn $wp]
            set tag [format %.2f/%.2f $wn $wp]
            lappend bal [list [expr {abs([dict get $p tplh] / [dict get $p tphl] - 1)}] $tag [format %.2f [expr {[dict get $p tplh] / [dict get $p tphl]}]]]
            lappend fast [list [expr {([dict get $p tplh] + [dict get $p tphl]) / 2}] $tag]
            lappend mid [list [expr {abs([dict get $p vm] - 0.25)}] $tag [format %.3f [dict get $p vm]]]
        } }
        set b [lindex [lsort -real -index 0 $bal] 0]
        set f [lindex [lsort -real -index 0 $fast] 0]
        set m [lindex [lsort -real -index 0 $mid] 0]
        lappend out [format "- %s, nfet_01v8_lvt grid: best balanced %s (tpLH/tpHL %s); fastest (mean tp) %s (%s ns); Vm nearest vdd/2 %s (%s V)." \
            $corner [lindex $b 1] [lindex $b 2] [lindex $f 1] [ns [lindex $f 0]] [lindex $m 1] [lindex $m 2]]
    }
    return [join $out \n]
}

proc sizing::write_report {results command started} {
    variable report; variable chosen; variable tunit; variable corners; variable pairings
    variable wns; variable wps
    lassign [zoted::spice::runinfo {cells/inv/sizing.sp cells/inv/sizing.tcl spice/ngspice.tcl}] head state
    set cp [dict get $chosen pairing]; set cwn [dict get $chosen wn]; set cwp [dict get $chosen wp]
    lassign [verdicts $results] ok other claims
    set L {}
    lappend L "# Unit inverter sizing (0.5 V)" ""
    lappend L "Generated by cells/inv/sizing.tcl from the bench cells/inv/sizing.sp; do not edit by hand."
    lappend L "Run: `$command`, started $started, commit $head, $state." ""
    lappend L "Bench: a unit inverter (l = 0.15 um, diffusion 0.29 um each side of the gate) driven by an identical stage"
    lappend L "(itself driven by an ideal ramp) and loaded by four identical stages. tpHL/tpLH: 50 % of the input to 50 % of"
    lappend L "the output; rise and fall: 20-80 % of the output. Vm: input tied to output (op). Times in ns at both corners."
    lappend L [format "Each transient spans 6020 time units in 12000 fixed steps; the unit is %s. One ngspice session per corner" \
        [join [lmap {c u} $tunit {format "%s ns at %s" [expr {$u * 1e9}] $c}] ", "]]
    lappend L "and pairing (build/sizing/CORNER/PAIRING), at most four at once."
    lappend L ""
    foreach corner $corners {
        set c [zoted::spice::corner $corner]
        lappend L "## $corner ([dict get $c process], [dict get $c vdd] V, [dict get $c temp] C)" ""
        lappend L [table $results $corner [expr {$corner eq "tt"}]] ""
    }
    lappend L "Leakage at tt is the supply current times vdd of an idle inverter, input low (nfet off) and input high (pfet off):"
    foreach pairing [dict keys $pairings] {
        set p [point $results tt $pairing $cwn $cwp]
        lappend L [format "- %s + pfet_01v8 at %.2f/%.2f: %s pW input low, %s pW input high, mean %s pW." \
            [dict get $pairings $pairing] $cwn $cwp [pw [dict get $p leak_lo]] [pw [dict get $p leak_hi]] \
            [pw [expr {([dict get $p leak_lo] + [dict get $p leak_hi]) / 2}]]]
    }
    lappend L ""
    lappend L "## Chosen unit" ""
    set t [point $results tt $cp $cwn $cwp]; set s [point $results ss $cp $cwn $cwp]
    lappend L [format "nfet_01v8_lvt %.2f/0.15 pull-down, pfet_01v8 %.2f/0.15 pull-up (the unit of zoted__inv_N)." $cwn $cwp]
    lappend L [format "tt: Vm %.3f V, tpHL %s ns, tpLH %s ns, rise %s ns, fall %s ns. ss: Vm %.3f V, tpHL %s ns, tpLH %s ns, rise %s ns, fall %s ns." \
        [dict get $t vm] [ns [dict get $t tphl]] [ns [dict get $t tplh]] [ns [dict get $t trise]] [ns [dict get $t tfall]] \
        [dict get $s vm] [ns [dict get $s tphl]] [ns [dict get $s tplh]] [ns [dict get $s trise]] [ns [dict get $s tfall]]]
    lappend L ""
    # Why: the pairing, then the size within the lvt grid.
    set pairs {}
    foreach corner $corners {
        set s_ [point $results $corner svt $cwn $cwp]; set c_ [point $results $corner $cp $cwn $cwp]
        lappend pairs [format "%.1fx at %s" [expr {([dict get $s_ tphl] + [dict get $s_ tplh]) / ([dict get $c_ tphl] + [dict get $c_ tplh])}] $corner]
    }
    set s_ [point $results tt svt $cwn $cwp]
    set lsvt [expr {([dict get $s_ leak_lo] + [dict get $s_ leak_hi]) / 2}]
    set llvt [expr {([dict get $t leak_lo] + [dict get $t leak_hi]) / 2}]
    lappend L [format "Why the lvt pull-down: at %.2f/%.2f it is faster than nfet_01v8 by %s (mean of tpHL and tpLH), and its" $cwn $cwp [join $pairs {, }]]
    lappend L [format "Vm at tt is nearer vdd/2 = 0.25 V (%.3f V against %.3f V). It costs leakage where the nfet is off (input low: %s pW" \
        [dict get $t vm] [dict get $s_ vm] [pw [dict get $t leak_lo]]]
    lappend L [format "against %s pW), but the pfet's off current (input high, %s pW) dominates, so the mean rises only %+.0f %%." \
        [pw [dict get $s_ leak_lo]] [pw [dict get $t leak_hi]] [expr {100 * ($llvt / $lsvt - 1)}]]
    # Within the lvt grid: points balanced within 10 % at every corner.
    set fit {}
    foreach wn $wns { foreach wp $wps {
        set good 1
        foreach corner $corners {
            set p [point $results $corner $cp $wn $wp]
            if {abs([dict get $p tplh] / [dict get $p tphl] - 1) > 0.10} { set good 0 }
        }
        if {$good} {
            set p [point $results tt $cp $wn $wp]
            lappend fit [list $wn $wp [expr {$wn + $wp}] [expr {([dict get $p tplh] + [dict get $p tphl]) / 2}]]
        }
    } }
    set tags [lmap f $fit {format %.2f/%.2f [lindex $f 0] [lindex $f 1]}]
    set least [lindex [lsort -real -index 2 $fit] 0]
    set fastest [lindex [lsort -real -index 3 $fit] 0]
    set isleast [expr {[llength $fit] && abs([lindex $least 0] - $cwn) < 1e-6 && abs([lindex $least 1] - $cwp) < 1e-6}]
    set isfast [expr {[llength $fit] && abs([lindex $fastest 0] - $cwn) < 1e-6 && abs([lindex $fastest 1] - $cwp) < 1e-6}]
    if {![llength $fit]} {
        lappend L "Why the size: no point of the lvt grid has tpLH/tpHL within 10 % at every corner."
    } else {
        lappend L [format "Why the size: the lvt points with tpLH/tpHL within 10 %% at both corners are %s. Of these, %s has the" [join $tags {, }] [format %.2f/%.2f {*}[lrange $least 0 1]]]
        lappend L [format "least gate width and %s is the fastest at tt (mean tp %s ns); the chosen %.2f/%.2f is %s." \
            [format %.2f/%.2f {*}[lrange $fastest 0 1]] [ns [lindex $fastest 3]] $cwn $cwp \
            [expr {$isleast && $isfast ? "both" : ($isleast ? "the least width only" : ($isfast ? "the fastest only" : "neither"))}]]
        set rs {}; set vs {}
        foreach corner $corners { foreach p [dict get $results [list $corner $cp] points] {
            if {[dict get $p wn] > $cwn + 1e-6} {
                lappend rs [expr {[dict get $p tplh] / [dict get $p tphl]}]
                if {$corner eq "tt"} { lappend vs [dict get $p vm] }
            }
        } }
        if {[llength $rs]} {
            lappend L [format "A wider lvt pull-down brings Vm at tt to %.3f-%.3f V but unbalances the edges (tpLH/tpHL %.2f-%.2f over both" \
                [tcl::mathfunc::min {*}$vs] [tcl::mathfunc::max {*}$vs] [tcl::mathfunc::min {*}$rs] [tcl::mathfunc::max {*}$rs]]
            lappend L "corners) and leaks more with the input low."
        }
    }
    lappend L "" "The design's claims from its exploratory sweep, checked against this run:"
    lappend L $claims
    lappend L [leaders $results]
    lappend L ""
    if {$ok && $other} {
        lappend L "Verdict: this run supports the choice and every stated figure."
    } elseif {$ok} {
        lappend L "Verdict: this run supports the choice: the chosen unit's own figures hold. Some stated figures about the"
        lappend L "nfet_01v8 pairing do not (the lines marked \"does not hold\"); where they differ, see the table above."
    } else {
        lappend L "Verdict: this run contradicts the stated figures of the chosen unit (the lines marked \"does not hold\")."
        lappend L "The cells are unchanged: the choice stands open until a sweep supports it."
    }
    lappend L ""
    lappend L "## Notes" ""
    lappend L "Hand check of the measure directions (tt, chosen unit), from the 50 % crossing times (meas when)."
    lappend L [format "The ideal input rises first (%s ns); the driver's output a then falls (%s ns) and the DUT output y rises" \
        [ns1 [dict get $t tin_rise]] [ns1 [dict get $t ta_fall]]]
    lappend L [format "(%s ns): %s - %s = %s ns, the measured tpLH (%s ns). The input falls at %s ns; a rises (%s ns) and y" \
        [ns1 [dict get $t ty_rise]] [ns1 [dict get $t ty_rise]] [ns1 [dict get $t ta_fall]] \
        [ns1 [expr {[dict get $t ty_rise] - [dict get $t ta_fall]}]] [ns1 [dict get $t tplh]] \
        [ns1 [dict get $t tin_fall]] [ns1 [dict get $t ta_rise]]]
    lappend L [format "falls (%s ns): %s - %s = %s ns, the measured tpHL (%s ns)." \
        [ns1 [dict get $t ty_fall]] [ns1 [dict get $t ty_fall]] [ns1 [dict get $t ta_rise]] \
        [ns1 [expr {[dict get $t ty_fall] - [dict get $t ta_rise]}]] [ns1 [dict get $t tphl]]]
    # gmin (tech/spice_options) stamps a conductance on every node: a floor
    # of gmin * vdd^2 under any leakage figure.
    set vdd [dict get [zoted::spice::corner tt] vdd]
    set floor [expr {1e-15 * $vdd * $vdd}]
    set least {}
    dict for {pairing nfet} $pairings {
        foreach p [dict get $results [list tt $pairing] points] {
            foreach side {leak_lo leak_hi} { lappend least [list [dict get $p $side] "$nfet $side"] }
        }
    }
    set least [lindex [lsort -real -index 0 $least] 0]
    lappend L "" [format "Leakage floor: gmin 1e-15 S at %.1f V is %s pW a node; the least figure here (%s, %s pW) is %.0fx above it." \
        $vdd [pw $floor] [lindex $least 1] [pw [lindex $least 0]] [expr {[lindex $least 0] / $floor}]]
    set secs {}
    dict for {job r} $results { lappend secs "[join $job /] [format %.0f [dict get $r seconds]] s" }
    lappend L "" "ngspice sessions (wall clock): [join $secs {, }]."
    set fd [open $report w]
    puts $fd [join $L \n]
    close $fd
}

# ---- main ------------------------------------------------------------------

if {[lindex $argv 0] eq "-run"} {
    if {[llength $argv] != 3} { puts stderr "usage: sizing.tcl -run CORNER PAIRING"; exit 2 }
    puts [sizing::session [lindex $argv 1] [lindex $argv 2]]
    exit 0
}
if {[llength $argv] != 0} { puts stderr "usage: tclsh cells/inv/sizing.tcl"; exit 2 }
set started [clock format [clock seconds] -format "%Y-%m-%d %H:%M:%S %Z"]
set command "tclsh [string range $sizing::script [string length $root/] end]"
set results [sizing::runall]
sizing::write_report $results $command $started
puts "wrote $sizing::report"
