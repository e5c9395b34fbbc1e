# The long-L delay cell drawn at each L of the CLKD chain study
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build test dly_variants]
file delete -force $work

# Draw the cell from a schematic with XN1 at length L and both n-devices of
# MODEL; return Magic's output
proc draw {l {model nfet_01v8_lvt}} {
    global root work
    if {![info exists ::env(PDK_ROOT)]} { error "PDK_ROOT is not set" }
    if {[auto_execok magic] eq ""} { error "magic is not on PATH" }
    set out [file join $work $model-$l]
    file mkdir $out
    set fd [open [file join $root cells dly zoted__dlyl.cdl]]; set text [read $fd]; close $fd
    if {![regsub -line {^(XN1 .* l=)\S+$} $text "\\1$l" text]} { error "no XN1 line in the schematic" }
    set text [string map [list nfet_01v8_lvt $model] $text]
    set cdl [file join $out zoted__dlyl.cdl]
    set fd [open $cdl w]; puts -nonewline $fd $text; close $fd
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set ::env(ZOTED_CDL) $cdl
    set ::env(ZOTED_OUT) $out
    set here [pwd]
    cd $out
    set status [catch {exec magic -dnull -noconsole -rcfile $rc [file join $root tests cases dlyl_variant.tcl] 2>@1} log]
    cd $here
    if {$status && ![regexp {RESULT} $log]} { error "magic failed: $log" }
    return $log
}

# Sites, DRC count, and each device as {kind drain gate length}, the one
# unlabelled net named AN
proc results {log} {
    set devices {}
    foreach line [split $log \n] {
        if {[regexp {^RESULT sites (\d+) drc (\d+)} $line -> sites count]} {
            set r [list $sites $count]
        } elseif {[regexp {^DEVICE X\S+ (\S+) (\S+) (\S+) \S+ sky130_fd_pr__(\w+) .*\yl=(\S+)} $line -> drain gate source kind length]} {
            # Magic may name either diffusion terminal first
            if {$drain in {VPWR VGND}} { set drain $source }
            set nets [lmap n [list $drain $gate] { expr {$n in {A X VPWR VGND} ? $n : "AN([string length $n])"} }]
            lappend devices [list $kind {*}$nets [expr {double($length)}]]
        }
    }
    if {![info exists r]} { error "no RESULT line in Magic's output" }
    return [list {*}$r [lsort $devices]]
}

foreach {model l sites} {nfet_01v8_lvt 0.5 4 nfet_01v8_lvt 1.0 5 nfet_01v8_lvt 2.0 8 nfet_01v8 0.5 4} {
    set found($model-$l) [results [draw $l $model]]
    puts "long-L delay cell with $model at L $l um drawn under Magic in [file join $work $model-$l]"
    test dly-variant-$model-$l "$model, XN1 at L $l: $sites sites, no DRC error in a row, each device at its schematic's length" -body {
        set found($model-$l)
    } -match glob -result [list $sites 0 [lsort [list [list $model AN* A [expr {double($l)}]] [list $model X AN* 0.15] {pfet_01v8 AN* A 0.15} {pfet_01v8 X AN* 0.15}]]]
}

cleanupTests
