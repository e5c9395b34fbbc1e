# Characteriser arithmetic and sessions
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set here $root
set work [file join $root build test char]
source [file join $root char char_one.tcl]
source [file join $root char liberty.tcl]
set root $here

proc near {a b {rel 1e-9}} { expr {abs($a - $b) <= $rel * abs($b)} }
proc rows_near {got want} {
    if {[llength $got] != [llength $want]} { return 0 }
    foreach g $got w $want {
        if {[llength $g] != [llength $w]} { return 0 }
        foreach x $g y $w { if {![near $x $y]} { return 0 } }
    }
    return 1
}

# --- the arithmetic of tables --------------------------------------------

# A 2x2 grid: slews {2 8} ns (rows i), loads {0.001 0.004} pF (columns j),
# vdd 0.5, a negative-unate arc: edge 1 (input rise, t1..t2) makes the
# output fall, edge 2 (input fall, t2..tstop) makes it rise.
set meta {slews {2 8} loads {0.001 0.004} vdd 0.5 out Y}
set arc {prefix p pin A sense negative_unate e1 fall e2 rise end1 0 end2 0.5 leak_lo leak_0 leak_hi leak_1}

# Values as the session prints them (s, C, V, W).  By point (i, j):
#   fall delay (out1 - in1)   10 20 / 30 40 ns
#   rise delay (out2 - in2)   12 24 / 36 48 ns
#   tr1 (fall transition)      5  6 /  7  8 ns
#   tr2 (rise transition)      9 10 / 11 12 ns
#   win                        1  2 /  3  4 us
#   q1 (supply, window 1)     -4 -6 / -8 -10 fC
#   q2 (supply, window 2)    -12 -20 / -24 -32 fC
# leak_0 (input held at 0) 0.1 nW, leak_1 (input held at vdd) 0.3 nW.
set values {
    leak_0 1e-10  leak_1 3e-10
    p_0_0_in1 1e-6 p_0_0_out1 1.010e-6 p_0_0_in2 5e-6 p_0_0_out2 5.012e-6
    p_0_0_tr1 5e-9 p_0_0_tr2 9e-9  p_0_0_end1 0.001 p_0_0_end2 0.499
    p_0_0_q1 -4e-15 p_0_0_q2 -1.2e-14 p_0_0_qin1 -1e-15 p_0_0_qin2 1e-15 p_0_0_win 1e-6
    p_0_1_in1 1e-6 p_0_1_out1 1.020e-6 p_0_1_in2 5e-6 p_0_1_out2 5.024e-6
    p_0_1_tr1 6e-9 p_0_1_tr2 10e-9 p_0_1_end1 0.001 p_0_1_end2 0.499
    p_0_1_q1 -6e-15 p_0_1_q2 -2e-14 p_0_1_qin1 -1.1e-15 p_0_1_qin2 1.1e-15 p_0_1_win 2e-6
    p_1_0_in1 1e-6 p_1_0_out1 1.030e-6 p_1_0_in2 5e-6 p_1_0_out2 5.036e-6
    p_1_0_tr1 7e-9 p_1_0_tr2 11e-9 p_1_0_end1 0.001 p_1_0_end2 0.499
    p_1_0_q1 -8e-15 p_1_0_q2 -2.4e-14 p_1_0_qin1 -1.2e-15 p_1_0_qin2 1.2e-15 p_1_0_win 3e-6
    p_1_1_in1 1e-6 p_1_1_out1 1.040e-6 p_1_1_in2 5e-6 p_1_1_out2 5.048e-6
    p_1_1_tr1 8e-9 p_1_1_tr2 12e-9 p_1_1_end1 0.001 p_1_1_end2 0.499
    p_1_1_q1 -1e-14 p_1_1_q2 -3.2e-14 p_1_1_qin1 -2.5e-15 p_1_1_qin2 2.3e-15 p_1_1_win 4e-6
}

test char-1 {cell_fall = out1 - in1 and cell_rise = out2 - in2, in ns, at [slew][load]} -body {
    set t [zoted::char::tables $values $meta $arc]
    list [rows_near [dict get $t cell_fall] {{10 20} {30 40}}] \
         [rows_near [dict get $t cell_rise] {{12 24} {36 48}}]
} -result {1 1}

