# Timing-error latch characterisation

# A corner takes these ngspice sessions (latch_one):
#   offset       CLK-to-CLKD (t_d) through the block's delay chain, the FO4
#                delay and D's slew from its zoted__inv_4 driver, as the
#                margin bench makes them: at most 9 widening runs and 1 fine run
#   arcs_first   1 probe and the first of the 5 x 5 grid transients, each of
#                8 phases: the constraints' bracket and settling time
#   then side by side:
#   arcs_K       the other 24 grid transients, in one or more sessions
#   constraints_K  setup and hold, 2 kinds x 2 D edges x 3 x 3 slews, each
#                bisection_steps halvings and, only where no halving showed
#                it, one bracket end: 360 to 396 transients at 10 steps, the
#                hold trials cut short once ERROR is set
# so at most 432 transients (468 before the ends were run only where needed).

namespace eval zoted::char {
    # Arc runs: three copies of the cell, each input toggled at the phases
    # listed (a phase is ph long; every edge is centred on a phase start).
    # clock: CLKD low, CLK-to-Q both ways.  error: CLKD high, D-to-Q and
    # D-to-ERROR on both D edges, CLK-to-ERROR.  side: the same arcs with
    # CLKD low, and CLKD's own edges.
    variable latch_copies {
        clock {CLK {0 {1 2 4 5 7}} D {0 {3 6}} CLKD {0 {}}}
        error {CLK {0 {1 3 4 6 7}} D {0 {2 5}} CLKD {1 {}}}
        side  {CLK {0 {1 6 7}} D {0 {2 3 5}} CLKD {0 {4 6}}}
    }
    variable latch_phases 8
    # Measured edges: name copy output edge phase table.  Each table takes
    # the slowest of its edges at every grid point.
    variable latch_edges {
        clock_q_rise  clock Q     rise 4 {Q CLK rise}
        clock_q_fall  clock Q     fall 7 {Q CLK fall}
        error_q_rise  error Q     rise 2 {Q D rise}
        error_q_fall  error Q     fall 5 {Q D fall}
        side_q_rise   side  Q     rise 2 {Q D rise}
        side_q_fall   side  Q     fall 3 {Q D fall}
        side_q_late   side  Q     rise 5 {Q D rise}
        error_e_drise error ERROR rise 2 {ERROR D rise}
        error_e_dfall error ERROR rise 5 {ERROR D rise}
        side_e_drise  side  ERROR rise 5 {ERROR D rise}
        error_e_clk1  error ERROR fall 4 {ERROR CLK fall}
        error_e_clk2  error ERROR fall 7 {ERROR CLK fall}
        side_e_clk    side  ERROR fall 7 {ERROR CLK fall}
    }
    # Liberty timing groups: output, related pin, timing_type, sense
    variable latch_groups {
        {Q CLK rising_edge {}}
        {Q D combinational positive_unate}
        {ERROR CLK rising_edge {}}
        {ERROR D combinational non_unate}
    }
    # Input edges whose charge gives pin capacitance: pin copy edge phase
    variable latch_charges {
        CLK  clock rise 4  CLK  clock fall 5
        D    clock rise 3  D    clock fall 6
        D    error rise 2  D    error fall 5
        CLKD side  rise 4  CLKD side  fall 6
    }
    # RP's end after CLK's rise (min_pulse_width), and PULSE's end after a
    # D edge (the probe's window): copy phase
    variable latch_rp {clock 1 clock 4 clock 7}
    variable latch_pulse {error 2 error 5 side 2 side 3 side 5}
}

# The ports of the cell's netlist in the bench's node names: of one copy
# (d_TAG, clk_TAG, ...), or untagged (d, clk, ...) for a bench of one cell.
proc zoted::char::latch_map {info {tag ""}} {
    set map [dict create VPWR vpwr VGND 0]
    foreach {role pin} [list data D enable CLK window CLKD output Q error ERROR] {
        dict set map [dict get $info $role] [string tolower $pin][expr {$tag eq "" ? "" : "_$tag"}]
    }
    return $map
}

# A PWL source that starts at LEVEL (0 or 1) and toggles at each phase in
# PHASES, the edges centred on the phase starts and r long.
proc zoted::char::toggles {name node level phases} {
    set volts {0 "{vdd}"}
    set s "$name $node 0 pwl(0 [lindex $volts $level]"
    foreach k $phases {
        set next [expr {1 - $level}]
        append s " {$k*ph-r/2} [lindex $volts $level] {$k*ph+r/2} [lindex $volts $next]"
        set level $next
    }
    return "$s)"
}

# --- offset session --------------------------------------------------------

