# The long-L delay cell's schematic reader and placement, under tclsh
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build test dly_layout]
file delete -force $work
file mkdir $work
set ::dly_procs_only 1
source [file join $root cells dly dly4.tcl]

proc write {name text} {
    set path [file join $::work $name]
    set fd [open $path w]; puts -nonewline $fd $text; close $fd
    return $path
}

# The committed schematic with one line replaced, or dropped where NEW is empty
set fd [open [file join $root cells dly zoted__dlyl.cdl]]; set good [read $fd]; close $fd
proc variant {name old new} {
    set lines [split $::good \n]
    set i [lsearch -glob $lines "$old*"]
    if {$i < 0} { error "no line '$old' in the schematic" }
    set lines [expr {$new eq "" ? [lreplace $lines $i $i] : [lreplace $lines $i $i $new]}]
    return [write $name [join $lines \n]]
}
proc read_variant {old new} { dly::read_cdl [variant case.cdl $old $new] zoted__dlyl }
proc fails {script} {
    if {![catch {uplevel 1 $script} msg]} { return "no error" }
    return $msg
}
set devs [dly::read_cdl [file join $root cells dly zoted__dlyl.cdl] zoted__dlyl]
proc plan_with {args} {
    set d $::devs
    foreach {name key value} $args { dict set d $name $key $value }
    return [dly::long_plan $d]
}

# Reader
puts "dly layout: reading the committed schematic and its variants in $work"
test dly-cdl-1 {the committed schematic gives each device's model, W and L} -body {
    lmap name {XN1 XP1 XN2 XP2} { dict values [dict get $devs $name] }
} -result {{nfet_01v8_lvt 0.42 0.5} {pfet_01v8 0.42 0.15} {nfet_01v8_lvt 0.42 0.15} {pfet_01v8 0.42 0.15}}

test dly-cdl-2 {a changed L is read as written} -body {
    dict get [read_variant XN1 "XN1 AN A VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2.0"] XN1 l
} -result 2.0

test dly-cdl-3 {a missing schematic, or one without the cell, fails} -body {
    list [fails { dly::read_cdl [file join $work none.cdl] zoted__dlyl }] \
         [fails { dly::read_cdl [write other.cdl ".SUBCKT other A X VPWR VGND\n.ENDS other\n"] zoted__dlyl }]
} -result [list "dly: cannot read the schematic [file join $work none.cdl]" "dly: [file join $work other.cdl] holds no subcircuit zoted__dlyl"]

test dly-cdl-4 {a missing device fails} -body {
    fails { read_variant XP2 "" }
} -result {dly: zoted__dlyl has no device XP2}

test dly-cdl-5 {a line without l=, with a word that is no value, or with a garbled number fails} -body {
    list [fails { read_variant XN1 "XN1 AN A VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.42" }] \
         [fails { read_variant XN1 "XN1 AN A VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l" }] \
         [fails { read_variant XN1 "XN1 AN A VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 m=1" }] \
         [fails { read_variant XN1 "XN1 AN A VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.4x2 l=0.5" }]
} -result {{dly: zoted__dlyl's line 'XN1 AN A VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.42' is not 'XN1 AN A VGND VGND MODEL w=W l=L'} {dly: XN1's 'l' is not KEY=VALUE} {dly: XN1 gives 'w=0.42 m=1', not w= and l=} {dly: XN1's w '0.4x2' is not a number}}

test dly-cdl-6 {a device on other nets, of a model the layout cannot draw, unknown or given twice fails} -body {
    list [fails { read_variant XN1 "XN1 AN X VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5" }] \
         [fails { read_variant XN1 "XN1 AN A VGND VGND sky130_fd_pr__pfet_01v8 w=0.42 l=0.5" }] \
         [fails { read_variant XP1 "XP1 AN A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15" }] \
         [fails { read_variant XN1 "XN3 AN A VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5" }] \
         [fails { read_variant XN1 "XN2 X AN VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15" }]
} -result {{dly: zoted__dlyl's line 'XN1 AN X VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5' is not 'XN1 AN A VGND VGND MODEL w=W l=L'} {dly: XN1's model 'sky130_fd_pr__pfet_01v8' is none of sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt} {dly: XP1's model 'sky130_fd_pr__pfet_01v8_hvt' is none of sky130_fd_pr__pfet_01v8} {dly: zoted__dlyl holds 'XN3 AN A VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5', which is none of XN1 XP1 XN2 XP2} {dly: zoted__dlyl holds XN2 twice}}

test dly-cdl-7 {a size off the 0.01 um grid, or other pins, fail} -body {
    list [fails { read_variant XN1 "XN1 AN A VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.505" }] \
         [fails { read_variant .SUBCKT ".SUBCKT zoted__dlyl A X VGND VPWR" }]
} -result {{dly: XN1's l 0.505 is not a whole number of 0.01 um} {dly: zoted__dlyl's pins are 'A X VGND VPWR', not 'A X VPWR VGND'}}

# Placement
puts "dly layout: placing the cell at each L of the study and past each limit"
foreach {l sites} {0.5 4 1.0 5 2.0 8} {
    test dly-plan-$l "XN1 at L $l: $sites sites, A and X on li at site centres on their rows" -body {
        set p [plan_with XN1 l $l]
        set centre {{x} { expr {abs(($x - 0.23) / 0.46 - round(($x - 0.23) / 0.46)) < 1e-6} }}
        list [dict get $p sites] [apply $centre [lindex [dict get $p a] 0]] [apply $centre [lindex [dict get $p x] 0]] \
             [format %.2f [lindex [dict get $p a] 1]] [format %.2f [lindex [dict get $p x] 1]]
    } -result [list $sites 1 1 2.21 2.55]
}

test dly-plan-gate {XN1's L at the limit that holds XP1's gate over it passes; 0.01 short fails} -body {
    list [dict get [plan_with XN1 l 0.49] sites] [fails { plan_with XN1 l 0.48 }]
} -result {4 {dly: XP1's gate must lie over XN1's, so XN1's L 0.48 must be at least 0.49}}

test dly-plan-kit {W and L below the kit's least fail} -body {
    list [fails { plan_with XP1 w 0.41 }] [fails { plan_with XN2 l 0.14 }]
} -result {{dly: XP1's W 0.41 is below the kit's 0.42} {dly: XN2's L 0.14 is below the kit's 0.15}}

test dly-plan-height {W at the room of each half passes; 0.01 past it fails} -body {
    list [dict get [plan_with XN1 w 1.57 XN2 w 1.57] sites] [fails { plan_with XN1 w 1.58 XN2 w 1.58 }] \
         [dict get [plan_with XP2 w 2.18] sites] [fails { plan_with XP2 w 2.19 }]
} -result {4 {dly: the n-devices' W 1.58 is past the 1.570 um of the lower half} 4 {dly: XP2's W 2.19 is past the 2.180 um of the upper half}}

test dly-plan-shared {n-devices on one diffusion of two models or of two widths fail} -body {
    list [fails { plan_with XN1 model nfet_01v8 }] [fails { plan_with XN2 w 0.84 }]
} -result {{dly: XN1 and XN2 share a diffusion, so they must be one model, not nfet_01v8 and nfet_01v8_lvt} {dly: XN1 and XN2 share a contact column, so they must be one width, not 0.42 and 0.84}}

test dly-plan-vt {LVTN follows lvt n-devices} -body {
    list [dict get [plan_with] lvtn] [dict get [plan_with XN1 model nfet_01v8 XN2 model nfet_01v8] lvtn]
} -result {1 0}

cleanupTests
