# Ring oscillator figures and slew index
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set here $root
source [file join $root benches ring5.tcl]
source [file join $root char setup.tcl]
set root $here
set work [file join $root build test ring]

proc near {a b {rel 1e-9}} { expr {abs($a - $b) <= $rel * abs($b)} }

# Values as the deck prints them, with every figure distinct: rise and
# fall differ at each temperature, and each period is exactly five times
# the sum of its stage's two delays.
set values {
    period_ns 300.0 rise_ns 20.0 fall_ns 16.0 tphl_ns 31.0 tplh_ns 29.0
    period_cold_ns 7000.0 rise_cold_ns 620.0 fall_cold_ns 250.0 tphl_cold_ns 740.0 tplh_cold_ns 660.0
    period_hot_ns 50.0 rise_hot_ns 2.0 fall_hot_ns 4.0 tphl_hot_ns 5.5 tplh_hot_ns 4.5
    cold_over_hot 140.0
}

test ring-1 {figures are read by temperature, rise and fall each in its place} -body {
    set r [ring::figures $values]
    list [dict get $r at rise] [dict get $r at fall] [dict get $r cold rise] [dict get $r cold fall] \
        [dict get $r hot rise] [dict get $r hot fall] [dict get $r cold period]
} -result {20.0 16.0 620.0 250.0 2.0 4.0 7000.0}

test ring-2 {a missing measure fails, naming it} -body {
    ring::figures [dict remove $values fall_hot_ns]
} -returnCodes error -match glob -result "*lacks fall_hot_ns *"

test ring-3 {a missing cold_over_hot fails} -body {
    ring::figures [dict remove $values cold_over_hot]
} -returnCodes error -match glob -result "*lacks cold_over_hot*"

test ring-4 {a period 4.9 % over or under the stages' sum passes} -body {
    set over $values; dict set over period_ns 314.7
    set under $values; dict set under period_ns 285.3
    list [dict get [ring::figures $over] at period] [dict get [ring::figures $under] at period]
} -result {314.7 285.3}

test ring-5 {a period 5.1 % over the stages' sum fails} -body {
    set v $values; dict set v period_ns 315.3
    ring::figures $v
} -returnCodes error -match glob -result "*at the corner's temperature the period is 1.051 times*"

test ring-6 {a period 5.1 % under the stages' sum fails} -body {
    set v $values; dict set v period_hot_ns 47.45
    dict set v cold_over_hot [expr {7000.0 / 47.45}]
    ring::figures $v
} -returnCodes error -match glob -result "*at 100 C the period is 0.949 times*"

