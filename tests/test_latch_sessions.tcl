# Latch characterisation in sessions side by side: the split, the probe's
# values handed on, the constraint decks' blocks, and the figures put
# together from however many sessions ran
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set here $root
set work [file join $root build test latch_sessions]
source [file join $root char char_one.tcl]
set root $here
file mkdir $work

proc near {a b {rel 1e-9}} { expr {abs($a - $b) <= $rel * abs($b)} }

# A stand-in for the extracted cell: the ports only, for the decks' maps.
# The index slews are given, so no ring result is read.
set fake [file join $work build extracted zoted__tdtb_1.spice]
file mkdir [file dirname $fake]
set fd [open $fake w]
puts $fd ".subckt zoted__tdtb_1 D CLK CLKD Q ERROR VPWR VGND\n.ends"
close $fd
set saved_index $zoted::char::index
dict set zoted::char::index tt slew {2 8 32 128 512}
set offset {td 4890 tdf 5352 fo4 87 d_rise 29.6 d_fall 21.5}
# ERROR's tables take the index loads up to ERROR_LOAD (the margin bench's)
set nerr [zoted::char::error_load_count {0.001 0.004 0.016 0.064 0.256}]
set meta [dict create vdd 0.5 slews {2 8 32 128 512} loads {0.001 0.004 0.016 0.064 0.256} mid 2 error_loads $nerr]

# --- one grid point's values, as an arc session prints them ---------------

# Every measure of point (I, J) with phase PH (s): each edge at its phase
# plus DELAY (s, a dict by edge name; 1e-7 where not given) and a 20 ns
# transition, each output at its rail, RP's end 1 us after its phase, and
# the charges at the middle point.
proc point_values {i j ph {delays {}}} {
    set v [dict create a_${i}_${j}_ph $ph]
    foreach {name copy out edge phase table} $zoted::char::latch_edges {
        if {$j >= $::nerr && $out eq "ERROR"} continue
        set d [expr {[dict exists $delays $name] ? [dict get $delays $name] : 1e-7}]
        dict set v a_${i}_${j}_${name}_t [expr {$phase * $ph + $d}]
        dict set v a_${i}_${j}_${name}_tr 2e-8
        dict set v a_${i}_${j}_${name}_end [expr {$edge eq "rise" ? 0.4999 : 1e-5}]
    }
    foreach {copy phase} $zoted::char::latch_rp { dict set v a_${i}_${j}_rp_${copy}_$phase [expr {$phase * $ph + 1e-6}] }
    if {$i == 2 && $j == 2} {
        foreach {pin copy edge phase} $zoted::char::latch_charges {
            dict set v a_2_2_q_[string tolower $pin]_${copy}_$edge [expr {$edge eq "rise" ? -1e-18 : 1e-18}]
        }
    }
    return $v
}

# --- latch_first: the larger D delay, in both orders -----------------------

test sessions-first-1 {the bracket takes Q's D delay where it is the larger} -body {
    set v [point_values 0 0 2e-6 {error_q_rise 5e-7 side_q_fall 4.5e-7 error_e_drise 3e-7 side_e_drise 2e-7 clock_q_rise 9e-6}]
    dict set v probe_settle 5e-6
    dict set v probe_pulseend 1.5e-6
    lassign [zoted::char::latch_first $v $meta] dq settle
    list [near $dq 5e-7 1e-6] [near $settle 6.5e-6]
} -result {1 1}

test sessions-first-2 {the bracket takes ERROR's D delay where it is the larger} -body {
    set v [point_values 0 0 2e-6 {error_q_rise 4e-7 error_e_dfall 6e-7 error_e_drise 3e-7 clock_q_rise 9e-6}]
    dict set v probe_settle 5e-6
    dict set v probe_pulseend 1.5e-6
    near [lindex [zoted::char::latch_first $v $meta] 0] 6e-7 1e-6
} -result 1

