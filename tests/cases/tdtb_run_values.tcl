# Printed values of a margin bench run, written by hand

# A run on a 100 us cycle: CLK rises at k x 100 us and falls 50 us later,
# CLKD follows each CLK edge by 20 us, the guard is 5 us and the setup
# 2 us.  D starts low.  EDGES are D's crossings (s); ERRORS and QS the
# levels (V) at the nine cycles' ends.
proc run_values {edges errors qs args} {
    set v [dict create vdd_v 0.5 d_level_0 0.0 guard_ns 5000 setup_ns 2000 fo4_ns 100 \
        td_ns 20000 pulse_delay_ns 100 pulse_width_ns 1000 rp_delay_ns 100 rp_width_ns 2000 fallbacks 0 pulse_fallback 0 rp_fallback 0 \
        quiet_error 0.0 quiet_clkd 0.5 reset_ns_raw 1.2e-6 k_reset_raw 0.4e-6]
    for {set k 1} {$k <= 10} {incr k} { dict set v clk_rise_$k [expr {$k * 100e-6}] }
    for {set k 1} {$k <= 9} {incr k} {
        set c [expr {$k * 100e-6}]
        dict set v clk_fall_$k [expr {$c + 50e-6}]
        dict set v clkd_rise_$k [expr {$c + 20e-6}]
        dict set v clkd_fall_$k [expr {$c + 70e-6}]
        dict set v error_end_$k [lindex $errors [expr {$k - 1}]]
        dict set v q_end_$k [lindex $qs [expr {$k - 1}]]
    }
    # Pad to the bench's six edges with edges after the last cycle
    set k 0
    foreach t $edges { dict set v d_edge_[incr k] $t }
    while {$k < 6} { dict set v d_edge_[incr k] [expr {1000e-6 + $k * 1e-6}] }
    return [dict merge $v $args]
}

# The bench's own schedule on a right cell: D edges in cycles 2, 3 (early, for 3),
# 4 (late), 5 (just open), 7 (setup), 9 (after hold)
set good_edges {200e-6 290e-6 445e-6 526e-6 748e-6 976e-6}
set good_errors {0 0 0 0.5 0.5 0 0.5 0 0}
set good_qs {0 0.5 0 0.5 0 0 0.5 0.5 0.5}
