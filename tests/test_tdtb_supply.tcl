# TDTB_1 report across the supply
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build test tdtb_supply]
source [file join $root benches tdtb_supply.tcl]
source [file join $root tests cases tdtb_supply_logs.tcl]
set cases [file join $root tests cases]
file delete -force $work
file mkdir $work

# One point's row from a run folder written here
proc row_of {name run {post ""}} {
    set point [list [dict get $run vdd_v] 25]
    supply::point [supply_point [file join $::work $name] $point $run $post] $point
}

proc result_of {name run {post ""}} { dict get [row_of $name $run $post] result }

test supply-1 {a right point passes, with its figures read and computed} -body {
    set r [row_of p1 [supply_run_values 0.5]]
    list [dict get $r result] [dict get $r td] [dict get $r rp_end] [dict get $r td_guard] [dict get $r margin] \
        [dict get $r clkd_fo4] [dict get $r fallbacks] [dict get $r counts]
} -result {{} 100 20 56 60 50.0 0 {0 0 0}}

# The guard is 44 ns; RP ends before PULSE, so the margin stays above 0
test supply-2 {t_d one step short of the guard fails; one step past it passes} -body {
    set step 0.001
    list [result_of p2a [supply_run_values 0.5 td_ns [expr {44 - $step}]]] \
        [result_of p2b [supply_run_values 0.5 td_ns [expr {44 + $step}]]]
} -result {{{t_d below the guard}} {}}

# RP ends 100 ns after CLK's rise, past PULSE's ends and the guard
test supply-3 {a window margin one step below 0 fails; one step above passes} -body {
    set step 0.001
    list [result_of p3a [supply_run_values 0.5 rp_width_ns [expr {95 + $step}]]] \
        [result_of p3b [supply_run_values 0.5 rp_width_ns [expr {95 - $step}]]]
} -result {{{margin below 0}} {}}

test supply-4 {the window margin is taken from the later of RP's end and either PULSE end} -body {
    list [dict get [row_of p4a [supply_run_values 0.5 rp_width_ns 65]] margin] \
        [dict get [row_of p4b [supply_run_values 0.5 pulse_rise_end_ns 75]] margin] \
        [dict get [row_of p4c [supply_run_values 0.5 pulse_fall_end_ns 85 guard_ns 89 td_ns 120]] margin]
} -result {30 25 35}

test supply-5 {the least window margin and the least t_d minus guard, with their points, in either order} -body {
    set a [dict create point {0.6 25} margin 12.5 td_guard 3]
    set b [dict create point {1.0 -40} margin -0.5 td_guard 7]
    set c [dict create point {1.8 100} margin "" td_guard 5]
    list [dict get [supply::least [list $a $b $c] margin] point] [dict get [supply::least [list $c $b $a] margin] point] \
        [dict get [supply::least [list $a $b $c] td_guard] point] [dict get [supply::least [list $c $b $a] td_guard] point] \
        [supply::least [list $c] margin]
} -result {{1.0 -40} {1.0 -40} {0.6 25} {0.6 25} {}}

test supply-6 {a point whose bench fell back gives no margin and fails, naming the fallbacks} -body {
    set run [supply_run_values 0.5 fallbacks 2 pulse_fallback 1]
    set r [row_of p6 $run [supply_post_text $run window_margin_ns ""]]
    list [dict get $r margin] [dict get $r result]
} -result {{} {{2 fallbacks}}}

