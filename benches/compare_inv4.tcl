#!/usr/bin/env tclsh
# zoted__inv_4 against the kit's inverter

set root [file normalize [file join [file dirname [file normalize [info script]]] ..]]
source [file join $root spice ngspice.tcl]
source [file join $root char setup.tcl]

namespace eval cmp {
    variable root $::root
    variable script [file join $::root benches compare_inv4.tcl]
    variable bench [file join $::root benches compare_inv4.sp]
    variable report [file join $::root reports compare_inv4.md]
    variable zoted zoted__inv_4
    variable kit sky130_fd_sc_hd__inv_4
    variable corners {tt ss}
    # The table point: the middle slew of each corner's index and the
    # middle load, 0.016 pF.
    variable slew {}
    variable load_pf 0.016
    variable figures {cell_rise cell_fall rise_tr fall_tr}
    variable names {cell_rise "cell_rise" cell_fall "cell_fall" rise_tr "rise_transition" fall_tr "fall_transition"}
}

proc cmp::netlist {cell} {
    variable root
    set path [file join $root build extracted $cell.spice]
    if {![file readable $path]} {
        error "compare: no $path; run `signoff extract signoff/zoted.toml zoted__inv_4 sky130_fd_sc_hd__inv_4` from $root"
    }
    return $path
}

# The middle slew of a corner's index, in seconds
proc cmp::table_slew {corner} {
    variable slew
    if {![dict exists $slew $corner]} {
        set slews [dict get [zoted::char::corner_index $corner] slew]
        dict set slew $corner [expr {[lindex $slews [expr {[llength $slews] / 2}]] * 1e-9}]
    }
    return [dict get $slew $corner]
}

proc cmp::session {corner} {
    variable root; variable bench; variable slew; variable zoted; variable kit
    table_slew $corner
    set fd [open $bench]; set body [read $fd]; close $fd
    set body [string map [list @ZOTED@ [netlist $zoted] @HD@ [netlist $kit] \
                              @SLEW@ [dict get $slew $corner]] $body]
    set t0 [clock milliseconds]
    set log [zoted::spice::run [file join $root build compare $corner] compare_inv4 $corner $body]
    set seconds [expr {([clock milliseconds] - $t0) / 1000.0}]
    set v [zoted::spice::values $log]
    set need {in_tr t_a_rise t_a_fall t_yz_fall t_yz_rise t_yh_fall t_yh_rise
              z_end_low z_end_high h_end_low h_end_high}
    foreach p {z h} { foreach f {cell_rise cell_fall rise_tr fall_tr} { lappend need ${p}_$f } }
    zoted::spice::need $v $need "compare_inv4 at $corner"
    # The input ramp is the table slew; each output settled within 5 % of its rail.
    set s [dict get $slew $corner]
    if {abs([dict get $v in_tr] / $s - 1) > 0.01} {
        error "compare: $corner input 20-80 % time [dict get $v in_tr], not the slew $s"
    }
    set vdd [dict get [zoted::spice::corner $corner] vdd]
    foreach p {z h} {
        if {[dict get $v ${p}_end_low] > 0.05 * $vdd || [dict get $v ${p}_end_high] < 0.95 * $vdd} {
            error "compare: $corner: output of [expr {$p eq "z" ? "zoted__inv_4" : "the kit cell"}] not settled at the end of a half"
        }
    }
    return [dict create seconds $seconds values $v]
}

# ---- the parent: both corners at once --------------------------------------

# Each session prints its result dict as its last line.
proc cmp::runall {} {
    variable corners; variable script
    set results [dict create]
    set jobs [lmap corner $corners { list -run $corner }]
    dict for {job out} [zoted::spice::parallel $script $jobs [llength $jobs]] {
        set last [lindex [split [string trim $out] \n] end]
        if {[catch {dict get $last values}]} { error "compare: no result in the output of $job: $out" }
        dict set results [lindex $job 1] $last
    }
    return $results
}

# ---- the report ------------------------------------------------------------

# SIZE W BY H of MACRO cell in a LEF file.
proc cmp::lef_size {path cell} {
    set fd [open $path]; set text [read $fd]; close $fd
    # Find the macro by plain search first: a lazy regexp over the kit's
    # whole LEF is far too slow in Tcl.
    if {![regexp -indices "MACRO\\s+$cell\\s" $text at]} { error "compare: no MACRO $cell in $path" }
    set end [string first "END $cell" $text [lindex $at 0]]
    set block [string range $text [lindex $at 0] $end]
    if {![regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} $block -> w h]} { error "compare: no SIZE of $cell in $path" }
    return [list $w $h]
}

# Device kinds and sizes of an extracted netlist: "4 x nfet_01v8 0.65/0.15, ...".
proc cmp::devices {path} {
    set fd [open $path]; set text [read $fd]; close $fd
    set count [dict create]
    foreach line [split $text \n] {
        if {[regexp -nocase {^X\S*\s.*sky130_fd_pr__(\w+)\s.*\mw=([0-9.]+)\s+l=([0-9.]+)} $line -> kind w l]} {
            dict incr count "$kind $w/$l"
        }
    }
    return [join [lmap {k n} $count {format "%d x %s" $n $k}] ", "]
}

proc cmp::fmt {seconds} {
    set v [format %.3g [expr {$seconds * 1e9}]]
    if {abs($v) >= 100} { return [format %.0f $v] }
    return [format %.1f $v]
}

