# TDTB_1 sizing sweep
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build test sizing]
file delete -force $work
file mkdir $work
source [file join $root sizing sizing.tcl]
source [file join $root tests cases tdtb_run_values.tcl]
set zoted::sizing::out $work

proc write {path text} {
    file mkdir [file dirname $path]
    set fd [open $path w]; puts -nonewline $fd $text; close $fd
    return $path
}

# A sample's log as the session prints it, from a dict of values
proc sample_log {path values {extra ""}} {
    set text ""
    dict for {name value} $values { append text "$name = $value\n" }
    write $path $text$extra
}

proc tally_of {failed {samples 200}} {
    dict create samples $samples failed $failed failures [dict create void 0 fallbacks 0 false_errors $failed missed_errors 0 wrong_q 0] \
        least_margin_ns 1 least_swing_pct 99
}

set rows [zoted::sizing::mc_rows]
set mayfail [zoted::sizing::may_fail]
set good [run_values $good_edges $good_errors $good_qs]

# Steps
test sizing-steps-1 {the project's steps load, every group in order} -body {
    lmap g [dict get [zoted::sizing::load_steps] groups] { lindex $g 0 }
} -result {pulse_generator n1 n2 keeper p1 rp}

test sizing-steps-2 {a missing steps file fails} -body {
    zoted::sizing::load_steps [file join $work none.tcl]
} -returnCodes error -match glob -result "*cannot read the steps*"

test sizing-steps-3 {a group naming a device with no starting size fails} -body {
    zoted::sizing::load_steps [write $work/steps3.tcl "start {XN1 {1 0.25}}\ngroup n1 {XN1 XN9} {1 2}\n"]
} -returnCodes error -match glob -result "*names XN9*"

test sizing-steps-4 {steps out of order fail} -body {
    zoted::sizing::load_steps [write $work/steps4.tcl "start {XN1 {1 0.25}}\ngroup n1 {XN1} {1 0.9}\n"]
} -returnCodes error -match glob -result "*narrower than the step before*"

test sizing-steps-4a {a step that is not a number fails} -body {
    zoted::sizing::load_steps [write $work/steps4a.tcl "start {XN1 {1 0.25}}\ngroup n1 {XN1} {1 wide}\n"]
} -returnCodes error -match glob -result "*not a width factor*"

test sizing-steps-5 {a garbled starting size fails} -body {
    zoted::sizing::load_steps [write $work/steps5.tcl "start {XN1 {wide 0.25}}\ngroup n1 {XN1} {1}\n"]
} -returnCodes error -match glob -result "*not W and L*"

test sizing-steps-6 {a file that runs commands of its own fails} -body {
    zoted::sizing::load_steps [write $work/steps6.tcl "start {XN1 {1 0.25}}\nexec true\n"]
} -returnCodes error -match glob -result "*invalid command name*"

# Sizes on the schematic
set small "* test\n.SUBCKT c A Y VPWR VGND\nXN1 Y A NS VGND sky130_fd_pr__nfet_01v8 w=1 l=0.25\nXN2 NS A VGND VGND sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15\n.ENDS c\n"
# The same with one finger of I3, which the sweep sets to the first aim's count
set small_i3 [string map [list ".ENDS c" "XNI30 Y A VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15\nXPI30 Y A VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.7 l=0.15\n.ENDS c"] $small]
set loaded [zoted::sizing::load_steps [write $work/steps.tcl "start {XN1 {1 0.25} XN2 {0.42 0.15}}\ncounts 8 9\ngroup n1 {XN1} {1 1.5 {2 0.35}}\ngroup n2 {XN2} {1 1.5}\n"]]

test sizing-apply-1 {a step scales the starting width and may set L} -body {
    list [zoted::sizing::sizes $loaded {n1 1 n2 1}] [zoted::sizing::sizes $loaded {n1 2}]
} -result {{XN1 {1.5 0.25} XN2 {0.63 0.15}} {XN1 {2 0.35} XN2 {0.42 0.15}}}

