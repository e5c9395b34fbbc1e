# Tests of the DLY4 sizing runner
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root cells dly sizing.tcl]

# Read the case logs with the candidates and windows they hold
set all $dly_sizing::candidates
set dly_sizing::candidates [dict filter $dly_sizing::candidates key h1 h8]
set dly_sizing::ladder {0.03 1}
proc slurp {name} {
    set fd [open [file join $::cases $name]]; set text [read $fd]; close $fd
    return $text
}
set log25 [slurp dly_sizing_log_tt_25.txt]
set log40 [slurp dly_sizing_log_tt_m40.txt]
proc edit {text pattern replacement} { regsub -line $pattern $text $replacement }

# A session with only what the figures read: P1's reset and each
# candidate's delays, or none where X did not settle
proc session {p1 args} {
    set c [dict create]
    foreach {name dr} $args {
        if {$dr eq ""} {
            dict set c $name {settled 0}
        } else {
            dict set c $name [dict create settled 1 dr $dr df $dr]
        }
    }
    return [dict create p1_reset $p1 candidates $c]
}
proc stage {wn} { dict create p hvt wp 1 lp 0.15 n lvt wn $wn ln 0.15 }
proc chosen {sessions candidates} {
    lassign [dly_sizing::choose $sessions $candidates] name figure
    list $name [format %.3f $figure]
}

# --- reading a session ---------------------------------------------------

test dly-log-1 {the tt 25 C log reads as P1's figures, one unsettled and one settled candidate} -body {
    set s [dly_sizing::readlog $log25 tt_25]
    list [dict get $s p1_reset] [dict get $s candidates h1 settled] [dict get $s candidates h8 settled] \
        [dict get $s candidates h8 window] [dict get $s candidates h8 dr] [dict get $s candidates h8 df]
} -result {1.71841E-06 0 1 2 6.87138E-07 6.87004E-07}

test dly-log-2 {a candidate is read from the shortest window in which X settles} -body {
    # h8 settles in window 1 here, with its window-2 figures moved there
    set text $log25
    foreach f {dr df ta_rise tx_rise ta_fall tx_fall} {
        set text [edit $text "^${f}_c2_w2 = " "${f}_c2_w1 = "]
    }
    set text [edit $text {^xend1_c2_w1 = .*$} "xend1_c2_w1 = 0.49"]
    set text [edit $text {^step_w1 = .*$} "step_w1 = 5.2e-12"]
    set s [dly_sizing::readlog $text tt_25]
    list [dict get $s candidates h8 window] [dict get $s candidates h8 dr]
} -result {1 6.87138E-07}

test dly-log-3 {a settled candidate without its rise delay fails, naming it} -body {
    dly_sizing::readlog [edit $log25 {^dr_c2_w2 = .*$} ""] tt_25
} -returnCodes error -match glob -result "*candidate h8 window 2 lacks dr_c2_w2*"

test dly-log-4 {a failed measure fails as an absent one} -body {
    dly_sizing::readlog [edit $log25 {^tx_fall_c2_w2 = .*$} "tx_fall_c2_w2 = failed"] tt_25
} -returnCodes error -match glob -result "*lacks tx_fall_c2_w2*"

test dly-log-5 {a log without P1's reset time fails} -body {
    dly_sizing::readlog [regsub -all -line {^p1_reset\s*=.*$} $log25 ""] tt_25
} -returnCodes error -match glob -result "*tt_25 lacks p1_reset*"

test dly-log-6 {a garbled end level fails as an absent one} -body {
    dly_sizing::readlog [edit $log25 {^xend1_c1_w2 = (.*)$} {xend1_c1_w2 = \1x}] tt_25
} -returnCodes error -match glob -result "*lacks xend1_c1_w2*"

