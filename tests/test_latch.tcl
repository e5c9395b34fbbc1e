# Latch characterisation: bisection and the Liberty and Verilog of a latch
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set here $root
set work [file join $root build test latch]
source [file join $root char char_one.tcl]
source [file join $root char liberty.tcl]
source [file join $root char verilog.tcl]
set root $here

proc near {a b {rel 1e-9}} { expr {abs($a - $b) <= $rel * abs($b)} }

# --- bisection ---------------------------------------------------------------

# The values that the constraint session prints for a cell whose edge lies
# at EDGE (s): a trial passes when its gap is at least EDGE.  Setup trials
# print Q's final level (target 0.5 V), hold trials ERROR's peak.  The
# halvings are trials 2 .. count + 1; then the high end (trial 1) where no
# halving passed, the low end (trial 0) where none failed.
proc session {prefix kind bound edge count} {
    set values [dict create]
    set lo [expr {-$bound}]
    set hi $bound
    set passed 0
    set failed 0
    set n 0
    set trials {}
    for {set k 2} {$k < $count + 2} {incr k} { lappend trials $k }
    while {[llength $trials]} {
        set trials [lassign $trials k]
        set gap [expr {$k == 0 ? $lo : ($k == 1 ? $hi : ($lo + $hi) / 2.0)}]
        set pass [expr {$gap >= $edge}]
        if {$kind eq "setup"} {
            set m [expr {$pass ? 0.4999 : 1e-5}]
        } else {
            set m [expr {$pass ? 3e-4 : 0.5}]
        }
        dict set values ${prefix}_g$k $gap
        dict set values ${prefix}_m$k $m
        incr n
        if {$k > 1} { if {$pass} { set hi $gap; set passed 1 } else { set lo $gap; set failed 1 } }
        if {$k == $count + 1} {
            if {!$passed} { lappend trials 1 }
            if {!$failed} { lappend trials 0 }
        }
    }
    dict set values ${prefix}_n $n
    return $values
}

test latch-1 {setup: the result is the passing end, within one resolution above the edge} -body {
    set v [session p setup 2e-6 7.3e-8 10]
    set r [zoted::char::bisect $v p setup 2e-6 0.5 0.5 10]
    set value [dict get $r value]
    list [expr {$value >= 7.3e-8}] [expr {$value - 7.3e-8 <= [dict get $r resolution]}] \
        [near [dict get $r resolution] [expr {4e-6 / 1024}] 1e-6]
} -result {1 1 1}

test latch-2 {hold: a negative edge is found the same way, from ERROR's peak} -body {
    set v [session p hold 2e-6 -1.52e-7 10]
    set r [zoted::char::bisect $v p hold 2e-6 0.5 0.5 10]
    set value [dict get $r value]
    list [expr {$value >= -1.52e-7}] [expr {$value + 1.52e-7 <= [dict get $r resolution]}]
} -result {1 1}

test latch-3 {an edge one resolution inside the low end is found one step above that end} -body {
    set step [expr {4e-6 / 1024}]
    set v [session p setup 2e-6 [expr {-2e-6 + 0.5 * $step}] 10]
    near [dict get [zoted::char::bisect $v p setup 2e-6 0.5 0.5 10] value] [expr {-2e-6 + $step}] 1e-6
} -result 1

test latch-4 {an edge one step past the low end of the bracket fails (the low end passes)} -body {
    set step [expr {4e-6 / 1024}]
    zoted::char::bisect [session p setup 2e-6 [expr {-2e-6 - $step}] 10] p setup 2e-6 0.5 0.5 10
} -returnCodes error -match glob -result "*passes at the low end of its bracket*past the bracket"

test latch-5 {an edge one step past the high end of the bracket fails (the high end fails)} -body {
    set step [expr {4e-6 / 1024}]
    zoted::char::bisect [session p hold 2e-6 [expr {2e-6 + $step}] 10] p hold 2e-6 0.5 0.5 10
} -returnCodes error -match glob -result "*fails at the high end of its bracket*past the bracket"