test sizing-apply-2 {the sizes land on their own device lines only} -body {
    zoted::sizing::apply $small [zoted::sizing::sizes $loaded {n1 2 n2 1}]
} -result "* test\n.SUBCKT c A Y VPWR VGND\nXN1 Y A NS VGND sky130_fd_pr__nfet_01v8 w=2 l=0.35\nXN2 NS A VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.15\n.ENDS c\n"

test sizing-apply-3 {a device missing from the schematic fails} -body {
    zoted::sizing::apply $small {XN3 {1 0.15}}
} -returnCodes error -match glob -result "*0 lines for XN3*"

test sizing-apply-4 {a device given twice in the schematic fails} -body {
    zoted::sizing::apply "$small[lindex [split $small \n] 2]\n" {XN1 {1 0.25}}
} -returnCodes error -match glob -result "*2 lines for XN1*"

test sizing-apply-5 {a step past the group's last fails} -body {
    zoted::sizing::sizes $loaded {n2 2}
} -returnCodes error -match glob -result "*no step 2*"

test sizing-apply-5a {a step one hundredth of a micron under the kit's least width fails} -body {
    set narrow [zoted::sizing::load_steps [write $work/steps5a.tcl "start {XN1 {1 0.25}}\ncounts 8 9\ngroup n1 {XN1} {0.41 0.42}\n"]]
    list [zoted::sizing::sizes $narrow {n1 1}] [catch {zoted::sizing::sizes $narrow {n1 0}} msg] $msg
} -result {{XN1 {0.42 0.25}} 1 {sizing: group n1's step 0 makes XN1 0.41 um wide, under the kit's 0.42 um}}

test sizing-apply-6 {every device of the project's steps has one line in the committed schematic} -body {
    set fd [open $zoted::sizing::cdl]; set text [read $fd]; close $fd
    set project [zoted::sizing::load_steps]
    string length [zoted::sizing::apply $text [dict get $project start]]
} -match regexp -result {^[0-9]+$}

test sizing-apply-7 {groups not yet swept keep their starting sizes} -body {
    zoted::sizing::sizes $loaded {n2 0}
} -result {XN1 {1 0.25} XN2 {0.42 0.15}}

# Rows and measures read from the configuration
test sizing-rows-1 {the Monte-Carlo rows and their limits} -body {
    set rows
} -result {fallbacks {tdtb_measured_mc 0} false_errors {tdtb_false_errors_mc 0} missed_errors {tdtb_missed_errors_mc 0} wrong_q {tdtb_wrong_q_mc 0}}

test sizing-rows-2 {a Monte-Carlo row without max fails} -body {
    zoted::sizing::mc_rows [write $work/limits2.toml "\[\[spec\]\]\nname = \"x_mc\"\nfigure = \"tdtb_margin.false_errors\"\nsamples = 200\n"]
} -returnCodes error -match glob -result "*no numeric max*"

test sizing-rows-3 {a missing limits file fails} -body {
    zoted::sizing::mc_rows [file join $work none.toml]
} -returnCodes error -match glob -result "*cannot read*"

test sizing-rows-4 {the bench's may_fail list is read} -body {
    expr {"probe_td" in $mayfail && "reset_ns_raw" in $mayfail && "error_end_1" ni $mayfail}
} -result 1

# One sample judged
test sizing-judge-1 {a right sample meets} -body {
    set r [zoted::sizing::judge [sample_log $work/j1.log $good] $rows $mayfail]
    list [dict get $r void] [zoted::sizing::failures $r $rows]
} -result {{} {}}

test sizing-judge-2 {one false error, one past the limit, fails on that row} -body {
    set v [run_values $good_edges [lreplace $good_errors 0 0 0.5] $good_qs]
    zoted::sizing::failures [zoted::sizing::judge [sample_log $work/j2.log $v] $rows $mayfail] $rows
} -result false_errors

