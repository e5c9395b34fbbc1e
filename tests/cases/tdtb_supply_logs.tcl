# Logs of margin-bench runs across the supply, written by hand

# A run at VDD that passes: t_d 100 ns, FO4 2 ns, PULSE ends 30 ns after
# D's rise and 40 ns after D's fall, RP ends at 20 ns, so the guard is
# 44 ns and the window margin 60 ns.  ARGS replace printed values.
proc supply_run_values {vdd args} {
    dict merge [dict create vdd_v $vdd td_ns 100 fo4_ns 2 guard_ns 44 pulse_rise_end_ns 30 pulse_fall_end_ns 40 \
        rp_delay_ns 5 rp_width_ns 15 fallbacks 0 pulse_fallback 0 rp_fallback 0] $args
}

# A run log: the printed values among lines of the kind ngspice writes
proc supply_run_text {values} {
    set l [list "Circuit: * run at tt" "" "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000" \
        "probe_td            =  1.000000e-07 targ=  2.000000e-07 trig=  1.000000e-07"]
    dict for {name value} $values { lappend l "$name = $value" }
    lappend l "quiet_points = 1012"
    return [join $l \n]\n
}

# The counting script's output for a run whose values are RUN; ARGS
# replace figures, and a figure set to "" is printed as one it could not give
proc supply_post_text {run args} {
    set td [dict get $run td_ns]
    set later [expr {max([dict get $run rp_delay_ns] + [dict get $run rp_width_ns], [dict get $run pulse_rise_end_ns], [dict get $run pulse_fall_end_ns])}]
    set f [dict create false_errors 0 missed_errors 0 wrong_q 0 window_margin_ns [expr {$td - $later}] \
        clkd_fo4 [expr {$td / [dict get $run fo4_ns]}] reset_fo4 5.5 error_swing_pct 99.9 k_reset_ns 12.5]
    set f [dict merge $f $args]
    set l {}
    dict for {name value} $f {
        if {$value eq ""} {
            lappend l "no $name: the bench could not measure PULSE and placed its edges from substituted shares of t_d"
        } else {
            lappend l "$name = $value"
        }
    }
    for {set k 1} {$k <= 9} {incr k} { lappend l "cycle $k: ERROR wanted none, read low; Q wanted 0, read 0" }
    return [join $l \n]\n
}

# The post's output where the run did not test its cases
set supply_post_band "tdtb: cycle 2's D edges ask 'band' of ERROR, where its case wants 'none': the run does not test that case\n"

proc supply_write {path text} {
    file mkdir [file dirname $path]
    set fd [open $path w]; puts -nonewline $fd $text; close $fd
    return $path
}

# A run folder as signoff sim leaves it in DIR, at a point {vdd temp}
proc supply_folder {dir point} {
    lassign $point vdd temp
    return [file join $dir spec tdtb_margin tt_temp_[format %.1f $temp]_vdd_$vdd]
}

# One point's run.log and post.log
proc supply_point {dir point run {post ""}} {
    set folder [supply_folder $dir $point]
    if {$post eq ""} { set post [supply_post_text $run] }
    supply_write [file join $folder run.log] [supply_run_text $run]
    supply_write [file join $folder post.log] $post
    return $folder
}

# A whole sweep over POINTS in DIR, passing everywhere but where CHANGES
# (point -> {run values, post text or ""}) says; the hand check's log is HAND
proc supply_sweep {dir points hand {changes {}}} {
    file delete -force $dir
    foreach point $points {
        set run [supply_run_values [lindex $point 0]]
        set post ""
        if {[dict exists $changes $point]} {
            lassign [dict get $changes $point] over post
            set run [dict merge $run $over]
        }
        supply_point $dir $point $run $post
    }
    file mkdir [file join $dir hand]
    file copy $hand [file join $dir hand tdtb_chain.log]
}
