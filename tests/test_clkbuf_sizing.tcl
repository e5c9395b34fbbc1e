# Clock buffer sizing runner
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root cells clkbuf sizing.tcl]

# Read the case log with the grid it holds
set clkbuf_sizing::wps {1.0 2.0}
set fd [open [file join $cases clkbuf_sizing_log.txt]]; set log [read $fd]; close $fd
proc parse {text} { clkbuf_sizing::points [zoted::spice::values $text] tt }
proc edit {pattern replacement} { regsub -line $pattern $::log $replacement }

# A point of the case log, for the checks of a single point
set good [lindex [parse $log] 0]
proc with {args} { dict merge $::good [dict create {*}$args] }

# A point for the choice: only the fields that choose reads
proc pt {first wp trise tfall} { dict create first $first wp $wp trise $trise tfall $tfall }

# --- reading a session ---------------------------------------------------

test clkbuf-log-1 {the case log reads as six points, each with its own figures} -body {
    set points [parse $log]
    foreach q $points { if {[dict get $q first] == 2 && [dict get $q wp] == 2.0} { set p $q } }
    list [llength $points] [dict get $p trise] [dict get $p tfall] [dict get $p ion_p] [dict get $p vdd]
} -result {6 7.83134E-08 8.72568E-08 3.21952E-07 0.5}

test clkbuf-log-2 {an absent measure fails, naming it} -body {
    parse [edit {^trise_n2_k1 = .*$} ""]
} -returnCodes error -match glob -result "*first stage 2 lacks trise_n2_k1*"

test clkbuf-log-3 {a failed measure fails, naming it} -body {
    parse [edit {^tfall_n3_k2 = .*$} "tfall_n3_k2 = failed"]
} -returnCodes error -match glob -result "*lacks tfall_n3_k2*"

test clkbuf-log-4 {a garbled value fails as an absent one} -body {
    parse [edit {^cin_rise_n1_k1 = (.*)$} {cin_rise_n1_k1 = \1x}]
} -returnCodes error -match glob -result "*lacks cin_rise_n1_k1*"

test clkbuf-log-5 {a pull-down current that is absent fails} -body {
    parse [edit {^ion_n_k2 = .*$} ""]
} -returnCodes error -match glob -result "*point 2 lacks ion_n_k2*"

test clkbuf-log-6 {a log with a grid point short fails} -body {
    set clkbuf_sizing::wps {1.0 1.5 2.0}
    parse $log
} -cleanup {
    set clkbuf_sizing::wps {1.0 2.0}
} -returnCodes error -match glob -result "*not the grid*"

test clkbuf-log-7 {a log without vdd fails} -body {
    parse [edit {^vdd = .*$} ""]
} -returnCodes error -match glob -result "*lacks vdd*"

# --- one point's edges --------------------------------------------------

test clkbuf-edge-1 {the case point passes its checks} -body {
    clkbuf_sizing::check_point $good case
} -result {}

test clkbuf-edge-2 {rise and fall swapped fails, the rise being the slower} -body {
    set p [with trise 2e-7 tfall 1e-7 tx20_rise 3.2e-6 tx80_rise 3.3e-6 tx80_fall 2.3e-7 tx20_fall 4.3e-7]
    clkbuf_sizing::check_point $p swapped
} -returnCodes error -match glob -result "*tfall (1e-7) is not tx20_fall - tx80_fall*swapped*"

test clkbuf-edge-3 {rise and fall swapped fails, the fall being the slower} -body {
    set p [with trise 1e-7 tfall 2e-7 tx20_rise 3.2e-6 tx80_rise 3.4e-6 tx80_fall 2.3e-7 tx20_fall 3.3e-7]
    clkbuf_sizing::check_point $p swapped
} -returnCodes error -match glob -result "*tfall (2e-7) is not tx20_fall - tx80_fall*swapped*"

test clkbuf-edge-4 {the same slews in their right places pass} -body {
    set p [with trise 1e-7 tfall 2e-7 tx20_rise 3.2e-6 tx80_rise 3.3e-6 tx80_fall 2.3e-7 tx20_fall 4.3e-7]
    clkbuf_sizing::check_point $p right
} -result {}

test clkbuf-edge-5 {X rising before A rises fails} -body {
    clkbuf_sizing::check_point [with tx20_rise 3.0e-6] early
} -returnCodes error -match glob -result "*ta_rise * is not before tx20_rise*out of place*"

test clkbuf-edge-6 {a fall measured on the rising edge fails} -body {
    clkbuf_sizing::check_point [with tx80_fall 3.21812E-06 tx20_fall 3.31885E-06 tfall 1.00733E-07] wrong
} -returnCodes error -match glob -result "*tx20_fall * is not before ta_rise*"