test sizing-judge-3 {an ngspice error voids the sample} -body {
    set r [zoted::sizing::judge [sample_log $work/j3.log $good "Error: timestep too small\n"] $rows $mayfail]
    zoted::sizing::failures $r $rows
} -result void

test sizing-judge-4 {a failed measure outside may_fail voids the sample} -body {
    set r [zoted::sizing::judge [sample_log $work/j4.log $good " meas tran tend when v(clk)=0.25 rise=3 failed!\n"] $rows $mayfail]
    dict get $r void
} -result {measure tend failed}

test sizing-judge-5 {a failed measure in may_fail does not} -body {
    set r [zoted::sizing::judge [sample_log $work/j5.log $good " meas tran probe_td trig v(clk) val=0.25 rise=1 targ v(clkd) val=0.25 rise=1 failed!\n"] $rows $mayfail]
    dict get $r void
} -result {}

test sizing-judge-6 {a sample missing a value voids it} -body {
    set r [zoted::sizing::judge [sample_log $work/j6.log [dict remove $good td_ns]] $rows $mayfail]
    dict get $r void
} -match glob -result "*printed no td_ns*"

test sizing-judge-7 {a missing log voids the sample} -body {
    zoted::sizing::failures [zoted::sizing::judge $work/none.log $rows $mayfail] $rows
} -result void

# Tallies and the pick
test sizing-tally-1 {failures by row, the failing samples, and the least margin in either order} -body {
    set a [dict create void "" fallbacks 0 false_errors 0 missed_errors 0 wrong_q 0 window_margin_ns 300 error_swing_pct 99.9]
    set b [dict create void "" fallbacks 0 false_errors 2 missed_errors 0 wrong_q 1 window_margin_ns 200 error_swing_pct 99.99]
    set c [dict create void "x" fallbacks "" false_errors "" missed_errors "" wrong_q "" window_margin_ns "" error_swing_pct ""]
    set t1 [zoted::sizing::tally [dict create 1 $a 2 $b 3 $c] $rows]
    set t2 [zoted::sizing::tally [dict create 1 $c 2 $b 3 $a] $rows]
    list [dict get $t1 failed] [dict get $t1 failures] [dict get $t1 least_margin_ns] [dict get $t2 least_margin_ns] \
        [dict get $t1 least_swing_pct] [dict get $t2 least_swing_pct] [dict get $t1 failing] [dict get $t2 failing]
} -result {2 {void 1 fallbacks 0 false_errors 1 missed_errors 0 wrong_q 1} 200 200 99.9 99.9 {2 {false_errors, wrong_q} 3 {void: x}} {1 {void: x} 2 {false_errors, wrong_q}}}

test sizing-judge-8 {a sample whose bench substituted PULSE is judged, with no window margin, and fails on its fallback} -body {
    set r [zoted::sizing::judge [sample_log $work/j8.log [dict replace $good pulse_fallback 1 fallbacks 1]] $rows $mayfail]
    list [dict get $r void] [dict get $r window_margin_ns] [dict get $r substituted] [zoted::sizing::failures $r $rows]
} -result {{} {} PULSE fallbacks}

test sizing-tally-2 {a sample with no measured margin leaves the least margin out, in either order} -body {
    set a [dict create void "" fallbacks 0 false_errors 0 missed_errors 0 wrong_q 0 window_margin_ns 300 error_swing_pct 99.9]
    set b [dict create void "" fallbacks 0 false_errors 0 missed_errors 0 wrong_q 0 window_margin_ns "" error_swing_pct 99.95]
    set t1 [zoted::sizing::tally [dict create 1 $a 2 $b] $rows]
    set t2 [zoted::sizing::tally [dict create 1 $b 2 $a] $rows]
    list [dict get $t1 least_margin_ns] [dict get $t1 unmeasured] [dict get $t2 least_margin_ns] [dict get $t2 unmeasured] \
        [dict get $t1 least_swing_pct] [dict get $t1 failed]
} -result {{} 2 {} 1 99.9 0}

