# Latch-up rule reader
package require tcltest 2.5
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root tech read_lu_rule.tcl]

test lu-1 {the kit's Magic tech file gives 15.0 um} -body {
    expr {[zoted::lu_rule_um] == 15.0}
} -result 1

test lu-2 {a missing tech file fails, naming the file} -body {
    set missing [file join $cases no_such_file.tech]
    list [catch {zoted::lu_rule_um $missing} msg] [expr {[string first $missing $msg] >= 0}]
} -result {1 1}

test lu-3 {a tech file without rule LU.3 fails, naming LU.3} -body {
    zoted::lu_rule_um [file join $cases lu_missing_lu3.tech]
} -returnCodes error -match glob -result "*LU.3*lu_missing_lu3.tech*"

test lu-4 {a garbled number fails, naming the rule and the text} -body {
    zoted::lu_rule_um [file join $cases lu_garbled.tech]
} -returnCodes error -match glob -result "*LU.2*'abc'*"

test lu-5 {the least rule is taken: LU.2 smaller} -body {
    expr {[zoted::lu_rule_um [file join $cases lu_lu2_smaller.tech]] == 12.0}
} -result 1

test lu-6 {the least rule is taken: LU.3 smaller, LU.2.1 ignored} -body {
    expr {[zoted::lu_rule_um [file join $cases lu_lu3_smaller.tech]] == 12.5}
} -result 1

test lu-7 {PDK_ROOT unset fails with a clear message} -setup {
    set saved [array get ::env PDK_ROOT]
    unset -nocomplain ::env(PDK_ROOT)
} -body {
    zoted::lu_rule_um
} -cleanup {
    array set ::env $saved
} -returnCodes error -match glob -result "*PDK_ROOT is not set*"

test lu-8 {PDK_ROOT is restored after lu-7} -body {
    expr {[info exists ::env(PDK_ROOT)] && [zoted::lu_rule_um] == 15.0}
} -result 1

cleanupTests
