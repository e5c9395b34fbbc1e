# TDTB margin bench's counting
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build test tdtb_count]
source [file join $root benches tdtb_count.tcl]

source [file join $root tests cases tdtb_run_values.tcl]

proc counts {v} {
    set r [tdtb::figures $v]
    list [dict get $r false_errors] [dict get $r missed_errors] [dict get $r wrong_q]
}

test count-1 {the bench's schedule on a right cell counts nothing} -body {
    counts [run_values $good_edges $good_errors $good_qs]
} -result {0 0 0}

test count-1a {the bench's schedule is what its own edges ask} -body {
    set r [tdtb::figures [run_values $good_edges $good_errors $good_qs] $tdtb::schedule]
    dict get $r false_errors
} -result 0

test count-1b {a case whose D edge lands in a band, against the schedule, fails the run} -body {
    set edges [lreplace $good_edges 3 3 523e-6]
    tdtb::figures [run_values $edges $good_errors $good_qs] $tdtb::schedule
} -returnCodes error -match glob -result "*cycle 5's D edges ask 'band'*wants 'error'*"

test count-2 {ERROR stuck high counts a false error in every quiet cycle and the quiet window} -body {
    counts [run_values $good_edges [lrepeat 9 0.5] $good_qs quiet_error 0.5]
} -result {7 0 0}

test count-3 {ERROR stuck low counts every late case as missed} -body {
    counts [run_values $good_edges [lrepeat 9 0] $good_qs]
} -result {0 3 0}

test count-4 {an ERROR that never resets is a false error in each clean cycle after it} -body {
    counts [run_values $good_edges {0 0 0 0.5 0.5 0.5 0.5 0.5 0.5} $good_qs]
} -result {3 0 0}

test count-5 {a Q that holds its first D is wrong wherever D has moved} -body {
    counts [run_values $good_edges $good_errors [lrepeat 9 0]]
} -result {0 0 5}

# The bands in the first cycle: CLKD rises at 120 us and falls at 170 us;
# each case moves one D edge by a step of 1 ns
test count-6 {a D edge one step past the band with no ERROR is missed; one step inside is not} -body {
    set step 1e-9
    set inside [run_values [list [expr {125e-6 - $step}]] [lrepeat 9 0] [lrepeat 9 0.5]]
    set outside [run_values [list [expr {125e-6 + $step}]] [lrepeat 9 0] [lrepeat 9 0.5]]
    list [counts $inside] [counts $outside]
} -result {{0 0 0} {0 1 0}}

test count-7 {a D edge one step before the band with ERROR is false; one step inside is not} -body {
    set step 1e-9
    set before [run_values [list [expr {115e-6 - $step}]] {0.5 0 0 0 0 0 0 0 0} [lrepeat 9 0.5]]
    set inside [run_values [list [expr {115e-6 + $step}]] {0.5 0 0 0 0 0 0 0 0} [lrepeat 9 0.5]]
    list [counts $before] [counts $inside]
} -result {{1 0 0} {0 0 0}}

test count-8 {after CLKD's fall: ERROR is false one step past the hold band, free one step inside} -body {
    set step 1e-9
    set inside [run_values [list [expr {175e-6 - $step}]] {0.5 0 0 0 0 0 0 0 0} {0 0.5 0.5 0.5 0.5 0.5 0.5 0.5 0.5}]
    set past [run_values [list [expr {175e-6 + $step}]] {0.5 0 0 0 0 0 0 0 0} {0 0.5 0.5 0.5 0.5 0.5 0.5 0.5 0.5}]
    list [counts $inside] [counts $past]
} -result {{0 0 0} {1 0 0}}

test count-9 {Q must take a D edge just before half the setup time before CLK's fall, and may miss one just after} -body {
    set step 1e-9
    set before [run_values [list [expr {149e-6 - $step}]] {0.5 0 0 0 0 0 0 0 0} {0 0.5 0.5 0.5 0.5 0.5 0.5 0.5 0.5}]
    set after [run_values [list [expr {149e-6 + $step}]] {0.5 0 0 0 0 0 0 0 0} {0 0.5 0.5 0.5 0.5 0.5 0.5 0.5 0.5}]
    list [counts $before] [counts $after]
} -result {{0 0 1} {0 0 0}}

test count-10 {window margin takes the later of RP's end and PULSE's end, either way round} -body {
    set a [tdtb::figures [run_values $good_edges $good_errors $good_qs rp_width_ns 3000 pulse_width_ns 1000]]
    set b [tdtb::figures [run_values $good_edges $good_errors $good_qs rp_width_ns 1000 pulse_width_ns 3000]]
    list [dict get $a window_margin_ns] [dict get $b window_margin_ns]
} -result {16900 16900}