test clkbuf-settle-1 {X at 5 % of vdd at the end of the falling half passes; just past it fails} -body {
    list [catch {clkbuf_sizing::check_point [with xend1 0.025] at}] \
         [catch {clkbuf_sizing::check_point [with xend1 0.0251] past} msg] [string match "*not within 5 % of 0*" $msg]
} -result {0 1 1}

test clkbuf-settle-2 {X at 95 % of vdd at the end of the rising half passes; just below fails} -body {
    list [catch {clkbuf_sizing::check_point [with xend2 0.475] at}] \
         [catch {clkbuf_sizing::check_point [with xend2 0.4749] below} msg] [string match "*not within 5 % of 0.5 V*" $msg]
} -result {0 1 1}

# --- the choice --------------------------------------------------------

test clkbuf-imbalance-1 {a ratio and its inverse are as far from 1} -body {
    list [clkbuf_sizing::imbalance 0.8] [clkbuf_sizing::imbalance 1.25]
} -result {1.25 1.25}

test clkbuf-imbalance-2 {a ratio that is zero or not a number fails} -body {
    list [catch {clkbuf_sizing::imbalance 0}] [catch {clkbuf_sizing::imbalance abc}]
} -result {1 1}

test clkbuf-choose-1 {the worse corner decides, whichever point is listed first} -body {
    # Point 1/1.0 is better at tt (1.02) but worse at ss (1.10); 2/2.0 is 1.08 and 1.05
    set a [pt 1 1.0 1.02 1.0]; set b [pt 2 2.0 1.08 1.0]
    set as [pt 1 1.0 1.10 1.0]; set bs [pt 2 2.0 1.05 1.0]
    list [lrange [clkbuf_sizing::choose [dict create tt [list $a $b] ss [list $as $bs]]] 0 1] \
         [lrange [clkbuf_sizing::choose [dict create ss [list $bs $as] tt [list $b $a]]] 0 1]
} -result {{2 2.00} {2 2.00}}

test clkbuf-choose-2 {a rise 10 % slow beats a rise 10 % fast (1.10 against 1/0.90), in both orders} -body {
    set fast [pt 1 1.0 0.90 1.0]; set slow [pt 3 2.0 1.10 1.0]
    list [lrange [clkbuf_sizing::choose [dict create tt [list $fast $slow]]] 0 1] \
         [lrange [clkbuf_sizing::choose [dict create tt [list $slow $fast]]] 0 1]
} -result {{3 2.00} {3 2.00}}

test clkbuf-ratio-1 {the reported ratio is rise over fall, whichever is larger} -body {
    list [clkbuf_sizing::ratio [pt 1 1.0 2.0 1.0]] [clkbuf_sizing::ratio [pt 1 1.0 1.0 2.0]]
} -result {2.0 0.5}

test clkbuf-choose-4 {equal ratios go to the smaller first stage, in both orders} -body {
    set a [pt 1 2.0 1.05 1.0]; set b [pt 2 1.0 1.05 1.0]
    list [lrange [clkbuf_sizing::choose [dict create tt [list $a $b]]] 0 1] \
         [lrange [clkbuf_sizing::choose [dict create tt [list $b $a]]] 0 1]
} -result {{1 2.00} {1 2.00}}

test clkbuf-choose-5 {a point missing at one corner fails} -body {
    clkbuf_sizing::choose [dict create tt [list [pt 1 1.0 1 1] [pt 2 1.0 1 1]] ss [list [pt 1 1.0 1 1]]]
} -returnCodes error -match glob -result "*point 2 1.00 is not at every corner*"

test clkbuf-choose-6 {nothing to choose from fails} -body {
    clkbuf_sizing::choose [dict create tt {}]
} -returnCodes error -match glob -result "*no point*"

# --- the drawn sizes ----------------------------------------------------

test clkbuf-drawn-1 {the committed CDL reads as one first stage, eight output fingers and one width each} -body {
    set d [clkbuf_sizing::drawn $clkbuf_sizing::cdl]
    list [dict get $d first] [dict get $d wn] [string is double -strict [dict get $d wp]]
} -result {1 0.42 1}

test clkbuf-drawn-2 {a CDL with seven output pull-downs fails} -body {
    clkbuf_sizing::drawn [file join $cases clkbuf_seven_fingers.cdl]
} -returnCodes error -match glob -result "*7 output pull-downs, not 8*"

test clkbuf-drawn-3 {a CDL that cannot be read fails} -body {
    clkbuf_sizing::drawn [file join $cases no_such.cdl]
} -returnCodes error -match glob -result "*cannot read*"

cleanupTests
