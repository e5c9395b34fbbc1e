# char_one.tcl -- characterise one cell at one corner in one ngspice session
# (one thread, all index points in one .control block), on the netlist that
# `signoff extract` wrote (build/extracted/CELL.spice).  Writes
# build/char/CORNER/CELL.dict, a Tcl dict read by char/liberty.tcl.
#
#   tclsh char/char_one.tcl CELL CORNER
#
# Per index point (input slew s, load c) one transient with one input rise
# and one input fall: 50 % delays, 20-80 % output transitions, the supply's
# energy per edge and the input's charge.  Before the points, two runs at
# the smallest slew, with the corner's generous tprobe_ns, measure the
# delay at the largest load (the slowest) and at the smallest; each point's
# window is then 3 ramps + 12 x the larger of the slowest delay scaled by
# the load and the smallest load's delay, and the output must have
# settled within 5 % of its rail at the end of each window, or the point
# fails.  Leakage: two more copies of the cell hold the input at each level.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root spice ngspice.tcl]
source [file join $root char setup.tcl]

namespace eval zoted::char {}

# The .subckt line of an extracted netlist: its port names, in order.
proc zoted::char::ports {netlist cell} {
    if {![file readable $netlist]} { error "char: no extracted netlist $netlist (run signoff extract first)" }
    set fd [open $netlist]; set text [read $fd]; close $fd
    if {![regexp -nocase -line "^\\.subckt\\s+$cell\\s+(.*)$" $text -> ports]} {
        error "char: $netlist has no .subckt $cell"
    }
    return [string trim $ports]
}

proc zoted::char::instance {name cell ports map} {
    set nodes {}
    foreach p $ports {
        if {![dict exists $map $p]} { error "char: port $p of $cell has no node in the bench" }
        lappend nodes [dict get $map $p]
    }
    return "$name [join $nodes] $cell"
}

# The deck's body for a single-input combinational cell.
proc zoted::char::deck {cell corner netlist} {
    variable steps
    set info [cell_info $cell]
    set arcs [dict get $info arcs]
    if {[llength $arcs] != 2} { error "char: $cell: only single-input cells are characterised so far" }
    lassign $arcs pin sense
    set out [dict get $info output]
    set idx [corner_index $corner]
    set vdd [dict get [zoted::spice::corner $corner] vdd]
    set ports [ports $netlist $cell]
    set slews [dict get $idx slew]
    set loads [dict get $idx load]
    set smin [tcl::mathfunc::min {*}$slews]
    set cmax [tcl::mathfunc::max {*}$loads]
    set half [expr {$vdd / 2.0}]
    set lo [expr {0.2 * $vdd}]
    set hi [expr {0.8 * $vdd}]
    # Input rise makes the output fall for a negative arc, rise for a positive one.
    if {$sense eq "negative_unate"} {
        set e1 fall; set e2 rise; set end1 0; set end2 $vdd
    } elseif {$sense eq "positive_unate"} {
        set e1 rise; set e2 fall; set end1 $vdd; set end2 0
    } else { error "char: $cell: arc sense '$sense' is not handled" }
    set b ""
    append b ".include \"$netlist\"\n"
    append b ".param slew=$smin cload=${cmax}p win=[dict get $idx tprobe_ns]n\n"
    append b ".param tramp={slew*1n/0.6} t1={win/10} t2={t1+win}\n"
    append b "vpwr vpwr 0 $vdd\nvgnd vgnd 0 0\nvhigh vhigh 0 $vdd\n"
    append b "vin a 0 pwl(0 0 {t1} 0 {t1+tramp} $vdd {t2} $vdd {t2+tramp} 0)\n"
    append b [instance xdut $cell $ports [dict create $pin a $out y VPWR vpwr VGND vgnd]]\n
    append b "cl y 0 {cload}\n"
    foreach level {0 1} node {0 vhigh} {
        append b "vleak$level vleak$level 0 $vdd\n"
        append b [instance xleak$level $cell $ports [dict create $pin $node $out yleak$level VPWR vleak$level VGND 0]]\n
    }
    append b ".control\n"
    append b "op\nlet leak0 = -i(vleak0)*$vdd\nlet leak1 = -i(vleak1)*$vdd\n"
    append b "echo \"leak_0 = \$&leak0\"\necho \"leak_1 = \$&leak1\"\n"
    # The probe: smallest slew, largest load, generous window.
    set tp [expr {[dict get $idx tprobe_ns] * 1e-9}]
    append b [window $tp $steps]
    append b "tran \$tstep \$tstop 0 \$tstep\n"
    append b [measures probe $half $lo $hi $e1 $e2]
    append b "let d1 = probe_out1 - probe_in1\nlet d2 = probe_out2 - probe_in2\n"
    append b "let dmax = (d1 + d2)/2 + abs(d1 - d2)/2\necho \"probe_dmax = \$&dmax\"\nset dmax = \"\$&dmax\"\n"
    # Probe the smallest load too.  A buffer's first stage keeps most of its
    # delay as the load goes to zero, which the load scaling would miss.
    set cmin [tcl::mathfunc::min {*}$loads]
    append b "alterparam cload=${cmin}p\nreset\n"
    append b "tran \$tstep \$tstop 0 \$tstep\n"
    append b [measures probemin $half $lo $hi $e1 $e2]
    append b "let d1 = probemin_out1 - probemin_in1\nlet d2 = probemin_out2 - probemin_in2\n"
    append b "let dmin = (d1 + d2)/2 + abs(d1 - d2)/2\necho \"probe_dmin = \$&dmin\"\nset dmin = \"\$&dmin\"\n"
    set c0 0.005
    set i 0
    foreach s $slews {
        set j 0
        foreach c $loads {
            set tramp [expr {$s * 1e-9 / 0.6}]
            set scale [expr {($c + $c0) / ($cmax + $c0)}]
            append b [window [point_window $tramp $scale] $steps]
            append b "alterparam slew=$s\nalterparam cload=${c}p\nalterparam win=\$w\nreset\n"
            append b "tran \$tstep \$tstop 0 \$tstep\n"
            set p p_${i}_$j
            append b [measures $p $half $lo $hi $e1 $e2]
            append b "meas tran ${p}_end1 find v(y) at=\$tend1\n"
            append b "meas tran ${p}_end2 find v(y) at=\$tend2\n"
            append b "meas tran ${p}_q1 integ i(vpwr) from=\$t1 to=\$t2\n"
            append b "meas tran ${p}_q2 integ i(vpwr) from=\$t2 to=\$tstop\n"
            append b "meas tran ${p}_qin1 integ i(vin) from=\$t1 to=\$t2\n"
            append b "meas tran ${p}_qin2 integ i(vin) from=\$t2 to=\$tstop\n"
            append b "echo \"${p}_win = \$w\"\n"
            incr j
        }
        incr i
    }
    append b ".endc\n"
    return [list $b [dict create slews $slews loads $loads vdd $vdd end1 $end1 end2 $end2 e1 $e1 e2 $e2 pin $pin out $out sense $sense]]
}

