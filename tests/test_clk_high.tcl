# CLK's least high time: the characteriser's width and the bench that
# holds a clock of that width to its late D edge (benches/tdtb_clk_high.tcl)
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char setup.tcl]
source [file join $root char latch.tcl]
source [file join $root benches tdtb_clk_high.tcl]

proc setup_tables {rise fall} { dict create rise_constraint $rise fall_constraint $fall }

test clk-width-1 {t_d plus the largest setup sets the width where it outlasts RP's end} -body {
    zoted::char::latch_width 2518 4752 [setup_tables {{100 120} {110 90}} {{80 127.3} {60 70}}]
} -result {4879.3 127.3}

test clk-width-2 {the largest setup is found in the rise table too (both orders)} -body {
    zoted::char::latch_width 2518 4752 [setup_tables {{100 127.3} {110 90}} {{80 120} {60 70}}]
} -result {4879.3 127.3}

test clk-width-3 {RP's end sets the width where it outlasts t_d plus the setup} -body {
    lindex [zoted::char::latch_width 4879.4 4752 [setup_tables {{127.3}} {{100}}]] 0
} -result 4879.4

test clk-width-4 {RP's end just short of t_d plus the setup leaves the window's figure} -body {
    lindex [zoted::char::latch_width 4879.2 4752 [setup_tables {{127.3}} {{100}}]] 0
} -result 4879.3

test clk-width-5 {a negative setup shortens the width below t_d} -body {
    lindex [zoted::char::latch_width 100 4752 [setup_tables {{-20 -30}} {{-25 -40}}]] 0
} -result 4732

test clk-width-6 {a missing setup table fails} -body {
    zoted::char::latch_width 2518 4752 [dict create rise_constraint {{1}}]
} -returnCodes error -result {char: no setup fall_constraint table}

test clk-width-7 {a word in a setup table fails} -body {
    zoted::char::latch_width 2518 4752 [setup_tables {{1 x}} {{1 2}}]
} -returnCodes error -result {char: the setup rise_constraint table holds 'x', not a number}

test clk-width-8 {empty setup tables fail} -body {
    zoted::char::latch_width 2518 4752 [setup_tables {} {}]
} -returnCodes error -result {char: the setup tables are empty}

test clk-width-9 {a t_d of zero fails} -body {
    zoted::char::latch_width 2518 0 [setup_tables {{1}} {{1}}]
} -returnCodes error -result {char: t_d is '0', not a positive time}

test clk-bench-1 {the Liberty of each corner by the Makefile's names} -body {
    list [file tail [clkhigh::lib_path tt 25 0.5]] [file tail [clkhigh::lib_path ss -40 0.5]] [file tail [clkhigh::lib_path ss -40.0 0.50]]
} -result {zoted__tt_025C_0v50.lib zoted__ss_n40C_0v50.lib zoted__ss_n40C_0v50.lib}

test clk-bench-2 {a corner with no committed Liberty fails} -body {
    clkhigh::lib_path tt 100 0.5
} -returnCodes error -match glob -result {clk high: no committed Liberty */lib/zoted__tt_100C_0v50.lib for this corner}

test clk-bench-3 {a garbled temperature fails} -body {
    clkhigh::lib_path tt cold 0.5
} -returnCodes error -result {clk high: temp is 'cold', not a number}

test clk-bench-4 {a garbled process fails} -body {
    clkhigh::lib_path nokit 25 0.5
} -returnCodes error -result {clk high: process is 'nokit', not a corner such as tt}

test clk-bench-5 {D lies a quarter into the gap where CLKD rises after CLK's fall} -body {
    clkhigh::placement 2.0 4.0 9.0
} -result {2.5 gap}

test clk-bench-6 {D lies a quarter of the way to CLKD's fall where CLKD rose first} -body {
    clkhigh::placement 5.0 4.0 9.0
} -result {6.0 window}

test clk-bench-7 {CLKD rising just after CLK's fall still counts as a gap} -body {
    lindex [clkhigh::placement 5.0 5.000001 9.0] 1
} -result gap

test clk-bench-8 {CLKD falling before CLK's fall fails} -body {
    clkhigh::placement 5.0 4.0 4.5
} -returnCodes error -result {clk high: CLKD falls at 4.5 s, not after CLK's fall at 5.0 s}

test clk-bench-9 {a missing time fails} -body {
    clkhigh::placement 5.0 "" 9.0
} -returnCodes error -result {clk high: CLKD's rise is '', not a time}

test clk-bench-10 {ERROR just over half the supply flags the edge; at half or under it is lost} -body {
    list [clkhigh::unflagged 0.2501 0.5] [clkhigh::unflagged 0.25 0.5] [clkhigh::unflagged 1e-5 0.5]
} -result {0 1 1}

test clk-bench-11 {a garbled ERROR level fails} -body {
    clkhigh::unflagged nan? 0.5
} -returnCodes error -result {clk high: ERROR at the end is 'nan?', not a number}

test clk-bench-12 {the bench fails outside signoff, naming the variable} -body {
    set saved [array get ::env SIGNOFF_*]
    foreach n [array names ::env SIGNOFF_*] { unset ::env($n) }
    catch clkhigh::main msg
    array set ::env $saved
    set msg
} -result {clk high: $SIGNOFF_DIR is not set (signoff sets it for a command bench)}

cleanupTests