test sessions-first-3 {CLK's delays, however long, set no bracket} -body {
    set v [point_values 0 0 2e-6 {clock_q_rise 9e-6 error_e_clk1 8e-6}]
    dict set v probe_settle 5e-6
    dict set v probe_pulseend 1.5e-6
    near [lindex [zoted::char::latch_first $v $meta] 0] 1e-7 1e-6
} -result 1

test sessions-first-4 {a missing or garbled settling time fails} -body {
    set v [point_values 0 0 2e-6]
    dict set v probe_settle 5e-6
    list [catch {zoted::char::latch_first $v $meta} m1] $m1 \
        [catch {zoted::char::latch_first [dict merge $v {probe_pulseend 1e-6}] $meta} m2] \
        [catch {zoted::char::latch_first [zoted::spice::values "probe_settle = 5e-6\nprobe_pulseend = 1.5x-6\n"] $meta} m3] $m3
} -result {1 {spice: the latch's arc session lacks probe_pulseend (a failed or absent measure)} 0 1 {spice: the latch's arc session lacks probe_pulseend (a failed or absent measure)}}

test sessions-first-5 {a missing measure of the first point fails, naming it} -body {
    set v [dict remove [point_values 0 0 2e-6] a_0_0_error_e_drise_t]
    dict set v probe_settle 5e-6
    dict set v probe_pulseend 1.5e-6
    zoted::char::latch_first $v $meta
} -returnCodes error -match glob -result "*lacks a_0_0_error_e_drise_t *"

# The tables: each key the slowest of its edges, in both orders
test sessions-point-1 {a table takes the slower of its edges, whichever copy it is in} -body {
    set a [lindex [zoted::char::latch_point [point_values 1 1 2e-6 {error_q_rise 3e-7 side_q_rise 2e-7 side_q_late 1e-7}] $meta 1 1] 0]
    set b [lindex [zoted::char::latch_point [point_values 1 1 2e-6 {error_q_rise 1e-7 side_q_rise 2e-7 side_q_late 3e-7}] $meta 1 1] 0]
    list [near [dict get $a {Q D rise}] 300 1e-6] [near [dict get $b {Q D rise}] 300 1e-6]
} -result {1 1}

# --- the split -------------------------------------------------------------

test sessions-split-1 {units are cut into runs of consecutive units, the larger first} -body {
    list [zoted::char::latch_split {a b c d e f g} 3] [zoted::char::latch_split {a b c d} 1] \
        [zoted::char::latch_split {a b} 4] [llength [zoted::char::latch_split [lrange [zoted::char::latch_points 5 5] 1 end] 4]]
} -result {{{a b c} {d e} {f g}} {{a b c d}} {a b} 4}

test sessions-split-2 {no session to cut into is an error} -body {
    zoted::char::latch_split {a b} 0
} -returnCodes error -match glob -result "*cannot cut into '0'*"

test sessions-jobs-1 {the slots come from ZOTED_CHAR_JOBS, and a garbled count fails} -setup {
    set had [info exists ::env(ZOTED_CHAR_JOBS)]
    if {$had} { set was $::env(ZOTED_CHAR_JOBS) }
} -body {
    set ::env(ZOTED_CHAR_JOBS) 3
    set a [zoted::char::latch_jobs]
    set ::env(ZOTED_CHAR_JOBS) 2x
    list $a [catch {zoted::char::latch_jobs} m] $m
} -cleanup {
    if {$had} { set ::env(ZOTED_CHAR_JOBS) $was } else { unset -nocomplain ::env(ZOTED_CHAR_JOBS) }
} -result {3 1 {char: ZOTED_CHAR_JOBS is '2x', not a positive whole number}}