test char-2 {row 0 col 1 is slew 2 / load 0.004, not slew 8 / load 0.001 (no transpose)} -body {
    set t [zoted::char::tables $values $meta $arc]
    list [near [lindex [dict get $t cell_fall] 0 1] 20] [near [lindex [dict get $t cell_fall] 1 0] 30]
} -result {1 1}

test char-3 {fall_transition from tr1 and rise_transition from tr2, in ns} -body {
    set t [zoted::char::tables $values $meta $arc]
    list [rows_near [dict get $t fall_transition] {{5 6} {7 8}}] \
         [rows_near [dict get $t rise_transition] {{9 10} {11 12}}]
} -result {1 1}

# fall_power (edge 1: t1..t2, the input held at vdd, so leak_1):
#   -q1*vdd - leak_1*win
#   (0,0)  4e-15*0.5 - 3e-10*1e-6 = 2e-15 - 3e-16   = 1.7e-15 J = 0.0017 pJ
#   (0,1)  6e-15*0.5 - 3e-10*2e-6 = 3e-15 - 6e-16   = 2.4e-15 J = 0.0024 pJ
#   (1,0)  8e-15*0.5 - 3e-10*3e-6 = 4e-15 - 9e-16   = 3.1e-15 J = 0.0031 pJ
#   (1,1)  1e-14*0.5 - 3e-10*4e-6 = 5e-15 - 1.2e-15 = 3.8e-15 J = 0.0038 pJ
test char-4 {fall_power = -q1*vdd - leak_1*win in pJ (hand computation in the comment)} -body {
    rows_near [dict get [zoted::char::tables $values $meta $arc] fall_power] {{0.0017 0.0024} {0.0031 0.0038}}
} -result 1

# rise_power with both leakage states equal (0.2 nW), so that the question
# of the state does not arise: -q2*vdd - leak*win - cload*vdd^2
#   (0,0)  1.2e-14*0.5 - 2e-10*1e-6 - 1e-15*0.25 = 6e-15  - 2e-16 - 2.5e-16 = 5.55e-15 J
#   (0,1)  2e-14*0.5   - 2e-10*2e-6 - 4e-15*0.25 = 1e-14  - 4e-16 - 1e-15   = 8.6e-15 J
#   (1,0)  2.4e-14*0.5 - 2e-10*3e-6 - 1e-15*0.25 = 1.2e-14 - 6e-16 - 2.5e-16 = 1.115e-14 J
#   (1,1)  3.2e-14*0.5 - 2e-10*4e-6 - 4e-15*0.25 = 1.6e-14 - 8e-16 - 1e-15   = 1.42e-14 J
test char-5 {rise_power = -q2*vdd - leak*win - cload*vdd^2 in pJ (equal leakage states)} -body {
    set v $values
    dict set v leak_0 2e-10; dict set v leak_1 2e-10
    rows_near [dict get [zoted::char::tables $v $meta $arc] rise_power] {{0.00555 0.0086} {0.01115 0.0142}}
} -result 1

# rise_power (edge 2: t2..tstop, the input held at 0, so leak_0, the state
# that leak_0 measures: xleak0's input tied to 0, and the Liberty writes it
# under when "!A"):  -q2*vdd - leak_0*win - cload*vdd^2
#   (0,0)  6e-15  - 1e-10*1e-6 - 2.5e-16 = 6e-15  - 1e-16 - 2.5e-16 = 5.65e-15 J  = 0.00565 pJ
#   (0,1)  1e-14  - 1e-10*2e-6 - 1e-15   = 1e-14  - 2e-16 - 1e-15   = 8.8e-15 J   = 0.0088 pJ
#   (1,0)  1.2e-14 - 1e-10*3e-6 - 2.5e-16 = 1.2e-14 - 3e-16 - 2.5e-16 = 1.145e-14 J = 0.01145 pJ
#   (1,1)  1.6e-14 - 1e-10*4e-6 - 1e-15   = 1.6e-14 - 4e-16 - 1e-15   = 1.46e-14 J  = 0.0146 pJ
# Subtracting leak_1 here instead (the state of the output's edge, as the
# characteriser once did) gives 0.00545 0.0084 / 0.01085 0.0138 pJ, and made
# the tt lib's rise_power at slew 512, load 0.256 low by 12 %.
test char-6 {rise_power subtracts the leakage of the input held at 0 (leak_0)} -body {
    rows_near [dict get [zoted::char::tables $values $meta $arc] rise_power] {{0.00565 0.0088} {0.01145 0.0146}}
} -result 1