test count-11 {the swing is the least clean level, from a cycle or from the quiet window} -body {
    set a [tdtb::figures [run_values $good_edges {0 0.02 0 0.5 0.5 0 0.5 0 0} $good_qs quiet_error 0.01]]
    set b [tdtb::figures [run_values $good_edges {0 0.01 0 0.5 0.5 0 0.5 0 0} $good_qs quiet_error 0.02]]
    list [format %.2f [dict get $a error_swing_pct]] [format %.2f [dict get $b error_swing_pct]]
} -result {96.00 96.00}

test count-12 {clkd_fo4 and reset_fo4 are in FO4 delays of the same run} -body {
    set r [tdtb::figures [run_values $good_edges $good_errors $good_qs]]
    list [format %.1f [dict get $r clkd_fo4]] [format %.1f [dict get $r reset_fo4]] [format %.1f [dict get $r k_reset_ns]]
} -result {200.0 12.0 400.0}

test count-13 {a run without a reset measure gives no reset_fo4, and says so} -body {
    set v [dict remove [run_values $good_edges $good_errors $good_qs] reset_ns_raw]
    set r [tdtb::figures $v]
    list [dict exists $r reset_fo4] [dict exists $r clkd_fo4]
} -result {0 1}

test count-14 {a missing cycle end fails, naming it} -body {
    tdtb::figures [dict remove [run_values $good_edges $good_errors $good_qs] error_end_5]
} -returnCodes error -match glob -result "*printed no error_end_5*"

test count-15 {D edges out of order fail} -body {
    tdtb::figures [run_values {200e-6 190e-6} $good_errors $good_qs]
} -returnCodes error -match glob -result "*does not follow*"

test count-16 {a quiet window whose CLKD was low fails} -body {
    tdtb::figures [run_values $good_edges $good_errors $good_qs quiet_clkd 0.1]
} -returnCodes error -match glob -result "*tested nothing*"

test count-17 {a CLKD rise outside its cycle fails} -body {
    tdtb::figures [run_values $good_edges $good_errors $good_qs clkd_rise_3 500e-6]
} -returnCodes error -match glob -result "*clkd_rise_3*outside cycle 3*"

test count-18 {a log that cannot be read fails; a garbled value is no value} -setup {
    file mkdir $work
    set log [file join $work garbled.log]
    set fd [open $log w]; puts $fd "guard_ns = 5e3x\nvdd_v = 0.5"; close $fd
} -body {
    list [catch {tdtb::read_log [file join $work nokit.log]} m1] [string match "*cannot read*" $m1] \
        [dict keys [tdtb::read_log $log]]
} -result {1 1 vdd_v}

# CLKD falls at 170 us in the first cycle: a late D edge one step before it
# must raise ERROR, one step after it lies in the hold band
test count-19 {a D edge one step before CLKD's fall is a late change; one step after it is not} -body {
    set step 1e-9
    set qs {0 0.5 0.5 0.5 0.5 0.5 0.5 0.5 0.5}
    set before [run_values [list [expr {170e-6 - $step}]] [lrepeat 9 0] $qs]
    set after [run_values [list [expr {170e-6 + $step}]] [lrepeat 9 0] $qs]
    list [counts $before] [counts $after]
} -result {{0 1 0} {0 0 0}}

# CLK falls at 150 us and Q's guard ends a guard (5 us) later: a D edge one
# step inside the guard leaves Q free, one step past it must not move Q
test count-20 {a D edge one step inside Q's guard after CLK's fall leaves Q free; one step past it does not} -body {
    set step 1e-9
    set errors {0.5 0 0 0 0 0 0 0 0}
    set qs {0.5 0.5 0.5 0.5 0.5 0.5 0.5 0.5 0.5}
    set inside [run_values [list [expr {155e-6 - $step}]] $errors $qs]
    set past [run_values [list [expr {155e-6 + $step}]] $errors $qs]
    list [counts $inside] [counts $past]
} -result {{0 0 0} {0 0 1}}

test count-21 {a run that fell back on a substituted PULSE or RP gives no window margin} -body {
    set a [tdtb::figures [run_values $good_edges $good_errors $good_qs pulse_fallback 1 fallbacks 1]]
    set b [tdtb::figures [run_values $good_edges $good_errors $good_qs rp_fallback 1 fallbacks 2]]
    set c [tdtb::figures [run_values $good_edges $good_errors $good_qs]]
    list [dict exists $a window_margin_ns] [dict get $a substituted] \
        [dict exists $b window_margin_ns] [dict get $b substituted] \
        [dict exists $c window_margin_ns] [dict get $a false_errors]
} -result {0 PULSE 0 RP 1 0}

