# TDTB_1 window spread
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build test window]
file delete -force $work
file mkdir $work
source [file join $root sizing window.tcl]
source [file join $root tests cases tdtb_run_values.tcl]

proc write {path text} {
    file mkdir [file dirname $path]
    set fd [open $path w]; puts -nonewline $fd $text; close $fd
    return $path
}
proc log_of {path values} {
    set text ""
    dict for {name value} $values { append text "$name = $value\n" }
    write $path $text
}
set good [run_values $good_edges $good_errors $good_qs]
set fd [open $zoted::sizing::cdl]; set latch [read $fd]; close $fd

# Masking
test window-mask-1 {devices outside the group get the mult that removes their mismatch; the rest is untouched} -body {
    set text "* c\nXP1 K RP VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\nXN1 K P NS VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.25\nXPG D DD P VPWR VGND zoted__xor2_2"
    split [zoted::window::mask $text {XP1}] \n
} -result {{* c} {XP1 K RP VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15} {XN1 K P NS VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 mult=1e12} {XPG D DD P VPWR VGND zoted__xor2_2}}

test window-mask-2 {a device that already has a mult fails} -body {
    zoted::window::mask "XN1 K P NS VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 mult=2" {}
} -returnCodes error -match glob -result "*XN1 already has a mult*"

test window-groups-1 {every device of the latch lies in exactly one group} -body {
    set bad {}
    foreach line [split $latch \n] {
        if {![regexp {^(X\S+)\s.*\ssky130_fd_pr__} $line -> name]} continue
        set n 0
        dict for {group g} $zoted::window::groups {
            foreach p [dict get $g latch] { if {[string match $p $name]} { incr n; break } }
        }
        if {$n != 1} { lappend bad "$name in $n" }
    }
    set bad
} -result {}

test window-groups-2 {every cell of the bench lies in exactly one group} -body {
    set bad {}
    foreach cell $margin::cells {
        set name [file tail $cell]
        set n 0
        dict for {group g} $zoted::window::groups { if {$name in [dict get $g cells]} { incr n } }
        if {$n != 1} { lappend bad "$name in $n" }
    }
    set bad
} -result {}

test window-groups-3 {a group's cells keep their mismatch, the others lose it, and so does the latch outside the group} -body {
    set text [zoted::window::group_netlists clock_delay $latch [file join $work cells]]
    set fd [open [file join $work cells zoted__dly4.cdl]]; set dly [read $fd]; close $fd
    set fd [open [file join $work cells zoted__inv_4.cdl]]; set inv [read $fd]; close $fd
    list [regexp {mult=} $dly] [regexp {sky130_fd_pr__\S+ w=\S+ l=\S+ mult=1e12} $inv] \
        [expr {[regexp -all -line {^XP1(_\d+)? .* mult=1e12$} $text] == [regexp -all -line {^XP1(_\d+)? } $text]}] \
        [regexp -line {^XN1 .* mult=1e12$} $text]
} -result {0 1 1 1}

test window-groups-4 {a group that is not defined fails} -body {
    zoted::window::group_netlists nokit $latch [file join $work cells]
} -returnCodes error -match glob -result "*no group 'nokit'*"

# Spread of a figure
test window-spread-1 {least, median and greatest, with their seeds, in either order} -body {
    set a [dict create 1 {td_ns 300} 2 {td_ns 100} 3 {td_ns 200}]
    set b [dict create 1 {td_ns 100} 2 {td_ns 300} 3 {td_ns 200}]
    list [zoted::window::spread $a td_ns] [zoted::window::spread $b td_ns]
} -result {{least 100 least_seed 2 median 200 greatest 300 greatest_seed 1} {least 100 least_seed 1 median 200 greatest 300 greatest_seed 2}}

test window-spread-2 {an even count takes the mean of the middle two} -body {
    dict get [zoted::window::spread [dict create 1 {x 4} 2 {x 1} 3 {x 2} 4 {x 3}] x] median
} -result 2.5

test window-spread-3 {a sample without the figure fails; no sample fails} -body {
    list [catch {zoted::window::spread [dict create 1 {x 4} 2 {y 1}] x} m1] $m1 [catch {zoted::window::spread {} x} m2] $m2
} -result {1 {window: sample 2 has no x} 1 {window: no samples}}

# One sample's figures
test window-sample-1 {t_d, RP's end, K's reset and the margin from a sample's log} -body {
    zoted::window::sample_figures [log_of $work/s1.log $good]
} -result {td_ns 20000 rp_end_ns 2100 k_reset_ns 400.0 window_margin_ns 17900}

test window-sample-2 {a missing log, a log without K's reset and one with a substituted RP fail} -body {
    list [catch {zoted::window::sample_figures $work/none.log} m1] [string match "*cannot read*" $m1] \
        [catch {zoted::window::sample_figures [log_of $work/s2.log [dict remove $good k_reset_raw]]} m2] [string match "*no k_reset_ns" $m2] \
        [catch {zoted::window::sample_figures [log_of $work/s3.log [dict replace $good rp_fallback 1 fallbacks 1]]} m3] [string match "*no window_margin_ns" $m3]
} -result {1 1 1 1 1 1}

cleanupTests