test char-7 {pin capacitance from the input charge at the middle point (1,1), leakage in nW} -body {
    set t [zoted::char::tables $values $meta $arc]
    # rise: -qin1/vdd = 2.5e-15/0.5 = 5e-15 F; fall: qin2/vdd = 2.3e-15/0.5 = 4.6e-15 F
    list [near [dict get $t capacitance rise] 0.005] [near [dict get $t capacitance fall] 0.0046] \
        [near [dict get $t leakage 0] 0.1] [near [dict get $t leakage 1] 0.3]
} -result {1 1 1 1}

test char-8 {an output that did not settle (end1 0.03 V off its 0 V rail, over 5 % of 0.5 V) fails} -body {
    set v $values
    dict set v p_1_0_end1 0.03
    zoted::char::tables $v $meta $arc
} -returnCodes error -match glob -result "*point (1, 0)*window was too short*"

test char-9 {an output 0.03 V under its vdd rail at the end of window 2 fails} -body {
    set v $values
    dict set v p_0_1_end2 0.47
    zoted::char::tables $v $meta $arc
} -returnCodes error -match glob -result "*point (0, 1)*window was too short*"

test char-9a {the settle limit is 5 % of the supply: 0.02499 V off the rail passes, 0.02501 V fails} -body {
    set inside $values; dict set inside p_1_0_end1 0.02499
    set past $values; dict set past p_1_0_end1 0.02501
    list [catch {zoted::char::tables $inside $meta $arc}] [catch {zoted::char::tables $past $meta $arc} msg] \
        [string match "*point (1, 0)*window was too short*" $msg]
} -result {0 1 1}

test char-10 {an output 0.02 V off its rail (within 5 %) passes} -body {
    set v $values
    dict set v p_1_0_end1 0.02
    dict set v p_1_0_end2 0.48
    near [lindex [dict get [zoted::char::tables $v $meta $arc] cell_fall] 1 0] 30
} -result 1

test char-11 {a missing value fails naming it} -body {
    zoted::char::tables [dict remove $values p_1_0_tr2] $meta $arc
} -returnCodes error -match glob -result "*lacks p_1_0_tr2 *"

test char-12 {a missing leakage fails naming it} -body {
    zoted::char::tables [dict remove $values leak_1] $meta $arc
} -returnCodes error -match glob -result "*lacks leak_1 *"

test char-13 {a delay of zero fails} -body {
    set v $values
    dict set v p_0_1_out1 [dict get $v p_0_1_in1]
    zoted::char::tables $v $meta $arc
} -returnCodes error -match glob -result "*cell_fall has a value * that is not positive"

test char-14 {a negative delay fails} -body {
    set v $values
    dict set v p_1_1_out2 4.99e-6
    zoted::char::tables $v $meta $arc
} -returnCodes error -match glob -result "*cell_rise has a value * that is not positive"

# --- functions, arcs and the combination of arcs ----------------------------

test char-15 {evaluate reads ! & | ^ and parentheses on 0 and 1} -body {
    set xor {}
    foreach {a b} {0 0 0 1 1 0 1 1} { lappend xor [zoted::char::evaluate {A^B} [list A $a B $b]] }
    list $xor [zoted::char::evaluate {!A} {A 0}] [zoted::char::evaluate {!(A&B)} {A 1 B 1}] \
        [zoted::char::evaluate {!A&B|A&!B} {A 1 B 0}]
} -result {{0 1 1 0} 1 0 1}

test char-16 {a function naming no input fails} -body {
    zoted::char::evaluate {A&C} {A 1 B 0}
} -returnCodes error -match glob -result "*names C, which is no input*"

test char-17 {a garbled function fails: an unknown operator, or two operands with none between} -body {
    list [catch {zoted::char::evaluate {A+B} {A 1 B 0}} m1] [string match "*cannot read*" $m1] \
        [catch {zoted::char::evaluate {A B} {A 1 B 0}} m2] [string match "*two operands*" $m2]
} -result {1 1 1 1}

