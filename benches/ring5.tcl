#!/usr/bin/env tclsh
# Ring oscillator runs, slew index and report

set root [file normalize [file join [file dirname [file normalize [info script]]] ..]]
source [file join $root spice ngspice.tcl]

namespace eval ring {
    variable root $::root
    variable script [file join $::root benches ring5.tcl]
    variable deck [file join $::root benches ring5.sp]
    variable report [file join $::root reports ring5.md]
    variable out [file join $::root build ring]
    variable corners {tt ss}
    variable stages 5
    # Index slews as multiples of the ring's 20-80 time: a ring stage drives
    # one input, a logic node about four, and the slew grows about linearly
    # with the load, so the middle point is four ring slews.
    variable fanout 4
    variable steps {0.0625 0.25 1 4 16}
    # Greatest relative difference between the period and the stages' sum
    variable stage_tolerance 0.05
    variable figures {period rise fall tphl tplh}
    variable temps {at "" cold _cold hot _hot}
}

# The deck as a body for the project's driver: the extracted inverter in
# place of the cells that signoff supplies, without the title and .end.
proc ring::body {} {
    variable deck; variable root
    if {![file readable $deck]} { error "ring: cannot read the deck $deck" }
    set netlist [file join $root build extracted zoted__inv_4.spice]
    if {![file readable $netlist]} { error "ring: no $netlist (run `make extract` first)" }
    set fd [open $deck]; set lines [split [read $fd] \n]; close $fd
    if {![string match "\\**" [lindex $lines 0]]} { error "ring: $deck does not begin with a title line" }
    set kept {}
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\s*\.end\s*$} $line]} break
        lappend kept $line
    }
    return ".include \"$netlist\"\n[join $kept \n]\n"
}

# The figures of one run, by temperature, from the values it printed.
proc ring::figures {values} {
    variable figures; variable temps; variable stages; variable stage_tolerance
    set need {cold_over_hot}
    dict for {temp tag} $temps { foreach f $figures { lappend need $f${tag}_ns } }
    zoted::spice::need $values $need "the ring run"
    set result [dict create cold_over_hot [dict get $values cold_over_hot]]
    dict for {temp tag} $temps {
        foreach f $figures {
            set v [dict get $values $f${tag}_ns]
            if {$v <= 0} { error "ring: $f${tag}_ns is $v, not a positive time" }
            dict set result $temp $f $v
        }
        # Check the period against the stages: one rise and one fall of each
        set sum [expr {$stages * ([dict get $result $temp tphl] + [dict get $result $temp tplh])}]
        set ratio [expr {[dict get $result $temp period] / $sum}]
        if {abs($ratio - 1) > $stage_tolerance} {
            set label [dict get {at "the corner's temperature" cold "-40 C" hot "100 C"} $temp]
            error "ring: at $label the period is [format %.3f $ratio] times $stages x (tpHL + tpLH), not within [expr {$stage_tolerance * 100}] %"
        }
        dict set result $temp stages_ns $sum
    }
    set expected [expr {[dict get $result cold period] / [dict get $result hot period]}]
    if {abs([dict get $result cold_over_hot] / $expected - 1) > 1e-3} {
        error "ring: cold_over_hot [dict get $result cold_over_hot] is not the cold period over the hot one ($expected)"
    }
    return $result
}

# Index slews (ns) of a corner from its ring's 20-80 times at the corner's
# own temperature, to three significant figures.
proc ring::slew_index {result} {
    variable fanout; variable steps
    foreach f {rise fall} {
        if {![dict exists $result at $f]} { error "ring: the result has no $f time at the corner's temperature" }
    }
    set middle [expr {$fanout * ([dict get $result at rise] + [dict get $result at fall]) / 2.0}]
    return [lmap k $steps { expr {[format %.3g [expr {$middle * $k}]] + 0.0} }]
}

# One corner's session: build/ring/CORNER.dict holds its figures and index.
proc ring::session {corner} {
    variable out
    set t0 [clock milliseconds]
    set log [zoted::spice::run [file join $out $corner] ring5 $corner [body]]
    set result [figures [zoted::spice::values $log]]
    dict set result slew_index [slew_index $result]
    dict set result seconds [expr {([clock milliseconds] - $t0) / 1000.0}]
    dict set result corner $corner
    set fd [open [file join $out $corner.dict] w]
    puts $fd $result
    close $fd
    return $result
}

