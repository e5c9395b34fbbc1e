# TDTB margin bench on the cell and on misbehaving stand-ins
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root spice ngspice.tcl]
source [file join $root benches tdtb_margin.tcl]
set job [file join $root tests cases tdtb_standin_run.tcl]

# Run the bench at tt on the cell and on each stand-in, all at once; each
# job prints {name false missed wrong_q} on its last line
set names {cell error_stuck_high error_stuck_low error_never_resets q_holds_old_d}
puts "running the margin bench at tt on the cell and four stand-ins ([zoted::spice::cores] at once)"
set counts [dict create]
if {[catch {zoted::spice::parallel $job [lmap n $names { list $n }] [zoted::spice::cores]} done]} {
    set failure $done
} else {
    dict for {args text} $done {
        set last [lindex [split [string trim $text] \n] end]
        dict set counts [lindex $last 0] [lrange $last 1 end]
    }
}
proc counts {name} {
    if {[info exists ::failure]} { error "the bench runs failed: $::failure" }
    return [dict get $::counts $name]
}

test bench-1 {the cell as drawn counts no false or missed error and no wrong Q} -body {
    counts cell
} -result {0 0 0}

test bench-2 {ERROR stuck high: a false error in each of the six quiet cycles and the quiet window} -body {
    counts error_stuck_high
} -result {7 0 0}

test bench-3 {ERROR stuck low: each of the three late cases is missed} -body {
    counts error_stuck_low
} -result {0 3 0}

test bench-4 {an ERROR that never resets: a false error in the three clean cycles after the first late case} -body {
    counts error_never_resets
} -result {3 0 0}

test bench-5 {a Q that never takes D is wrong in the four judged cycles whose D differs from its first} -body {
    counts q_holds_old_d
} -result {0 0 4}

test bench-6 {the corner's parameters come from the specification, quiet_ns among them} -body {
    list [dict get [margin::params tt] quiet_ns] [dict get [margin::params ss] quiet_ns]
} -result {5.0e7 5.0e7}

test bench-7 {a corner the specification lacks fails} -body {
    margin::params nokit
} -returnCodes error -match glob -result "*no corner 'nokit'*"

test bench-8 {the body holds every cell's schematic, the latch given, and the corner's parameters} -body {
    set b [margin::body tt $margin::tdtb]
    list [regexp {zoted__inv_4.cdl} $b] [regexp {zoted__dly4.cdl} $b] [regexp {zoted__tdtb_1.cdl} $b] \
        [regexp -line {^\.param quiet_ns=5.0e7$} $b] [regexp -line {^\.end$} $b]
} -result {1 1 1 1 0}

test bench-9 {a missing latch schematic fails} -body {
    margin::body tt [file join $root tests cases nokit.cdl]
} -returnCodes error -match glob -result "*cannot read the latch schematic*"

set fd [open $margin::tdtb]; set p1_fingers [regexp -all -line {^XP1(_\d+)? K RP } [read $fd]]; close $fd
test bench-10 {the study copy changes P1 alone, every finger of it, to pfet_01v8} -body {
    set saved $margin::out
    set margin::out [file join $root build test tdtb_bench study]
    set copy [margin::svt_copy]
    set margin::out $saved
    set fd [open $copy]; set a [read $fd]; close $fd
    set fd [open $margin::tdtb]; set b [read $fd]; close $fd
    set changed [lmap x [split $a \n] y [split $b \n] { expr {$x eq $y ? [continue] : $x} }]
    set fingers [regexp -all -line {^XP1(_\d+)? K RP VPWR VPWR sky130_fd_pr__pfet_01v8_hvt } $b]
    list [expr {$fingers > 0 && [llength $changed] == $fingers}] \
        [llength [lmap x $changed { expr {[regexp {^XP1(_\d+)? K RP VPWR VPWR sky130_fd_pr__pfet_01v8 w=} $x] ? $x : [continue]} }]] \
        [expr {[llength $changed] == $fingers}]
} -result [list 1 $p1_fingers 1]

test bench-11 {crossings interpolate, rising and falling apart} -body {
    list [margin::crossings {0 1 2 3} {0 1 0 1} 0.25 rise] [margin::crossings {0 1 2 3} {0 1 0 1} 0.75 fall]
} -result {{0.25 2.25} 1.25}

# The hand check's tolerance, on the tt 25 C figures of the timing report
# (and PULSE's ends after D's rise and fall in a run of the first aim's
# sizes at tt 25 C)
set bench {td_ns 9587.0 fo4_ns 87.34 clkd_fo4 109.77 pulse_rise_end_ns 1214 pulse_fall_end_ns 836}
test bench-12 {hand-check figures within 0.5 % of the bench's pass; one step past fails} -body {
    set inside [dict replace $bench td_ns [expr {9587.0 * 1.0049}]]
    set past [dict replace $bench fo4_ns [expr {87.34 * 1.0051}]]
    list [catch {margin::agree $inside $bench}] [catch {margin::agree $past $bench} msg] [string match "*fo4_ns against the bench's: 87.785 is 0.51 % off 87.34, past 0.5 %" $msg]
} -result {0 1 1}

# At tt 25 C the falling edges give 10723 ns where the rising ones give 9587
test bench-13 {t_d from the falling edges, or a factor of 2 in FO4, fails} -body {
    list [catch {margin::agree [dict replace $bench td_ns 10723.4] $bench}] \
        [catch {margin::agree [dict replace $bench fo4_ns 174.68] $bench}]
} -result {1 1}

test bench-13a {PULSE's ends with D's rise and fall swapped fail} -body {
    catch {margin::agree [dict replace $bench pulse_rise_end_ns 836 pulse_fall_end_ns 1214] $bench}
} -result 1

test bench-14 {a missing or garbled hand-check figure fails} -body {
    list [catch {margin::agree [dict remove $bench clkd_fo4] $bench} m1] [string match "*no clkd_fo4*" $m1] \
        [catch {margin::agree [dict replace $bench td_ns x] $bench} m2] [string match "*td_ns against the bench's: no figures to compare*" $m2]
} -result {1 1 1 1}

test bench-15 {the cell's run measures a pulse on D's rise and on D's fall, and PULSE ends at the later} -body {
    if {[info exists ::failure]} { error "the bench runs failed: $::failure" }
    set v [tdtb::read_log [file join $root build test tdtb_bench cell cell.log]]
    set later [expr {max([dict get $v pulse_rise_end_ns], [dict get $v pulse_fall_end_ns])}]
    list [expr {[dict get $v pulse_rise_end_ns] > 0 && [dict get $v pulse_fall_end_ns] > 0}] [dict get $v pulse_fallback] \
        [expr {abs([dict get $v pulse_delay_ns] + [dict get $v pulse_width_ns] - $later) < 1e-3 * $later}]
} -result {1 0 1}

cleanupTests