# A point's window (s), as an ngspice expression of the probes' delays:
# 3 ramps and 12 x the larger of dmax scaled by the load and dmin.
proc zoted::char::point_window {tramp scale} {
    set scaled "\$dmax*$scale"
    return "[expr {3 * $tramp}] + 12*(($scaled + \$dmin)/2 + abs($scaled - \$dmin)/2)"
}

# The window of one transient from an expression W (s): the times are kept
# in shell variables, which outlive the plot that each tran makes.
proc zoted::char::window {w steps} {
    set t ""
    append t "let w = $w\nlet t1 = w/10\nlet t2 = t1 + w\nlet tstop = t2 + w\nlet tstep = w/$steps\n"
    append t "let tend1 = t2 - w/50\nlet tend2 = tstop - w/50\n"
    foreach v {w t1 t2 tstop tstep tend1 tend2} { append t "set $v = \"\$&$v\"\n" }
    return $t
}

# Measures of one transient: input 50 % crossings, output 50 % crossings,
# output 20-80 % transitions of both edges.
proc zoted::char::measures {p half lo hi e1 e2} {
    set m ""
    append m "meas tran ${p}_in1 when v(a)=$half rise=1\n"
    append m "meas tran ${p}_in2 when v(a)=$half fall=1\n"
    append m "meas tran ${p}_out1 when v(y)=$half $e1=1\n"
    append m "meas tran ${p}_out2 when v(y)=$half $e2=1\n"
    foreach k {1 2} e [list $e1 $e2] {
        if {$e eq "rise"} {
            append m "meas tran ${p}_tr$k trig v(y) val=$lo rise=1 targ v(y) val=$hi rise=1\n"
        } else {
            append m "meas tran ${p}_tr$k trig v(y) val=$hi fall=1 targ v(y) val=$lo fall=1\n"
        }
    }
    return $m
}