proc cmp::ns1 {seconds} { return [format %.1f [expr {$seconds * 1e9}]] }

proc cmp::write_report {results command started} {
    variable report; variable zoted; variable kit; variable corners; variable slew
    foreach corner $corners { table_slew $corner }
    variable load_pf; variable figures; variable names; variable root
    set L {}
    lappend L "# zoted__inv_4 against sky130_fd_sc_hd__inv_4" ""
    lappend L "Generated by benches/compare_inv4.tcl (bench benches/compare_inv4.sp); do not edit by hand."
    lappend L "Run: `$command`, started $started, commit [join [zoted::spice::runinfo {benches/compare_inv4.sp benches/compare_inv4.tcl spice/ngspice.tcl}] {, }]." ""
    lappend L "Both cells from their extracted netlists (build/extracted/, \`signoff extract\`) in one deck per corner,"
    lappend L "driven by one ideal linear ramp whose 20-80 % time is the table slew, each output loaded by $load_pf pF;"
    lappend L "the kit cell's VNB tied to VGND and VPB to VPWR. Delays 50 % to 50 %, transitions 20-80 %."
    lappend L ""
    set zl [lef_size [file join $root cells inv $zoted.lef] $zoted]
    set klef [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lef sky130_fd_sc_hd.lef]
    set kl [lef_size $klef $kit]
    lappend L "| cell | size (um, LEF) | area (um2) | devices (extracted) |" "|---|---|---|---|"
    foreach cell [list $zoted $kit] sz [list $zl $kl] {
        lappend L [format "| %s | %s x %s | %.2f | %s |" $cell {*}$sz [expr {[lindex $sz 0] * [lindex $sz 1]}] [devices [netlist $cell]]]
    }
    lappend L "" "Sizes from cells/inv/$zoted.lef and the kit's sky130_fd_sc_hd.lef."
    lappend L ""
    lappend L "| corner, slew | cell | cell_rise (ns) | cell_fall (ns) | rise_transition (ns) | fall_transition (ns) |"
    lappend L "|---|---|---|---|---|---|"
    foreach corner $corners {
        set c [zoted::spice::corner $corner]
        set v [dict get $results $corner values]
        set pt "$corner ([dict get $c vdd] V, [dict get $c temp] C), [fmt [dict get $slew $corner]] ns"
        foreach p {z h} cell [list $zoted $kit] {
            set row "| $pt | $cell |"
            foreach f $figures { append row " [fmt [dict get $v ${p}_$f]] |" }
            lappend L $row
        }
        set row "| $pt | kit / zoted |"
        foreach f $figures { append row [format " %.1f |" [expr {[dict get $v h_$f] / [dict get $v z_$f]}]] }
        lappend L $row
    }
    lappend L ""
    set v [dict get $results tt values]
    lappend L [format "Hand check (tt, meas when at 50 %%): the input rises through 50 %% at %s ns and zoted__inv_4's output falls" [ns1 [dict get $v t_a_rise]]]
    lappend L [format "through it at %s ns: %s - %s = %s ns = cell_fall (%s ns); the input falls at %s ns, the output rises at" \
        [ns1 [dict get $v t_yz_fall]] [ns1 [dict get $v t_yz_fall]] [ns1 [dict get $v t_a_rise]] \
        [ns1 [expr {[dict get $v t_yz_fall] - [dict get $v t_a_rise]}]] [ns1 [dict get $v z_cell_fall]] [ns1 [dict get $v t_a_fall]]]
    lappend L [format "%s ns: %s ns = cell_rise (%s ns). The kit cell: %s - %s = %s ns (cell_fall), %s - %s = %s ns (cell_rise)." \
        [ns1 [dict get $v t_yz_rise]] [ns1 [expr {[dict get $v t_yz_rise] - [dict get $v t_a_fall]}]] [ns1 [dict get $v z_cell_rise]] \
        [ns1 [dict get $v t_yh_fall]] [ns1 [dict get $v t_a_rise]] [ns1 [expr {[dict get $v t_yh_fall] - [dict get $v t_a_rise]}]] \
        [ns1 [dict get $v t_yh_rise]] [ns1 [dict get $v t_a_fall]] [ns1 [expr {[dict get $v t_yh_rise] - [dict get $v t_a_fall]}]]]
    set v [dict get $results ss values]
    lappend L "" [format "At ss the kit cell's output rise (%s ns) is set by its pfet_01v8_hvt pull-up, far below threshold at 0.5 V and -40 C." [fmt [dict get $v h_cell_rise]]]
    set secs {}
    foreach corner $corners { lappend secs "$corner [format %.0f [dict get $results $corner seconds]] s" }
    lappend L "" "ngspice sessions (wall clock): [join $secs {, }]."
    set fd [open $report w]
    puts $fd [join $L \n]
    close $fd
}

# ---- main ------------------------------------------------------------------

if {[lindex $argv 0] eq "-run"} {
    if {[llength $argv] != 2} { puts stderr "usage: compare_inv4.tcl -run CORNER"; exit 2 }
    puts [cmp::session [lindex $argv 1]]
    exit 0
}
if {[llength $argv] != 0} { puts stderr "usage: tclsh benches/compare_inv4.tcl"; exit 2 }
set started [clock format [clock seconds] -format "%Y-%m-%d %H:%M:%S %Z"]
set results [cmp::runall]
cmp::write_report $results "tclsh benches/compare_inv4.tcl" $started
puts "wrote $cmp::report"