test dly-log-7 {X at 95 % of vdd at the end of the first half settles; just below it does not} -body {
    set at [dly_sizing::readlog [edit $log25 {^xend1_c2_w2 = .*$} "xend1_c2_w2 = 0.475"] tt_25]
    set below [dly_sizing::readlog [edit $log25 {^xend1_c2_w2 = .*$} "xend1_c2_w2 = 0.4749"] tt_25]
    list [dict get $at candidates h8 settled] [dict get $below candidates h8 settled]
} -result {1 0}

test dly-log-8 {a held current that is not positive fails} -body {
    dly_sizing::readlog [edit $log25 {^p1_ihold = .*$} "p1_ihold = -1.24521E-09"] tt_25
} -returnCodes error -match glob -result "*p1_ihold is -1.24521E-09, not positive*"

# --- a point's values are its own ---------------------------------------

test dly-point-1 {the tt -40 C log read as tt 25 C fails on its temperature} -body {
    dly_sizing::readlog $log40 tt_25
} -returnCodes error -match glob -result "*tt_25: the log ran at temp -40 C, not 25 C*"

test dly-point-2 {the tt 25 C log read as tt -40 C fails, and as ss -40 C fails on its corner} -body {
    list [catch {dly_sizing::readlog $log25 tt_m40} a] [string match "*not -40 C*" $a] \
         [catch {dly_sizing::readlog $log25 ss_m40} b] [string match "*of corner tt, not ss*" $b]
} -result {1 1 1 1}

test dly-point-3 {a log whose echoed temperature differs from ngspice's own fails} -body {
    dly_sizing::readlog [edit $log25 {^tempc = .*$} "tempc = 100"] tt_25
} -returnCodes error -match glob -result "*tempc 100 C, not 25 C*"

test dly-point-4 {each ratio divides by its own point's P1 reset time} -body {
    set s25 [dly_sizing::readlog $log25 tt_25]
    set s40 [dly_sizing::readlog $log40 tt_m40]
    list [format %.4f [dly_sizing::ratio $s25 h8]] [format %.4f [dly_sizing::ratio $s40 h8]] \
         [format %.4f [dly_sizing::ratio $s40 h1]] [dly_sizing::ratio $s25 h1]
} -result {0.3999 0.1154 0.3266 {}}

test dly-point-5 {the tracking figure over two real sessions} -body {
    set s [dict create tt_25 [dly_sizing::readlog $log25 tt_25] tt_m40 [dly_sizing::readlog $log40 tt_m40]]
    list [format %.3f [dly_sizing::tracking $s h8]] [dly_sizing::tracking $s h1]
} -result {3.465 {}}

# --- edges ------------------------------------------------------------

set good [dict get [dly_sizing::readlog $log25 tt_25] candidates h8]
set window {half 1.71841E-06 step 1.73559E-10}
proc with {args} { dict merge $::good [dict create {*}$args] }

test dly-edge-1 {the case candidate passes its checks} -body {
    dly_sizing::check_candidate $good $window case
} -result {}

test dly-edge-2 {rise and fall delays swapped fail, the rise being the slower} -body {
    dly_sizing::check_candidate [with dr 6e-07 df 7e-07 tx_rise 1.124516E-06 tx_fall 2.9888E-06] $window swapped
} -returnCodes error -match glob -result "*dr (6e-07) is not tx_rise - ta_rise*swapped*"

test dly-edge-3 {rise and fall delays swapped fail, the fall being the slower} -body {
    dly_sizing::check_candidate [with dr 7e-07 df 6e-07 tx_rise 1.024516E-06 tx_fall 3.0888E-06] $window swapped
} -returnCodes error -match glob -result "*dr (7e-07) is not tx_rise - ta_rise*swapped*"

test dly-edge-3b {the same delays in their right places pass} -body {
    dly_sizing::check_candidate [with dr 7e-07 df 6e-07 tx_rise 1.124516E-06 tx_fall 2.9888E-06] $window right
} -result {}

test dly-edge-4 {X rising after A falls fails} -body {
    dly_sizing::check_candidate [with tx_rise 2.5e-06 dr 2.07548E-06] $window late
} -returnCodes error -match glob -result "*tx_rise * is not before ta_fall*out of place*"

