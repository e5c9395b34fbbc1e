# Cell template, the one source of its numbers (um)
source [file join [file dirname [info script]] read_lu_rule.tcl]

namespace eval zoted {
    variable template [dict create \
        site_w       0.46 \
        tracks       16 \
        track_pitch  0.34 \
        track_y0     0.17 \
        li_x0        0.23 \
        li_pitch     0.46 \
        rail_w       0.96 \
        rail_li_w    0.34 \
        well_y       2.72 \
        implant_inset 0.19 \
        site_name    zoted_site \
    ]
    dict set template height [expr {[dict get $template tracks] * [dict get $template track_pitch]}]
}

proc zoted::tpl {key} {
    variable template
    if {![dict exists $template $key]} { error "template: no entry '$key'" }
    return [dict get $template $key]
}

proc zoted::site_x {k} {
    return [expr {[tpl li_x0] + $k * [tpl li_pitch]}]
}

proc zoted::track_y {j} {
    if {$j < 0 || $j >= [tpl tracks]} { error "template: track row $j is outside 0..[expr {[tpl tracks]-1}]" }
    return [expr {[tpl track_y0] + $j * [tpl track_pitch]}]
}

# 1 when taps SITES sites apart keep every diffusion within the LU distance.
# The tap pitch follows from the latch-up rules LU.2 and LU.3.  A diffusion
# between two taps lies at most half the pitch from one, and that half must
# stay below the rule.  OpenROAD's tapcell -distance D puts taps 2 D apart
# in a row and staggers alternate rows by D, so D is half the pitch: below
# the rule, not twice it.
proc zoted::tap_pitch_ok {sites {lu ""}} {
    if {$lu eq ""} { set lu [lu_rule_um] }
    if {![string is integer -strict $sites] || $sites < 1} {
        error "template: a tap pitch is a whole number of sites, not '$sites'"
    }
    return [expr {$sites * [tpl site_w] / 2.0 < $lu}]
}

# The tap pitch: the largest even number of sites that tap_pitch_ok allows
# (even, so that OpenROAD's distance, half the pitch, is a whole number of
# sites).
proc zoted::derive_taps {{lu ""}} {
    variable template
    if {$lu eq ""} { set lu [lu_rule_um] }
    set sites [expr {2 * int(floor($lu / [tpl site_w]))}]
    while {$sites > 2 && ($sites % 2 || ![tap_pitch_ok $sites $lu])} { incr sites -1 }
    if {![tap_pitch_ok $sites $lu]} { error "template: no tap pitch keeps the LU distance $lu um" }
    dict set template lu_um $lu
    dict set template tap_pitch_sites $sites
    dict set template tapcell_distance_um [expr {$sites / 2 * [tpl site_w]}]
    return $template
}

zoted::derive_taps

# Run as a script, it prints the template (make template, reports).
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    dict for {key value} $zoted::template { puts [format "%-20s %s" $key $value] }
}