test ring-7 {a period taken between opposite edges (half the stages' sum) fails} -body {
    set v $values; dict set v period_ns 150.0
    ring::figures $v
} -returnCodes error -match glob -result "*0.500 times*"

test ring-8 {cold_over_hot that is not the cold period over the hot one fails, either way round} -body {
    set a $values; dict set a cold_over_hot [expr {50.0 / 7000.0}]
    set b $values; dict set b cold_over_hot 141.0
    list [catch {ring::figures $a}] [catch {ring::figures $b}]
} -result {1 1}

test ring-9 {a time that is not positive fails} -body {
    set v $values; dict set v rise_cold_ns -620.0
    ring::figures $v
} -returnCodes error -match glob -result "*rise_cold_ns is -620.0, not a positive time*"

test ring-10 {the middle index slew is four times the mean of rise and fall, steps of 4} -body {
    ring::slew_index [ring::figures $values]
} -result {4.5 18.0 72.0 288.0 1150.0}

test ring-11 {the index follows the corner's own temperature, not the cold or hot run} -body {
    set r [ring::figures $values]
    dict set r cold rise 1.0; dict set r hot fall 1.0
    lindex [ring::slew_index $r] 2
} -result 72.0

test ring-12 {the index rounds to three significant figures} -body {
    ring::slew_index {at {rise 20.8970 fall 17.0250}}
} -result {4.74 19.0 75.8 303.0 1210.0}

test ring-13 {an index without the corner's fall time fails} -body {
    ring::slew_index {at {rise 20.0}}
} -returnCodes error -match glob -result "*no fall time*"

# --- results on disk, and the characteriser's index ---------------------------

proc write_result {corner text} {
    file mkdir [file join $::work $corner]
    set fd [open [file join $::work $corner.dict] w]; puts $fd $text; close $fd
}

test ring-14 {a missing ring result fails, naming make ring} -setup {
    set saved $ring::out; set ring::out [file join $work none]
} -body {
    ring::load tt
} -cleanup {
    set ring::out $saved
} -returnCodes error -match glob -result "*no ring result*make ring*"

test ring-15 {a garbled ring result or one of another corner fails} -setup {
    set saved $ring::out; set ring::out $work
    write_result tt "corner"
    write_result ss "corner tt slew_index {1 2 3 4 5}"
} -body {
    list [catch {ring::load tt} m1] [string match "*not a ring result*" $m1] \
        [catch {ring::load ss} m2] [string match "*not a ring result of corner ss*" $m2]
} -cleanup {
    set ring::out $saved
} -result {1 1 1 1}

test ring-16 {the characteriser's slews are the ring's index; an index given in setup wins} -setup {
    set saved $ring::out; set ring::out $work
    set saved_index $zoted::char::index
    write_result tt "corner tt slew_index {1.0 4.0 16.0 64.0 256.0}"
} -body {
    set from_ring [dict get [zoted::char::corner_index tt] slew]
    dict set zoted::char::index tt slew {2 8 32}
    list $from_ring [dict get [zoted::char::corner_index tt] slew] [dict get [zoted::char::corner_index tt] load]
} -cleanup {
    set ring::out $saved
    set zoted::char::index $saved_index
} -result {{1.0 4.0 16.0 64.0 256.0} {2 8 32} {0.001 0.004 0.016 0.064 0.256}}

test ring-17 {the deck becomes a body: the extracted inverter included, no title, no .end} -setup {
    set netlist [file join $root build extracted zoted__inv_4.spice]
    set made [expr {![file exists $netlist]}]
    if {$made} { file mkdir [file dirname $netlist]; close [open $netlist w] }
} -body {
    set b [ring::body]
    list [string match ".include \"*zoted__inv_4.spice\"*" $b] [regexp -line {^\s*\.end\s*$} $b] \
        [regexp {5-stage ring} $b] [regexp {x5 n5 n1 vpwr 0 zoted__inv_4} $b]
} -cleanup {
    if {$made} { file delete $netlist }
} -result {1 0 0 1}

test ring-18 {a missing deck fails} -setup {
    set saved $ring::deck; set ring::deck [file join $work nokit.sp]
} -body {
    ring::body
} -cleanup {
    set ring::deck $saved
} -returnCodes error -match glob -result "*cannot read the deck*"

# The second simulation's check, on the tt 25 C figures of reports/ring5.md
test ring-19 {20-80 times within 1 % of the second simulation pass; one step past fails} -body {
    set inside [catch {ring::agree "tt corner" {20.9 17.02} [list [expr {20.9 / 1.0099}] 17.02]}]
    set past [catch {ring::agree "tt corner" {20.9 17.02} [list 20.9 [expr {17.02 / 1.0101}]]} msg]
    list $inside $past [string match "*tt corner: the ring's fall time (ns) against the second simulation's: 17.02 is 1.01 % off*" $msg]
} -result {0 1 1}

test ring-20 {swapped rise and fall, or a factor of 2, fail} -body {
    list [catch {ring::agree "tt corner" {17.02 20.9} {20.9 17.02}}] [catch {ring::agree "tt corner" {41.8 17.02} {20.9 17.02}}] \
        [catch {ring::agree "tt corner" {20.9 8.51} {20.9 17.02}}]
} -result {1 1 1}

test ring-21 {a missing or garbled time fails} -body {
    list [catch {ring::agree "tt corner" {20.9} {20.9 17.02}} m1] [string match "*fall time*no figures to compare*" $m1] \
        [catch {ring::agree "tt corner" {20.9 17.02} {20.9 x}} m2] [string match "*fall time*no figures to compare*" $m2]
} -result {1 1 1 1}

cleanupTests
