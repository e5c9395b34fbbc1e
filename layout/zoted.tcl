# Magic layout procedures for zoted cells

source [file join [file dirname [info script]] .. tech template.tcl]

namespace eval zl {
    variable cell ""
    variable class_name CORE
    variable width 0
    variable outdir [file normalize [file join [file dirname [info script]] .. build]]
    variable ports {}
    variable hints {}
    # Threshold implants: LVTN to HVTP 0.38 um (lvtn.9), each enclosing its
    # gates by 0.18 um (lvtn.4b, hvtp.3)
    variable vt_space 0.38
    variable vt_enclose 0.18
}

proc zl::um {v} { return "[format %.3f $v]um" }

# um to Magic internal units (cell properties take internal units).
proc zl::iu {v} {
    box values 0 0 1um 1um
    set per_um [lindex [box values] 2]
    return [expr {int(round($v * $per_um))}]
}

proc zl::setbox {x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
}

proc zl::rect {layer x1 y1 x2 y2} {
    zl::setbox $x1 $y1 $x2 $y2
    paint $layer
}

proc zl::begin {name sites {class CORE}} {
    variable cell $name
    variable class_name $class
    variable width [expr {$sites * [zoted::tpl site_w]}]
    variable ports {}
    variable hints {}
    load $name -silent
    # Internal units of 5 nm, the kit's grid: without this, boxes given in
    # um snap to 10 nm and cell properties change scale with the cell.
    snap internal
    select top cell
    erase *
}

# Rails, straps, wells and implants.  The n-well covers the upper half up to
# the cell's top edge, where a flipped row's n-well meets it; the implants
# (mask hints, so that Magic writes them into the GDS) cover each half to
# the cell's sides, so that neighbours' implants merge.  Options:
#   -lvtn 1   LVTN over the lower half (cells whose n-devices are all lvt)
#   -hvtp 1   HVTP over the upper half, short of the sides (cells whose
#             p-devices are all hvt)
#   -row J    the track row of the inverters' poly bars (default 7)
#   -nsdm {x1 y1 x2 y2 ...} -psdm {...}  implant boxes that replace the halves
#                                        (the tap cell)
#   -implants 0  rails and n-well only (fill cells)
proc zl::rails {args} {
    variable width; variable vt_space
    set opt [dict merge {-lvtn 0 -hvtp 0 -row 7 -nsdm "" -psdm "" -implants 1} $args]
    set h [zoted::tpl height]
    set wy [zoted::tpl well_y]
    set rw [expr {[zoted::tpl rail_w] / 2.0}]
    set lw [expr {[zoted::tpl rail_li_w] / 2.0}]
    foreach y [list 0 $h] {
        rect metal1 0 [expr {$y - $rw}] $width [expr {$y + $rw}]
        rect locali 0 [expr {$y - $lw}] $width [expr {$y + $lw}]
        for {set k 0} {[zoted::site_x $k] < $width} {incr k} {
            set x [zoted::site_x $k]
            rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        }
    }
    rect nwell 0 $wy $width $h
    if {![dict get $opt -implants]} return
    set nsdm [dict get $opt -nsdm]
    set psdm [dict get $opt -psdm]
    # Stop the implants short of the rails: across a shared rail the
    # neighbouring row's cells may hold other implants or none (fill, tap),
    # and halves meeting there corner to corner break width and spacing.
    set inset [zoted::tpl implant_inset]
    set low [list 0 $inset $width $wy]
    set high [list 0 $wy $width [expr {$h - $inset}]]
    if {$nsdm eq ""} { set nsdm $low }
    if {$psdm eq ""} { set psdm $high }
    hint NSDM $nsdm
    hint PSDM $psdm
    # HVTP stops short of the sides because a neighbour's LVTN may reach the
    # n-well edge there.  With LVTN in the cell too, the split between them
    # follows the gates of the row's inverters (vt_split).
    set lvtn $low
    set hvtp [list $vt_space $wy [expr {$width - $vt_space}] [expr {$h - $inset}]]
    if {[dict get $opt -lvtn] && [dict get $opt -hvtp]} {
        lassign [vt_split [dict get $opt -row]] top bottom
        lset lvtn 3 $top
        lset hvtp 1 $bottom
    }
    if {[dict get $opt -lvtn]} { hint LVTN $lvtn }
    if {[dict get $opt -hvtp]} { hint HVTP $hvtp }
}

