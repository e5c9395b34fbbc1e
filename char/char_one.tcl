# Characterise one cell at one corner

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root spice ngspice.tcl]
source [file join $root char setup.tcl]
source [file join $root sizing chain.tcl]
source [file join $root char latch.tcl]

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

# The value (0 or 1) of a Liberty function with ! & | ^ and parentheses,
# for the input levels LEVELS (dict name -> 0 or 1).
proc zoted::char::evaluate {function levels} {
    if {![regexp {^[A-Za-z0-9_!&|^() ]+$} $function]} {
        error "char: cannot read the function '$function'"
    }
    set tokens [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|[01]|[!&|^()]|\S} $function]
    set e ""
    set last op
    foreach t $tokens {
        if {[regexp {^[A-Za-z_]} $t]} {
            if {![dict exists $levels $t]} { error "char: the function '$function' names $t, which is no input" }
            set t [dict get $levels $t]
        }
        set kind [expr {$t in {0 1} ? "value" : ($t eq ")" ? "close" : "op")}]
        if {$kind eq "value" && $last in {value close}} {
            error "char: the function '$function' has two operands without an operator"
        }
        append e $t
        set last $kind
    }
    return [expr ($e) ? 1 : 0]
}

# The input levels of state number S of INPUTS, first input most significant.
proc zoted::char::state {inputs s} {
    set n [llength $inputs]
    set levels [dict create]
    set k 0
    foreach pin $inputs {
        dict set levels $pin [expr {($s >> ($n - 1 - $k)) & 1}]
        incr k
    }
    return $levels
}

# The Liberty condition and the value name of one input state.
proc zoted::char::when {levels} {
    set terms {}
    dict for {pin v} $levels { lappend terms [expr {$v ? $pin : "!$pin"}] }
    return [join $terms &]
}
proc zoted::char::leak_name {levels} {
    return leak_[join [dict values $levels] ""]
}

# Every arc of a combinational cell: {pin side sense}, one for each input
# and each state of the other inputs in which the output follows it.
proc zoted::char::arcs {info} {
    set inputs [dict get $info inputs]
    set function [dict get $info function]
    set found {}
    foreach pin $inputs {
        set others [lsearch -all -inline -not -exact $inputs $pin]
        for {set s 0} {$s < (1 << [llength $others])} {incr s} {
            set side [state $others $s]
            set lo [evaluate $function [dict merge $side [list $pin 0]]]
            set hi [evaluate $function [dict merge $side [list $pin 1]]]
            if {$lo != $hi} {
                lappend found [list $pin $side [expr {$hi ? "positive_unate" : "negative_unate"}]]
            }
        }
    }
    if {![llength $found]} { error "char: the function '$function' follows none of its inputs" }
    return $found
}

