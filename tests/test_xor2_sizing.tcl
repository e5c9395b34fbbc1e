# XOR sizing runner
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root cells xor2 sizing.tcl]

# Read the case log with the grid it holds
set xor2_sizing::sis {1}
set xor2_sizing::wncs {0.84}
set xor2_sizing::wpxs {0.65 1.3}
set xor2_sizing::wpos {0.65}
set fd [open [file join $cases xor2_sizing_log.txt]]; set log [read $fd]; close $fd
proc parse {text} { xor2_sizing::points [zoted::spice::values $text] tt }
proc edit {pattern replacement} { regsub -line $pattern $::log $replacement }

# A point of the case log, for the checks of a single point
set good [lindex [parse $log] 0]
proc with {args} { dict merge $::good [dict create {*}$args] }
proc check {p} { xor2_sizing::check_point $p case }

# A point for the choice: only the fields that choose reads
proc pt {si wnc wpx wpo wr wf} {
    dict create si $si wnc $wnc wpx $wpx wpo $wpo width_rise $wr width_fall $wf
}
proc pick {results} { lindex [xor2_sizing::choose $results] 0 }

# --- reading a session ---------------------------------------------------

test xor2-log-1 {the case log reads as two points, each with its own crossing times} -body {
    set points [parse $log]
    foreach q $points { if {[dict get $q wpx] == 1.3} { set p $q } }
    list [llength $points] [dict get $p tx_rise1] [dict get $p tx_fall2] [dict get $p cin_b_fall] [dict get $p vdd]
} -result {2 1.54741E-07 2.57077E-06 1.73576E-15 0.5}

test xor2-log-2 {an absent measure fails, naming it} -body {
    parse [edit {^tx_fall2_k2 = .*$} ""]
} -returnCodes error -match glob -result "*point 2 lacks tx_fall2_k2*"

test xor2-log-3 {a failed measure fails, naming it} -body {
    parse [edit {^tb_rise_k1 = .*$} "tb_rise_k1 = failed"]
} -returnCodes error -match glob -result "*point 1 lacks tb_rise_k1*"

test xor2-log-4 {a garbled value fails as an absent one} -body {
    parse [edit {^cin_a_rise_k2 = (.*)$} {cin_a_rise_k2 = \1x}]
} -returnCodes error -match glob -result "*lacks cin_a_rise_k2*"

test xor2-log-5 {a log with a grid point short fails} -body {
    set xor2_sizing::wpxs {0.65 1.3 2.0}
    parse $log
} -cleanup {
    set xor2_sizing::wpxs {0.65 1.3}
} -returnCodes error -match glob -result "*not the grid*"

test xor2-log-6 {a log without vdd fails} -body {
    parse [edit {^vdd = .*$} ""]
} -returnCodes error -match glob -result "*lacks vdd*"

test xor2-log-7 {a log that names a point's size but none of its figures fails} -body {
    parse [string map {"td_rise_k2" "xx_k2"} $log]
} -returnCodes error -match glob -result "*point 2 lacks td_rise_k2*"

# --- one point's edges --------------------------------------------------

test xor2-edge-1 {the case point passes its checks} -body {
    check $good
} -result {}

test xor2-edge-2 {rising and falling D swapped fails} -body {
    check [with td_rise [dict get $good td_fall] td_fall [dict get $good td_rise]]
} -returnCodes error -match glob -result "*td_rise (2.04859E-06) is not before tx_rise1*out of place*"

test xor2-edge-3 {the two pulses swapped fails} -body {
    check [with tx_rise1 [dict get $good tx_rise2] tx_fall1 [dict get $good tx_fall2] \
                tx_rise2 [dict get $good tx_rise1] tx_fall2 [dict get $good tx_fall1]]
} -returnCodes error -match glob -result "*tx_fall1 * is not before td_fall*"

test xor2-edge-4 {a pulse that falls before it rises fails} -body {
    check [with tx_fall1 1.0e-7]
} -returnCodes error -match glob -result "*tx_rise1 * is not before tx_fall1*"

test xor2-edge-5 {B rising before D rises fails} -body {
    check [with tb_rise 4.0e-8]
} -returnCodes error -match glob -result "*tb_rise (4.0e-8) is not after td_rise*"

test xor2-edge-6 {AN falling after D falls fails} -body {
    check [with tan_fall 2.1e-6]
} -returnCodes error -match glob -result "*tan_fall (2.1e-6) is not before td_fall*"

test xor2-edge-7 {BN rising before B falls fails} -body {
    check [with tbn_rise 2.2e-6]
} -returnCodes error -match glob -result "*tbn_rise (2.2e-6) is not after tb_fall*"

test xor2-peak-1 {a pulse at 95 % of vdd passes; just below fails} -body {
    list [catch {check [with xpk2 0.475]}] \
         [catch {check [with xpk2 0.4749]} msg] [string match "*pulse 2 peaks at 0.4749 V, below 95 %*" $msg]
} -result {0 1 1}

test xor2-settle-1 {X at 5 % of vdd at the end of a half passes; just past it fails} -body {
    list [catch {check [with xend1 0.025]}] \
         [catch {check [with xend1 0.0251]} msg] [string match "*ended half 1 at 0.0251 V, not within 5 % of 0*" $msg]
} -result {0 1 1}

test xor2-cin-1 {an input charge that is not positive fails} -body {
    check [with cin_b_rise -1e-16]
} -returnCodes error -match glob -result "*cin_b_rise is -1e-16, not positive*"

# --- the figures --------------------------------------------------------