test latch-6 {a missing trial fails, naming it} -body {
    zoted::char::bisect [dict remove [session p setup 2e-6 1e-7 10] p_m6] p setup 2e-6 0.5 0.5 10
} -returnCodes error -match glob -result "*lacks p_m6 *"

test latch-7 {a garbled measure fails} -body {
    set v [session p setup 2e-6 1e-7 10]
    dict set v p_m4 0.49x
    zoted::char::bisect $v p setup 2e-6 0.5 0.5 10
} -returnCodes error -match glob -result "*trial 4*not a number*"

test latch-8 {a measure that ngspice did not make (the sentinel) fails} -body {
    set v [session p hold 2e-6 1e-7 10]
    dict set v p_m3 1000
    zoted::char::bisect $v p hold 2e-6 0.5 0.5 10
} -returnCodes error -match glob -result "*trial 3*measure failed*"

test latch-9 {a trial off the midpoint of its bracket fails} -body {
    set v [session p setup 2e-6 1e-7 10]
    dict set v p_g5 [expr {[dict get $v p_g5] + 1e-9}]
    zoted::char::bisect $v p setup 2e-6 0.5 0.5 10
} -returnCodes error -match glob -result "*trial 5 ran at *not at*"

test latch-10 {a session with fewer trials than the fixed count fails} -body {
    set v [session p setup 2e-6 1e-7 10]
    zoted::char::bisect $v p setup 2e-6 0.5 0.5 11
} -returnCodes error -match glob -result "*ran 10 trials, fewer than its 11 halvings*"

# The bracket's ends run only where no halving showed them
test latch-12 {an edge inside the bracket runs no end trial: the halvings alone give the result} -body {
    set v [session p hold 2e-6 3.3e-7 10]
    set r [zoted::char::bisect $v p hold 2e-6 0.5 0.5 10]
    list [dict exists $v p_g0] [dict exists $v p_g1] [dict get $v p_n] [expr {[dict get $r value] >= 3.3e-7}] \
        [expr {[dict get $r value] - 3.3e-7 <= [dict get $r resolution]}]
} -result {0 0 10 1 1}

test latch-13 {where every halving failed, the high end ran and passed: the result is the bracket's end} -body {
    set step [expr {4e-6 / 1024}]
    set v [session p setup 2e-6 [expr {2e-6 - 0.5 * $step}] 10]
    set r [zoted::char::bisect $v p setup 2e-6 0.5 0.5 10]
    list [dict exists $v p_g1] [dict exists $v p_g0] [dict get $v p_n] [near [dict get $r value] 2e-6] \
        [near [dict get $r resolution] $step 1e-6]
} -result {1 0 11 1 1}

test latch-14 {where every halving failed, a missing high end fails, naming it} -body {
    set v [session p setup 2e-6 1.999e-6 10]
    zoted::char::bisect [dict remove $v p_g1 p_m1] p setup 2e-6 0.5 0.5 10
} -returnCodes error -match glob -result "*lacks p_g1, p_m1 *"

test latch-15 {where every halving passed, a missing low end fails, naming it} -body {
    set v [session p hold 2e-6 -1.999e-6 10]
    zoted::char::bisect [dict remove $v p_m0] p hold 2e-6 0.5 0.5 10
} -returnCodes error -match glob -result "*lacks p_m0 *"

test latch-16 {an end trial run at the wrong gap fails} -body {
    set v [session p hold 2e-6 -1.999e-6 10]
    dict set v p_g0 -1.9e-6
    zoted::char::bisect $v p hold 2e-6 0.5 0.5 10
} -returnCodes error -match glob -result "*trial 0 ran at -1.9e-6 s, not at -2e-6 s*"