# The margin bench's clock and data: CLK through zoted__clkbuf_8, CLKD
# through the chain that cells/tdtb/clkd.tcl states (sizing/chain.tcl's
# lines), D from zoted__inv_4, the
# cell's outputs each loaded by zoted__inv_4, and its FO4 chain.  The window
# starts at 100 ns and widens sixteenfold until t_d and the FO4 delay are
# found; the last run uses 2000 steps over three t_d, with every source
# ramp one FO4 delay long, as in the bench's main run.
proc zoted::char::offset_deck {cell corner} {
    global root
    set vdd [dict get [zoted::spice::corner $corner] vdd]
    set half [expr {$vdd / 2.0}]
    set b ""
    foreach name [list zoted__inv_4 zoted__clkbuf_8 zoted__dly4 zoted__dlyl $cell] {
        append b ".include \"[file join $root build extracted $name.spice]\"\n"
    }
    set info [cell_info $cell]
    set ports [ports [file join $root build extracted $cell.spice] $cell]
    append b ".param ramp=1n t0=10n th=1u\n"
    append b "vpwr vpwr 0 $vdd\n"
    append b "vcs cs 0 pwl(0 0 {t0} 0 {t0+ramp} $vdd {t0+ramp+th} $vdd {t0+2*ramp+th} 0)\n"
    append b "vds ds 0 pwl(0 $vdd {t0} $vdd {t0+ramp} 0 {t0+ramp+th} 0 {t0+2*ramp+th} $vdd)\n"
    append b "xclk cs clk vpwr 0 zoted__clkbuf_8\n"
    append b [join [zoted::chain::lines spice [zoted::chain::makeup]] \n]\n
    append b "xdrv ds d vpwr 0 zoted__inv_4\n"
    set map [latch_map $info]
    append b [instance xdut $cell $ports $map]\n
    append b "xqload q qn vpwr 0 zoted__inv_4\n"
    append b "cerror error 0 [error_load]p\n"
    append b "xf1 cs f1 vpwr 0 zoted__inv_4\n"
    foreach s {{} a b c} { append b "xf2$s f1 f2$s vpwr 0 zoted__inv_4\n" }
    foreach s {{} a b c} { append b "xf3$s f2 f3$s vpwr 0 zoted__inv_4\n" }
    # Gear, as in the margin bench: long steps over stiff nodes ring under
    # the trapezoidal rule
    append b ".option method=gear\n"
    append b ".control\n"
    append b "setplot const\nlet w = 1e-7\nlet refine = 0\nlet steps = 500\nlet fo4 = 0\n"
    append b "let td = 0\nlet tdf = 0\nlet drise = 0\nlet dfall = 0\n"
    append b "repeat 10\n"
    append b "  setplot const\n  let p_t0 = w/10\n  let p_ramp = w/2000\n"
    append b "  if refine > 0\n    let p_ramp = fo4\n  end\n  let p_th = w*0.4\n"
    foreach v {t0 ramp th} { append b "  set v = \"\$&p_$v\"\n  alterparam $v = \$v\n" }
    append b "  reset\n  let tstep = w/steps\n  set tstep = \"\$&tstep\"\n  set tstop = \"\$&w\"\n"
    append b "  tran \$tstep \$tstop 0 \$tstep\n"
    foreach v {o_td o_tdf o_fo4r o_fo4f o_dr o_df} { append b "  let $v = 0\n" }
    append b "  meas tran o_td trig v(clk) val=$half rise=1 targ v(clkd) val=$half rise=1\n"
    append b "  meas tran o_tdf trig v(clk) val=$half fall=1 targ v(clkd) val=$half fall=1\n"
    append b "  meas tran o_fo4r trig v(f1) val=$half fall=1 targ v(f2) val=$half rise=1\n"
    append b "  meas tran o_fo4f trig v(f1) val=$half rise=1 targ v(f2) val=$half fall=1\n"
    append b "  meas tran o_dr trig v(d) val=[expr {0.2 * $vdd}] rise=1 targ v(d) val=[expr {0.8 * $vdd}] rise=1\n"
    append b "  meas tran o_df trig v(d) val=[expr {0.8 * $vdd}] fall=1 targ v(d) val=[expr {0.2 * $vdd}] fall=1\n"
    foreach v {o_td o_tdf o_fo4r o_fo4f o_dr o_df} { append b "  set $v = \"\$&$v\"\n" }
    append b "  setplot const\n  destroy all\n"
    append b "  let td = \$o_td\n  let tdf = \$o_tdf\n  let fo4 = (\$o_fo4r + \$o_fo4f)/2\n"
    append b "  let drise = \$o_dr\n  let dfall = \$o_df\n"
    append b "  if refine > 0\n    break\n  end\n"
    append b "  if td*tdf*\$o_fo4r*\$o_fo4f > 0\n"
    append b "    let refine = 1\n    let steps = 2000\n    let w = 3*td\n    if tdf > td\n      let w = 3*tdf\n    end\n"
    append b "  else\n    let w = w*16\n  end\nend\n"
    foreach {name v} {offset_td td offset_tdf tdf offset_fo4 fo4 offset_d_rise drise offset_d_fall dfall offset_refined refine offset_window w} {
        append b "echo \"$name = \$&$v\"\n"
    }
    append b ".endc\n"
    return $b
}

# The offset figures (ns) from the session's values.
proc zoted::char::offset_figures {values} {
    zoted::spice::need $values {offset_td offset_tdf offset_fo4 offset_d_rise offset_d_fall offset_refined} "the offset session"
    if {[dict get $values offset_refined] != 1} {
        error "char: the offset session found no t_d within its widening runs"
    }
    set out [dict create]
    foreach {key name} {td offset_td tdf offset_tdf fo4 offset_fo4 d_rise offset_d_rise d_fall offset_d_fall} {
        set v [dict get $values $name]
        if {!($v > 0)} { error "char: $name is $v, not a positive time" }
        dict set out $key [expr {$v * 1e9}]
    }
    return $out
}

# --- arc session -----------------------------------------------------------

# Gear, and a truncation-error tolerance of 0.15 in place of ngspice's 7:
# a phase lasts RP's end, which at ss is about a thousand FO4 delays, and
# with the default the steps across a 2.5 us edge of Q at 1 fF put its
# 20-80 % time 33 % high.
proc zoted::char::step_options {} {
    return ".option method=gear trtol=0.15\n"
}