proc ring::load {corner} {
    variable out
    set path [file join $out $corner.dict]
    if {![file readable $path]} { error "ring: no ring result $path (run `make ring` first)" }
    set fd [open $path]; set result [read $fd]; close $fd
    if {[catch {dict size $result}] || ![dict exists $result corner] || [dict get $result corner] ne $corner} {
        error "ring: $path is not a ring result of corner $corner"
    }
    return $result
}

# A second simulation of the 20-80 times: an open chain of five inverters,
# each driving the next one's input as in the ring, driven by a ramp of the
# ring's own slew, at the same temperature.  The fourth node's edges have
# passed three real stages.  Returns {rise fall} there in ns.
proc ring::second {corner temp result} {
    variable out; variable root
    set netlist [file join $root build extracted zoted__inv_4.spice]
    set vdd [dict get [zoted::spice::corner $corner] vdd]
    set ramp [expr {[dict get $result $temp rise] * 1e-9 / 0.6}]
    set period [expr {[dict get $result $temp period] * 1e-9}]
    set t1 [expr {$period / 4}]
    set t2 [expr {$t1 + $period}]
    set tstop [expr {$t2 + $period}]
    set b ""
    append b ".include \"$netlist\"\n"
    append b "vpwr vpwr 0 $vdd\n"
    append b "vin c1 0 pwl(0 0 $t1 0 [expr {$t1 + $ramp}] $vdd $t2 $vdd [expr {$t2 + $ramp}] 0)\n"
    for {set k 1} {$k <= 6} {incr k} { append b "x$k c$k c[expr {$k + 1}] vpwr 0 zoted__inv_4\n" }
    append b ".control\n"
    append b "tran [expr {$tstop / 20000}] $tstop\n"
    append b "meas tran cr trig v(c4) val=[expr {0.2 * $vdd}] rise=1 targ v(c4) val=[expr {0.8 * $vdd}] rise=1\n"
    append b "meas tran cf trig v(c4) val=[expr {0.8 * $vdd}] fall=1 targ v(c4) val=[expr {0.2 * $vdd}] fall=1\n"
    append b ".endc\n"
    set t [dict get {at "" cold -40 hot 100} $temp]
    set log [zoted::spice::run [file join $out $corner second_$temp] second $corner $b $t]
    set v [zoted::spice::need [zoted::spice::values $log] {cr cf} "the second simulation at $corner $temp"]
    return [list [expr {[dict get $v cr] * 1e9}] [expr {[dict get $v cf] * 1e9}]]
}

# The ring's 20-80 times against the second simulation's, each within
# TOLERANCE (relative); the ring's rise and fall differ by a fifth or more
# at every point, so a swapped edge fails too
proc ring::agree {where ring second {tolerance 0.01}} {
    foreach edge {rise fall} a [lrange $ring 0 1] b [lrange $second 0 1] {
        zoted::spice::within "ring: $where: the ring's $edge time (ns) against the second simulation's" $a $b $tolerance
    }
}