test sizing-pick-1 {the first step that meets, after steps failing more then less} -body {
    zoted::sizing::pick [list [tally_of 3] [tally_of 1] [tally_of 0] [tally_of 0]] 200
} -result 2

test sizing-pick-2 {the first step that meets, after steps failing less then more} -body {
    zoted::sizing::pick [list [tally_of 1] [tally_of 3] [tally_of 0]] 200
} -result 2

test sizing-pick-3 {a step meeting first is kept though a later one meets too} -body {
    zoted::sizing::pick [list [tally_of 0] [tally_of 2] [tally_of 0]] 200
} -result 0

test sizing-pick-4 {one failure in 200 samples is one past the limit} -body {
    zoted::sizing::pick [list [tally_of 1]] 200
} -result -1

test sizing-pick-5 {199 samples without failure do not meet 200} -body {
    zoted::sizing::pick [list [tally_of 0 199]] 200
} -result -1

test sizing-pick-6 {a garbled step result fails} -body {
    zoted::sizing::pick [list [tally_of 2] {samples 200}] 200
} -returnCodes error -match glob -result "*step 1's result has no failed*"

test sizing-pick-7 {a missing step result fails} -body {
    zoted::sizing::pick [list [tally_of 2] {}] 200
} -returnCodes error -match glob -result "*step 1 has no result*"

# The session deck
set body "vpwr vpwr 0 0.5\n.param t0=10n th=1u\n.control\nsetplot const\ntran 1n 1u\n.endc\n"
test sizing-deck-1 {the control loops over its seeds with the deck's parameters restored} -body {
    zoted::sizing::session_deck $body {3 11}
} -result "vpwr vpwr 0 0.5\n.param t0=10n th=1u\n.control\nforeach sizing_seed 3 11\nsetseed \$sizing_seed\nalterparam t0 = 10n\nalterparam th = 1u\nreset\necho \"sizing_begin = \$sizing_seed\"\nsetplot const\ntran 1n 1u\necho \"sizing_end = \$sizing_seed\"\ndestroy all\nend\n.endc\n"