# Measures of one arc run.  P prefixes the names; the shell variable ph
# holds the phase of the run, r its ramp.
proc zoted::char::latch_measures {p vdd charges errors} {
    variable latch_edges; variable latch_rp; variable latch_pulse; variable latch_charges
    set half [expr {$vdd / 2.0}]
    set lo [expr {0.2 * $vdd}]
    set hi [expr {0.8 * $vdd}]
    set m ""
    foreach {name copy out edge phase table} $latch_edges {
        if {!$errors && $out eq "ERROR"} continue
        set node [string tolower $out]_$copy
        append m "let t = $phase*ph - r/2\nset ts = \"\$&t\"\nlet t = [expr {$phase + 1}]*ph - r\nset te = \"\$&t\"\n"
        append m "setplot \$run\n"
        append m "meas tran ${p}_${name}_t when v($node)=$half $edge=1 td=\$ts\n"
        if {$edge eq "rise"} {
            append m "meas tran ${p}_${name}_tr trig v($node) val=$lo rise=1 td=\$ts targ v($node) val=$hi rise=1 td=\$ts\n"
        } else {
            append m "meas tran ${p}_${name}_tr trig v($node) val=$hi fall=1 td=\$ts targ v($node) val=$lo fall=1 td=\$ts\n"
        }
        append m "meas tran ${p}_${name}_end find v($node) at=\$te\n"
        append m "setplot const\n"
    }
    foreach {copy phase} $latch_rp {
        append m "let t = $phase*ph - r/2\nset ts = \"\$&t\"\nsetplot \$run\n"
        append m "meas tran ${p}_rp_${copy}_$phase when v(xc_$copy.rp)=$half rise=1 td=\$ts\nsetplot const\n"
    }
    if {$charges} {
        foreach {pin copy edge phase} $latch_charges {
            set node [string tolower $pin]_$copy
            append m "let t = $phase*ph - r\nset ts = \"\$&t\"\nlet t = [expr {$phase + 1}]*ph - r\nset te = \"\$&t\"\nsetplot \$run\n"
            append m "meas tran ${p}_q_${node}_$edge integ i(v$node) from=\$ts to=\$te\nsetplot const\n"
        }
    }
    return $m
}

# The probe's values that set every grid phase, in the order the probe
# measures them: each edge's delay and transition, RP's and PULSE's ends.
proc zoted::char::latch_probe_names {} {
    variable latch_edges; variable latch_rp; variable latch_pulse
    set names {}
    foreach {name copy out edge phase table} $latch_edges { lappend names probe_${name}_t probe_${name}_tr }
    foreach {copy phase} $latch_rp { lappend names probe_rp_${copy}_$phase }
    foreach {copy phase} $latch_pulse { lappend names probe_pulse_${copy}_$phase }
    return $names
}

# An arc session: the three copies, a probe at the smallest slew and the
# largest load with phases of 1.5 t_d (which outlasts RP and PULSE by the
# cell's design), then the grid points POINTS (a list of {i j}; all of
# them when empty).  Each grid phase is two ramps plus the larger of 1.5 x
# RP's end, 1.5 x PULSE's end and 6 x the probe's slowest delay plus
# transition, scaled by the load as for combinational cells.
#
# The probe's values reach the phases through ngspice's shell variables,
# as strings.  With PROBE empty the session runs the probe and prints each
# of those strings as pv_NAME; a later session given them in PROBE (a dict
# NAME -> string, as printed) sets the same variables in place of running
# the probe, so that its points run exactly as in one session with it.
proc zoted::char::latch_arcs_deck {cell corner netlist offset {points {}} {probe {}}} {
    variable latch_copies; variable latch_phases; variable latch_edges; variable latch_pulse
    set info [cell_info $cell]
    set steps [dict get $info phase_steps]
    set idx [corner_index $corner]
    set vdd [dict get [zoted::spice::corner $corner] vdd]
    set half [expr {$vdd / 2.0}]
    set ports [ports $netlist $cell]
    set slews [dict get $idx slew]
    set loads [dict get $idx load]
    set smin [lindex $slews 0]
    set cmax [tcl::mathfunc::max {*}$loads]
    set tmax [expr {max([dict get $offset td], [dict get $offset tdf]) * 1e-9}]
    set nerr [error_load_count $loads]
    set emax [lindex $loads [expr {$nerr - 1}]]
    if {![llength $points]} { set points [latch_points [llength $slews] [llength $loads]] }
    foreach pt $points {
        lassign $pt i j
        if {[llength $pt] != 2 || ![string is integer -strict $i] || ![string is integer -strict $j] ||
            $i < 0 || $i >= [llength $slews] || $j < 0 || $j >= [llength $loads]} {
            error "char: '$pt' is no point of the [llength $slews] x [llength $loads] grid"
        }
    }
    set names [latch_probe_names]
    if {[dict size $probe]} {
        foreach n $names {
            if {![dict exists $probe $n]} { error "char: the probe's values lack $n" }
            set v [dict get $probe $n]
            if {![string is double -strict $v]} { error "char: the probe's $n is '$v', not a number" }
        }
    }

    set b ".include \"$netlist\"\n"
    set r0 [expr {$smin * 1e-9 / 0.6}]
    append b ".param ph=[expr {1.5 * $tmax + 2 * $r0}] r=$r0 cload=${cmax}p eload=${emax}p\n"
    append b "vpwr vpwr 0 $vdd\n"
    dict for {tag inputs} $latch_copies {
        foreach {role pin} {enable CLK data D window CLKD} {
            lassign [dict get $inputs $pin] level phases
            set node [string tolower $pin]_$tag
            if {[llength $phases]} {
                append b [toggles v$node $node $level $phases]\n
            } else {
                append b "v$node $node 0 [expr {$level ? $vdd : 0}]\n"
            }
        }
        append b [instance xc_$tag $cell $ports [latch_map $info $tag]]\n
        append b "cq_$tag q_$tag 0 {cload}\nce_$tag error_$tag 0 {eload}\n"
    }
    append b [step_options]
    append b ".control\nsetplot const\n"

    # Probe
    append b "let ph = [expr {1.5 * $tmax + 2 * $r0}]\nlet r = $r0\n"
    append b "let tstep = ph/$steps\nlet tstop = $latch_phases*ph\n"
    append b "set tstep = \"\$&tstep\"\nset tstop = \"\$&tstop\"\n"
    if {![dict size $probe]} {
        append b "tran \$tstep \$tstop 0 \$tstep\nset run = \$curplot\nsetplot const\n"
        append b [latch_measures probe $vdd 0 1]
        foreach {copy phase} $latch_pulse {
            append b "let t = $phase*ph - r/2\nset ts = \"\$&t\"\nsetplot \$run\n"
            append b "meas tran probe_pulse_${copy}_$phase when v(xc_$copy.pulse)=$half fall=1 td=\$ts\nsetplot const\n"
        }
        # Slowest delay plus transition, latest RP and PULSE ends, from the
        # probe's printed values (read back through shell variables)
        append b "setplot \$run\n"
        foreach n $names { append b "set $n = \"\$&$n\"\n" }
        foreach n $names { append b "echo \"pv_$n = \$$n\"\n" }
        append b "setplot const\ndestroy all\n"
    } else {
        foreach n $names { append b "set $n = \"[dict get $probe $n]\"\n" }
    }
    append b "let settle = 0\nlet rpend = 0\nlet pulseend = 0\n"
    foreach {name copy out edge phase table} $latch_edges {
        append b "let d = \$probe_${name}_t - $phase*ph + \$probe_${name}_tr\nlet settle = (settle + d)/2 + abs(settle - d)/2\n"
    }
    foreach {copy phase} $zoted::char::latch_rp {
        append b "let d = \$probe_rp_${copy}_$phase - $phase*ph\nlet rpend = (rpend + d)/2 + abs(rpend - d)/2\n"
    }
    foreach {copy phase} $latch_pulse {
        append b "let d = \$probe_pulse_${copy}_$phase - $phase*ph\nlet pulseend = (pulseend + d)/2 + abs(pulseend - d)/2\n"
    }
    foreach v {settle rpend pulseend} { append b "echo \"probe_$v = \$&$v\"\n" }
    append b "let floor = 1.5*rpend\nif pulseend > rpend\n  let floor = 1.5*pulseend\nend\n"

    # Grid
    set c0 0.005
    set mid [expr {[llength $slews] / 2}]
    foreach pt $points {
        lassign $pt i j
        set r [expr {[lindex $slews $i] * 1e-9 / 0.6}]
        set c [lindex $loads $j]
        set scale [expr {($c + $c0) / ($cmax + $c0)}]
        append b "setplot const\nlet r = $r\nlet d = 6*settle*$scale\n"
        append b "let ph = 2*r + (floor + d)/2 + abs(floor - d)/2\n"
        append b "let tstep = ph/$steps\nlet tstop = $latch_phases*ph\n"
        append b "set phv = \"\$&ph\"\nset tstep = \"\$&tstep\"\nset tstop = \"\$&tstop\"\n"
        append b "alterparam ph = \$phv\nalterparam r = $r\nalterparam cload = ${c}p\nalterparam eload = [expr {min($c, $emax)}]p\nreset\n"
        append b "tran \$tstep \$tstop 0 \$tstep\nset run = \$curplot\nsetplot const\n"
        append b "echo \"a_${i}_${j}_ph = \$&ph\"\n"
        append b [latch_measures a_${i}_$j $vdd [expr {$i == $mid && $j == $mid}] [expr {$j < $nerr}]]
        append b "destroy all\n"
    }
    append b ".endc\n"
    set meta [dict create slews $slews loads $loads vdd $vdd mid $mid error_loads $nerr points $points]
    return [list $b $meta]
}