test supply-7 {a point whose post did not test its cases fails with the post's reason} -body {
    result_of p7 [supply_run_values 0.5] $supply_post_band
} -result {{cases not tested (cycle 2's D edges ask 'band' of ERROR, where its case wants 'none')}}

test supply-8 {a point with a count above 0 fails} -body {
    set run [supply_run_values 0.5]
    list [result_of p8a $run [supply_post_text $run missed_errors 1]] [result_of p8b $run [supply_post_text $run wrong_q 2]]
} -result {{{counts: 0 false, 1 missed, 0 wrong Q}} {{counts: 0 false, 0 missed, 2 wrong Q}}}

test supply-9 {every cause of a failing point is given} -body {
    result_of p9 [supply_run_values 0.5 td_ns 35 rp_width_ns 45] $supply_post_band
} -result {{cases not tested (cycle 2's D edges ask 'band' of ERROR, where its case wants 'none')} {margin below 0} {t_d below the guard}}

test supply-10 {a missing run.log or post.log fails, naming it} -body {
    set folder [supply_point [file join $work p10] {0.5 25} [supply_run_values 0.5]]
    file delete [file join $folder post.log]
    set m1 [expr {[catch {supply::point $folder {0.5 25}} m] ? $m : ""}]
    file delete [file join $folder run.log]
    set m2 [expr {[catch {supply::point $folder {0.5 25}} m] ? $m : ""}]
    list [string match "*cannot read*post.log" $m1] [string match "*cannot read*run.log" $m2]
} -result {1 1}

test supply-11 {a garbled value or a missing name in run.log fails, naming it} -body {
    set post [supply_post_text [supply_run_values 0.5]]
    set m1 [expr {[catch {row_of p11a [supply_run_values 0.5 td_ns 1.2.3] $post} m] ? $m : ""}]
    set m2 [expr {[catch {row_of p11b [dict remove [supply_run_values 0.5] guard_ns] $post} m] ? $m : ""}]
    set m3 [expr {[catch {row_of p11c [supply_run_values 0.5 pulse_fall_end_ns failed] $post} m] ? $m : ""}]
    list [string match "*td_ns = '1.2.3' is not a number" $m1] [string match "*run.log has no guard_ns" $m2] \
        [string match "*pulse_fall_end_ns = 'failed' is not a number" $m3]
} -result {1 1 1}

test supply-12 {a run.log with an ngspice error fails} -body {
    set folder [supply_point [file join $work p12] {0.5 25} [supply_run_values 0.5]]
    set fd [open [file join $folder run.log] a]; puts $fd "Error: no such vector td"; close $fd
    supply::point $folder {0.5 25}
} -returnCodes error -match glob -result "*ngspice error*no such vector*"

test supply-13 {a garbled or empty post.log fails} -body {
    set run [supply_run_values 0.5]
    set m1 [expr {[catch {row_of p13a $run "false_errors = 0\nwindow_margin_ns = x\n"} m] ? $m : ""}]
    set m2 [expr {[catch {row_of p13b $run "\n"} m] ? $m : ""}]
    set m3 [expr {[catch {row_of p13c $run "[supply_post_text $run]can't read \"x\": no such variable\n"} m] ? $m : ""}]
    set m4 [expr {[catch {row_of p13d $run [supply_post_text $run false_errors 0.5]} m] ? $m : ""}]
    set m5 [expr {[catch {row_of p13e $run [supply_post_text $run clkd_fo4 ""]} m] ? $m : ""}]
    list [string match "*window_margin_ns = 'x' is not a number" $m1] [string match "*post.log is empty" $m2] \
        [string match "*cannot read the line*" $m3] [string match "*false_errors = '0.5' is not a count" $m4] \
        [string match "*gives no clkd_fo4" $m5]
} -result {1 1 1 1 1}

test supply-14 {fallbacks missing, garbled, out of range or against the flags fails} -body {
    set m1 [expr {[catch {row_of p14a [dict remove [supply_run_values 0.5] fallbacks]} m] ? $m : ""}]
    set m2 [expr {[catch {row_of p14b [supply_run_values 0.5 fallbacks 1.5 pulse_fallback 1]} m] ? $m : ""}]
    set m3 [expr {[catch {row_of p14c [supply_run_values 0.5 fallbacks 7 rp_fallback 1]} m] ? $m : ""}]
    set m4 [expr {[catch {row_of p14d [supply_run_values 0.5 rp_fallback 1]} m] ? $m : ""}]
    set m5 [expr {[catch {row_of p14e [supply_run_values 0.5 fallbacks 1]} m] ? $m : ""}]
    list [string match "*has no fallbacks" $m1] [string match "*fallbacks is 1.5, not a count from 0 to 6*" $m2] \
        [string match "*fallbacks is 7, not a count*" $m3] [string match "*fallbacks is 0, but rp_fallback is 1" $m4] \
        [string match "*fallbacks is 1, but pulse_fallback and rp_fallback are both 0" $m5]
} -result {1 1 1 1 1}

test supply-15 {a post whose window margin or clkd_fo4 differs from the run's fails} -body {
    set run [supply_run_values 0.5]
    set m1 [expr {[catch {row_of p15a $run [supply_post_text $run window_margin_ns 59.9]} m] ? $m : ""}]
    set m2 [expr {[catch {row_of p15b $run [supply_post_text $run clkd_fo4 49]} m] ? $m : ""}]
    set m3 [expr {[catch {row_of p15c $run [supply_post_text $run window_margin_ns ""]} m] ? $m : ""}]
    set ok [dict get [row_of p15d $run [supply_post_text $run window_margin_ns 60.00001]] result]
    list [string match "*window_margin_ns = 59.9*" $m1] [string match "*clkd_fo4 = 49*" $m2] \
        [string match "*no window margin where*0 fallbacks" $m3] $ok
} -result {1 1 1 {}}

test supply-16 {a run at another supply than its folder's fails} -body {
    supply::point [supply_point [file join $work p16] {0.6 25} [supply_run_values 0.5]] {0.6 25}
} -returnCodes error -match glob -result "*vdd_v = 0.5, not at the folder's 0.6 V"

test supply-17 {the grid is the supply row's points and the corner's own supply} -body {
    list [supply::grid [file join $cases tdtb_supply_limits.toml]] \
        [catch {supply::grid [file join $cases tdtb_supply_limits_norow.toml]} m1] [string match "*no \\\[\\\[spec\\\]\\\] named tdtb_window_margin_supply" $m1] \
        [catch {supply::grid [file join $cases tdtb_supply_limits_garbled.toml]} m2] [string match "*'1.0V' is not a number" $m2] \
        [catch {supply::grid [file join $cases nokit.toml]} m3] [string match "*cannot read*" $m3]
} -result {{{0.45 0.5 1.0 1.8} {-40 100}} 1 1 1 1 1 1}

test supply-18 {every point of the grid needs a run folder, and no other may be there} -body {
    set dir [file join $work p18]
    set points {{0.5 25} {1.8 25}}
    foreach point $points { supply_point $dir $point [supply_run_values [lindex $point 0]] }
    set ok [llength [supply::rows $dir $points]]
    set m1 [expr {[catch {supply::rows $dir {{0.5 25} {1.8 25} {1.8 100}}} m] ? $m : ""}]
    set m2 [expr {[catch {supply::rows $dir {{0.5 25}}} m] ? $m : ""}]
    list $ok [string match "*no run at 1.8 V, 100 C*" $m1] [string match "*tt_temp_25.0_vdd_1.8 is at no point*" $m2]
} -result {2 1 1}

# Hand check: the chain's stages minus the CLK buffer, 0.06 + 0.06 + 0.16 - 0.17 ns
test supply-19 {the hand sum takes the chain's stages minus the CLK buffer} -body {
    set h [supply::hand_read [file join $cases tdtb_chain_hand.txt]]
    set c [supply::hand_compare $h 0.11]
    list [dict get $h clk] [llength [dict get $h stages]] [format %.4f [dict get $c sum]] [format %.4f [dict get $c ratio]] [dict get $c agrees]
} -result {{zoted__clkbuf_8 0.17} 3 0.1100 1.0000 1}

test supply-20 {a hand sum one step past 10 % of t_d fails and one step inside passes, above and below t_d} -body {
    set h [supply::hand_read [file join $cases tdtb_chain_hand.txt]]
    set step 1e-6
    lmap ratio [list [expr {1.1 + $step}] [expr {1.1 - $step}] [expr {0.9 - $step}] [expr {0.9 + $step}] 2.0 0.5] {
        dict get [supply::hand_compare $h [expr {0.11 / $ratio}]] agrees
    }
} -result {0 1 0 1 0 0}

test supply-21 {a hand log with a missing, failed or garbled stage fails} -body {
    set m1 [expr {[catch {supply::hand_read [file join $cases tdtb_chain_hand_short.txt]} m] ? $m : ""}]
    set m2 [expr {[catch {supply::hand_read [file join $cases tdtb_chain_hand_failed.txt]} m] ? $m : ""}]
    set m3 [expr {[catch {supply::hand_read [file join $cases tdtb_chain_hand_garbled.txt]} m] ? $m : ""}]
    set m4 [expr {[catch {supply::hand_read [file join $cases nokit.txt]} m] ? $m : ""}]
    set m5 [expr {[catch {supply::hand_compare [supply::hand_read [file join $cases tdtb_chain_hand.txt]] ""} m] ? $m : ""}]
    list [string match "*has no hand_stage_2_ns" $m1] [string match "*hand_stage_2_ns = 0 *" $m2] \
        [string match "*hand_stage_2_ns = '0.0.6' is not a number" $m3] [string match "*cannot read*" $m4] \
        [string match "*no t_d to compare*" $m5]
} -result {1 1 1 1 1}

# A bench run folder as signoff writes it, with the chain that sizing/chain.tcl gives
proc bench_folder {name {chain ""} {extra ""}} {
    set folder [file join $::work $name]
    if {$chain eq ""} { set chain [zoted::chain::lines spice [zoted::chain::makeup]] }
    set sp [list "* run at tt, 1.8 V, 25 C" ".option seed=1 gmin=1e-15" ".temp 25.0" ".param vdd=1.8" ".include cells.spice" \
        "vpwr vpwr 0 {vdd}" "vclk cs 0 pulse(0 {vdd} {t0} {ramp} {ramp} {th} {per})" "xclk cs clk vpwr 0 zoted__clkbuf_8" \
        {*}[lmap line $chain { expr {[string match "\\**" $line] ? [continue] : $line} }] \
        "xdrv ds d vpwr 0 zoted__inv_4" "xdut d clk clkd q error vpwr 0 zoted__tdtb_1" \
        "xf1 cs f1 vpwr 0 zoted__inv_4" {*}$extra ".end"]
    supply_write [file join $folder run.sp] [join $sp \n]\n
    supply_write [file join $folder cells.spice] "* cells\n.subckt zoted__tdtb_1 D CLK CLKD Q ERROR VPWR VGND\n.ends\n"
    supply_write [file join $folder run.log] [supply_run_text [supply_run_values 1.8 td_ns 0.23 fo4_ns 0.07]]
    return $folder
}

test supply-22 {the chain follows sizing/chain.tcl from cs to clkd} -body {
    set stages [supply::chain]
    list [expr {[llength $stages] == [llength [zoted::chain::lines spice [zoted::chain::makeup]]] - 2}] \
        [lindex $stages 0 1] [lindex $stages end 2]
} -result {1 cs clkd}

test supply-23 {the hand deck holds each stage alone, driven by its predecessor and loaded by its successor} -body {
    set stages [supply::chain]
    set deck [supply::hand_deck [bench_folder h23] $stages]
    set n [llength $stages]
    set last [lindex $stages end 3]
    list [regexp -all -line {^xh_\S+_d } $deck] [regexp -all -line {^meas tran hand_} $deck] \
        [regexp -line {^xh_clk_buffer_l 0 h_clk_buffer_y 0 h_clk_buffer_q h_clk_buffer_e vpwr 0 zoted__tdtb_1$} $deck] \
        [regexp -line "^xh_stage_${n}_l 0 vpwr h_stage_${n}_y h_stage_${n}_q h_stage_${n}_e vpwr 0 zoted__tdtb_1$" $deck] \
        [regexp -line "^xh_stage_2_l h_stage_2_y h_stage_2_z vpwr 0 [lindex $stages 2 3]$" $deck] \
        [regexp -line "^xh_stage_${n}_p hs h_stage_${n}_a vpwr 0 [lindex $stages end-1 3]$" $deck] \
        [regexp -line {^\.temp 25\.0$} $deck] [regexp -line {^\.include ".*h23/cells\.spice"$} $deck] \
        [regexp -line "^echo \"hand_stages = $n\"$" $deck]
} -result [list [expr {[llength [supply::chain]] + 1}] [expr {[llength [supply::chain]] + 1}] 1 1 1 1 1 1 1]

test supply-24 {a bench run with another chain, or another load on CLK, fails the hand deck} -body {
    set chain [zoted::chain::lines spice [zoted::chain::makeup]]
    set short [lreplace $chain 1 1]
    set m1 [expr {[catch {supply::hand_deck [bench_folder h24a $short] [supply::chain]} m] ? $m : ""}]
    set m2 [expr {[catch {supply::hand_deck [bench_folder h24b "" {"xextra clk nx vpwr 0 zoted__inv_4"}] [supply::chain]} m] ? $m : ""}]
    list [string match "*another CLKD chain*" $m1] [string match "*net clk*xextra*" $m2]
} -result {1 1}

# The script on a whole sweep written here: the project's grid, the hand
# check's point made to agree with tdtb_chain_hand.txt
set hand_run [dict create td_ns 0.11 fo4_ns 0.005 guard_ns 0.05 pulse_rise_end_ns 0.03 pulse_fall_end_ns 0.04 rp_delay_ns 0.005 rp_width_ns 0.015]
set script [file join $root benches tdtb_supply.tcl]

test supply-25 {the script on a passing sweep exits 0 and reports every point, the least figures and the hand check} -body {
    set dir [file join $work sweep25]
    supply_sweep $dir [supply::points [supply::grid]] [file join $cases tdtb_chain_hand.txt] [dict create {1.8 25} [list $hand_run ""]]
    set report [file join $work sweep25.md]
    set rc [catch {exec tclsh $script -dir $dir -report $report} out]
    set fd [open $report]; set text [read $fd]; close $fd
    list $rc [regexp {Generated by benches/tdtb_supply.tcl at commit [0-9a-f]+(-dirty)?;} $text] \
        [regexp {Command: `tclsh benches/tdtb_supply.tcl -dir } $text] \
        [regexp -all -line {^\| [0-9.]+ \| -?\d+ \| .* \| pass \|$} $text] \
        [regexp {The least window margin is 0.07 ns, at 1.8 V, 25 C.} $text] \
        [regexp {The least t_d minus the guard is 0.06 ns, at 1.8 V, 25 C.} $text] \
        [regexp {sum to 0.11 ns, against the bench's t_d of 0.11 ns: a ratio of 1.0000, which agrees.} $text] \
        [regexp {15 of 15 points pass} $out]
} -result {0 1 1 15 1 1 1 1}

test supply-26 {the script on a sweep with a failing point reports it and exits 1} -body {
    set dir [file join $work sweep26]
    supply_sweep $dir [supply::points [supply::grid]] [file join $cases tdtb_chain_hand.txt] \
        [dict create {1.8 25} [list $hand_run ""] {1.0 -40} [list {td_ns 43.999} ""]]
    set report [file join $work sweep26.md]
    set rc [catch {exec tclsh $script -dir $dir -report $report} out]
    set fd [open $report]; set text [read $fd]; close $fd
    list $rc [regexp -line {^\| 1.0 \| -40 \| 44 \| .* \| fails: t_d below the guard \|$} $text] \
        [regexp {The least t_d minus the guard is -0.001 ns, at 1.0 V, -40 C.} $text] [regexp {14 of 15 points pass} $out]
} -result {1 1 1 1}

test supply-27 {a hand sum that does not agree is reported, and the script exits 1} -body {
    set dir [file join $work sweep27]
    supply_sweep $dir [supply::points [supply::grid]] [file join $cases tdtb_chain_hand.txt] \
        [dict create {1.8 25} [list [dict replace $hand_run td_ns 0.22 guard_ns 0.05] ""]]
    set report [file join $work sweep27.md]
    set rc [catch {exec tclsh $script -dir $dir -report $report} out]
    set fd [open $report]; set text [read $fd]; close $fd
    list $rc [regexp {a ratio of 0.5000, which does not agree} $text] [regexp {does not agree} $out]
} -result {1 1 1}

test supply-28 {the script on a sweep with a missing log or hand log fails and writes no report} -body {
    set dir [file join $work sweep28]
    set points [supply::points [supply::grid]]
    supply_sweep $dir $points [file join $cases tdtb_chain_hand.txt] [dict create {1.8 25} [list $hand_run ""]]
    file delete [file join [supply_folder $dir {0.6 100}] run.log]
    set report [file join $work sweep28.md]
    set rc1 [catch {exec tclsh $script -dir $dir -report $report} out1]
    supply_sweep $dir $points [file join $cases tdtb_chain_hand.txt] [dict create {1.8 25} [list $hand_run ""]]
    file delete [file join $dir hand tdtb_chain.log]
    set rc2 [catch {exec tclsh $script -dir $dir -report $report} out2]
    list $rc1 [string match "*cannot read*tt_temp_100.0_vdd_0.6/run.log*" $out1] $rc2 [string match "*cannot read*tdtb_chain.log*" $out2] [file exists $report]
} -result {1 1 1 1 0}

test supply-29 {the script refuses an unknown option} -body {
    list [catch {exec tclsh $script -points 3} out] [string match "*usage:*" $out]
} -result {1 1}

cleanupTests
