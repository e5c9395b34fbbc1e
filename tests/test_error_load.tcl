# ERROR_LOAD: the margin bench's one stated load on ERROR, as the
# characteriser reads it and as the committed Liberty states it
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root char setup.tcl]
source [file join $root char latch.tcl]

proc text_of {path} { set fd [open $path]; set t [read $fd]; close $fd; return $t }

# ERROR's max_capacitance in the Liberty at PATH (pF)
proc error_max_cap {path} {
    set t [text_of $path]
    set at [string first "cell (zoted__tdtb_1)" $t]
    if {$at < 0} { error "no zoted__tdtb_1 in $path" }
    set t [string range $t $at end]
    if {![regexp {pin \(ERROR\) \{.*?max_capacitance : ([^ ;]+) ;} $t -> c]} { error "no max_capacitance on ERROR in $path" }
    return $c
}

test error-load-1 {the margin bench states ERROR_LOAD once, 0.016 pF as the architecture sets it} -body {
    zoted::char::error_load
} -result 0.016

test error-load-2 {the committed Liberty at tt states ERROR_LOAD as ERROR's max_capacitance} -body {
    expr {[error_max_cap [file join $root lib zoted__tt_025C_0v50.lib]] == [zoted::char::error_load]}
} -result 1

test error-load-3 {the committed Liberty at ss states ERROR_LOAD as ERROR's max_capacitance} -body {
    expr {[error_max_cap [file join $root lib zoted__ss_n40C_0v50.lib]] == [zoted::char::error_load]}
} -result 1

test error-load-4 {a missing deck fails} -body {
    zoted::char::error_load [file join $cases no_such_deck.sp]
} -returnCodes error -match glob -result {char: cannot read ERROR_LOAD: no deck *}

test error-load-5 {a deck without the line fails} -body {
    zoted::char::error_load [file join $cases error_load_none.sp]
} -returnCodes error -match glob -result {*holds 0 lines*not one}

test error-load-6 {a deck that states it twice fails} -body {
    zoted::char::error_load [file join $cases error_load_twice.sp]
} -returnCodes error -match glob -result {*holds 2 lines*not one}

test error-load-7 {a value without its pF unit fails} -body {
    zoted::char::error_load [file join $cases error_load_no_unit.sp]
} -returnCodes error -match glob -result {*is '0.016', not a positive number of pF*}

test error-load-8 {a garbled value fails} -body {
    zoted::char::error_load [file join $cases error_load_garbled.sp]
} -returnCodes error -match glob -result {*is '0.0x6p'*}

test error-load-9 {a zero load fails} -body {
    zoted::char::error_load [file join $cases error_load_zero.sp]
} -returnCodes error -match glob -result {*is '0p', not a positive*}

test error-load-10 {ERROR's tables take the index loads up to ERROR_LOAD} -body {
    list [zoted::char::error_load_count {0.001 0.004 0.016 0.064 0.256} 0.016] \
         [zoted::char::error_load_count {0.001 0.004 0.016 0.064 0.256} 0.001] \
         [zoted::char::error_load_count {0.001 0.004 0.016 0.064 0.256} 0.256]
} -result {3 1 5}

test error-load-11 {an ERROR_LOAD just past an index load fails} -body {
    zoted::char::error_load_count {0.001 0.004 0.016 0.064 0.256} 0.0161
} -returnCodes error -match glob -result {char: ERROR_LOAD 0.0161 pF is no index load*}

# ERROR's fall from CLK against CLKD's rise: TABLE rows of delays (ns)
proc reset_timing {rows} { dict create {ERROR CLK rising_edge {}} [dict create cell_fall $rows] }

test error-load-12 {the slowest of ERROR's falls is returned when it ends before CLKD rises (slowest last)} -body {
    zoted::char::latch_error_check [reset_timing {{800 900} {1000 1600}}] 4750
} -result 1600

test error-load-13 {the slowest of ERROR's falls is found first in the table too} -body {
    zoted::char::latch_error_check [reset_timing {{1600 900} {1000 800}}] 4750
} -result 1600

test error-load-14 {a fall just past CLKD's rise fails} -body {
    zoted::char::latch_error_check [reset_timing {{800 900} {1000 4750.01}}] 4750
} -returnCodes error -match glob -result {char: ERROR falls 4750.01 ns after CLK's rise*cannot drive ERROR_LOAD}

test error-load-15 {a fall at CLKD's rise itself fails} -body {
    zoted::char::latch_error_check [reset_timing {{4750 900}}] 4750
} -returnCodes error -match glob -result {*cannot drive ERROR_LOAD}

test error-load-16 {a word in the table fails} -body {
    zoted::char::latch_error_check [reset_timing {{800 slow}}] 4750
} -returnCodes error -result {char: ERROR's fall from CLK holds 'slow', not a number}

test error-load-17 {a missing table fails} -body {
    zoted::char::latch_error_check [dict create] 4750
} -returnCodes error -result {char: no table of ERROR's fall from CLK}

test error-load-18 {an empty table fails} -body {
    zoted::char::latch_error_check [reset_timing {}] 4750
} -returnCodes error -result {char: the table of ERROR's fall from CLK is empty}

cleanupTests
