# Inverter layout, every drive

source [file join [file dirname [info script]] .. .. layout zoted.tcl]

# Unit device sizes (reports/inv_sizing.md)
namespace eval inv {
    variable wn 0.42
    variable wp 0.65
    variable l 0.15
}

# Drive N is N fingers of the unit stage; A enters at the left end of the
# poly bar, Y is taken on the bar's row at the first site past the output
# columns' start.
proc inv::draw {drive} {
    variable wn; variable wp; variable l
    set name zoted__inv_$drive

    # Size the cell: diffusion plus half the 0.27 diffusion spacing each side
    set pitch [expr {max($l, 0.19) + 0.29}]
    set diffw [expr {$drive * $pitch + 0.29}]
    set sites [expr {int(ceil(($diffw + 0.27) / [zoted::tpl site_w] - 1e-9))}]
    zl::begin $name $sites
    zl::rails -lvtn 1
    set w $zl::width

    # Draw the stage and wire the input to its contact
    set stage [zl::inverter [expr {$w / 2.0}] $drive -wn $wn -wp $wp -l $l]
    set x0 [dict get $stage xin]
    set ybar [dict get $stage ybar]
    set xa [zoted::site_x 0]
    zl::rect locali [expr {min($xa, $x0 - 0.08) - 0.085}] [expr {$ybar - 0.085}] [expr {$x0 + 0.165}] [expr {$ybar + 0.085}]

    # Label the ports
    set ky [expr {int(ceil(([dict get $stage xout_first] - [zoted::tpl li_x0]) / [zoted::tpl li_pitch]))}]
    zl::pin A locali $xa $ybar -dir input
    zl::pin Y locali [zoted::site_x $ky] $ybar -dir output
    zl::pin VPWR metal1 [expr {$w / 2.0}] [zoted::tpl height] -use power -w $w -h [zoted::tpl rail_w]
    zl::pin VGND metal1 [expr {$w / 2.0}] 0 -use ground -w $w -h [zoted::tpl rail_w]
    zl::finish
}

foreach drive {4} { inv::draw $drive }