test char-18 {an inverter has one negative arc; a buffer one positive arc} -body {
    list [zoted::char::arcs {inputs A function {!A}}] [zoted::char::arcs {inputs A function {A}}]
} -result {{{A {} negative_unate}} {{A {} positive_unate}}}

test char-19 {an XOR has both senses on each input, each with the other input's level} -body {
    zoted::char::arcs {inputs {A B} function {A^B}}
} -result {{A {B 0} positive_unate} {A {B 1} negative_unate} {B {A 0} positive_unate} {B {A 1} negative_unate}}

test char-20 {an AND follows A only while B is 1} -body {
    zoted::char::arcs {inputs {A B} function {A&B}}
} -result {{A {B 1} positive_unate} {B {A 1} positive_unate}}

test char-21 {a function that follows no input fails} -body {
    zoted::char::arcs {inputs {A B} function {A|!A}}
} -returnCodes error -match glob -result "*follows none of its inputs*"

test char-22 {states and conditions: first input most significant} -body {
    set s [zoted::char::state {A B} 1]
    list $s [zoted::char::when $s] [zoted::char::leak_name $s]
} -result {{A 0 B 1} !A&B leak_01}

# Two arcs of A with the same sense: the second (prefix q) is slower at
# point (0, 0) and faster at (1, 1), so the combination takes each one's
# larger value.  Leakage: states leak_00 .. leak_11.
set values2 $values
foreach {k v} $values {
    if {[regsub {^p_} $k q_ k2]} { dict set values2 $k2 $v }
}
dict set values2 q_0_0_out1 1.015e-6
dict set values2 q_1_1_out1 1.035e-6
dict set values2 q_1_1_qin1 -3e-15
foreach {name v} {leak_00 1e-10 leak_01 2e-10 leak_10 3e-10 leak_11 4e-10} { dict set values2 $name $v }
set meta2 [dict create slews {2 8} loads {0.001 0.004} vdd 0.5 out Y arcs [list \
    [dict merge $arc {prefix p leak_lo leak_00 leak_hi leak_10}] \
    [dict merge $arc {prefix q leak_lo leak_01 leak_hi leak_11}]]]

test char-23 {combine takes the larger delay of two arcs at each point, whichever arc it is} -body {
    set c [zoted::char::combine $values2 $meta2 {A B}]
    set fall [dict get $c timing {A negative_unate} cell_fall]
    list [near [lindex $fall 0 0] 15] [near [lindex $fall 1 1] 40] [near [lindex $fall 0 1] 20]
} -result {1 1 1}

test char-24 {the order of the arcs does not change the combination} -body {
    set swapped [dict create {*}$meta2 arcs [lreverse [dict get $meta2 arcs]]]
    expr {[dict get [zoted::char::combine $values2 $meta2 {A B}] timing] eq
          [dict get [zoted::char::combine $values2 $swapped {A B}] timing]}
} -result 1

test char-25 {combine keeps the larger input capacitance and every leakage state by its condition} -body {
    set c [zoted::char::combine $values2 $meta2 {A B}]
    list [near [dict get $c capacitance A rise] 0.006] [near [dict get $c capacitance A fall] 0.0046] \
        [dict keys [dict get $c leakage]] [near [dict get $c leakage A&!B] 0.3]
} -result {1 1 {!A&!B !A&B A&!B A&B} 1}

# A third set of values in which arc q draws more energy than p at point
# (0, 0) and less at (1, 1) on the falling output, p more on the rising one
# at every point (less leakage to take out), and q has the larger input
# capacitance.  fall_power = -q1 vdd - leak_hi win (p: leak_10, q: leak_11):
#   p  0.0017 0.0024 / 0.0031 0.0038 pJ;  q (q1 -6 fC at (0, 0))  0.0026 0.0022 / 0.0028 0.0034 pJ
set values3 $values2
dict set values3 q_0_0_q1 -6e-15
set meta3r [dict create {*}$meta2 arcs [lreverse [dict get $meta2 arcs]]]
test char-25a {the whole combination, energy and capacitance included, is the worst at each point in either arc order} -body {
    set a [zoted::char::combine $values3 $meta2 {A B}]
    set b [zoted::char::combine $values3 $meta3r {A B}]
    list [expr {$a eq $b}] [rows_near [dict get $a power A fall_power] {{0.0026 0.0024} {0.0031 0.0038}}] \
        [rows_near [dict get $a power A rise_power] {{0.00565 0.0088} {0.01145 0.0146}}] \
        [rows_near [dict get $b power A fall_power] {{0.0026 0.0024} {0.0031 0.0038}}] \
        [near [dict get $a capacitance A rise] 0.006] [near [dict get $b capacitance A rise] 0.006] \
        [rows_near [dict get $b timing {A negative_unate} cell_fall] {{15 20} {30 40}}]
} -result {1 1 1 1 1 1 1}