test latch-17 {a count of trials that disagrees with the ends needed fails, either way} -body {
    set inside [session p setup 2e-6 1e-7 10]
    set edge [session p setup 2e-6 1.999e-6 10]
    list [catch {zoted::char::bisect [dict set inside p_n 11] p setup 2e-6 0.5 0.5 10} m1] $m1 \
        [catch {zoted::char::bisect [dict set edge p_n 10] p setup 2e-6 0.5 0.5 10} m2] $m2
} -result {1 {char: p ran 11 trials, not 10} 1 {char: p ran 10 trials, not 11}}

test latch-18 {a garbled end trial fails} -body {
    set v [session p setup 2e-6 1.999e-6 10]
    dict set v p_m1 abc
    zoted::char::bisect $v p setup 2e-6 0.5 0.5 10
} -returnCodes error -match glob -result "*trial 1*not a number*"

test latch-19 {no halving at all is refused} -body {
    zoted::char::bisect [session p setup 2e-6 1e-7 10] p setup 2e-6 0.5 0.5 0
} -returnCodes error -match glob -result "*at least one halving*"

test latch-11 {a falling setup passes on Q near 0 V, not near the rising target} -body {
    list [zoted::char::trial_passes setup 0.02 0.0 0.5] [zoted::char::trial_passes setup 0.48 0.0 0.5] \
        [zoted::char::trial_passes hold 0.049 0.0 0.5] [zoted::char::trial_passes hold 0.051 0.0 0.5]
} -result {1 0 1 0}

# --- the Liberty of a latch, read back -----------------------------------------

# A synthetic result on a 3 x 3 delay index, every table distinct.
proc grid {base {columns 3}} {
    set rows {}
    for {set i 0} {$i < 3} {incr i} {
        set row {}
        for {set j 0} {$j < $columns} {incr j} { lappend row [expr {$base + 10 * $i + $j + 0.5}] }
        lappend rows $row
    }
    return $rows
}
set latch [dict create cell zoted__tdtb_1 corner tt info [zoted::char::cell_info zoted__tdtb_1] \
    index {slew {2 8 32} load {0.001 0.004 0.016}} seconds 1 \
    timing [dict create \
        {Q CLK rising_edge {}} [dict create cell_rise [grid 100] rise_transition [grid 200] cell_fall [grid 300] fall_transition [grid 400]] \
        {Q D combinational positive_unate} [dict create cell_rise [grid 500] rise_transition [grid 600] cell_fall [grid 700] fall_transition [grid 800]] \
        {ERROR CLK rising_edge {}} [dict create cell_fall [grid 900 2] fall_transition [grid 1000 2]] \
        {ERROR D combinational non_unate} [dict create cell_rise [grid 1100 2] rise_transition [grid 1200 2]]] \
    error_loads {0.001 0.004} \
    constraints [dict create \
        setup [dict create rise_constraint [grid 10] fall_constraint [grid 20]] \
        hold [dict create rise_constraint [grid -200] fall_constraint [grid -300]]] \
    constraint_slews {2 8 32} min_pulse_width 3044.5 max_transition 31.25 \
    capacitance {D {rise 0.0021 fall 0.0023} CLK {rise 0.0031 fall 0.0029} CLKD {rise 0.0011 fall 0.0012}}]
file mkdir $work
set lib [zoted::lib::write tt [dict create zoted__tdtb_1 $latch] [file join $work latch.lib]]

test latch-lib-1 {setup tables read back in place, related to CLK (no transpose)} -body {
    set t [zoted::lib::table $lib zoted__tdtb_1 D CLK rise_constraint]
    list [lindex $t 0 2] [lindex $t 2 0] [lindex [zoted::lib::table $lib zoted__tdtb_1 D CLK fall_constraint] 1 1]
} -result {12.5 30.5 31.5}

test latch-lib-2 {hold tables read back related to CLKD, negative values kept} -body {
    set t [zoted::lib::table $lib zoted__tdtb_1 D CLKD fall_constraint]
    list [lindex $t 0 0] [lindex $t 2 2] [lindex [zoted::lib::table $lib zoted__tdtb_1 D CLKD rise_constraint] 1 2]
} -result {-299.5 -277.5 -187.5}

