#!/usr/bin/env tclsh
# TDTB_1 at the Liberty's least CLK high time: is a late D edge flagged?
#
# signoff runs this once for each corner (bench tdtb_clk_high in
# signoff/zoted.toml).  CLK is held high for 1.05 times min_pulse_width_high
# on CLK in the committed Liberty of the corner, low for three t_d; D rises
# once after CLK's fall, when the latch is closed, and must raise ERROR by
# the end of the cycle.  Where CLKD rises after CLK's fall, the edge lies a
# quarter of the way from CLK's fall to CLKD's rise (the gap that a width
# short of t_d leaves); else a quarter of the way from CLK's fall to CLKD's
# fall.  The drive is the margin bench's: CLK through zoted__clkbuf_8, CLKD
# through the drawn chain from the same source, D from zoted__inv_4, Q into
# zoted__inv_4 and ERROR into ERROR_LOAD.  The latch is signoff's netlist
# ($SIGNOFF_NETLIST); the other cells are those of make extract, which
# signoff extract writes.  Prints "name = number" lines; exits 1 when a
# figure cannot be made.

set root [file normalize [file join [file dirname [file normalize [info script]]] ..]]
source [file join $root spice ngspice.tcl]
source [file join $root char setup.tcl]
source [file join $root char liberty.tcl]
source [file join $root sizing chain.tcl]

namespace eval clkhigh {
    variable root $::root
    variable cell zoted__tdtb_1
    variable drivers {zoted__inv_4 zoted__clkbuf_8 zoted__dly4 zoted__dlyl}
    # CLK's high time over the Liberty's width, and CLK's low time in t_d
    variable over 1.05
    variable low_td 3
    # Steps of each run, and the most times the first run's stop doubles
    variable steps 4000
    variable doublings 4
}

# The committed Liberty of a corner: lib/zoted__PROCESS_TEMPC_VDD.lib, as
# the Makefile names them (tt_025C_0v50, ss_n40C_0v50)
proc clkhigh::lib_path {process temp vdd} {
    variable root
    foreach {name value} [list temp $temp vdd $vdd] {
        if {![string is double -strict $value]} { error "clk high: $name is '$value', not a number" }
    }
    if {![regexp {^[a-z]{2}$} $process]} { error "clk high: process is '$process', not a corner such as tt" }
    set t [expr {round($temp)}]
    set tname [expr {$t < 0 ? [format "n%02dC" [expr {-$t}]] : [format "%03dC" $t]}]
    set vname [string map {. v} [format "%.2f" $vdd]]
    set path [file join $root lib zoted__${process}_${tname}_${vname}.lib]
    if {![file readable $path]} { error "clk high: no committed Liberty $path for this corner" }
    return $path
}

# Where D rises (s): a quarter of the way from CLK's fall TF to CLKD's rise
# TW where TW comes later, else to CLKD's fall TX.  Returns {time case}.
proc clkhigh::placement {tf tw tx} {
    foreach {name v} [list "CLK's fall" $tf "CLKD's rise" $tw "CLKD's fall" $tx] {
        if {![string is double -strict $v]} { error "clk high: $name is '$v', not a time" }
    }
    if {!($tx > $tf)} { error "clk high: CLKD falls at $tx s, not after CLK's fall at $tf s" }
    if {$tw > $tf} { return [list [expr {$tf + ($tw - $tf) / 4.0}] gap] }
    return [list [expr {$tf + ($tx - $tf) / 4.0}] window]
}

# 1 when ERROR at the end (V) is not above half of VDD: the late D is lost
proc clkhigh::unflagged {error_end vdd} {
    foreach {name v} [list "ERROR at the end" $error_end supply $vdd] {
        if {![string is double -strict $v]} { error "clk high: $name is '$v', not a number" }
    }
    if {!($vdd > 0)} { error "clk high: the supply is $vdd V" }
    return [expr {$error_end > $vdd / 2.0 ? 0 : 1}]
}

