# Long-gate inverters drawn by zl::inverter
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build test long_l]
file delete -force $work

# Draw the cases under Magic and return its output
proc draw {cases} {
    global root work
    if {![info exists ::env(PDK_ROOT)]} { error "PDK_ROOT is not set" }
    if {[auto_execok magic] eq ""} { error "magic is not on PATH" }
    file mkdir $work
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set ::env(ZOTED_CASES) $cases
    set ::env(ZOTED_OUT) $work
    set here [pwd]
    cd $work
    set status [catch {exec magic -dnull -noconsole -rcfile $rc [file join $root tests cases long_l_inverter.tcl] 2>@1} out]
    cd $here
    if {$status && ![regexp {RESULT} $out]} { error "magic failed: $out" }
    return $out
}

# Per case: DRC count, and each device's kind, gate net and length
proc results {out} {
    set found [dict create]
    foreach line [split $out \n] {
        if {[regexp {^RESULT (\S+) (\S+) drc (\d+)} $line -> l nf count]} {
            dict set found "$l $nf" drc $count
        } elseif {[regexp {^DEVICE (\S+) (\S+) X\S+ \S+ (\S+) \S+ \S+ sky130_fd_pr__(\w+) .*\yl=(\S+)} $line -> l nf gate kind length]} {
            set devices {}
            if {[dict exists $found "$l $nf" devices]} { set devices [dict get $found "$l $nf" devices] }
            dict set found "$l $nf" devices [linsert $devices end [list $kind $gate $length]]
        }
    }
    return $found
}

set out ""
foreach {l nf} {1 1 1 2 2 1 0.5 2} {
    append out [draw [list $l $nf]] \n
    puts "long-L inverter L $l um, $nf finger(s) drawn under Magic in $work"
}
set found [results $out]

foreach {l nf} {1 1 1 2 2 1 0.5 2} {
    test long-l-$l-$nf "L $l um, $nf finger(s): no DRC error, every gate on A at its drawn length" -body {
        set r [dict get $found "$l $nf"]
        set devices [lsort [dict get $r devices]]
        list [dict get $r drc] [llength $devices] [lsort -unique [lmap d $devices {lindex $d 1}]] \
             [lsort -unique [lmap d $devices {expr {double([lindex $d 2])}}]]
    } -result [list 0 [expr {2 * $nf}] A [expr {double($l)}]]
}

test long-l-pitch {the finger pitch follows the kit generator: L + 0.29 alone, max(L, 0.19) + 0.29 for several} -body {
    source [file join $root tech template.tcl]
    namespace eval zl {}
    source [file join $root layout zoted.tcl]
    list [zl::finger_pitch 1 0.15] [zl::finger_pitch 2 0.15] [zl::finger_pitch 1 1] [zl::finger_pitch 3 1]
} -result {0.43999999999999995 0.48 1.29 1.29}

cleanupTests