test count-22 {the counting script on a log with the fallback flag prints no window margin, and says why} -setup {
    file mkdir $work
    set log [file join $work fallback.log]
    set fd [open $log w]
    dict for {k v} [run_values $good_edges $good_errors $good_qs pulse_fallback 1 fallbacks 1] { puts $fd "$k = $v" }
    close $fd
} -body {
    set out [exec tclsh [file join $root benches tdtb_count.tcl] $log]
    list [regexp -line {^window_margin_ns = } $out] [regexp -line {^no window_margin_ns: .*could not measure PULSE} $out] \
        [regexp -line {^false_errors = 0$} $out]
} -result {0 1 1}

test count-23 {a log without a fallback flag fails; a flag other than 0 or 1 fails} -body {
    set v [run_values $good_edges $good_errors $good_qs]
    list [catch {tdtb::figures [dict remove $v rp_fallback]} m1] [string match "*printed no rp_fallback*" $m1] \
        [catch {tdtb::figures [dict replace $v pulse_fallback 0.5]} m2] [string match "*pulse_fallback is 0.5*" $m2]
} -result {1 1 1 1}

test count-24 {fallbacks must be a count from 0 to 6: missing, fractional, negative or above 6 fails} -body {
    set v [run_values $good_edges $good_errors $good_qs]
    set f [dict replace $v pulse_fallback 1 rp_fallback 1]
    list [catch {tdtb::figures [dict remove $v fallbacks]} m1] [string match "*printed no fallbacks*" $m1] \
        [catch {tdtb::figures [dict replace $f fallbacks 1.5]} m2] [string match "*fallbacks is 1.5, not a count from 0 to 6*" $m2] \
        [catch {tdtb::figures [dict replace $f fallbacks -1]} m3] [string match "*fallbacks is -1, not a count*" $m3] \
        [catch {tdtb::figures [dict replace $f fallbacks 7]} m4] [string match "*fallbacks is 7, not a count*" $m4] \
        [dict get [tdtb::figures [dict replace $f fallbacks 6]] fallbacks] [dict get [tdtb::figures $v] fallbacks]
} -result {1 1 1 1 1 1 1 1 6 0}

test count-25 {fallbacks against the flags: 0 with a flag set fails, above 0 with neither fails, one step in agreement passes} -body {
    set v [run_values $good_edges $good_errors $good_qs]
    list [catch {tdtb::figures [dict replace $v pulse_fallback 1]} m1] [string match "*fallbacks is 0, but pulse_fallback is 1" $m1] \
        [catch {tdtb::figures [dict replace $v rp_fallback 1]} m2] [string match "*fallbacks is 0, but rp_fallback is 1" $m2] \
        [catch {tdtb::figures [dict replace $v pulse_fallback 1 rp_fallback 1]} m3] [string match "*but pulse_fallback and rp_fallback are 1" $m3] \
        [catch {tdtb::figures [dict replace $v fallbacks 1]} m4] [string match "*fallbacks is 1, but pulse_fallback and rp_fallback are both 0" $m4] \
        [dict get [tdtb::figures [dict replace $v fallbacks 1 rp_fallback 1]] substituted]
} -result {1 1 1 1 1 1 1 1 RP}

test count-26 {the counting script on a log with a garbled or missing fallbacks exits 1, naming it} -setup {
    file mkdir $work
    set v [run_values $good_edges $good_errors $good_qs]
    set garbled [file join $work fallbacks_garbled.log]
    set fd [open $garbled w]; dict for {k x} [dict replace $v fallbacks two] { puts $fd "$k = $x" }; close $fd
    set missing [file join $work fallbacks_missing.log]
    set fd [open $missing w]; dict for {k x} [dict remove $v fallbacks] { puts $fd "$k = $x" }; close $fd
    set right [file join $work fallbacks_right.log]
    set fd [open $right w]; dict for {k x} $v { puts $fd "$k = $x" }; close $fd
} -body {
    set script [file join $root benches tdtb_count.tcl]
    list [catch {exec tclsh $script $garbled} m1] [string match "*printed no fallbacks*" $m1] \
        [catch {exec tclsh $script $missing} m2] [string match "*printed no fallbacks*" $m2] \
        [catch {exec tclsh $script $right} m3] [regexp -line {^window_margin_ns = 17900$} $m3] [regexp -line {^fallbacks} $m3]
} -result {1 1 1 1 0 1 0}

cleanupTests