# Every point {i j} of an N x M grid, row by row.
proc zoted::char::latch_points {n m} {
    set points {}
    for {set i 0} {$i < $n} {incr i} {
        for {set j 0} {$j < $m} {incr j} { lappend points [list $i $j] }
    }
    return $points
}

# The probe's strings as the first arc session printed them (pv_NAME),
# for the sessions that follow it.
proc zoted::char::latch_probe {values} {
    set probe [dict create]
    foreach n [latch_probe_names] {
        zoted::spice::need $values [list pv_$n] "the latch's first arc session"
        dict set probe $n [dict get $values pv_$n]
    }
    return $probe
}

# One grid point's figures from the arc sessions' values: a dict of the
# slowest delay and transition (ns) of each table key ({out related edge}
# and {out related edge tr}) at point (I, J), and RP's latest end (ns).
proc zoted::char::latch_point {values meta i j} {
    variable latch_edges; variable latch_rp
    set vdd [dict get $meta vdd]
    set nerr [dict get $meta error_loads]
    set p a_${i}_$j
    set need [list ${p}_ph]
    foreach {name copy out edge phase table} $latch_edges {
        if {$j >= $nerr && $out eq "ERROR"} continue
        foreach k {t tr end} { lappend need ${p}_${name}_$k }
    }
    foreach {copy phase} $latch_rp { lappend need ${p}_rp_${copy}_$phase }
    zoted::spice::need $values $need "the latch's arc session"
    set ph [dict get $values ${p}_ph]
    set worst [dict create]
    foreach {name copy out edge phase table} $latch_edges {
        if {$j >= $nerr && $out eq "ERROR"} continue
        set target [expr {$edge eq "rise" ? $vdd : 0.0}]
        set end [dict get $values ${p}_${name}_end]
        if {abs($end - $target) > 0.05 * $vdd} {
            error "char: $name at point ($i, $j): $out ended at $end V, not within 5 % of $target V: the phase was too short"
        }
        set delay [expr {([dict get $values ${p}_${name}_t] - $phase * $ph) * 1e9}]
        set slew [expr {[dict get $values ${p}_${name}_tr] * 1e9}]
        if {$delay <= 0 || $slew <= 0} { error "char: $name at point ($i, $j): delay $delay ns, transition $slew ns, not both positive" }
        foreach {key v} [list $table $delay [list {*}$table tr] $slew] {
            if {![dict exists $worst $key] || $v > [dict get $worst $key]} { dict set worst $key $v }
        }
    }
    set pulse 0.0
    foreach {copy phase} $latch_rp {
        set end [expr {([dict get $values ${p}_rp_${copy}_$phase] - $phase * $ph) * 1e9}]
        if {$end > $pulse} { set pulse $end }
    }
    return [list $worst $pulse]
}

