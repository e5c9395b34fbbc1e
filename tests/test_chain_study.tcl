# CLKD chain study: its readers and its choice
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build test chain_study]
file delete -force $work
file mkdir $work
source [file join $root sizing chain_study.tcl]

proc write {path text} {
    file mkdir [file dirname $path]
    set fd [open $path w]; puts -nonewline $fd $text; close $fd
    return $path
}

set cell "* c\n.SUBCKT zoted__dlyl A X VPWR VGND\nXN1 AN A VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5\nXP1 AN A VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15\n.ENDS zoted__dlyl\n"

test study-patch-1 {a variant's lines set the model, W and L of their devices and nothing else} -body {
    set text [study::patch $cell {XN1 nfet_01v8 0.42 1.0}]
    list [regexp -line {^XN1 AN A VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=1.0$} $text] \
        [regexp -line {^XP1 AN A VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15$} $text] [expr {[study::patch $cell {}] eq $cell}]
} -result {1 1 1}

test study-patch-2 {a variant naming a device the schematic lacks fails} -body {
    study::patch $cell {XN9 nfet_01v8 0.42 1.0}
} -returnCodes error -match glob -result "*no single device line XN9*"

test study-lef-1 {the cell's width and area from its LEF; a LEF without SIZE, or none, fails} -body {
    set good [write $work/good.lef "MACRO zoted__dlyl\n  SIZE 2.760 BY 5.440 ;\nEND zoted__dlyl\n"]
    set bad [write $work/bad.lef "MACRO zoted__dlyl\n  SIZE BY 5.440 ;\n"]
    lassign [study::lef_area $good] w a
    list $w [format %.4f $a] [catch {study::lef_area $bad}] [catch {study::lef_area $work/none.lef}]
} -result {2.760 15.0144 1 1}

test study-read-1 {a chain result that is missing, garbled or short of a key fails} -body {
    list [catch {study::read_chain $work/none.dict}] \
        [catch {study::read_chain [write $work/garbled.dict "chain {4 5} cleared"]}] \
        [catch {study::read_chain [write $work/short.dict "chain {4 5} cleared 1 points {}"]}] \
        [dict get [study::read_chain [write $work/good.dict "chain {4 5} cleared 1 points {} none {}"]] chain]
} -result {1 1 1 {4 5}}

test study-least-1 {the least of unequal margins in both orders, a point without it skipped, none at all or a garbled one fails} -body {
    list [study::least {a {m 3} b {m 1.5} c {}} m] [study::least {a {m 1.5} b {m 3}} m] \
        [catch {study::least {a {} b {}} m}] [catch {study::least {a {m x}} m}]
} -result {{1.5 b} {1.5 a} 1 1}

test study-slack-1 {t_d minus the guard at each point, a void point left out} -body {
    study::guard_slack {a {values {td_ns 5 guard_ns 4.5}} b {void "no log"}}
} -result {a {slack 0.5}}

proc result {cleared td area} { dict create cleared $cleared td_ns $td chain_area $area }
test study-choose-1 {of the variants that clear every point the least t_d is chosen, in both orders; a tie goes to the smaller area} -body {
    list [study::choose [dict create a [result 1 4600 10] b [result 1 4500 20] c [result 0 4000 1]]] \
        [study::choose [dict create b [result 1 4500 20] a [result 1 4600 10] c [result 0 4000 1]]] \
        [study::choose [dict create a [result 1 4500 20] b [result 1 4500 10]]] \
        [study::choose [dict create b [result 1 4500 10] a [result 1 4500 20]]]
} -result {b b b b}

test study-choose-2 {where no variant clears every point none is chosen} -body {
    study::choose [dict create a [result 0 4600 10] b [result 0 4500 20]]
} -result {}

cleanupTests