test xor2-derive-1 {widths, delays and tau each come from their own edge} -body {
    set p [with td_rise 10 tx_rise1 13 tx_fall1 40 tb_rise 30 tan_fall 12 tbn_fall 33 \
                td_fall 100 tx_rise2 107 tx_fall2 150 tb_fall 125 tan_rise 104 tbn_rise 129]
    set d [xor2_sizing::derive $p]
    lmap f {width_rise width_fall delay_rise delay_fall tau_rise tau_fall inv_a_fall inv_a_rise inv_b_fall inv_b_rise} {dict get $d $f}
} -result {27 43 3 7 20 25 2 4 3 4}

test xor2-derive-2 {Cin of each input is the mean of its two edges} -body {
    set d [xor2_sizing::derive [with cin_a_rise 3e-15 cin_a_fall 1e-15 cin_b_rise 2e-15 cin_b_fall 4e-15]]
    list [format %.3g [dict get $d cin_a]] [format %.3g [dict get $d cin_b]]
} -result {2e-15 3e-15}

test xor2-ratio-1 {the ratio is rising-D width over falling-D width, whichever is larger} -body {
    list [xor2_sizing::ratio [pt 1 0.84 1.3 0.65 2.0 1.0]] [xor2_sizing::ratio [pt 1 0.84 1.3 0.65 1.0 2.0]]
} -result {2.0 0.5}

test xor2-imbalance-1 {a ratio and its inverse are as far from 1} -body {
    list [xor2_sizing::imbalance 0.8] [xor2_sizing::imbalance 1.25]
} -result {1.25 1.25}

test xor2-imbalance-2 {a ratio that is zero or not a number fails} -body {
    list [catch {xor2_sizing::imbalance 0}] [catch {xor2_sizing::imbalance abc}]
} -result {1 1}

# --- the choice --------------------------------------------------------

test xor2-choose-1 {the worse corner decides, whichever order the corners and points come in} -body {
    # P is better at tt (1.02) but worse at ss (1.10); Q is 1.08 and 1.05
    set p [pt 1 0.84 0.65 0.65 1.02 1.0]; set q [pt 2 1.26 2.0 0.65 1.08 1.0]
    set ps [pt 1 0.84 0.65 0.65 1.10 1.0]; set qs [pt 2 1.26 2.0 0.65 1.05 1.0]
    list [pick [dict create tt [list $p $q] ss [list $ps $qs]]] \
         [pick [dict create ss [list $qs $ps] tt [list $q $p]]]
} -result {2/1.26/2.00/0.65 2/1.26/2.00/0.65}

test xor2-choose-2 {a rising-D pulse 10 % long beats one 10 % short (1.10 against 1/0.90), in both orders} -body {
    set short [pt 1 0.84 0.65 0.65 0.90 1.0]; set long [pt 2 0.84 1.3 0.65 1.10 1.0]
    list [pick [dict create tt [list $short $long]]] [pick [dict create tt [list $long $short]]]
} -result {2/0.84/1.30/0.65 2/0.84/1.30/0.65}

test xor2-choose-3 {a falling-D pulse too long counts as much as a rising-D one, in both orders} -body {
    set a [pt 1 0.84 0.65 0.65 1.0 1.06]; set b [pt 1 0.84 1.3 0.65 1.05 1.0]
    list [pick [dict create tt [list $a $b]]] [pick [dict create tt [list $b $a]]]
} -result {1/0.84/1.30/0.65 1/0.84/1.30/0.65}

test xor2-choose-4 {equal ratios go to the smaller input inverters, in both orders} -body {
    set a [pt 1 1.26 2.0 1.3 1.05 1.0]; set b [pt 2 0.84 0.65 0.65 1.05 1.0]
    list [pick [dict create tt [list $a $b]]] [pick [dict create tt [list $b $a]]]
} -result {1/1.26/2.00/1.30 1/1.26/2.00/1.30}

test xor2-choose-5 {the returned worst is the worse corner's max(r, 1/r)} -body {
    set p [pt 1 0.84 0.65 0.65 1.02 1.0]; set ps [pt 1 0.84 0.65 0.65 0.8 1.0]
    format %.3f [lindex [xor2_sizing::choose [dict create tt [list $p] ss [list $ps]]] 1]
} -result 1.250

test xor2-choose-6 {a point missing at one corner fails} -body {
    xor2_sizing::choose [dict create tt [list [pt 1 0.84 0.65 0.65 1 1] [pt 2 0.84 0.65 0.65 1 1]] \
                                     ss [list [pt 1 0.84 0.65 0.65 1 1]]]
} -returnCodes error -match glob -result "*point 2/0.84/0.65/0.65 is not at every corner*"

test xor2-choose-7 {nothing to choose from fails} -body {
    xor2_sizing::choose [dict create tt {}]
} -returnCodes error -match glob -result "*no point*"

# --- the drawn sizes ----------------------------------------------------

test xor2-drawn-1 {the committed CDL reads as the sizes of one grid point} -body {
    set d [xor2_sizing::drawn $xor2_sizing::cdl]
    list [dict get $d si] [dict get $d wpd] [dict get $d wno] \
        [expr {[dict get $d wnc] > 0}] [expr {[dict get $d wpx] > [dict get $d wpd]}]
} -result {2 0.42 0.42 1 1}

test xor2-drawn-2 {a CDL with one output pull-down fails} -body {
    xor2_sizing::drawn [file join $cases xor2_one_output_finger.cdl]
} -returnCodes error -match glob -result "*1 output pull-downs, not 2*"

test xor2-drawn-3 {a CDL whose input inverters are no multiple of the unit fails} -body {
    xor2_sizing::drawn [file join $cases xor2_odd_inverter.cdl]
} -returnCodes error -match glob -result "*not a multiple of the unit 0.42/0.65*"

test xor2-drawn-4 {a CDL that cannot be read fails} -body {
    xor2_sizing::drawn [file join $cases no_such.cdl]
} -returnCodes error -match glob -result "*cannot read*"

cleanupTests