test dly-edge-5 {X falling before A falls fails} -body {
    dly_sizing::check_candidate [with tx_fall 2.3e-06] $window early
} -returnCodes error -match glob -result "*ta_fall * is not before tx_fall*out of place*"

test dly-edge-6 {a delay of 50 steps passes; just under it fails} -body {
    set step [expr {6.87004E-07 / 50 * (1 - 1e-9)}]
    list [catch {dly_sizing::check_candidate $good [dict create half 1 step $step] at}] \
         [catch {dly_sizing::check_candidate $good [dict create half 1 step [expr {$step * 1.001}]] under} msg] \
         [string match "*fewer than 50 steps*" $msg]
} -result {0 1 1}

test dly-edge-7 {a P1 reset time that is not K's crossing less the gate's fails} -body {
    dly_sizing::readlog [edit $log25 {^p1_tg = .*$} "p1_tg = 2.2E-07"] tt_25
} -returnCodes error -match glob -result "*P1's reset time 1.71841E-06 is not K's 90 % crossing less the gate's edge*"

test dly-edge-8 {K at 50 % no sooner than at 90 % fails} -body {
    dly_sizing::readlog [regsub -all -line {^p1_half\s*=.*$} $log25 "p1_half = 1.8E-06"] tt_25
} -returnCodes error -match glob -result "*K reached 50 % (1.8E-06) no sooner than 90 %*"

# --- the figures and the choice ----------------------------------------

test dly-spread-1 {the tracking figure is the largest ratio over the smallest, in any order} -body {
    list [dly_sizing::spread {0.5 0.25 0.4}] [dly_sizing::spread {0.25 0.4 0.5}] [dly_sizing::spread {0.4 0.5 0.25}]
} -result {2.0 2.0 2.0}

test dly-spread-2 {a ratio missing at one point leaves no figure; a garbled one fails} -body {
    list [dly_sizing::spread {0.5 {} 0.4}] [catch {dly_sizing::spread {0.5 abc}}] [catch {dly_sizing::spread {0.5 0}}] \
         [catch {dly_sizing::spread {}}]
} -result {{} 1 1 1}

test dly-tracking-1 {the tracking figure uses rise delays, or fall delays when asked} -body {
    set a [dict create p1_reset 1.0 candidates {c {settled 1 dr 0.5 df 0.2}}]
    set b [dict create p1_reset 2.0 candidates {c {settled 1 dr 0.5 df 0.8}}]
    set s [dict create p1 $a p2 $b]
    list [dly_sizing::tracking $s c] [dly_sizing::tracking $s c df]
} -result {2.0 2.0}

test dly-tracking-2 {rise over P1, not P1 over rise: the ratio of the slower cell is the larger} -body {
    dly_sizing::ratio [session 2.0 c 1.0] c
} -result 0.5

set two [dict create c1 [list [stage 0.42] [stage 0.42]] c2 [list [stage 1.26] [stage 0.42]]]

test dly-choose-1 {the least tracking figure wins, whichever candidate is listed first} -body {
    # c1 tracks 0.5/0.2 = 2.5, c2 tracks 0.6/0.4 = 1.5
    set s [dict create a [session 1.0 c1 0.5 c2 0.6] b [session 1.0 c1 0.2 c2 0.4]]
    set r [dict create c2 [dict get $two c2] c1 [dict get $two c1]]
    list [chosen $s $two] [chosen $s $r]
} -result {{c2 1.500} {c2 1.500}}

test dly-choose-2 {the least figure wins the other way round too} -body {
    set s [dict create a [session 1.0 c1 0.6 c2 0.5] b [session 1.0 c1 0.4 c2 0.2]]
    set r [dict create c2 [dict get $two c2] c1 [dict get $two c1]]
    list [chosen $s $two] [chosen $s $r]
} -result {{c1 1.500} {c1 1.500}}