test char-26 {a missing leakage state fails combine} -body {
    zoted::char::combine [dict remove $values2 leak_11] $meta2 {A B}
} -returnCodes error -match glob -result "*lacks leak_11 *"

test char-27 {larger fails on tables of different shapes} -body {
    list [catch {zoted::char::larger {{1 2} {3 4}} {{1 2}}} m1] [catch {zoted::char::larger {{1 2}} {{1 2 3}}} m2]
} -result {1 1}

# --- tie cells -----------------------------------------------------------------

test char-28 {a tie-high output within 5 % of vdd passes; its leakage is in nW} -body {
    set f [zoted::char::tie_figures {leak 2e-12 level 0.476} {function 1} 0.5]
    list [near [dict get $f leakage] 0.002] [dict get $f level]
} -result {1 0.476}

test char-29 {a tie-high output just past 5 % under vdd fails} -body {
    zoted::char::tie_figures {leak 2e-12 level 0.474} {function 1} 0.5
} -returnCodes error -match glob -result "*not within 5 % of 0.5 V*"

test char-30 {a tie-low output is held to 0 V, not vdd (0.49 V fails, 0.024 V passes)} -body {
    list [catch {zoted::char::tie_figures {leak 2e-12 level 0.49} {function 0} 0.5}] \
        [catch {zoted::char::tie_figures {leak 2e-12 level 0.024} {function 0} 0.5}]
} -result {1 0}

test char-31 {a tie run without its level fails} -body {
    zoted::char::tie_figures {leak 2e-12} {function 1} 0.5
} -returnCodes error -match glob -result "*lacks level*"

# --- a whole session on a hand-written inverter -------------------------------

# The deck, ngspice and the arithmetic together, on tests/cases/inv_hand.spice
# at tt with a 2 x 2 index: the tables must rise with slew and with load, the
# rise and fall tables must differ, and every leakage state must be there.
set hand [file join $root tests cases inv_hand.spice]

test char-run-1 {a session on a hand-written inverter gives tables that grow with slew and load} -setup {
    set saved_index $zoted::char::index
    dict set zoted::char::index tt {slew {10 40} load {0.004 0.016} tprobe_ns 2e4}
} -body {
    lassign [zoted::char::deck zoted__inv_4 tt $hand] body meta
    set arcs [zoted::spice::run [file join $work hand] hand tt $body]
    set leak [zoted::spice::run [file join $work hand_leak] hand_leak tt [zoted::char::leak_deck zoted__inv_4 tt $hand]]
    set values [dict merge [zoted::spice::values $leak] [zoted::spice::values $arcs]]
    set r [zoted::char::combine $values $meta A]
    set fall [dict get $r timing {A negative_unate} cell_fall]
    set rise [dict get $r timing {A negative_unate} cell_rise]
    list [expr {[lindex $fall 0 1] > [lindex $fall 0 0]}] [expr {[lindex $fall 1 0] > [lindex $fall 0 0]}] \
        [expr {[lindex $rise 1 1] > [lindex $rise 0 0]}] [expr {$rise ne $fall}] \
        [lsort [dict keys [dict get $r leakage]]] [expr {[dict get $r capacitance A rise] > 0}]
} -cleanup {
    set zoted::char::index $saved_index
} -result {1 1 1 1 {!A A} 1}

test char-run-2 {a netlist that is missing fails with its path} -body {
    zoted::char::ports [file join $root tests cases nokit.spice] zoted__inv_4
} -returnCodes error -match glob -result "*no extracted netlist*nokit.spice*"

test char-run-3 {a netlist without the cell's subcircuit fails} -body {
    zoted::char::ports $hand zoted__nocell
} -returnCodes error -match glob -result "*has no .subckt zoted__nocell*"

cleanupTests