test sessions-order-1 {the latch's jobs go first, then the cells with the most arcs, each corner in its order} -body {
    set queue {}
    foreach corner {tt ss} {
        foreach cell {zoted__inv_4 zoted__tap zoted__xor2_2 zoted__tiehi zoted__tdtb_1 zoted__dly4} { lappend queue [list $cell $corner] }
    }
    zoted::char::job_order $queue
} -result {{zoted__tdtb_1 tt} {zoted__tdtb_1 ss} {zoted__xor2_2 tt} {zoted__xor2_2 ss} {zoted__inv_4 tt} {zoted__dly4 tt} {zoted__inv_4 ss} {zoted__dly4 ss} {zoted__tiehi tt} {zoted__tiehi ss} {zoted__tap tt} {zoted__tap ss}}

test sessions-order-2 {a cell with no description fails the order} -body {
    zoted::char::job_order {{zoted__nand9 tt}}
} -returnCodes error -match glob -result "*no description of cell 'zoted__nand9'*"

# --- the arc decks ---------------------------------------------------------

# The probe's strings as the first session would print them
proc probe_strings {} {
    set p [dict create]
    set k 1
    foreach n [zoted::char::latch_probe_names] { dict set p $n "[incr k].5E-06" }
    return $p
}

test sessions-arcs-1 {the first session runs the probe, prints its strings and runs only its points} -body {
    lassign [zoted::char::latch_arcs_deck zoted__tdtb_1 tt $fake $offset {{0 0}}] body m
    list [regexp -all {(?n)^tran } $body] [regexp {echo "pv_probe_clock_q_rise_t = \$probe_clock_q_rise_t"} $body] \
        [regexp -all {echo "a_\d_\d_ph} $body] [dict get $m points]
} -result {2 1 1 {{0 0}}}

test sessions-arcs-2 {a later session sets the probe's strings and runs no probe} -body {
    lassign [zoted::char::latch_arcs_deck zoted__tdtb_1 tt $fake $offset {{0 1} {4 4}} [probe_strings]] body m
    set first [string first "set probe_clock_q_rise_t = \"2.5E-06\"" $body]
    set settle [string first "let settle = 0" $body]
    list [regexp -all {(?n)^tran } $body] [expr {$first > 0 && $first < $settle}] [regexp {pv_} $body] \
        [regexp -all -inline {a_\d_\d_ph} $body]
} -result {2 1 0 {a_0_1_ph a_4_4_ph}}

test sessions-arcs-3 {the grid's points run as in one session: the same text a point, with or without the probe} -body {
    # The probe's strings, set, stand where one session read them back
    lassign [zoted::char::latch_arcs_deck zoted__tdtb_1 tt $fake $offset {}] one
    lassign [zoted::char::latch_arcs_deck zoted__tdtb_1 tt $fake $offset {{3 2}} [probe_strings]] part
    set echo [string first "echo \"a_3_2_ph" $one]
    set from [string last "setplot const\nlet r = " $one $echo]
    set point [string range $one $from [expr {[string first "destroy all" $one $echo] + 10}]]
    list [expr {$from > 0}] [expr {[string first $point $part] > 0}] \
        [expr {[string range $one [string first "let settle = 0" $one] [string first "\nsetplot const\nlet r = " $one]] eq \
               [string range $part [string first "let settle = 0" $part] [string first "\nsetplot const\nlet r = " $part]]}]
} -result {1 1 1}

test sessions-arcs-4 {a missing or garbled probe string fails} -body {
    set p [probe_strings]
    list [catch {zoted::char::latch_arcs_deck zoted__tdtb_1 tt $fake $offset {{0 1}} [dict remove $p probe_rp_clock_4]} m1] $m1 \
        [catch {zoted::char::latch_arcs_deck zoted__tdtb_1 tt $fake $offset {{0 1}} [dict set p probe_side_e_clk_tr 1.2E-0x]} m2] $m2
} -result {1 {char: the probe's values lack probe_rp_clock_4} 1 {char: the probe's probe_side_e_clk_tr is '1.2E-0x', not a number}}

test sessions-arcs-5 {a point off the grid fails} -body {
    zoted::char::latch_arcs_deck zoted__tdtb_1 tt $fake $offset {{0 1} {5 0}}
} -returnCodes error -match glob -result "*'5 0' is no point of the 5 x 5 grid*"

test sessions-arcs-6 {the probe's strings are read from the first session's log, and a missing one fails} -body {
    set text ""
    foreach {n v} [probe_strings] { append text "pv_$n = $v\n" }
    set p [zoted::char::latch_probe [zoted::spice::values $text]]
    list [dict get $p probe_pulse_side_5] \
        [catch {zoted::char::latch_probe [zoted::spice::values [regsub -line {^(pv_probe_rp_clock_1 = ).*$} $text {\1x}]]} m] $m
} -result {35.5E-06 1 {spice: the latch's first arc session lacks pv_probe_rp_clock_1 (a failed or absent measure)}}

# --- the constraint decks --------------------------------------------------

test sessions-constraints-1 {a session of some blocks holds only their entries, each as in a session of them all} -body {
    lassign [zoted::char::latch_constraint_deck zoted__tdtb_1 tt $fake $offset {5e-7 7e-6}] all mall
    lassign [zoted::char::latch_constraint_deck zoted__tdtb_1 tt $fake $offset {5e-7 7e-6} {hold fall}] part mpart
    set from [string first "* hold_fall_1_2\n" $all]
    set entry [string range $all $from [string first "echo \"hold_fall_1_2_n" $all]]
    list [llength [dict get $mall entries]] [lsort -unique [lmap e [dict get $mpart entries] { list [dict get $e kind] [dict get $e edge] }]] \
        [llength [dict get $mpart entries]] [expr {[string first $entry $part] > 0}]
} -result {36 {{hold fall}} 9 1}

test sessions-constraints-2 {hold trials stop once ERROR is set and clear the stop; setup trials have none} -body {
    lassign [zoted::char::latch_constraint_deck zoted__tdtb_1 tt $fake $offset {5e-7 7e-6} {setup rise hold rise}] body
    set hold [string range $body [string first "* hold_rise_0_0" $body] end]
    set setup [string range $body 0 [string first "* hold_rise_0_0" $body]]
    list [regexp -all {stop when v\(error\) > 0.05\n  tran [^\n]*\n  delete all\n} $hold] [regexp -all {stop when} $setup] \
        [regexp -all {stop when} $hold]
} -result {27 0 27}

test sessions-constraints-3 {an end trial runs only where no halving showed it} -body {
    lassign [zoted::char::latch_constraint_deck zoted__tdtb_1 tt $fake $offset {5e-7 7e-6} {setup fall}] body
    list [regexp -all {if passed eq 0\n  setplot const\n  let gap = hi\n  let k = 1\n} $body] \
        [regexp -all {if failed eq 0\n  setplot const\n  let gap = lo\n  let k = 0\n} $body] \
        [regexp -all {repeat 10\n  setplot const\n  let gap = \(lo \+ hi\)/2\n} $body]
} -result {9 9 9}

test sessions-constraints-4 {an unknown block fails} -body {
    zoted::char::latch_constraint_deck zoted__tdtb_1 tt $fake $offset {5e-7 7e-6} {setup rise hold up}
} -returnCodes error -match glob -result "*no constraint block 'hold up'*"

# --- one corner from sessions that stand in for ngspice --------------------

# Logs as ngspice would print them for each deck: the offset figures; an
# arc deck's points (and the probe's strings where it ran the probe); a
# constraint deck's trials, each entry's edge set from its name.  BAD
# names a session whose printed probe_settle is off.
proc fake_log {name body {bad ""}} {
    if {[string match *_offset $name]} {
        return "offset_td = 4.89e-6\noffset_tdf = 5.352e-6\noffset_fo4 = 8.7e-8\noffset_d_rise = 2.96e-8\noffset_d_fall = 2.15e-8\noffset_refined = 1\noffset_window = 1.6e-5\n"
    }
    set text ""
    if {[string match *_arcs_* $name]} {
        if {[regexp {(?n)^tran \$tstep} [string range $body 0 [string first "let settle = 0" $body]]]} {
            foreach {n v} [probe_strings] { append text "pv_$n = $v\n" }
        }
        append text "probe_settle = [if {$name eq $bad} { string cat 5.46576E-06 } else { string cat 5.46575E-06 }]\nprobe_rpend = 1.47558E-06\nprobe_pulseend = 1.53578E-06\n"
        foreach {- i j} [regexp -all -inline {echo "a_(\d)_(\d)_ph} $body] {
            set d [dict create error_q_rise [expr {1e-7 * (1 + $i + 0.1 * $j)}] error_e_drise [expr {1.2e-7 * (1 + $i + 0.1 * $j)}]]
            dict for {k v} [point_values $i $j [expr {2e-6 * (1 + $j)}] $d] { append text "$k = $v\n" }
        }
        return $text
    }
    set p ""
    foreach line [split $body \n] {
        if {[regexp {^\* ((setup|hold)_(rise|fall)_(\d)_(\d))$} $line -> p kind - i j]} continue
        if {$p ne "" && [regexp {^let hi = (\S+)$} $line -> bound]} {
            set edge [expr {$bound * (0.1 * $i - 0.05 * $j + ($kind eq "hold" ? -0.3 : 0.2))}]
            dict for {k v} [session $p $kind $bound $edge 10] { append text "$k = $v\n" }
            set p ""
        }
    }
    return $text
}

# The bisection's trials, as in tests/test_latch.tcl
proc session {prefix kind bound edge count} {
    set values [dict create]
    set lo [expr {-$bound}]
    set hi $bound
    set passed 0; set failed 0; set n 0
    set trials {}
    for {set k 2} {$k < $count + 2} {incr k} { lappend trials $k }
    while {[llength $trials]} {
        set trials [lassign $trials k]
        set gap [expr {$k == 0 ? $lo : ($k == 1 ? $hi : ($lo + $hi) / 2.0)}]
        set pass [expr {$gap >= $edge}]
        # Setup: Q at D's new level or still at its old one
        set new [expr {[string match *_rise_* $prefix] ? 0.4999 : 1e-5}]
        set old [expr {[string match *_rise_* $prefix] ? 1e-5 : 0.4999}]
        set m [expr {$kind eq "setup" ? ($pass ? $new : $old) : ($pass ? 3e-4 : 0.07)}]
        dict set values ${prefix}_g$k [format %.6g $gap]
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

# latch_one with ngspice stood in for: the sessions run, in the order given
proc stand_in {script} {
    global work
    rename zoted::spice::run real_run
    rename zoted::spice::run_many real_run_many
    proc zoted::spice::run {folder name corner body args} {
        lappend ::ran $name
        return [fake_log $name $body $::bad]
    }
    proc zoted::spice::run_many {runs maxjobs} {
        set out [dict create]
        foreach r $runs {
            lassign $r folder name corner body
            set ::zoted::spice::seconds($name) 1.5
            dict set out $name [zoted::spice::run $folder $name $corner $body]
        }
        return $out
    }
    set saved $::root
    set ::root $work
    set status [catch {uplevel 1 $script} result]
    set ::root $saved
    rename zoted::spice::run {}
    rename zoted::spice::run_many {}
    rename real_run zoted::spice::run
    rename real_run_many zoted::spice::run_many
    return -code $status $result
}
set bad ""

test sessions-one-1 {the figures do not depend on how many sessions ran side by side} -body {
    set results {}
    set counts {}
    foreach jobs {1 2 5 16} {
        set ran {}
        set r [stand_in { zoted::char::latch_one zoted__tdtb_1 tt $work $fake $jobs }]
        lappend results [dict remove $r sessions]
        lappend counts [llength $ran]
    }
    list [lsort -integer -unique $counts] [llength [lsort -unique $results]] \
        [llength [dict get [lindex $results 0] constraints hold fall_constraint]] \
        [lsort [dict keys [dict get [stand_in { zoted::char::latch_one zoted__tdtb_1 tt $work $fake 4 }] sessions]]]
} -result {{4 6 14} 1 3 {arcs_0 arcs_1 arcs_first constraints_0 constraints_1 offset}}

test sessions-one-2 {the constraints' bracket comes from the first point's larger D delay} -body {
    # error_e_drise at point (0, 0) is 1.2e-7, over error_q_rise's 1e-7: the
    # bracket at the smallest slews is 4 x 1.2e-7 plus both ramps
    set r [stand_in { zoted::char::latch_one zoted__tdtb_1 tt $work $fake 2 }]
    set h [lindex [dict get $r constraints setup rise_constraint] 0 0]
    set bound [expr {4 * 1.2e-7 + 2 * 2e-9 / 0.6}]
    near $h [expr {ceil(0.2 * 1024 / 2.0) * 2 * $bound / 1024 * 1e9}] 1e-3
} -result 1

test sessions-one-3 {a later arc session whose probe figures differ from the first's fails} -body {
    set bad zoted__tdtb_1_arcs_1
    stand_in { zoted::char::latch_one zoted__tdtb_1 tt $work $fake 4 }
} -cleanup {
    set bad ""
} -returnCodes error -match glob -result "*zoted__tdtb_1_arcs_1 has probe_settle 5.46576E-06, not 5.46575E-06*"

test sessions-one-4 {a constraint session that printed nothing fails, naming a missing trial} -body {
    rename fake_log fake_log_all
    proc fake_log {name body {bad ""}} {
        if {$name eq "zoted__tdtb_1_constraints_1"} { return "" }
        fake_log_all $name $body $bad
    }
    stand_in { zoted::char::latch_one zoted__tdtb_1 tt $work $fake 4 }
} -cleanup {
    rename fake_log {}
    rename fake_log_all fake_log
} -returnCodes error -match glob -result "*the constraint session lacks hold_rise_0_0_n *"

# --- ngspice's stop, which cuts a failed hold trial short ---------------------

# An RC ramp past the threshold: the run ends at the first point over it,
# that point is in the plot (so the trial's max is over the threshold), and
# once the stop is deleted the next run goes to its end.
test sessions-stop-1 {stop when ends the run at the first point over the threshold, and delete all clears it} -body {
    set b "vs in 0 pwl(0 0 10n 0.5)\nr1 in out 1k\nc1 out 0 1p\n.control\n"
    append b "stop when v(out) > 0.05\ntran 0.1n 40n 0 0.1n\ndelete all\n"
    append b "let m = 1e3\nmeas tran m max v(out)\nlet n = length(time)\nlet tl = time\[n-1\]\nlet vl = v(out)\[n-1\]\nlet vp = v(out)\[n-2\]\n"
    append b "echo \"a_m = \$&m\"\necho \"a_tl = \$&tl\"\necho \"a_vl = \$&vl\"\necho \"a_vp = \$&vp\"\ndestroy all\n"
    append b "tran 0.1n 40n 0 0.1n\nlet n = length(time)\nlet tl = time\[n-1\]\necho \"b_tl = \$&tl\"\n.endc\n"
    set v [zoted::spice::values [zoted::spice::run [file join $work stop] stop tt $b]]
    zoted::spice::need $v {a_m a_tl a_vl a_vp b_tl} "the stop run"
    list [expr {[dict get $v a_tl] < 20e-9}] [expr {[dict get $v a_vl] > 0.05}] [expr {[dict get $v a_vp] <= 0.05}] \
        [expr {[dict get $v a_m] > 0.05}] [near [dict get $v b_tl] 40e-9 1e-4]
} -result {1 1 1 1 1}

set zoted::char::index $saved_index
cleanupTests
