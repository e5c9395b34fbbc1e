# Well tap layout

source [file join [file dirname [info script]] .. .. layout zoted.tcl]

namespace eval tap {
    variable tw 0.29      ;# tap width: 0.17 contact, 0.06 each side
    variable th 0.41      ;# tap height: 0.17 contact, 0.12 each end (licon.7)
}

# One tap diffusion centred at (x, y) with its contact, and li1 from the
# contact's far side (0.08 past it, li.5) to the rail at yrail.
proc tap::one {diff cont x y yrail} {
    variable tw; variable th
    zl::rect $diff [expr {$x - $tw / 2}] [expr {$y - $th / 2}] [expr {$x + $tw / 2}] [expr {$y + $th / 2}]
    zl::rect $cont [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    set far [expr {$yrail > $y ? $y - 0.165 : $y + 0.165}]
    zl::rect locali [expr {$x - 0.085}] [expr {min($far, $yrail)}] [expr {$x + 0.085}] [expr {max($far, $yrail)}]
}

proc tap::draw {} {
    variable th
    set inset [zoted::tpl implant_inset]
    zl::begin zoted__tap 2 "CORE WELLTAP"
    set w $zl::width
    set h [zoted::tpl height]
    set xc [expr {$w / 2.0}]
    # Keep each implant 0.19 um inside every edge of the cell.  Taps in
    # neighbouring rows may then sit at any site offset across a shared
    # rail and still keep the 0.38 um implant spacing (0.125 um implant
    # over tap diffusion).
    set edge [expr {$inset + 0.125}]
    set yn [expr {$h - $edge - $th / 2}]
    set yp [expr {$edge + $th / 2}]
    set ntop [expr {$yn - $th / 2 - 0.125}]
    set pbot [expr {$yp + $th / 2 + 0.125}]
    zl::rails -nsdm [list $inset $ntop [expr {$w - $inset}] [expr {$h - $inset}]] \
              -psdm [list $inset $inset [expr {$w - $inset}] $pbot]
    tap::one nsubdiff nsubdiffcont $xc $yn $h
    tap::one psubdiff psubdiffcont $xc $yp 0
    zl::pin VPWR metal1 $xc $h -use power -w $w -h [zoted::tpl rail_w]
    zl::pin VGND metal1 $xc 0 -use ground -w $w -h [zoted::tpl rail_w]
    zl::finish
}

tap::draw