test latch-lib-3 {the two D timing groups are setup_falling on CLK and hold_falling on CLKD} -body {
    set t [zoted::lib::text $lib]
    set pin [zoted::lib::group [zoted::lib::group $t cell zoted__tdtb_1] pin D]
    set kinds {}
    foreach g [zoted::lib::groups $pin timing ""] {
        regexp {related_pin : "(\w+)"} $g -> related
        regexp {timing_type : (\w+)} $g -> type
        lappend kinds $related $type
    }
    set kinds
} -result {CLK setup_falling CLKD hold_falling}

test latch-lib-4 {the constraint template has the constraint slews, D's slew first} -body {
    set g [zoted::lib::group [zoted::lib::text $lib] lu_table_template constraint_tmpl]
    list [regexp {variable_1 : constrained_pin_transition ;} $g] [regexp {variable_2 : related_pin_transition ;} $g] \
        [regexp {index_1 \("2, 8, 32"\) ;} $g]
} -result {1 1 1}

test latch-lib-5 {Q's arcs: CLK-to-Q and D-to-Q tables in place} -body {
    list [lindex [zoted::lib::table $lib zoted__tdtb_1 Q CLK cell_fall] 2 1] \
        [lindex [zoted::lib::table $lib zoted__tdtb_1 Q D rise_transition] 1 0]
} -result {321.5 610.5}

test latch-lib-6 {ERROR falls only from CLK and rises only from D} -body {
    list [lindex [zoted::lib::table $lib zoted__tdtb_1 ERROR CLK cell_fall] 0 1] \
        [lindex [zoted::lib::table $lib zoted__tdtb_1 ERROR D cell_rise] 1 1] \
        [catch {zoted::lib::table $lib zoted__tdtb_1 ERROR CLK cell_rise}] \
        [catch {zoted::lib::table $lib zoted__tdtb_1 ERROR D cell_fall}]
} -result {901.5 1111.5 1 1}