test dly-choose-3 {figures within 1 % go to the smaller gate area, in both orders} -body {
    # c2 (the larger area) tracks 1.5, c1 1.5 x 1.0098
    set s [dict create a [session 1.0 c1 0.6059 c2 0.6] b [session 1.0 c1 0.4 c2 0.4]]
    set r [dict create c2 [dict get $two c2] c1 [dict get $two c1]]
    list [lindex [dly_sizing::choose $s $two] 0] [lindex [dly_sizing::choose $s $r] 0]
} -result {c1 c1}

test dly-choose-4 {a figure just past 1 % of the least loses despite the smaller area} -body {
    set s [dict create a [session 1.0 c1 0.6061 c2 0.6] b [session 1.0 c1 0.4 c2 0.4]]
    set r [dict create c2 [dict get $two c2] c1 [dict get $two c1]]
    list [lindex [dly_sizing::choose $s $two] 0] [lindex [dly_sizing::choose $s $r] 0]
} -result {c2 c2}

test dly-choose-5 {a candidate that does not settle at one point is not chosen} -body {
    set s [dict create a [session 1.0 c1 0.5 c2 0.6] b [session 1.0 c1 0.5 c2 {}]]
    chosen $s $two
} -result {c1 1.000}

test dly-choose-6 {no candidate settling at every point fails} -body {
    set s [dict create a [session 1.0 c1 {} c2 0.6] b [session 1.0 c1 0.5 c2 {}]]
    dly_sizing::choose $s $two
} -returnCodes error -match glob -result "*no candidate settles at every point*"

test dly-choose-7 {a candidate absent from one session fails} -body {
    set s [dict create a [session 1.0 c1 0.5 c2 0.6] b [session 1.0 c1 0.5]]
    dly_sizing::choose $s $two
} -returnCodes error -match glob -result "*candidate c2 is not in the session of b*"

test dly-area-1 {gate area sums W x L over both stages} -body {
    format %.4f [dly_sizing::area [dict get $two c2]]
} -result 0.5520

# --- the deck and the drawn cell ------------------------------------------

test dly-deck-1 {each chain is driver, DUT and load of the same two stages} -body {
    set text [dly_sizing::chains]
    list [regexp -all -line {^X[dul]1[ab] .* stage_hvt_lvt wp=1 lup=0.15 wn=0.42 ldn=0.15$} $text] \
         [regexp -all -line {^X[dul]2[ab] .* stage_hvt_lvt wp=0.42 lup=0.15 wn=0.42 ldn=0.15$} $text] \
         [regexp -line {^Xu1a a1 um1 } $text] [regexp -line {^Xu1b um1 x1 } $text] [regexp -line {^Xl1a x1 } $text]
} -result {6 6 1 1 1}

test dly-deck-2 {an unknown device kind fails} -body {
    set dly_sizing::candidates [dict create bad [list [dict create p uvt wp 1 lp 0.15 n lvt wn 0.42 ln 0.15] [stage 0.42]]]
    dly_sizing::chains
} -cleanup {
    set dly_sizing::candidates [dict filter $::all key h1 h8]
} -returnCodes error -match glob -result "*no p-device kind 'uvt'*"

test dly-drawn-1 {the committed CDL reads as two stages of hvt pull-ups} -body {
    set d [dly_sizing::drawn $dly_sizing::cdl]
    list [dict get [lindex $d 0] p] [dict get [lindex $d 1] p] [dict get [lindex $d 0] lp] [dict get [lindex $d 1] n]
} -result {hvt hvt 0.15 lvt}

test dly-drawn-2 {the committed CDL holds the chosen candidate of the committed report} -body {
    set fd [open $dly_sizing::report]; set text [read $fd]; close $fd
    regexp -line {^Candidate (\S+),} $text -> name
    dly_sizing::same [dly_sizing::drawn $dly_sizing::cdl] [dict get $::all $name]
} -result 1

test dly-drawn-3 {a CDL that cannot be read fails} -body {
    dly_sizing::drawn [file join $cases no_such.cdl]
} -returnCodes error -match glob -result "*cannot read*"

cleanupTests