# The top of LVTN and the bottom of HVTP in a cell with both, for inverters
# with their poly bar on track row ROW: LVTN encloses the n-gates, and HVTP
# starts vt_space above it.  A third value is the least p-diffusion bottom
# that HVTP still encloses.
proc zl::vt_split {row} {
    variable vt_space; variable vt_enclose
    set top [expr {[ndtop $row] + $vt_enclose}]
    set bottom [expr {$top + $vt_space}]
    return [list $top $bottom [expr {$bottom + $vt_enclose}]]
}

# The top of an n-diffusion under a poly bar on track row ROW: licon to
# diffusion 0.19 um below the bar's contact.
proc zl::ndtop {row} {
    return [expr {[zoted::track_y $row] - 0.085 - 0.19}]
}

proc zl::hint {layer boxes} {
    variable hints
    dict set hints $layer $boxes
}

# A kit device, drawn by the kit's own generator into a scratch cell and
# flattened into this cell with its centre at (x, y).  The guard ring is
# always off: wells are tied by zoted__tap only.
proc zl::device {kind x y params} {
    variable cell
    set scratch "zl_scratch_[incr ::zl::ndev]"
    load $scratch -silent
    select top cell
    erase *
    box values 0 0 0 0
    set p [dict merge [sky130::sky130_fd_pr__${kind}_defaults] \
        {guard 0 full_metal 0 viasrc 0 viadrn 0 viagate 0 min_allc 0 topc 0 botc 0} $params]
    dict set p guard 0
    set drawn [sky130::sky130_fd_pr__${kind}_draw $p]
    load $cell -silent
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $scratch child 0 0
    set inst zl_dev$::zl::ndev
    identify $inst
    select cell $inst
    flatten -doinplace $inst
    select clear
    cellname delete $scratch
    if {[lsearch [cellname list children $cell] $scratch] >= 0} {
        error "zl::device: $kind at ($x, $y) was not flattened into $cell"
    }
    return $drawn
}
set ::zl::ndev 0

# The generator's finger pitch: contact, two gate spacings and the
# effective gate length.  The generator stretches the gate to 0.19 um only
# between fingers, so a single finger keeps its drawn length.
proc zl::finger_pitch {nf l} {
    return [expr {($nf == 1 ? $l : max($l, 0.19)) + 0.29}]
}