# The deck's body for a combinational cell: one copy of the cell for each
# arc, each with its own supply, input source and load, so that one
# transient a grid point serves every arc.
proc zoted::char::deck {cell corner netlist} {
    set steps [steps_of $cell]
    set info [cell_info $cell]
    set inputs [dict get $info inputs]
    set out [dict get $info output]
    set arcs [arcs $info]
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

    # Sources, the cell copies and their loads
    set b ""
    append b ".include \"$netlist\"\n"
    set probe [probe_ns $cell $corner]
    append b ".param slew=$smin cload=${cmax}p win=${probe}n\n"
    append b ".param tramp={slew*1n/0.6} t1={win/10} t2={t1+win}\n"
    append b "vhigh vhigh 0 $vdd\n"
    set meta [dict create slews $slews loads $loads vdd $vdd out $out arcs {}]
    set k 0
    foreach arc $arcs {
        lassign $arc pin side sense
        # Input rise (edge 1) makes the output fall for a negative arc.
        if {$sense eq "negative_unate"} {
            set e1 fall; set e2 rise; set end1 0; set end2 $vdd
        } else {
            set e1 rise; set e2 fall; set end1 $vdd; set end2 0
        }
        set map [dict create $pin in$k $out y$k VPWR vpwr$k VGND 0]
        dict for {other v} $side { dict set map $other [expr {$v ? "vhigh" : "0"}] }
        append b "vpwr$k vpwr$k 0 $vdd\n"
        append b "vin$k in$k 0 pwl(0 0 {t1} 0 {t1+tramp} $vdd {t2} $vdd {t2+tramp} 0)\n"
        append b [instance xdut$k $cell $ports $map]\n
        append b "cl$k y$k 0 {cload}\n"
        dict lappend meta arcs [dict create pin $pin side $side sense $sense prefix a$k \
            in in$k y y$k supply vpwr$k e1 $e1 e2 $e2 end1 $end1 end2 $end2 \
            leak_lo [leak_name [dict merge $side [list $pin 0]]] \
            leak_hi [leak_name [dict merge $side [list $pin 1]]]]
        incr k
    }
    append b ".control\n"

    # Probe the slowest delay at the smallest slew and largest load
    set tp [expr {$probe * 1e-9}]
    append b [window $tp $steps]
    append b "tran \$tstep \$tstop 0 \$tstep\n"
    append b "let dmax = 0\n"
    foreach a [dict get $meta arcs] {
        set p probe_[dict get $a prefix]
        append b [measures $p [dict get $a in] [dict get $a y] $half $lo $hi [dict get $a e1] [dict get $a e2]]
        append b "let d = ${p}_out1 - ${p}_in1\nlet dmax = (dmax + d)/2 + abs(dmax - d)/2\n"
        append b "let d = ${p}_out2 - ${p}_in2\nlet dmax = (dmax + d)/2 + abs(dmax - d)/2\n"
    }
    append b "echo \"probe_dmax = \$&dmax\"\nset dmax = \"\$&dmax\"\n"

    # Probe the smallest load too.  A buffer's first stage keeps most of its
    # delay as the load goes to zero, which the load scaling would miss.
    set cmin [tcl::mathfunc::min {*}$loads]
    append b "alterparam cload=${cmin}p\nreset\n"
    append b "tran \$tstep \$tstop 0 \$tstep\n"
    append b "let dmin = 0\n"
    foreach a [dict get $meta arcs] {
        set p probemin_[dict get $a prefix]
        append b [measures $p [dict get $a in] [dict get $a y] $half $lo $hi [dict get $a e1] [dict get $a e2]]
        append b "let d = ${p}_out1 - ${p}_in1\nlet dmin = (dmin + d)/2 + abs(dmin - d)/2\n"
        append b "let d = ${p}_out2 - ${p}_in2\nlet dmin = (dmin + d)/2 + abs(dmin - d)/2\n"
    }
    append b "echo \"probe_dmin = \$&dmin\"\nset dmin = \"\$&dmin\"\n"

    # Run every grid point, each window scaled from the probes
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
            foreach a [dict get $meta arcs] {
                set p [dict get $a prefix]_${i}_$j
                set y [dict get $a y]
                append b [measures $p [dict get $a in] $y $half $lo $hi [dict get $a e1] [dict get $a e2]]
                append b "meas tran ${p}_end1 find v($y) at=\$tend1\n"
                append b "meas tran ${p}_end2 find v($y) at=\$tend2\n"
                append b "meas tran ${p}_q1 integ i([dict get $a supply]) from=\$t1 to=\$t2\n"
                append b "meas tran ${p}_q2 integ i([dict get $a supply]) from=\$t2 to=\$tstop\n"
                append b "meas tran ${p}_qin1 integ i(v[dict get $a in]) from=\$t1 to=\$t2\n"
                append b "meas tran ${p}_qin2 integ i(v[dict get $a in]) from=\$t2 to=\$tstop\n"
                append b "echo \"${p}_win = \$w\"\n"
            }
            incr j
        }
        incr i
    }
    append b ".endc\n"
    return [list $b $meta]
}

# A point's window (s), as an ngspice expression of the probes' delays:
# 3 ramps and 12 x the larger of dmax scaled by the load and dmin.
proc zoted::char::point_window {tramp scale} {
    set scaled "\$dmax*$scale"
    return "[expr {3 * $tramp}] + 12*(($scaled + \$dmin)/2 + abs($scaled - \$dmin)/2)"
}

