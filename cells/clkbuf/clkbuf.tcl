# Clock buffer layout

source [file join [file dirname [info script]] .. .. layout zoted.tcl]

# Device sizes (reports/clkbuf_sizing.md)
namespace eval clkbuf {
    variable wn 0.42
    variable wp 2.1
    variable l 0.15
    variable first 1      ;# first-stage fingers
    variable gap 0.27     ;# diffusion spacing between the stages
}

# Drive N is a first stage of `first` fingers and an output stage of N
# fingers, each on its own diffusion.  A enters at the left end of the first
# stage's poly bar; the first stage's output runs along the bar's row to
# the second stage's input contact; X is taken on the bar's row at the first
# site past the output columns' start.
proc clkbuf::draw {drive} {
    variable wn; variable wp; variable l; variable first; variable gap
    set name zoted__clkbuf_$drive

    # Size the cell: both diffusions, the gap between them, and half the
    # 0.27 um diffusion spacing at each side
    set d1 [expr {$first * [zl::finger_pitch $first $l] + 0.29}]
    set d2 [expr {$drive * [zl::finger_pitch $drive $l] + 0.29}]
    set span [expr {$d1 + $gap + $d2}]
    set sites [expr {int(ceil(($span + 0.27) / [zoted::tpl site_w] - 1e-9))}]
    zl::begin $name $sites
    zl::rails -lvtn 1
    set w $zl::width

    # Draw both stages, centred as a pair
    set left [expr {round(($w - $span) / 2.0 / 0.005) * 0.005}]
    set one [zl::inverter [expr {$left + $d1 / 2.0}] $first -wn $wn -wp $wp -l $l]
    set two [zl::inverter [expr {$left + $d1 + $gap + $d2 / 2.0}] $drive -wn $wn -wp $wp -l $l]
    set ybar [dict get $one ybar]

    # Wire A to the first contact and the first output to the second contact
    set xa [zoted::site_x 0]
    set x0 [dict get $one xin]
    zl::rect locali [expr {min($xa, $x0 - 0.08) - 0.085}] [expr {$ybar - 0.085}] [expr {$x0 + 0.165}] [expr {$ybar + 0.085}]
    set x1 [dict get $two xin]
    zl::rect locali [expr {[dict get $one xout_last] - 0.085}] [expr {$ybar - 0.085}] [expr {$x1 + 0.165}] [expr {$ybar + 0.085}]

    # Label the ports
    set kx [expr {int(ceil(([dict get $two xout_first] - [zoted::tpl li_x0]) / [zoted::tpl li_pitch]))}]
    zl::pin A locali $xa $ybar -dir input
    zl::pin X locali [zoted::site_x $kx] $ybar -dir output
    zl::pin VPWR metal1 [expr {$w / 2.0}] [zoted::tpl height] -use power -w $w -h [zoted::tpl rail_w]
    zl::pin VGND metal1 [expr {$w / 2.0}] 0 -use ground -w $w -h [zoted::tpl rail_w]
    zl::finish
}

foreach drive {8} { clkbuf::draw $drive }