# What the constraint sessions take from the first grid point (smallest
# slew and load) and the probe: {dq settle} (s), the larger D delay (Q's
# and ERROR's, the slowest of each table's edges) and the latest PULSE end
# plus the slowest delay and transition of the probe.
proc zoted::char::latch_first {values meta} {
    zoted::spice::need $values {probe_settle probe_pulseend} "the latch's arc session"
    lassign [latch_point $values $meta 0 0] worst
    set dq 0.0
    dict for {key v} $worst {
        if {[llength $key] == 3 && [lindex $key 1] eq "D"} { set dq [expr {max($dq, $v * 1e-9)}] }
    }
    if {!($dq > 0)} { error "char: no D delay at the first grid point" }
    return [list $dq [expr {[dict get $values probe_pulseend] + [dict get $values probe_settle]}]]
}

# Tables of the arc sessions (ns, pF): every timing group's tables, the pin
# capacitances at the middle point and CLK's least high time (RP's end).
# VALUES holds every point's measures, from however many sessions.
proc zoted::char::latch_tables {values meta} {
    variable latch_edges; variable latch_groups; variable latch_rp; variable latch_charges
    set vdd [dict get $meta vdd]
    set slews [dict get $meta slews]
    set loads [dict get $meta loads]
    set mid [dict get $meta mid]
    set need {}
    foreach {pin copy edge phase} $latch_charges { lappend need a_${mid}_${mid}_q_[string tolower $pin]_${copy}_$edge }
    zoted::spice::need $values $need "the latch's arc session"

    set rows [dict create]
    set pulse 0.0
    for {set i 0} {$i < [llength $slews]} {incr i} {
        set row [dict create]
        for {set j 0} {$j < [llength $loads]} {incr j} {
            lassign [latch_point $values $meta $i $j] worst end
            dict for {key v} $worst { dict lappend row $key $v }
            if {$end > $pulse} { set pulse $end }
        }
        dict for {key v} $row { dict lappend rows $key $v }
    }

    # Timing groups
    set timing [dict create]
    foreach group $latch_groups {
        lassign $group out related type sense
        set tabs [dict create]
        foreach edge {rise fall} {
            if {![dict exists $rows [list $out $related $edge]]} continue
            dict set tabs cell_$edge [dict get $rows [list $out $related $edge]]
            dict set tabs ${edge}_transition [dict get $rows [list $out $related $edge tr]]
        }
        if {![dict size $tabs]} { error "char: no edge measured for $out from $related" }
        dict set timing $group $tabs
    }

    # Pin capacitance: charge over swing, the larger over the copies
    set capacitance [dict create]
    foreach {pin copy edge phase} $latch_charges {
        set q [dict get $values a_${mid}_${mid}_q_[string tolower $pin]_${copy}_$edge]
        set c [expr {($edge eq "rise" ? -$q : $q) / $vdd * 1e12}]
        if {!($c > 0)} { error "char: the capacitance of $pin ($edge, copy $copy) is $c pF, not positive" }
        if {![dict exists $capacitance $pin $edge] || $c > [dict get $capacitance $pin $edge]} {
            dict set capacitance $pin $edge $c
        }
    }
    return [dict create timing $timing capacitance $capacitance min_pulse_width $pulse \
        error_loads [lrange $loads 0 [expr {[dict get $meta error_loads] - 1}]]]
}

# The largest entry of a table's ROWS, or of them and WORST where WORST is
# not empty; empty for an empty table.  WHAT names the table in the error
# on an entry that is no number.
proc zoted::char::table_max {rows what worst} {
    foreach row $rows {
        foreach v $row {
            if {![string is double -strict $v]} { error "char: $what holds '$v', not a number" }
            if {$worst eq "" || $v > $worst} { set worst $v }
        }
    }
    return $worst
}

# ERROR must be reset before the window opens with ERROR_LOAD on it: every
# delay of its fall from CLK's rise (ns, over the index slews and the loads
# up to ERROR_LOAD) must end before CLKD rises, t_d (ns) after CLK.
proc zoted::char::latch_error_check {timing td} {
    set group {ERROR CLK rising_edge {}}
    if {![dict exists $timing $group cell_fall]} { error "char: no table of ERROR's fall from CLK" }
    set worst [table_max [dict get $timing $group cell_fall] "ERROR's fall from CLK" ""]
    if {$worst eq ""} { error "char: the table of ERROR's fall from CLK is empty" }
    if {!($worst < $td)} {
        error "char: ERROR falls $worst ns after CLK's rise under ERROR_LOAD, not before CLKD rises $td ns after it: the cell cannot drive ERROR_LOAD"
    }
    return $worst
}

# CLK's least high time (ns): the later of RP's end (RPEND, the reset of K)
# and t_d (TD, CLK's rise to CLKD's rise in the offset session) plus the
# largest setup to CLK's fall in SETUP (its rise_constraint and
# fall_constraint tables), so that every D edge after the latch closes
# falls inside the detection window.  Returns {width setup}.
proc zoted::char::latch_width {rpend td setup} {
    set worst ""
    foreach edge {rise_constraint fall_constraint} {
        if {![dict exists $setup $edge]} { error "char: no setup $edge table" }
        set worst [table_max [dict get $setup $edge] "the setup $edge table" $worst]
    }
    if {$worst eq ""} { error "char: the setup tables are empty" }
    foreach {name v} [list "RP's end" $rpend t_d $td] {
        if {![string is double -strict $v] || !($v > 0)} { error "char: $name is '$v', not a positive time" }
    }
    return [list [expr {max($rpend, $td + $worst)}] $worst]
}