# The leakage deck of a combinational cell: one copy of the cell for each
# input state, its inputs held at the rails, in an operating point of its
# own (in the arcs' deck these copies would cost every transient).
proc zoted::char::leak_deck {cell corner netlist} {
    set info [cell_info $cell]
    set inputs [dict get $info inputs]
    set out [dict get $info output]
    set vdd [dict get [zoted::spice::corner $corner] vdd]
    set ports [ports $netlist $cell]
    set b ""
    append b ".include \"$netlist\"\n"
    append b "vhigh vhigh 0 $vdd\n"
    set states {}
    for {set s 0} {$s < (1 << [llength $inputs])} {incr s} {
        set levels [state $inputs $s]
        set name [leak_name $levels]
        set map [dict create $out y$name VPWR v$name VGND 0]
        dict for {pin v} $levels { dict set map $pin [expr {$v ? "vhigh" : "0"}] }
        append b "v$name v$name 0 $vdd\n"
        append b [instance x$name $cell $ports $map]\n
        lappend states $name
    }
    append b ".control\nop\n"
    foreach name $states {
        append b "let $name = -i(v$name)*$vdd\necho \"$name = \$&$name\"\n"
    }
    append b ".endc\n"
    return $b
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

# Measures of one transient: input and output 50 % crossings, output 20-80 %
# transitions of both edges.
proc zoted::char::measures {p in y half lo hi e1 e2} {
    set m ""
    append m "meas tran ${p}_in1 when v($in)=$half rise=1\n"
    append m "meas tran ${p}_in2 when v($in)=$half fall=1\n"
    append m "meas tran ${p}_out1 when v($y)=$half $e1=1\n"
    append m "meas tran ${p}_out2 when v($y)=$half $e2=1\n"
    foreach k {1 2} e [list $e1 $e2] {
        if {$e eq "rise"} {
            append m "meas tran ${p}_tr$k trig v($y) val=$lo rise=1 targ v($y) val=$hi rise=1\n"
        } else {
            append m "meas tran ${p}_tr$k trig v($y) val=$hi fall=1 targ v($y) val=$lo fall=1\n"
        }
    }
    return $m
}

# One arc's tables from the values of the session (ns, pJ, pF, nW).  ARC
# names its measures' prefix, its edges, the rails its output must reach
# and the leakage values of its input's two levels.
proc zoted::char::tables {values meta arc} {
    set vdd [dict get $meta vdd]
    set prefix [dict get $arc prefix]
    set leak_lo [dict get $arc leak_lo]
    set leak_hi [dict get $arc leak_hi]
    set need [list $leak_lo $leak_hi]
    set slews [dict get $meta slews]
    set loads [dict get $meta loads]
    for {set i 0} {$i < [llength $slews]} {incr i} {
        for {set j 0} {$j < [llength $loads]} {incr j} {
            foreach k {in1 in2 out1 out2 tr1 tr2 end1 end2 q1 q2 qin1 qin2 win} { lappend need ${prefix}_${i}_${j}_$k }
        }
    }
    zoted::spice::need $values $need "the characterisation session"
    set leak0 [dict get $values $leak_lo]
    set leak1 [dict get $values $leak_hi]
    set e1 [dict get $arc e1]; set e2 [dict get $arc e2]
    set out [dict create]
    foreach t {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} { dict set out $t {} }
    set cin_rise {}; set cin_fall {}
    for {set i 0} {$i < [llength $slews]} {incr i} {
        foreach t {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} { set row($t) {} }
        for {set j 0} {$j < [llength $loads]} {incr j} {
            set p ${prefix}_${i}_$j
            foreach k {in1 in2 out1 out2 tr1 tr2 end1 end2 q1 q2 qin1 qin2 win} { set v($k) [dict get $values ${p}_$k] }
            foreach k {1 2} {
                set target [dict get $arc end$k]
                if {abs($v(end$k) - $target) > 0.05 * $vdd} {
                    error "char: [dict get $arc pin] point ($i, $j): the output ended at $v(end$k) V, not within 5 % of $target V: the window was too short"
                }
            }
            set d1 [expr {($v(out1) - $v(in1)) * 1e9}]
            set d2 [expr {($v(out2) - $v(in2)) * 1e9}]
            set c [expr {[lindex $loads $j] * 1e-12}]
            # Supply energy per edge less the leakage of the input's level
            # through the window (high in the first, low in the second),
            # less the load's C V^2 on the edge that charges it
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

    # Pin capacitance: charge over swing at the middle point of the grid
    set mid [expr {([llength $slews] / 2) * [llength $loads] + [llength $loads] / 2}]
    dict set out capacitance [dict create rise [lindex $cin_rise $mid] fall [lindex $cin_fall $mid]]
    dict set out leakage [dict create 0 [expr {$leak0 * 1e9}] 1 [expr {$leak1 * 1e9}]]
    return $out
}

# The larger of two tables, value by value.
proc zoted::char::larger {a b} {
    if {[llength $a] != [llength $b]} { error "char: tables of [llength $a] and [llength $b] rows" }
    set rows {}
    foreach ra $a rb $b {
        if {[llength $ra] != [llength $rb]} { error "char: rows of [llength $ra] and [llength $rb] values" }
        lappend rows [lmap x $ra y $rb { expr {$x > $y ? $x : $y} }]
    }
    return $rows
}

# A cell's figures from its arcs: timing by input and sense, energy and
# capacitance by input, each the worst over the states of the other
# inputs; leakage of every state under its Liberty condition.
proc zoted::char::combine {values meta inputs} {
    set timing [dict create]
    set power [dict create]
    set capacitance [dict create]
    foreach arc [dict get $meta arcs] {
        set t [tables $values $meta $arc]
        set key [list [dict get $arc pin] [dict get $arc sense]]
        set pin [dict get $arc pin]
        foreach tab {cell_rise cell_fall rise_transition fall_transition} {
            if {[dict exists $timing $key $tab]} {
                dict set timing $key $tab [larger [dict get $timing $key $tab] [dict get $t $tab]]
            } else {
                dict set timing $key $tab [dict get $t $tab]
            }
        }
        foreach tab {rise_power fall_power} {
            if {[dict exists $power $pin $tab]} {
                dict set power $pin $tab [larger [dict get $power $pin $tab] [dict get $t $tab]]
            } else {
                dict set power $pin $tab [dict get $t $tab]
            }
        }
        foreach edge {rise fall} {
            set c [dict get $t capacitance $edge]
            if {![dict exists $capacitance $pin $edge] || $c > [dict get $capacitance $pin $edge]} {
                dict set capacitance $pin $edge $c
            }
        }
    }
    set leakage [dict create]
    for {set s 0} {$s < (1 << [llength $inputs])} {incr s} {
        set levels [state $inputs $s]
        set name [leak_name $levels]
        zoted::spice::need $values [list $name] "the characterisation session"
        dict set leakage [when $levels] [expr {[dict get $values $name] * 1e9}]
    }
    return [dict create timing $timing power $power capacitance $capacitance leakage $leakage]
}

# A tie cell: its output level and leakage from one operating point.
proc zoted::char::tie_deck {cell corner netlist} {
    set info [cell_info $cell]
    set out [dict get $info output]
    set vdd [dict get [zoted::spice::corner $corner] vdd]
    set ports [ports $netlist $cell]
    set b ""
    append b ".include \"$netlist\"\n"
    append b "vpwr vpwr 0 $vdd\n"
    append b [instance xdut $cell $ports [dict create $out y VPWR vpwr VGND 0]]\n
    append b ".control\nop\nlet leak = -i(vpwr)*$vdd\nlet level = v(y)\n"
    append b "echo \"leak = \$&leak\"\necho \"level = \$&level\"\n.endc\n"
    return $b
}

proc zoted::char::tie_figures {values info vdd} {
    zoted::spice::need $values {leak level} "the tie cell's operating point"
    set want [expr {[dict get $info function] eq "1" ? $vdd : 0.0}]
    set level [dict get $values level]
    if {abs($level - $want) > 0.05 * $vdd} {
        error "char: the tie output sits at $level V, not within 5 % of $want V"
    }
    return [dict create leakage [expr {[dict get $values leak] * 1e9}] level $level]
}

proc zoted::char::one {cell corner} {
    global root
    set info [cell_info $cell]
    set folder [file join $root build char $corner]
    file mkdir $folder
    set start [clock milliseconds]
    set result [dict create cell $cell corner $corner info $info index [corner_index $corner]]
    set netlist [file join $root build extracted $cell.spice]
    switch -- [dict get $info kind] {
        comb {
            set leak [zoted::spice::run [file join $folder ${cell}_leak] ${cell}_leak $corner [leak_deck $cell $corner $netlist]]
            lassign [deck $cell $corner $netlist] body meta
            set text [zoted::spice::run [file join $folder $cell] $cell $corner $body]
            set values [dict merge [zoted::spice::values $leak] [zoted::spice::values $text]]
            set result [dict merge $result [combine $values $meta [dict get $info inputs]]]
        }
        tie {
            set text [zoted::spice::run [file join $folder $cell] $cell $corner [tie_deck $cell $corner $netlist]]
            set vdd [dict get [zoted::spice::corner $corner] vdd]
            set result [dict merge $result [tie_figures [zoted::spice::values $text] $info $vdd]]
        }
        latch {
            set result [dict merge $result [latch_one $cell $corner $folder $netlist]]
        }
        physical {}
        default { error "char: $cell has no known kind '[dict get $info kind]'" }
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
