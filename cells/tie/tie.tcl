# Tie-high and tie-low layout

source [file join [file dirname [info script]] .. .. layout zoted.tcl]

# Device sizes (cells/tie/zoted__tiehi.cdl, zoted__tielo.cdl)
namespace eval tie {
    variable wn 0.42
    variable wp 0.42
    variable l 0.15
    variable sites 4
}

# Both cells hold the same loop: the n-drain drives the p-gate and the
# p-drain drives the n-gate.  Only the node taken out as the port differs
# (HI is the p-drain, LO the n-drain).  Each gate ends in its own contact
# on the bar's row, the p-gate's right of the n-gate's.  The n-drain node
# runs right below the contacts and up into the p-gate's; the p-drain node
# runs left above them and down into the n-gate's.
proc tie::draw {name port class} {
    variable wn; variable wp; variable l; variable sites
    zl::begin $name $sites $class
    zl::rails -lvtn 1
    set w $zl::width
    set h [zoted::tpl height]

    # Place the devices as zl::inverter does, the n-gate on a site centre.
    # The generator puts a lone gate's contact columns 0.22 um either side
    # of it.  The gates stand 0.5 um apart, so that the li1 over their two
    # contacts keeps 0.17 um.
    set half 0.22
    set ybar [zoted::track_y 7]
    set gn [zoted::site_x 1]
    set gp [expr {$gn + 0.5}]
    set yn [expr {$ybar - 0.085 - 0.19 - $wn / 2.0}]
    set yp [expr {[zoted::tpl well_y] + 0.18 + $wp / 2.0}]
    zl::device nfet_01v8_lvt $gn $yn [list w $wn l $l nf 1]
    zl::device pfet_01v8 $gp $yp [list w $wp l $l nf 1]
    set ndtop [expr {$yn + $wn / 2.0}]
    set pdbot [expr {$yp - $wp / 2.0}]

    # Run each gate into its contact, poly past it up and down, li1 sideways
    zl::rect poly [expr {$gn - $l / 2}] $ndtop [expr {$gn + $l / 2}] $ybar
    zl::rect poly [expr {$gp - $l / 2}] $ybar [expr {$gp + $l / 2}] $pdbot
    foreach x [list $gn $gp] {
        zl::rect poly [expr {$x - 0.135}] [expr {$ybar - 0.165}] [expr {$x + 0.135}] [expr {$ybar + 0.165}]
        zl::rect polycont [expr {$x - 0.085}] [expr {$ybar - 0.085}] [expr {$x + 0.085}] [expr {$ybar + 0.085}]
        zl::rect locali [expr {$x - 0.165}] [expr {$ybar - 0.085}] [expr {$x + 0.165}] [expr {$ybar + 0.085}]
    }

    # Run the sources to the rails
    set xs_n [expr {$gn - $half}]
    set xs_p [expr {$gp + $half}]
    zl::rect locali [expr {$xs_n - 0.085}] 0 [expr {$xs_n + 0.085}] $yn
    zl::rect locali [expr {$xs_p - 0.085}] $yp [expr {$xs_p + 0.085}] $h

    # Wire the n-drain to the p-gate below the contacts, level with the
    # top of the drain's li1
    set xd_n [expr {$gn + $half}]
    set ytop [expr {$ybar - 0.085 - 0.17}]
    zl::rect locali [expr {$xd_n - 0.085}] [expr {$ytop - 0.17}] [expr {$gp + 0.085}] $ytop
    zl::rect locali [expr {$gp - 0.085}] [expr {$ytop - 0.17}] [expr {$gp + 0.085}] $ybar

    # Wire the p-drain to the n-gate above the contacts, level with the
    # bottom of the drain's li1
    set xd_p [expr {$gp - $half}]
    set ybot [expr {$pdbot - 0.02}]
    zl::rect locali [expr {$gn - 0.085}] $ybot [expr {$xd_p + 0.085}] [expr {$ybot + 0.17}]
    zl::rect locali [expr {$gn - 0.085}] $ybar [expr {$gn + 0.085}] [expr {$ybot + 0.17}]

    # Label the ports
    if {$port eq "HI"} {
        zl::pin HI locali $gn $ybar -dir output
    } else {
        zl::pin LO locali [zoted::site_x 2] $ybar -dir output
    }
    zl::pin VPWR metal1 [expr {$w / 2.0}] $h -use power -w $w -h [zoted::tpl rail_w]
    zl::pin VGND metal1 [expr {$w / 2.0}] 0 -use ground -w $w -h [zoted::tpl rail_w]
    zl::finish
}

tie::draw zoted__tiehi HI "CORE TIEHIGH"
tie::draw zoted__tielo LO "CORE TIELOW"