test sizing-deck-1a {the session header draws mismatch and gives no seed, which would freeze setseed} -body {
    set h [zoted::spice::header tt "" "" 1]
    list [regexp {\.lib "[^"]+" tt_mm} $h] [regexp {seed=} $h]
} -result {1 0}

test sizing-deck-1b {each of the bench's own resets is preceded by the sample's setseed} -body {
    set deck [zoted::sizing::session_deck ".param t0=10n\n.control\nop\n  reset\nop\nreset_x = 1\n.endc\n" {4}]
    lrange [split $deck \n] 7 11
} -result [list op "setseed \$sizing_seed" "  reset" op "reset_x = 1"]

# Two devices drawn with mismatch, the second run after the deck's own reset
proc mismatch_deck {path seed control} {
    write $path "* seed test\n[zoted::spice::header tt {} $seed 1]vd d 0 0.5\nvg g 0 0.3\nxm d g 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n.control\nset num_threads=1\n$control\n.endc\n.end\n"
}
proc drain_currents {path} {
    set here [pwd]
    cd [file dirname $path]
    catch {exec ngspice -b [file tail $path] 2>@1} text
    cd $here
    regexp -all -inline -line {^i\(vd\) = \S+} $text
}
test sizing-deck-3 {a session's samples draw what a fresh deck with each seed draws, across the bench's own reset} -body {
    set body ".control\nop\nprint i(vd)\nreset\nop\nprint i(vd)\n.endc\n"
    set session [zoted::sizing::session_deck $body {5 6}]
    regexp {\.control\n(.*)\n\.endc} $session -> control
    set got [drain_currents [mismatch_deck [file join $work seeds session.sp] "" $control]]
    set fresh {}
    foreach seed {5 6} {
        lappend fresh {*}[drain_currents [mismatch_deck [file join $work seeds fresh$seed.sp] $seed "op\nprint i(vd)\nreset\nop\nprint i(vd)"]]
    }
    list [llength $got] [expr {$got eq $fresh}] [expr {[lindex $got 0] ne [lindex $got 2]}]
} -result {4 1 1}

test sizing-deck-4 {a bench whose control uses continue fails, and the committed bench has none} -body {
    set margin::use_extracted 0
    list [catch {zoted::sizing::session_deck ".control\nrepeat 2\nif 1\n  continue\nend\nend\n.endc\n" {1}} msg] \
        [string match "*uses continue*" $msg] \
        [regexp {sizing_end} [zoted::sizing::session_deck [margin::body tt $zoted::sizing::cdl] {1}]]
} -result {1 1 1}

test sizing-deck-2 {a bench without .control fails} -body {
    zoted::sizing::session_deck "vpwr vpwr 0 0.5\n" {1}
} -returnCodes error -match glob -result "*no .control*"

test sizing-split-1 {a session's output splits by seed, an unfinished sample dropped} -body {
    zoted::sizing::split_samples "head\nsizing_begin = 3\na = 1\nsizing_end = 3\nsizing_begin = 11\nb = 2\n"
} -result [dict create 3 "a = 1\n"]

# Resume from the logs of a stopped screen
set text "* resume test [clock microseconds]\n"
set dir [file join $work [zoted::sizing::key $text]]
test sizing-resume-1 {a screen whose samples all have logs runs no ngspice} -body {
    foreach seed {1 2 3} { sample_log $dir/seed_$seed.log $good }
    set t [zoted::sizing::screen $text 3]
    list [dict get $t samples] [dict get $t failed] [llength [glob -nocomplain -directory $dir session_*]]
} -result {3 0 0}

test sizing-resume-2 {a stopped screen with a failing log resumes as failed without running more} -body {
    set text2 "$text*\n"
    set dir2 [file join $work [zoted::sizing::key $text2]]
    sample_log $dir2/seed_2.log [run_values $good_edges $good_errors [lreplace $good_qs 1 1 0]]
    set t [zoted::sizing::screen $text2 200]
    list [dict get $t samples] [dict get $t failures] [llength [glob -nocomplain -directory $dir2 session_*]]
} -result {1 {void 0 fallbacks 0 false_errors 0 missed_errors 0 wrong_q 1} 0}

test sizing-resume-3 {a sweep stopped in its second step has reported its first} -setup {
    rename zoted::sizing::screen real_screen
    proc zoted::sizing::screen {text samples} {
        if {[string match "*w=1.5 l=0.25*" $text]} { error "stopped" }
        return [tally_of 1]
    }
    set saved $zoted::sizing::report
    set zoted::sizing::report $work/report.md
} -body {
    catch {zoted::sizing::sweep $loaded $small_i3} msg
    set fd [open $work/report.md]; set r [read $fd]; close $fd
    list $msg [regexp {\| n1 \| 0 \| N1 1/0.25 \| 200 \| 0 \| 1 \| 0 \| 0 \| 0 \| 1 \| 99 \| fails \|} $r] [regexp {\| n1 \| 1 } $r] [regexp {\n\|---(\|---){11}\|\n} $r]
} -cleanup {
    rename zoted::sizing::screen {}
    rename real_screen zoted::sizing::screen
    set zoted::sizing::report $saved
} -result {stopped 1 0 1}

set fake_case 1
test sizing-sweep-1 {each group keeps its first meeting step, with the groups before it as chosen} -setup {
    rename zoted::sizing::screen real_screen
    proc zoted::sizing::screen {text samples} {
        if {$::fake_case == 1} {
            # N1 meets from its second step; N2 at 0.42 only with N1 at 2/0.35
            if {[string match "*XN1 * w=1 l=0.25*" $text]} { return [tally_of 2] }
            if {[string match "*XN2 * w=0.42 *" $text] && ![string match "*w=2 l=0.35*" $text]} { return [tally_of 1] }
        } else {
            # N2 fails at 0.42 whatever N1 is
            if {[string match "*XN2 * w=0.42 *" $text]} { return [tally_of 3] }
        }
        return [tally_of 0]
    }
    set saved $zoted::sizing::report
    set zoted::sizing::report $work/report.md
} -body {
    set first [lindex [zoted::sizing::sweep $loaded $small_i3] 0]
    set ::fake_case 2
    set loaded2 [zoted::sizing::load_steps [write $work/steps_s1.tcl "start {XN1 {1 0.25} XN2 {0.42 0.15}}\ncounts 8 9\ngroup n2 {XN2} {1 1.5}\ngroup n1 {XN1} {1 1.5 {2 0.35}}\n"]]
    list $first [lindex [zoted::sizing::sweep $loaded2 $small_i3] 0]
} -cleanup {
    rename zoted::sizing::screen {}
    rename real_screen zoted::sizing::screen
    set zoted::sizing::report $saved
} -result {{n1 2 n2 0} {n2 1 n1 0}}

test sizing-sweep-2 {a group with no meeting step fails the sweep} -setup {
    rename zoted::sizing::screen real_screen
    proc zoted::sizing::screen {text samples} { return [tally_of 1] }
    set saved $zoted::sizing::report
    set zoted::sizing::report $work/report.md
} -body {
    zoted::sizing::sweep $loaded $small_i3
} -cleanup {
    rename zoted::sizing::screen {}
    rename real_screen zoted::sizing::screen
    set zoted::sizing::report $saved
} -returnCodes error -match glob -result "*no step of group n1 meets*"

# Energy integral
test sizing-integral-1 {a ramp integrates to its area, ends interpolated} -body {
    write $work/ramp.txt " 0 0\n 1 1\n 2 2\n"
    format %.6f [zoted::sizing::integral $work/ramp.txt 0.5 1.5]
} -result 1.000000

test sizing-integral-2 {an interval past the waveform fails} -body {
    zoted::sizing::integral $work/ramp.txt 0.5 3
} -returnCodes error -match glob -result "*does not span*"

test sizing-integral-3 {a garbled waveform line fails} -body {
    zoted::sizing::integral [write $work/bad.txt " 0 0\n 1 x\n 2 2\n"] 0.5 1.5
} -returnCodes error -match glob -result "*cannot read*"

# Gate area
set dev "XN1 Y A NS VGND sky130_fd_pr__nfet_01v8 w=1 l=0.25"
test sizing-area-1 {W L of each device line, m counted, a lower-case instance too} -body {
    list [zoted::sizing::device_area "$dev\n" 0.5] [zoted::sizing::device_area "$dev m=2\n" 0.5] \
        [zoted::sizing::device_area "xn2 Y A VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15\n" 0.5]
} -result {0.25 0.5 0.063}

test sizing-area-2 {the XOR's area once per zoted__xor2_2 instance: none, one and two} -body {
    set x "XPG D DD PULSE VPWR VGND zoted__xor2_2"
    list [zoted::sizing::device_area "* c\n.SUBCKT c A\n$dev\n.ENDS c\n" 2.0] [zoted::sizing::device_area "$dev\n$x\n" 2.0] \
        [zoted::sizing::device_area "$dev\n$x\nxpg2 D DD P2 VPWR VGND zoted__xor2_2\n" 2.0]
} -result {0.25 2.25 4.25}

# The committed XOR by hand, W L in um^2 with every l 0.15: inverters
# 2 (0.84 + 1.3), core 4 x 1.26 + 2 x 0.42 + 2 x 2.0, output 2 (0.42 + 0.65),
# a total W of 16.3 um, so 2.445 um^2
test sizing-area-3 {gate_area adds the committed XOR's devices to the latch's} -body {
    set fd [open [file join $root cells xor2 zoted__xor2_2.cdl]]; set xt [read $fd]; close $fd
    set xor [zoted::sizing::device_area $xt ""]
    list [format %.4f $xor] [format %.4f [expr {[zoted::sizing::gate_area "$dev\nXPG D DD PULSE VPWR VGND zoted__xor2_2\n"] - $xor}]]
} -result {2.4450 0.2500}

test sizing-area-4 {a device line it cannot read fails: another parameter, a garbled width, no l, another element} -body {
    lmap line [list "$dev nf=2" "XN1 Y A NS VGND sky130_fd_pr__nfet_01v8 w=1u l=0.25" \
                   "XN1 Y A NS VGND sky130_fd_pr__nfet_01v8 w=1" "R1 A B 1k" "XU1 A B zoted__inv_4"] {
        list [catch {zoted::sizing::device_area "$line\n" 0.5} msg] [string match "*cannot read the device line*" $msg]
    }
} -result {{1 1} {1 1} {1 1} {1 1} {1 1}}

test sizing-area-5 {an XOR inside the XOR fails} -body {
    zoted::sizing::device_area "XPG D DD PULSE VPWR VGND zoted__xor2_2\n" ""
} -returnCodes error -match glob -result "*inside zoted__xor2_2*"

# The energy check: the measures of the report's run (8.778 and 17.12 fJ)
# beside integrals one step inside and one step past 5 %
test sizing-energy-1 {an energy measure within 5 % of its integral passes; one just past fails} -body {
    set inside [dict create still_fj 8.778 still_read_fj [expr {8.778 / 1.0499}] toggle_fj 17.12 toggle_read_fj 17.13]
    set past [dict create still_fj 8.778 still_read_fj 8.69 toggle_fj 17.12 toggle_read_fj [expr {17.12 / 1.0501}]]
    list [catch {zoted::sizing::energy_check $inside}] [catch {zoted::sizing::energy_check $past} msg] [string match "*D changing (fJ) against the integral of its current: 17.12 is 5.01 % off 16.303, past 5 %" $msg]
} -result {0 1 1}

test sizing-energy-2 {swapped cycles and a factor of 2 fail, either way round} -body {
    set swapped [dict create still_fj 17.12 still_read_fj 8.69 toggle_fj 8.778 toggle_read_fj 17.13]
    set half [dict create still_fj 4.389 still_read_fj 8.69 toggle_fj 17.12 toggle_read_fj 17.13]
    set double [dict create still_fj 8.778 still_read_fj 8.69 toggle_fj 34.24 toggle_read_fj 17.13]
    list [catch {zoted::sizing::energy_check $swapped}] [catch {zoted::sizing::energy_check $half}] [catch {zoted::sizing::energy_check $double}]
} -result {1 1 1}

test sizing-energy-3 {a missing or garbled figure fails} -body {
    list [catch {zoted::sizing::energy_check [dict create still_fj 8.7 still_read_fj 8.69 toggle_fj 17.1]}] \
        [catch {zoted::sizing::energy_check [dict create still_fj 8.7 still_read_fj nan toggle_fj 17.1 toggle_read_fj 17.1]}]
} -result {1 1}

# Acceptance counts from signoff's values
proc acceptance_csv {path lines} {
    write $path "row,where,value,unit,netlist\n[join $lines \n]\n"
}
set zoted::sizing::acceptance 3
foreach seed {1 2} { sample_log $work/accept/seed_$seed.log $good }
set csvlines {}
foreach seed {1 2 3} {
    foreach row {tdtb_measured_mc tdtb_false_errors_mc tdtb_missed_errors_mc tdtb_wrong_q_mc} {
        lappend csvlines "$row,tt sample $seed,[expr {$row eq "tdtb_missed_errors_mc" && $seed == 3 ? 1.0 : 0.0}],,schematic"
    }
}
lappend csvlines "tdtb_window_margin,tt,300.0,ns,schematic"

set tdfile [write $work/accept_td.txt "1 20000\n2 20000\n"]

test sizing-accept-1 {failures by row, and the screened seeds' t_d set beside the sweep's} -body {
    set a [zoted::sizing::read_acceptance [acceptance_csv $work/a1.csv $csvlines] $tdfile accept 2]
    list [dict get $a counts] [dict get $a same] [dict get $a differ] [dict get $a worst]
} -result {{fallbacks 0 false_errors 0 missed_errors 1 wrong_q 0} 2 {} 0.0}

# The sweep's t_d is 20000 ns; 0.1 % of signoff's t_d is the tolerance
test sizing-accept-2 {a t_d one step past 0.1 % of signoff's is a different draw; one step inside is the same} -body {
    set inside [expr {20000 / 1.000999}]
    set past [expr {20000 / 1.001001}]
    set a [zoted::sizing::read_acceptance [acceptance_csv $work/a2.csv $csvlines] [write $work/td2.txt "1 $inside\n2 $past\n"] accept 2]
    list [dict get $a same] [dict get $a differ]
} -result {1 2}

test sizing-accept-2a {the largest difference of t_d, whichever seed holds it} -body {
    set a [zoted::sizing::compare_draws {1 100.0 2 100.0} {1 104.0 2 102.0}]
    set b [zoted::sizing::compare_draws {1 100.0 2 100.0} {1 102.0 2 104.0}]
    list [format %.5f [dict get $a worst]] [format %.5f [dict get $b worst]] [dict get $a differ] [dict get $b differ]
} -result {0.03846 0.03846 {1 2} {1 2}}

test sizing-accept-3 {a row short of its samples fails} -body {
    zoted::sizing::read_acceptance [acceptance_csv $work/a3.csv [lrange $csvlines 4 end]] $tdfile accept 2
} -returnCodes error -match glob -result "*holds 2 samples*"

test sizing-accept-4 {a garbled line fails} -body {
    zoted::sizing::read_acceptance [acceptance_csv $work/a4.csv [linsert $csvlines 0 "tdtb_false_errors_mc,tt sample x,0.0,,schematic"]] $tdfile accept 2
} -returnCodes error -match glob -result "*cannot read*"

test sizing-accept-5 {a missing values file fails} -body {
    zoted::sizing::read_acceptance $work/none.csv $tdfile accept 2
} -returnCodes error -match glob -result "*no *none.csv*"

test sizing-accept-6 {a missing, garbled or short t_d file fails} -body {
    set csv [acceptance_csv $work/a6.csv $csvlines]
    lmap td [list $work/none_td.txt [write $work/td6a.txt "1 20000\n2 twenty\n"] [write $work/td6b.txt "1 20000\n"]] {
        list [catch {zoted::sizing::read_acceptance $csv $td accept 2} msg] $msg
    }
} -match glob -result {{1 {*no *none_td.txt}} {1 {*seed 2 has no t_d*}} {1 {*no t_d for seed 2}}}

test sizing-accept-7 {a sweep log without t_d fails the comparison} -setup {
    sample_log $work/accept2/seed_1.log [dict remove $good td_ns]
    sample_log $work/accept2/seed_2.log $good
} -body {
    zoted::sizing::read_acceptance [acceptance_csv $work/a7.csv $csvlines] $tdfile accept2 2
} -returnCodes error -match glob -result "*seed 1 has no t_d*"

test sizing-accept-8 {signoff's t_d is read from each sample's own log; a missing one fails} -setup {
    write $work/spec/tt_sample_1/run.log "td_ns = 5961.18\nfo4_ns = 60.5996\n"
    write $work/spec/tt_sample_2/run.log "td_ns = 6164.96\n"
} -body {
    list [zoted::sizing::sample_td $work/spec tt 2] [catch {zoted::sizing::sample_td $work/spec tt 3} msg] [string match "*cannot read*" $msg]
} -result {{1 5961.18 2 6164.96} 1 1}

cleanupTests