# --- constraint sessions ---------------------------------------------------

# One copy of the cell, started from its operating point with CLK and CLKD
# high (t_d after CLK's rise) and K held high, so that ERROR starts low.
# CLK falls at tclk, CLKD t_d later (the offset that the margin bench
# measures), and D moves from d0 to d1 at tdat.
#   setup: D at tclk - gap; passes when Q ends within 10 % of d1.
#   hold:  D at tclk + t_d + gap; passes when ERROR stays under 10 % of vdd.
#          A hold trial stops as soon as ERROR is over that level: it has
#          failed, and the rest of its run could not change that.
# The bracket of gap is +-B, where B is four of the larger D delay at the
# first grid point plus both ramps (FIRST, from latch_first: {dq settle}).
# Each trial halves the bracket (trials 2 .. count + 1); its low end must
# fail and its high end pass.  A halving that failed shows the low end
# failing and one that passed the high end passing, a trial's result only
# growing with gap, as the bisection takes it to, so an end is run (low
# end trial 0, high end trial 1) only where no halving showed it.
# BLOCKS lists the {kind edge} of the entries this session takes; every
# entry is run as it would be in a session of them all.
proc zoted::char::latch_constraint_deck {cell corner netlist offset first {blocks {setup rise setup fall hold rise hold fall}}} {
    set info [cell_info $cell]
    set steps [dict get $info trial_steps]
    set count [dict get $info bisection_steps]
    set points [dict get $info constraint_points]
    set idx [corner_index $corner]
    set vdd [dict get [zoted::spice::corner $corner] vdd]
    set slews [dict get $idx slew]
    set cmin [tcl::mathfunc::min {*}[dict get $idx load]]
    set ports [ports $netlist $cell]
    set tdf [expr {[dict get $offset tdf] * 1e-9}]
    lassign $first dq settle
    foreach {kind edge} $blocks {
        if {$kind ni {setup hold} || $edge ni {rise fall}} { error "char: no constraint block '$kind $edge'" }
    }

    set b ".include \"$netlist\"\n"
    append b ".param tclk=1u tdat=1u rd=1n rc=1n d0=0 d1=$vdd\n"
    append b "vpwr vpwr 0 $vdd\n"
    append b "vclk clk 0 pwl(0 $vdd {tclk-rc/2} $vdd {tclk+rc/2} 0)\n"
    append b "vclkd clkd 0 pwl(0 $vdd {tclk+$tdf-rc/2} $vdd {tclk+$tdf+rc/2} 0)\n"
    append b "vd d 0 pwl(0 {d0} {tdat-rd/2} {d0} {tdat+rd/2} {d1})\n"
    set map [latch_map $info]
    append b [instance xdut $cell $ports $map]\n
    append b "cq q 0 ${cmin}p\nce error 0 ${cmin}p\n"
    append b ".ic v(xdut.k)=$vdd\n"
    append b [step_options]
    append b ".control\n"
    set meta [dict create vdd $vdd count $count slews [lmap k $points { lindex $slews $k }] entries {}]
    foreach {kind edge} $blocks {
        set d0 [expr {$edge eq "rise" ? 0 : $vdd}]
        set d1 [expr {$edge eq "rise" ? $vdd : 0}]
        set i 0
        foreach pi $points {
            set rd [expr {[lindex $slews $pi] * 1e-9 / 0.6}]
            set j 0
            foreach pj $points {
                set rc [expr {[lindex $slews $pj] * 1e-9 / 0.6}]
                set bound [expr {4 * $dq + $rd + $rc}]
                set after [expr {$bound + $rd + 2 * $settle}]
                if {$kind eq "setup"} {
                    set tclk [expr {$bound + $rd + $rc}]
                    set tdat "$tclk - gap"
                    set stop [expr {$tclk + $after}]
                } else {
                    set tclk [expr {max($rc, $bound + $rd + $rc - $tdf)}]
                    set tdat "[expr {$tclk + $tdf}] + gap"
                    set stop [expr {$tclk + $tdf + $after}]
                }
                set tstep [expr {$stop / $steps}]
                set p ${kind}_${edge}_${i}_$j
                dict lappend meta entries [dict create prefix $p kind $kind edge $edge i $i j $j bound $bound target $d1]
                # One trial at gap, echoed as trial k
                set trial ""
                append trial "  let t = $tdat\n  set tv = \"\$&t\"\n  alterparam tdat = \$tv\n  reset\n"
                if {$kind eq "hold"} { append trial "  stop when v(error) > [expr {0.1 * $vdd}]\n" }
                append trial "  tran $tstep $stop 0 $tstep\n"
                if {$kind eq "hold"} { append trial "  delete all\n" }
                append trial "  let m = 1e3\n"
                if {$kind eq "setup"} {
                    append trial "  meas tran m find v(q) at=[expr {$stop - $tstep}]\n"
                } else {
                    append trial "  meas tran m max v(error)\n"
                }
                append trial "  set mv = \"\$&m\"\n  setplot const\n  destroy all\n  let m = \$mv\n  let pass = 0\n"
                if {$kind eq "setup"} {
                    append trial "  if abs(m - $d1) <= [expr {0.1 * $vdd}]\n    let pass = 1\n  end\n"
                } else {
                    append trial "  if m <= [expr {0.1 * $vdd}]\n    let pass = 1\n  end\n"
                }
                append trial "  set kv = \"\$&k\"\n  echo \"${p}_g\$kv = \$&gap\"\n  echo \"${p}_m\$kv = \$&m\"\n"
                append b "* $p\nsetplot const\n"
                append b "alterparam rd = $rd\nalterparam rc = $rc\nalterparam d0 = $d0\nalterparam d1 = $d1\nalterparam tclk = $tclk\n"
                append b "let lo = -$bound\nlet hi = $bound\nlet passed = 0\nlet failed = 0\nlet n = 0\nlet k = 2\n"
                append b "repeat $count\n  setplot const\n  let gap = (lo + hi)/2\n"
                append b $trial
                append b "  if pass > 0\n    let hi = gap\n    let passed = 1\n  else\n    let lo = gap\n    let failed = 1\n  end\n"
                append b "  let n = n + 1\n  let k = k + 1\nend\n"
                append b "if passed eq 0\n  setplot const\n  let gap = hi\n  let k = 1\n$trial  let n = n + 1\nend\n"
                append b "if failed eq 0\n  setplot const\n  let gap = lo\n  let k = 0\n$trial  let n = n + 1\nend\n"
                append b "echo \"${p}_n = \$&n\"\n"
                incr j
            }
            incr i
        }
    }
    append b ".endc\n"
    return [list $b $meta]
}