# One run: the deck's body with CLK's source high for TH from T0 and D's
# source falling (D rising at the pin) at TD, to TSTOP; returns the values
# it printed.  FOLDER holds NAME.sp and NAME.log.
proc clkhigh::run {folder name header netlist vdd t0 ramp th td tstop} {
    variable root; variable drivers; variable steps
    set b "* $name: TDTB_1 at the Liberty's least CLK high time (benches/tdtb_clk_high.tcl)\n"
    append b ".include \"$header\"\n.include \"$netlist\"\n"
    foreach c $drivers {
        set path [file join $root build extracted $c.spice]
        if {![file readable $path]} { error "clk high: no extracted $path (make extract)" }
        append b ".include \"$path\"\n"
    }
    append b "vpwr vpwr 0 $vdd\n"
    append b "vclk cs 0 pwl(0 0 $t0 0 [expr {$t0 + $ramp}] $vdd [expr {$t0 + $ramp + $th}] $vdd [expr {$t0 + 2 * $ramp + $th}] 0)\n"
    append b "vd ds 0 pwl(0 $vdd $td $vdd [expr {$td + $ramp}] 0)\n"
    append b "xclk cs clk vpwr 0 zoted__clkbuf_8\n"
    append b [join [zoted::chain::lines spice [zoted::chain::makeup]] \n]\n
    append b "xdrv ds d vpwr 0 zoted__inv_4\n"
    append b "xdut d clk clkd q error vpwr 0 zoted__tdtb_1\n"
    append b "xqload q qn vpwr 0 zoted__inv_4\n"
    append b "cerror error 0 [zoted::char::error_load]p\n"
    append b ".option method=gear\n"
    set half [expr {$vdd / 2.0}]
    set h [expr {$tstop / $steps}]
    append b ".control\nset num_threads=1\ntran $h $tstop 0 $h\n"
    append b "meas tran clk_rise when v(clk)=$half rise=1\n"
    append b "meas tran clk_fall when v(clk)=$half fall=1\n"
    append b "meas tran clkd_rise when v(clkd)=$half rise=1\n"
    append b "meas tran clkd_fall when v(clkd)=$half fall=1\n"
    append b "meas tran d_rise when v(d)=$half rise=1\n"
    append b "meas tran drv trig v(ds) val=$half fall=1 targ v(d) val=$half rise=1\n"
    append b "meas tran error_end find v(error) at=[expr {$tstop - $ramp}]\n"
    append b "meas tran q_end find v(q) at=[expr {$tstop - $ramp}]\n"
    append b ".endc\n.end\n"
    file mkdir $folder
    set deck [file join $folder $name.sp]
    set fd [open $deck w]; puts -nonewline $fd $b; close $fd
    return [zoted::spice::values [zoted::spice::run_deck $deck]]
}

proc clkhigh::env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} { error "clk high: \$$name is not set (signoff sets it for a command bench)" }
    return $::env($name)
}

proc clkhigh::main {} {
    variable cell; variable over; variable low_td; variable doublings
    set dir [env SIGNOFF_DIR]
    set header [env SIGNOFF_HEADER]
    set netlist [env SIGNOFF_NETLIST]
    set vdd [env SIGNOFF_VDD]
    set lib [lib_path [env SIGNOFF_PROCESS] [env SIGNOFF_TEMP] $vdd]
    set width [zoted::lib::attribute $lib $cell CLK min_pulse_width_high]
    if {![string is double -strict $width] || !($width > 0)} { error "clk high: min_pulse_width_high in $lib is '$width'" }
    set w [expr {$width * 1e-9}]
    set t0 [expr {0.1 * $w}]
    set ramp [expr {$w / 1000.0}]
    set th [expr {$over * $w}]

    # First run: D rises before CLK (the first CLK rise resets ERROR after
    # it); CLK's and CLKD's edges at the pins and D's driver delay.  The
    # stop doubles until CLKD has fallen.
    set tstop [expr {$t0 + 4 * $th}]
    for {set k 0} {$k <= $doublings} {incr k} {
        set v [run $dir probe_$k $header $netlist $vdd $t0 $ramp $th [expr {$t0 / 2}] $tstop]
        if {[dict exists $v clkd_fall]} break
        set tstop [expr {2 * $tstop}]
    }
    zoted::spice::need $v {clk_rise clk_fall clkd_rise clkd_fall drv} "the first run"
    foreach name {clk_rise clk_fall clkd_rise clkd_fall drv} { set $name [dict get $v $name] }
    # The pins' high time must be OVER times the width: correct the source
    # by the buffer's difference of edges
    set th [expr {$th - (($clk_fall - $clk_rise) - $th)}]
    set td [expr {$clkd_rise - $clk_rise}]
    set clk_fall [expr {$clk_rise + $over * $w}]
    set clkd_fall [expr {$clk_fall + ($clkd_fall - [dict get $v clk_fall])}]
    lassign [placement $clk_fall $clkd_rise $clkd_fall] tdat case

    # Second run: D rises at TDAT at the pin; ERROR and Q are read where CLK
    # would rise again, after three t_d low
    set tstop [expr {$t0 + 2 * $ramp + $th + $low_td * $td}]
    set v [run $dir main $header $netlist $vdd $t0 $ramp $th [expr {$tdat - $drv}] $tstop]
    zoted::spice::need $v {clk_rise clk_fall clkd_rise d_rise error_end q_end} "the second run"
    set rise [dict get $v clk_rise]
    set high [expr {[dict get $v clk_fall] - $rise}]
    set gap [expr {[dict get $v clkd_rise] - [dict get $v clk_fall]}]
    set dpin [expr {[dict get $v d_rise] - [dict get $v clk_fall]}]
    if {!($dpin > 0)} { error "clk high: D rose [expr {$dpin * 1e9}] ns before CLK's fall, not after it" }
    puts "liberty_width_ns = $width"
    puts "clk_high_ns = [expr {$high * 1e9}]"
    puts "td_ns = [expr {$td * 1e9}]"
    puts "gap_ns = [expr {$gap * 1e9}]"
    puts "d_after_fall_ns = [expr {$dpin * 1e9}]"
    puts "error_end_v = [dict get $v error_end]"
    puts "q_end_v = [dict get $v q_end]"
    puts "placed_in_gap = [expr {$case eq "gap"}]"
    puts "unflagged_late = [unflagged [dict get $v error_end] $vdd]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch clkhigh::main msg]} {
        puts stderr $msg
        exit 1
    }
}