proc ring::report {} {
    variable report; variable corners; variable root; variable fanout; variable steps; variable stages
    lassign [zoted::spice::runinfo {benches/ring5.sp benches/ring5.tcl spice/ngspice.tcl}] head state
    set l {}
    lappend l "# Ring oscillator (0.5 V)" ""
    lappend l "Generated by benches/ring5.tcl from the deck benches/ring5.sp; do not edit by hand."
    lappend l "Run: `make ring` and `tclsh benches/ring5.tcl -report`, [clock format [clock seconds] -gmt 1 -format {%Y-%m-%d %H:%M:%S UTC}], commit $head, $state." ""
    lappend l "Five zoted__inv_4, extracted by `signoff extract`, each driving the next one's input only. The deck" \
              "finds a window that holds three periods, then runs about eight periods in 16000 steps and measures the" \
              "fifth: the period from two rising edges of one node, the 20-80 % rise and fall of that node, and one" \
              "stage's delays (50 % to 50 %). Each corner runs at its own temperature, then at -40 C and 100 C." \
              "signoff runs the same deck for the rows ring_oscillates and ss_temperature_is_slower." ""
    lappend l "| corner | temperature | period (ns) | rise 20-80 (ns) | fall 80-20 (ns) | tpHL (ns) | tpLH (ns) | period / ($stages (tpHL + tpLH)) |"
    lappend l "|---|---|---|---|---|---|---|---|"
    set results {}
    foreach corner $corners {
        set r [load $corner]
        dict set results $corner $r
        set c [zoted::spice::corner $corner]
        foreach {temp label} [list at "[dict get $c temp] C (corner)" cold "-40 C" hot "100 C"] {
            set f [dict get $r $temp]
            lappend l [format "| %s | %s | %.4g | %.4g | %.4g | %.4g | %.4g | %.4f |" $corner $label \
                [dict get $f period] [dict get $f rise] [dict get $f fall] [dict get $f tphl] [dict get $f tplh] \
                [expr {[dict get $f period] / [dict get $f stages_ns]}]]
        }
    }
    lappend l ""
    lappend l "The ring is [format %.0f [dict get $results tt cold_over_hot]] times slower at -40 C than at 100 C at tt and [format %.0f [dict get $results ss cold_over_hot]] times at ss, so the ss corner sits at -40 C." ""
    lappend l "## Slew index" ""
    lappend l "A ring stage drives one input; a node of the library drives about four, and its slew grows about" \
              "linearly with the load. The characteriser's middle index slew is therefore $fanout times the mean of the ring's" \
              "rise and fall times at the corner's temperature, and the five points step by 4 from 1/16 to 16 times it" \
              "(the thesis scaled its ring's times by the load ratio at its node X in the same way)." ""
    lappend l "| corner | ring rise and fall (ns) | index slews (ns) |"
    lappend l "|---|---|---|"
    foreach corner $corners {
        set r [dict get $results $corner]
        lappend l [format "| %s | %.4g, %.4g | %s |" $corner [dict get $r at rise] [dict get $r at fall] [join [dict get $r slew_index] {, }]]
    }
    lappend l "" "## Checks" ""
    lappend l "The period is checked against $stages times the sum of one stage's two delays in every run (the last" \
              "column above); a period taken between opposite edges would read 0.5 and one stage edge counted twice" \
              "would move it by the tpHL to tpLH difference. The 20-80 times are checked by a second simulation: an" \
              "open chain of six zoted__inv_4, each driving the next as in the ring, driven by a linear ramp, at the" \
              "same temperature, measured at the fourth node, whose edges have passed three real stages. The" \
              "report is written only when every time agrees with the second simulation's within 1 %." ""
    lappend l "| corner | temperature | ring rise (ns) | second rise (ns) | ring fall (ns) | second fall (ns) |"
    lappend l "|---|---|---|---|---|---|"
    foreach corner $corners {
        set r [dict get $results $corner]
        foreach {temp label} {at corner cold "-40 C" hot "100 C"} {
            lassign [second $corner $temp $r] yr yf
            agree "$corner $label" [list [dict get $r $temp rise] [dict get $r $temp fall]] [list $yr $yf]
            lappend l [format "| %s | %s | %.4g | %.4g | %.4g | %.4g |" $corner $label \
                [dict get $r $temp rise] $yr [dict get $r $temp fall] $yf]
        }
    }
    lappend l ""
    set fd [open $report w]
    puts $fd [join $l \n]
    close $fd
    puts "ring: wrote $report"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[lindex $argv 0] eq "-run"} {
        if {[catch {ring::session [lindex $argv 1]} r]} { puts stderr "ring: [lindex $argv 1]: $r"; exit 1 }
        puts [format "ring: %s period %.4g ns, rise %.4g ns, fall %.4g ns, %.1f s" [lindex $argv 1] \
            [dict get $r at period] [dict get $r at rise] [dict get $r at fall] [dict get $r seconds]]
        exit 0
    }
    if {[lindex $argv 0] eq "-report"} {
        if {[catch {ring::report} msg]} { puts stderr "ring: $msg"; exit 1 }
        exit 0
    }
    file mkdir $ring::out
    set jobs [lmap c $ring::corners { list -run $c }]
    if {[catch {zoted::spice::parallel $ring::script $jobs [llength $jobs]} done]} {
        puts stderr "ring: $done"
        exit 1
    }
    dict for {job text} $done { puts -nonewline $text }
}