# Whether one trial passed: setup, Q within 10 % of its target level;
# hold, ERROR's peak under 10 % of vdd.  The sentinel 1e3 is a measure
# that ngspice did not make.
proc zoted::char::trial_passes {kind metric target vdd} {
    if {![string is double -strict $metric]} { error "char: a trial's measure is '$metric', not a number" }
    if {$metric >= 1e3} { error "char: a trial's measure failed in ngspice" }
    if {$kind eq "setup"} { return [expr {abs($metric - $target) <= 0.1 * $vdd}] }
    return [expr {$metric <= 0.1 * $vdd}]
}

# A constraint (s) from its trials as the session printed them: the COUNT
# halvings (trials 2 .. COUNT + 1) must each lie halfway across what is
# left of the bracket +-BOUND; then, where no halving failed, trial 0 at
# -bound must have run and failed, and where none passed, trial 1 at
# +bound must have run and passed.  The result is the passing end of the
# last bracket, so no more than one resolution above the edge.
proc zoted::char::bisect {values prefix kind bound target vdd count} {
    if {![string is integer -strict $count] || $count < 1} { error "char: a bisection takes at least one halving, not '$count'" }
    zoted::spice::need $values [list ${prefix}_n] "the constraint session"
    set n [dict get $values ${prefix}_n]
    if {$n < $count} { error "char: $prefix ran $n trials, fewer than its $count halvings" }
    set names {}
    for {set k 2} {$k < $count + 2} {incr k} { lappend names ${prefix}_g$k ${prefix}_m$k }
    zoted::spice::need $values $names "the constraint session"
    set lo [expr {-$bound}]
    set hi $bound
    # ngspice echoes six significant digits
    set slack [expr {1e-5 * $bound}]
    set passed 0
    set failed 0
    set trials {}
    for {set k 2} {$k < $count + 2} {incr k} { lappend trials $k }
    set ends 0
    while {[llength $trials]} {
        set trials [lassign $trials k]
        if {$k < 2} { zoted::spice::need $values [list ${prefix}_g$k ${prefix}_m$k] "the constraint session" }
        set gap [dict get $values ${prefix}_g$k]
        set want [expr {$k == 0 ? $lo : ($k == 1 ? $hi : ($lo + $hi) / 2.0)}]
        if {![string is double -strict $gap] || abs($gap - $want) > $slack} {
            error "char: $prefix trial $k ran at $gap s, not at $want s"
        }
        if {[catch {trial_passes $kind [dict get $values ${prefix}_m$k] $target $vdd} pass]} {
            error "char: $prefix trial $k: $pass"
        }
        if {$k == 0 && $pass} {
            error "char: $prefix passes at the low end of its bracket ([expr {$lo * 1e9}] ns): the edge lies past the bracket"
        }
        if {$k == 1 && !$pass} {
            error "char: $prefix fails at the high end of its bracket ([expr {$hi * 1e9}] ns): the edge lies past the bracket"
        }
        if {$k > 1} {
            if {$pass} { set hi $gap; set passed 1 } else { set lo $gap; set failed 1 }
        }
        if {$k == $count + 1} {
            # The ends that no halving showed, high end first, as the
            # session runs them
            if {!$passed} { lappend trials 1 }
            if {!$failed} { lappend trials 0 }
            set ends [llength $trials]
        }
    }
    if {$n != $count + $ends} { error "char: $prefix ran $n trials, not [expr {$count + $ends}]" }
    return [dict create value $hi resolution [expr {$hi - $lo}]]
}

# Setup and hold tables (ns): rows by D slew, columns by the clock's slew.
proc zoted::char::latch_constraints {values meta} {
    set vdd [dict get $meta vdd]
    set count [dict get $meta count]
    set n [llength [dict get $meta slews]]
    set tables [dict create]
    set worst 0.0
    foreach entry [dict get $meta entries] {
        dict with entry {}
        set r [bisect $values $prefix $kind $bound $target $vdd $count]
        dict set tables $kind ${edge}_constraint $i $j [expr {[dict get $r value] * 1e9}]
        set worst [expr {max($worst, [dict get $r resolution] * 1e9)}]
    }
    set out [dict create resolution $worst]
    foreach kind {setup hold} {
        foreach edge {rise fall} {
            set rows {}
            for {set i 0} {$i < $n} {incr i} {
                set row {}
                for {set j 0} {$j < $n} {incr j} {
                    if {![dict exists $tables $kind ${edge}_constraint $i $j]} {
                        error "char: no $kind ${edge}_constraint entry ($i, $j) among the constraint sessions"
                    }
                    lappend row [dict get $tables $kind ${edge}_constraint $i $j]
                }
                lappend rows $row
            }
            dict set out $kind ${edge}_constraint $rows
        }
    }
    return $out
}

# --- one corner ------------------------------------------------------------

