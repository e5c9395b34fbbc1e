# The latch generator's own checks, under tclsh: its spacing check between
# nets and its reader of the schematic (Magic draws the cell; signoff's
# DRC and LVS judge it)
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build test tdtb_layout]
file delete -force $work
file mkdir $work
set ::tdtb_procs_only 1
source [file join $root cells tdtb tdtb.tcl]

proc shapes {args} { set tdtb::shapes $args; return [tdtb::check] }
proc write {name text} {
    set path [file join $::work $name]
    set fd [open $path w]; puts -nonewline $fd $text; close $fd
    return $path
}

test tdtb-check-1 {li of two nets 0.17 apart passes; 0.165 apart fails} -body {
    list [shapes {li A 0 0 1 0.17} {li B 0 0.34 1 0.51}] [shapes {li A 0 0 1 0.17} {li B 0 0.335 1 0.5}]
} -result {0 1}

test tdtb-check-2 {poly of two nets 0.21 apart passes, 0.205 fails, in either order and either axis} -body {
    list [shapes {poly A 0 0 0.15 1} {poly B 0.36 0 0.51 1}] [shapes {poly B 0.355 0 0.505 1} {poly A 0 0 0.15 1}] \
        [shapes {poly A 0 0 1 0.15} {poly B 0 0.355 1 0.505}]
} -result {0 1 1}

test tdtb-check-3 {overlapping shapes of two nets fail; of one net they pass} -body {
    list [shapes {m1 A 0 0 1 1} {m1 B 0.5 0.5 2 2}] [shapes {m1 A 0 0 1 1} {m1 A 0.5 0.5 2 2}]
} -result {1 0}

test tdtb-check-4 {one net: a gap narrower than the spacing is a notch, unless a third shape fills it} -body {
    list [shapes {poly A 0 0 0.15 1} {poly A 0.25 0 0.4 1}] \
        [shapes {poly A 0 0 0.15 1} {poly A 0.25 0 0.4 1} {poly A 0.1 0 0.3 1}]
} -result {1 0}

test tdtb-check-5 {one net: a shape inside another makes no notch with a third} -body {
    # a contact's poly (pad) inside a bar, and a gate joined to the bar by
    # its own run; without the bar, the pad leaves a notch with the gate
    # and with the run
    list [shapes {poly A 0 0 1 0.27} {poly A 0.2 0 0.5 0.27} {poly A 0.52 0.35 0.67 1} {poly A 0.52 0 0.67 0.4}] \
        [shapes {poly A 0.2 0 0.5 0.27} {poly A 0.52 0.35 0.67 1} {poly A 0.52 0 0.67 0.4}]
} -result {0 2}

test tdtb-check-6 {shapes of no net (~) and the XOR's own shapes against each other are not compared} -body {
    list [shapes {li ~diff 0 0 1 1} {li B 0 0 1 1}] [shapes {li xor 0 0 1 1} {li xor 0.5 0.5 2 2}] [shapes {li xor 0 0 1 1} {li B 0.5 0.5 2 2}]
} -result {0 0 1}

set cdl {* test latch
.SUBCKT zoted__tdtb_1 D CLK CLKD Q ERROR VPWR VGND
XN1 K PULSE NS VGND sky130_fd_pr__nfet_01v8 w=1 l=0.25
XP1_0 K RP VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15
XP1_1 K RP VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15
XPG D DD PULSE VPWR VGND zoted__xor2_2
.ENDS zoted__tdtb_1
}

test tdtb-cdl-1 {fingers NAME_k become one device with nf; a subcircuit instance is left out} -body {
    set tdtb::dev [dict create]
    tdtb::read_cdl [write good.cdl $cdl]
    list [lsort [dict keys $tdtb::dev]] [tdtb::d XP1 nf] [tdtb::d XP1 model] [tdtb::d XN1 w] $tdtb::ports
} -result {{XN1 XP1} 2 pfet_01v8_hvt 1.0 {D CLK CLKD Q ERROR VPWR VGND}}

test tdtb-cdl-2 {fingers that differ in width fail} -body {
    set tdtb::dev [dict create]
    list [catch {tdtb::read_cdl [write differ.cdl [string map {"XP1_1 K RP VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=2" "XP1_1 K RP VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1.5"} $cdl]]} m] $m
} -result {1 {tdtb: the fingers of XP1 differ in w}}

test tdtb-cdl-3 {a schematic with no device of the latch fails, as does a device that is asked for and missing} -body {
    set tdtb::dev [dict create]
    list [catch {tdtb::read_cdl [write empty.cdl "* nothing\n"]} m1] $m1 [catch {tdtb::d XN9 w} m2] $m2
} -result [list 1 "tdtb: no devices read from [file join $work empty.cdl]" 1 {tdtb: the schematic has no device XN9}]

test tdtb-cdl-4 {a missing schematic fails} -body {
    catch {tdtb::read_cdl [file join $::work none.cdl]}
} -result 1

cleanupTests
