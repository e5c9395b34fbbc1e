# Clock delay cell layout

source [file join [file dirname [info script]] .. .. layout zoted.tcl]

# Device sizes (reports/dly4_sizing.md): the pull-ups are P1's own device
namespace eval dly {
    variable p pfet_01v8_hvt
    variable n nfet_01v8_lvt
    variable wp 1.0
    variable wn1 1.26     ;# first stage, A in
    variable wn2 0.42     ;# second stage, X out
    variable l 0.15
    variable gap 0.27     ;# diffusion spacing between the stages
}

# Two single-finger stages, each on its own diffusion.  A enters at the
# left end of the first stage's poly bar; the first stage's output runs
# along the bar's row to the second stage's input contact; X is taken on
# the bar's row at the first site past the output column.
proc dly::draw {name} {
    variable p; variable n; variable wp; variable wn1; variable wn2; variable l; variable gap

    # Size the cell: both diffusions, the gap between them, and half the
    # 0.27 um diffusion spacing at each side
    set d [expr {[zl::finger_pitch 1 $l] + 0.29}]
    set span [expr {2 * $d + $gap}]
    set sites [expr {int(ceil(($span + 0.27) / [zoted::tpl site_w] - 1e-9))}]
    zl::begin $name $sites
    zl::rails -lvtn 1 -hvtp 1
    set w $zl::width

    # Draw both stages, centred as a pair
    set left [expr {round(($w - $span) / 2.0 / 0.005) * 0.005}]
    set one [zl::inverter [expr {$left + $d / 2.0}] 1 -wn $wn1 -wp $wp -l $l -n $n -p $p]
    set two [zl::inverter [expr {$left + $d + $gap + $d / 2.0}] 1 -wn $wn2 -wp $wp -l $l -n $n -p $p]
    set ybar [dict get $one ybar]

    # Wire A to the first contact and the first output to the second contact
    set xa [zoted::site_x 0]
    set x0 [dict get $one xin]
    zl::rect locali [expr {min($xa, $x0 - 0.08) - 0.085}] [expr {$ybar - 0.085}] [expr {$x0 + 0.165}] [expr {$ybar + 0.085}]
    set x1 [dict get $two xin]
    zl::rect locali [expr {[dict get $one xout_last] - 0.085}] [expr {$ybar - 0.085}] [expr {$x1 + 0.165}] [expr {$ybar + 0.085}]

    # Run the output column to the next site centre on the bar's row
    set xo [dict get $two xout_last]
    set kx [expr {int(ceil(($xo - [zoted::tpl li_x0]) / [zoted::tpl li_pitch] - 1e-9))}]
    zl::rect locali [expr {$xo - 0.085}] [expr {$ybar - 0.085}] [expr {[zoted::site_x $kx] + 0.085}] [expr {$ybar + 0.085}]

    # Label the ports
    zl::pin A locali $xa $ybar -dir input
    zl::pin X locali [zoted::site_x $kx] $ybar -dir output
    zl::pin VPWR metal1 [expr {$w / 2.0}] [zoted::tpl height] -use power -w $w -h [zoted::tpl rail_w]
    zl::pin VGND metal1 [expr {$w / 2.0}] 0 -use ground -w $w -h [zoted::tpl rail_w]
    zl::finish
}

dly::draw zoted__dly4
