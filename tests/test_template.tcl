# Template numbers and the site LEF
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tech template.tcl]

proc near {a b} { expr {abs($a - $b) < 1e-9} }

test tpl-1 {height is 16 tracks of 0.34 = 5.44} -body {
    list [zoted::tpl tracks] [near [zoted::tpl track_pitch] 0.34] [near [zoted::tpl height] 5.44]
} -result {16 1 1}

test tpl-2 {the site is 0.46 wide} -body {
    near [zoted::tpl site_w] 0.46
} -result 1

test tpl-3 {the rails are 0.96 wide, 0.48 each side of y=0 and y=height} -body {
    set h [zoted::tpl height]
    set r [expr {[zoted::tpl rail_w] / 2.0}]
    list [near [zoted::tpl rail_w] 0.96] [near $r 0.48] \
        [near [expr {$h - $r}] 4.96] [near [expr {$h + $r}] 5.92]
} -result {1 1 1 1}

test tpl-4 {the well edge 2.72 is half the height} -body {
    list [near [zoted::tpl well_y] 2.72] [near [zoted::tpl well_y] [expr {[zoted::tpl height] / 2.0}]]
} -result {1 1}

test tpl-5 {site_x 0 is 0.23 and site_x steps 0.46} -body {
    set steps {}
    for {set k 1} {$k <= 8} {incr k} {
        lappend steps [near [expr {[zoted::site_x $k] - [zoted::site_x [expr {$k - 1}]]}] 0.46]
    }
    list [near [zoted::site_x 0] 0.23] [lsort -unique $steps]
} -result {1 1}

test tpl-6 {track_y 0 is 0.17 and track_y 15 is 5.27} -body {
    list [near [zoted::track_y 0] 0.17] [near [zoted::track_y 15] 5.27]
} -result {1 1}

test tpl-7 {track_y 16 is outside the cell} -body {
    zoted::track_y 16
} -returnCodes error -match glob -result "*outside*"

test tpl-8 {track_y -1 is outside the cell} -body {
    zoted::track_y -1
} -returnCodes error -match glob -result "*outside*"

test tpl-9 {the tap pitch is even, keeps LU, and OpenROAD's distance is half of it} -body {
    set p [zoted::tpl tap_pitch_sites]
    set d [zoted::tpl tapcell_distance_um]
    list [expr {$p % 2}] [zoted::tap_pitch_ok $p] \
        [near $d [expr {$p / 2.0 * 0.46}]] [expr {$d < [zoted::lu_rule_um]}]
} -result {0 1 1 1}

test tpl-10 {the largest pitch that keeps the kit's LU rule passes, one site more fails} -body {
    set lu [zoted::lu_rule_um]
    set most [expr {int(ceil(2.0 * $lu / 0.46)) - 1}]
    list [zoted::tap_pitch_ok $most] [zoted::tap_pitch_ok [expr {$most + 1}]] \
        [expr {$most * 0.46 / 2 < $lu}] [expr {($most + 1) * 0.46 / 2 >= $lu}]
} -result {1 0 1 1}

test tpl-11 {a tap pitch that is not a whole number of sites is an error} -body {
    zoted::tap_pitch_ok 2.5
} -returnCodes error -match glob -result "*whole number of sites*"

test tpl-12 {a tap pitch of zero sites is an error} -body {
    zoted::tap_pitch_ok 0
} -returnCodes error -match glob -result "*whole number of sites*"

test tpl-13 {a smaller LU gives a smaller pitch (10 um then 20 um)} -body {
    set p10 [dict get [zoted::derive_taps 10.0] tap_pitch_sites]
    set p20 [dict get [zoted::derive_taps 20.0] tap_pitch_sites]
    list [expr {$p10 < $p20}] [zoted::tap_pitch_ok $p10 10.0] [zoted::tap_pitch_ok $p20 20.0]
} -cleanup {
    zoted::derive_taps
} -result {1 1 1}

test tpl-14 {a larger LU gives a larger pitch (20 um then 10 um)} -body {
    set p20 [dict get [zoted::derive_taps 20.0] tap_pitch_sites]
    set p10 [dict get [zoted::derive_taps 10.0] tap_pitch_sites]
    expr {$p20 > $p10}
} -cleanup {
    zoted::derive_taps
} -result 1

test tpl-15 {the site LEF declares zoted_site, site_w BY height} -body {
    set fd [open [file join $root tech zoted_site.lef]]
    set lef [read $fd]
    close $fd
    set sites {}
    foreach line [split $lef \n] {
        set words [regexp -all -inline {[^\s;]+} [regsub {#.*} $line {}]]
        switch -- [lindex $words 0] {
            SITE { set name [lindex $words 1] }
            SIZE { lassign $words - w - h }
            END  { if {[info exists name] && [lindex $words 1] eq $name} { lappend sites $name $w $h } }
        }
    }
    lassign $sites name w h
    list [llength $sites] $name [near $w [zoted::tpl site_w]] [near $h [zoted::tpl height]]
} -result {3 zoted_site 1 1}

cleanupTests