# UNITS cut into at most N runs of consecutive units, their sizes one
# apart at most, the larger first.
proc zoted::char::latch_split {units n} {
    if {![string is integer -strict $n] || $n < 1} { error "char: cannot cut into '$n' sessions" }
    set n [expr {min($n, [llength $units])}]
    set parts {}
    set from 0
    for {set k 0} {$k < $n} {incr k} {
        set size [expr {[llength $units] / $n + ($k < [llength $units] % $n ? 1 : 0)}]
        lappend parts [lrange $units $from [expr {$from + $size - 1}]]
        incr from $size
    }
    return $parts
}

# Sessions side by side for one corner of the latch: the job slots of the
# characterisation (ZOTED_CHAR_JOBS, which char/characterise.tcl sets),
# else the cores.  The two corners' latch jobs run side by side, each with
# this many sessions at most.
proc zoted::char::latch_jobs {} {
    if {[info exists ::env(ZOTED_CHAR_JOBS)]} {
        set n $::env(ZOTED_CHAR_JOBS)
        if {![string is integer -strict $n] || $n < 1} { error "char: ZOTED_CHAR_JOBS is '$n', not a positive whole number" }
        return $n
    }
    return [zoted::spice::cores]
}

# A corner's sessions:
#   offset       alone (every later session needs t_d)
#   arcs_first   the probe and the first grid point (the constraints'
#                bracket and settling time come from them)
#   then side by side, at most JOBS at once:
#   arcs_K       the other grid points, in max(1, JOBS/2) sessions that
#                set the probe's values as arcs_first printed them
#   constraints_K  the 2 kinds x 2 D edges x 3 x 3 entries, in max(1,
#                JOBS/2) sessions
# Every transient runs as it did in one arc session and one constraint
# session, so the figures do not depend on JOBS.
proc zoted::char::latch_one {cell corner folder netlist {jobs ""}} {
    if {$jobs eq ""} { set jobs [latch_jobs] }
    set sessions [dict create]
    set start [clock milliseconds]
    set text [zoted::spice::run [file join $folder ${cell}_offset] ${cell}_offset $corner [offset_deck $cell $corner]]
    dict set sessions offset [expr {([clock milliseconds] - $start) / 1000.0}]
    set offset [offset_figures [zoted::spice::values $text]]
    puts [format "char: %s at %s: t_d %.4g ns (fall %.4g ns), FO4 %.4g ns, D slew %.4g / %.4g ns" $cell $corner \
        [dict get $offset td] [dict get $offset tdf] [dict get $offset fo4] [dict get $offset d_rise] [dict get $offset d_fall]]

    set start [clock milliseconds]
    lassign [latch_arcs_deck $cell $corner $netlist $offset {{0 0}}] body meta
    set text [zoted::spice::run [file join $folder ${cell}_arcs_first] ${cell}_arcs_first $corner $body]
    dict set sessions arcs_first [expr {([clock milliseconds] - $start) / 1000.0}]
    set values [zoted::spice::values $text]
    set probe [latch_probe $values]
    set first [latch_first $values $meta]

    # The rest, arcs and constraints interleaved so that both start at once
    set width [expr {max(1, $jobs / 2)}]
    set points [lrange [latch_points [llength [dict get $meta slews]] [llength [dict get $meta loads]]] 1 end]
    set apart [latch_split $points $width]
    set cpart [latch_split {{setup rise} {setup fall} {hold rise} {hold fall}} $width]
    set runs {}
    set cmetas {}
    set k 0
    foreach pts $apart blocks $cpart {
        if {[llength $pts]} {
            lassign [latch_arcs_deck $cell $corner $netlist $offset $pts $probe] body -
            lappend runs [list [file join $folder ${cell}_arcs_$k] ${cell}_arcs_$k $corner $body]
        }
        if {[llength $blocks]} {
            lassign [latch_constraint_deck $cell $corner $netlist $offset $first [concat {*}$blocks]] body cmeta
            lappend runs [list [file join $folder ${cell}_constraints_$k] ${cell}_constraints_$k $corner $body]
            lappend cmetas $cmeta
        }
        incr k
    }
    set texts [zoted::spice::run_many $runs $jobs]
    foreach r $runs {
        set name [lindex $r 1]
        dict set sessions [string range $name [string length ${cell}_] end] $::zoted::spice::seconds($name)
    }

    # Arc values from every session; each later session must have set the
    # probe's figures as arcs_first found them
    dict for {name text} $texts {
        if {![string match ${cell}_arcs_* $name]} continue
        set v [zoted::spice::values $text]
        foreach key {probe_settle probe_rpend probe_pulseend} {
            zoted::spice::need $v [list $key] "the latch's arc session $name"
            if {[dict get $v $key] ne [dict get $values $key]} {
                error "char: $name has $key [dict get $v $key], not [dict get $values $key] as in the first arc session"
            }
        }
        set values [dict merge $values $v]
    }
    set arcs [latch_tables $values $meta]
    latch_error_check [dict get $arcs timing] [dict get $offset td]

    set cvalues [dict create]
    dict for {name text} $texts {
        if {[string match ${cell}_constraints_* $name]} { set cvalues [dict merge $cvalues [zoted::spice::values $text]] }
    }
    set cmeta [lindex $cmetas 0]
    dict set cmeta entries [concat {*}[lmap m $cmetas { dict get $m entries }]]
    set constraints [latch_constraints $cvalues $cmeta]

    lassign [latch_width [dict get $arcs min_pulse_width] [dict get $offset td] [dict get $constraints setup]] width setup

    return [dict create offset $offset timing [dict get $arcs timing] capacitance [dict get $arcs capacitance] \
        error_loads [dict get $arcs error_loads] rp_end [dict get $arcs min_pulse_width] setup_max $setup \
        min_pulse_width $width constraints [dict remove $constraints resolution] \
        constraint_slews [dict get $cmeta slews] constraint_resolution [dict get $constraints resolution] \
        max_transition [expr {max([dict get $offset d_rise], [dict get $offset d_fall])}] \
        sessions $sessions]
}