# One inverter stage centred at xc: NF fingers of an n-device in the lower
# half under NF of a p-device in the upper half, gates joined by a poly bar
# on track row ROW with the input contact above the first diffusion column.
# Even columns run to the rails; the odd columns are joined on li1 along
# the bar as the output.  An lvt n-device under an hvt p-device lifts the
# p-device to the HVTP that zl::rails draws for such a cell.  Returns the
# positions that a cell script needs to wire the input and output.
proc zl::inverter {xc nf args} {
    set opt [dict merge {-wn 0.42 -wp 0.65 -l 0.15 -n nfet_01v8_lvt -p pfet_01v8 -row 7} $args]
    set wn [dict get $opt -wn]; set wp [dict get $opt -wp]; set l [dict get $opt -l]
    set pitch [finger_pitch $nf $l]
    set ybar [zoted::track_y [dict get $opt -row]]
    set yn [expr {[ndtop [dict get $opt -row]] - $wn / 2.0}]
    set pbot [expr {[zoted::tpl well_y] + 0.18}]              ;# n-well over pdiff 0.18
    if {[dict get $opt -n] eq "nfet_01v8_lvt" && [dict get $opt -p] eq "pfet_01v8_hvt"} {
        set pbot [expr {max($pbot, [lindex [vt_split [dict get $opt -row]] 2])}]
    }
    set yp [expr {$pbot + $wp / 2.0}]
    zl::device [dict get $opt -n] $xc $yn [list w $wn l $l nf $nf]
    zl::device [dict get $opt -p] $xc $yp [list w $wp l $l nf $nf]
    set ndtop [expr {$yn + $wn / 2.0}]
    set pdbot [expr {$yp - $wp / 2.0}]

    # Gates, poly bar and the input contact above the first column
    set x0 [expr {$xc - $nf * $pitch / 2.0}]
    for {set i 0} {$i < $nf} {incr i} {
        set xg [expr {$x0 + ($i + 0.5) * $pitch}]
        zl::rect poly [expr {$xg - $l / 2.0}] $ndtop [expr {$xg + $l / 2.0}] $pdbot
    }
    zl::rect poly [expr {$x0 - 0.165}] [expr {$ybar - 0.135}] [expr {$x0 + ($nf - 0.5) * $pitch + $l / 2.0}] [expr {$ybar + 0.135}]
    zl::rect polycont [expr {$x0 - 0.085}] [expr {$ybar - 0.085}] [expr {$x0 + 0.085}] [expr {$ybar + 0.085}]

    # Even columns to the rails, odd columns joined as the output
    set ytop [zoted::tpl height]
    for {set i 0} {$i <= $nf} {incr i} {
        set x [expr {$x0 + $i * $pitch}]
        if {$i % 2 == 0} {
            zl::rect locali [expr {$x - 0.085}] 0 [expr {$x + 0.085}] $yn
            zl::rect locali [expr {$x - 0.085}] $yp [expr {$x + 0.085}] $ytop
        } else {
            zl::rect locali [expr {$x - 0.085}] $yn [expr {$x + 0.085}] $yp
            set xlast $x
        }
    }
    set xfirst [expr {$x0 + $pitch}]
    zl::rect locali [expr {$xfirst - 0.085}] [expr {$ybar - 0.085}] [expr {$xlast + 0.085}] [expr {$ybar + 0.085}]
    return [dict create xin $x0 ybar $ybar xout_first $xfirst xout_last $xlast \
        left [expr {$x0 - 0.145}] right [expr {$x0 + $nf * $pitch + 0.145}] pitch $pitch]
}

# A port: label NAME on LAYER at (x, y), which must lie on that layer's
# shape.  -use signal|power|ground, -dir input|output|inout.
proc zl::pin {name layer x y args} {
    variable ports
    set opt [dict merge {-use signal -dir inout -w 0 -h 0} $args]
    set w [expr {[dict get $opt -w] / 2.0}]
    set h [expr {[dict get $opt -h] / 2.0}]
    zl::setbox [expr {$x - $w}] [expr {$y - $h}] [expr {$x + $w}] [expr {$y + $h}]
    label $name c $layer
    set index [expr {[llength $ports] + 1}]
    port $name make $index
    port $name use [dict get $opt -use]
    port $name class [dict get $opt -dir]
    lappend ports $name
}

proc zl::finish {} {
    variable cell
    variable outdir
    variable hints
    variable width
    select clear
    # The template's n-well edge: the p-device generator draws its own
    # n-well around the device, which is clipped back to the template.
    zl::rect nwell 0 [zoted::tpl well_y] $width [zoted::tpl height]
    zl::setbox -5 -5 [expr {$width + 5}] [zoted::tpl well_y]
    erase nwell
    zl::setbox -5 [zoted::tpl height] [expr {$width + 5}] [expr {[zoted::tpl height] + 5}]
    erase nwell
    property FIXED_BBOX "0 0 [iu $width] [iu [zoted::tpl height]]"
    # FIXED_BBOX and the mask hints are in internal units (5 nm, see begin).
    dict for {layer boxes} $hints {
        set values {}
        foreach v $boxes { lappend values [iu $v] }
        property MASKHINTS_$layer [join $values " "]
    }
    property LEFclass $zl::class_name
    property LEFsite [zoted::tpl site_name]
    property LEFsymmetry "X Y"
    box values 0 0 0 0
    # Magic names a cell after the path it is saved to: save from inside
    # each folder, so that the cell keeps its name in .mag, GDS and LEF.
    set here [pwd]
    foreach kind {gds lef} { file mkdir [file join $outdir $kind] }
    cd [file join $outdir gds]
    gds write $cell
    cd [file join $outdir lef]
    lef write $cell
    cd $here
}