# From the values of the session to the tables (ns, pJ, pF, nW).
proc zoted::char::tables {values meta} {
    set vdd [dict get $meta vdd]
    set need {leak_0 leak_1}
    set slews [dict get $meta slews]
    set loads [dict get $meta loads]
    for {set i 0} {$i < [llength $slews]} {incr i} {
        for {set j 0} {$j < [llength $loads]} {incr j} {
            foreach k {in1 in2 out1 out2 tr1 tr2 end1 end2 q1 q2 qin1 qin2 win} { lappend need p_${i}_${j}_$k }
        }
    }
    zoted::spice::need $values $need "the characterisation session"
    set leak0 [dict get $values leak_0]
    set leak1 [dict get $values leak_1]
    set e1 [dict get $meta e1]; set e2 [dict get $meta e2]
    set out [dict create]
    foreach t {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} { dict set out $t {} }
    set cin_rise {}; set cin_fall {}
    for {set i 0} {$i < [llength $slews]} {incr i} {
        foreach t {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} { set row($t) {} }
        for {set j 0} {$j < [llength $loads]} {incr j} {
            set p p_${i}_$j
            foreach k {in1 in2 out1 out2 tr1 tr2 end1 end2 q1 q2 qin1 qin2 win} { set v($k) [dict get $values ${p}_$k] }
            foreach k {1 2} { 
                set target [dict get $meta end$k]
                if {abs($v(end$k) - $target) > 0.05 * $vdd} {
                    error "char: point ($i, $j): the output ended at $v(end$k) V, not within 5 % of $target V: the window was too short"
                }
            }
            set d1 [expr {($v(out1) - $v(in1)) * 1e9}]
            set d2 [expr {($v(out2) - $v(in2)) * 1e9}]
            set c [expr {[lindex $loads $j] * 1e-12}]
            # Supply energy per edge less the leakage of the input's level
            # through the window (high in the first, low in the second);
            # less the load's C V^2 on the edge that charges it.
            set en1 [expr {-$v(q1) * $vdd - $leak1 * $v(win)}]
            set en2 [expr {-$v(q2) * $vdd - $leak0 * $v(win)}]
            if {$e1 eq "rise"} { set en1 [expr {$en1 - $c * $vdd * $vdd}] } else { set en2 [expr {$en2 - $c * $vdd * $vdd}] }
            lappend row(cell_$e1) $d1
            lappend row(cell_$e2) $d2
            lappend row(${e1}_transition) [expr {$v(tr1) * 1e9}]
            lappend row(${e2}_transition) [expr {$v(tr2) * 1e9}]
            lappend row(${e1}_power) [expr {$en1 * 1e12}]
            lappend row(${e2}_power) [expr {$en2 * 1e12}]
            lappend cin_rise [expr {-$v(qin1) / $vdd * 1e12}]
            lappend cin_fall [expr {$v(qin2) / $vdd * 1e12}]
        }
        foreach t {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} { dict lappend out $t $row($t) }
    }
    foreach t {cell_rise cell_fall rise_transition fall_transition} {
        foreach r [dict get $out $t] { foreach x $r { if {$x <= 0} { error "char: $t has a value $x that is not positive" } } }
    }
    # Pin capacitance: charge over swing at the middle point of the grid.
    set mid [expr {([llength $slews] / 2) * [llength $loads] + [llength $loads] / 2}]
    dict set out capacitance [dict create rise [lindex $cin_rise $mid] fall [lindex $cin_fall $mid]]
    # Leakage by the input's state, in nW.
    dict set out leakage [dict create 0 [expr {$leak0 * 1e9}] 1 [expr {$leak1 * 1e9}]]
    return $out
}

proc zoted::char::one {cell corner} {
    variable cells
    global root
    set info [cell_info $cell]
    set folder [file join $root build char $corner]
    file mkdir $folder
    set start [clock milliseconds]
    set result [dict create cell $cell corner $corner info $info index [corner_index $corner]]
    if {[dict get $info kind] eq "comb"} {
        set netlist [file join $root build extracted $cell.spice]
        lassign [deck $cell $corner $netlist] body meta
        set text [zoted::spice::run [file join $folder $cell] $cell $corner $body]
        set values [zoted::spice::values $text]
        dict set result tables [tables $values $meta]
        dict set result pin [dict get $meta pin]
        dict set result out [dict get $meta out]
    }
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    dict set result seconds $seconds
    set fd [open [file join $folder $cell.dict] w]
    puts $fd $result
    close $fd
    puts "char: $cell at $corner took $seconds s"
    return $result
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} { puts stderr "usage: tclsh char/char_one.tcl CELL CORNER"; exit 2 }
    if {[catch {zoted::char::one {*}$argv} msg]} {
        puts stderr "char: [lindex $argv 0] at [lindex $argv 1] failed: $msg"
        exit 1
    }
}