test latch-lib-6a {ERROR's tables state their own loads, and its max_capacitance is the last of them} -body {
    set pin [zoted::lib::group [zoted::lib::group [zoted::lib::text $lib] cell zoted__tdtb_1] pin ERROR]
    list [regexp {cell_fall \(delay_tmpl\) \{\s*index_2 \("0.001, 0.004"\) ;} $pin] \
        [llength [lindex [zoted::lib::table $lib zoted__tdtb_1 ERROR D rise_transition] 0]] \
        [zoted::lib::attribute $lib zoted__tdtb_1 ERROR max_capacitance] \
        [zoted::lib::attribute $lib zoted__tdtb_1 Q max_capacitance]
} -result {1 2 0.004 0.016}

test latch-lib-7 {the latch and statetable groups, the functions and the pin limits} -body {
    set c [zoted::lib::group [zoted::lib::text $lib] cell zoted__tdtb_1]
    list [regexp {latch \(IQ, IQN\) \{\s*enable : "CLK" ;\s*data_in : "D" ;} $c] \
        [regexp {statetable \("CLK CLKD D", "IERR"\)} $c] \
        [zoted::lib::attribute $lib zoted__tdtb_1 Q function] \
        [zoted::lib::attribute $lib zoted__tdtb_1 ERROR state_function] \
        [zoted::lib::attribute $lib zoted__tdtb_1 CLK min_pulse_width_high] \
        [zoted::lib::attribute $lib zoted__tdtb_1 D max_transition] \
        [zoted::lib::attribute $lib zoted__tdtb_1 CLK max_transition] \
        [zoted::lib::attribute $lib zoted__tdtb_1 D capacitance]
} -result {1 1 IQ IERR 3044.5 31.25 32 0.0023}

test latch-lib-8 {a latch result without its hold tables fails} -body {
    set r $latch
    dict unset r constraints hold
    zoted::lib::write tt [dict create zoted__tdtb_1 $r] [file join $work bad.lib]
} -returnCodes error -match glob -result "*has no hold tables*"

test latch-lib-8a {an ERROR table with a column per index load, not per ERROR load, fails} -body {
    set r $latch
    dict set r timing {ERROR D combinational non_unate} cell_rise [grid 1100]
    zoted::lib::write tt [dict create zoted__tdtb_1 $r] [file join $work bad.lib]
} -returnCodes error -match glob -result "*cell_rise has a row of 3 values, not 2*"

test latch-lib-9 {a setup table of the wrong shape fails} -body {
    set r $latch
    dict set r constraints setup rise_constraint {{1 2 3} {4 5 6}}
    zoted::lib::write tt [dict create zoted__tdtb_1 $r] [file join $work bad.lib]
} -returnCodes error -match glob -result "*rise_constraint has 2 rows, not 3*"

test latch-lib-10 {OpenSTA reads the written lib with no warning, and finds the latch's checks} -body {
    if {[auto_execok sta] eq ""} { error "sta (OpenSTA) is not on PATH" }
    set script [file join $work read.tcl]
    set fd [open $script w]
    puts $fd "read_liberty $lib\nreport_lib_cell zoted__tt_025C_0v50/zoted__tdtb_1"
    close $fd
    catch {exec sta -no_init -exit $script 2>@1} out
    list [regexp -line {^\s*(Warning|Error)} $out] [regexp {CLK -> D\s+setup} $out] [regexp {CLKD -> D\s+hold} $out] \
        [regexp {CLK -> CLK\s+width} $out] [regexp {CLK -> Q\s+Latch En to Q} $out]
} -result {0 1 1 1 1}

# --- the Verilog model --------------------------------------------------------

test latch-v-1 {the model has the latch, the error flag and delays and limits from the tables} -body {
    set v [zoted::verilog::model $lib zoted__tdtb_1]
    list [regexp {if \(CLK === 1'b1\) stored = D;} $v] [regexp {\(CLK => Q\) = \(111.5, 311.5\);} $v] \
        [regexp {\(CLK => ERROR\) = \(911.5, 911.5\);} $v] [regexp {\(D => ERROR\) = \(1112, 1112\);} $v] \
        [regexp {\$setup\(D, negedge CLK, 31.5\);} $v] [regexp {\$hold\(negedge CLKD, D, -188.5\);} $v]
} -result {1 1 1 1 1 1}

# The model run by Icarus: D moving while CLKD is high sets ERROR, CLK's
# rise clears it (the first one too, from the declared 0), and Q holds
# while CLK is low.
test latch-v-2 {Icarus: ERROR set in the window, cleared at CLK's rise; Q holds while CLK is low} -body {
    if {[auto_execok iverilog] eq ""} { error "iverilog is not on PATH" }
    set fd [open [file join $work zoted__tdtb_1.v] w]; puts -nonewline $fd [zoted::verilog::model $lib zoted__tdtb_1]; close $fd
    set fd [open [file join $work bench.v] w]
    puts $fd {`timescale 1ns / 1ps
module bench;
    reg d = 0, clk = 0, clkd = 0;
    wire q, error;
    zoted__tdtb_1 dut (.D(d), .CLK(clk), .CLKD(clkd), .Q(q), .ERROR(error));
    initial begin
        #5000 clk = 1; #5000 d = 1; #5000 $display("open %b %b", q, error);
        clkd = 1; #5000 d = 0; #5000 $display("window %b %b", q, error);
        clk = 0; #5000 d = 1; #5000 $display("closed %b %b", q, error);
        clkd = 0; #5000 clk = 1; #5000 $display("cleared %b %b", q, error);
        $finish;
    end
endmodule}
    close $fd
    exec iverilog -g2012 -o [file join $work bench.vvp] [file join $work bench.v] [file join $work zoted__tdtb_1.v]
    set out [exec vvp -n [file join $work bench.vvp]]
    regexp -all -inline {(?:open|window|closed|cleared) \S+ \S+} $out
} -result {{open 1 0} {window 0 1} {closed 0 1} {cleared 1 0}}

cleanupTests
