# XOR layout

source [file join [file dirname [info script]] .. .. layout zoted.tcl]

# Device sizes (reports/xor2_sizing.md)
namespace eval xor2 {
    variable l 0.15
    variable wn_in 0.84     ;# input inverters
    variable wp_in 1.3
    variable wn_core 1.26   ;# every core pull-down
    variable wp_direct 0.42 ;# core pull-ups on A and B
    variable wp_inv 2.0     ;# core pull-ups on AN and BN
    variable wn_out 0.42    ;# output fingers
    variable wp_out 0.65
    variable sites 16
}

proc xor2::box {layer x y hx hy} {
    zl::rect $layer [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
}

# A poly contact with its li1 pad
proc xor2::contact {x y} {
    box poly $x $y 0.135 0.165
    box polycont $x $y 0.085 0.085
    box locali $x $y 0.165 0.085
}

# An mcon with its met1 pad
proc xor2::via {x y} {
    box viali $x $y 0.085 0.085
    box metal1 $x $y 0.145 0.115
}

proc xor2::hwire {layer x1 x2 y {h 0.085}} {
    zl::rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}
proc xor2::vwire {layer x y1 y2 {h 0.085}} {
    zl::rect $layer [expr {$x - $h}] [expr {min($y1, $y2)}] [expr {$x + $h}] [expr {max($y1, $y2)}]
}

# Every device is an n-device below a p-device on one straight gate, except
# the output stage (zl::inverter).  The core pull-ups on AN and BN are wider
# than those on A and B, so each core column stands on its own diffusion;
# only the middle pair (B, A) shares one, as in the pull-downs.  Gates from
# the left: input inverter A, core AN, core B, core A, core BN, input
# inverter B, output stage.  The pull-down chains are AN-B and A-BN from Y;
# the pull-ups are B|AN from Y to M and A|BN from M to VPWR.
#
# Gap rows: li1 on track rows 6 and 7.  met1 carries A (row 6), B (row 7),
# M across the pull-ups (row 9) and Y across the pull-downs (row 3), where
# li1 would cross.
proc xor2::draw {} {
    variable l; variable wn_in; variable wp_in; variable wn_core; variable wp_direct
    variable wp_inv; variable wn_out; variable wp_out; variable sites
    set name zoted__xor2_2
    zl::begin $name $sites
    zl::rails -lvtn 1
    set w $zl::width
    set h [zoted::tpl height]
    set r6 [zoted::track_y 6]
    set r7 [zoted::track_y 7]

    # Gate positions: separate diffusions stand 1.0 apart (0.365 each side
    # of a lone gate plus 0.27), the pair's gates 0.48 apart
    set gia 0.70
    set gan [expr {$gia + 1.0}]
    set mid [expr {$gan + 1.26}]
    set gb [expr {$mid - 0.24}]
    set ga [expr {$mid + 0.24}]
    set gbn [expr {$ga + 1.02}]
    set gib [expr {$gbn + 1.0}]
    set x0 [expr {$gib + 0.89}]

    # Device rows: n-devices end 0.205 below the row-6 contacts' cut,
    # p-devices start 0.18 inside the n-well
    set ntop [expr {$r6 - 0.085 - 0.205}]
    set pbot [expr {[zoted::tpl well_y] + 0.18}]
    set yn_in [expr {$ntop - $wn_in / 2.0}]
    set yn_core [expr {$ntop - $wn_core / 2.0}]
    set yp_in [expr {$pbot + $wp_in / 2.0}]
    set yp_direct [expr {$pbot + $wp_direct / 2.0}]
    set yp_inv [expr {$pbot + $wp_inv / 2.0}]

    # Place the devices
    foreach x [list $gia $gib] {
        zl::device nfet_01v8_lvt $x $yn_in [list w $wn_in l $l nf 1]
        zl::device pfet_01v8 $x $yp_in [list w $wp_in l $l nf 1]
    }
    foreach x [list $gan $gbn] {
        zl::device nfet_01v8_lvt $x $yn_core [list w $wn_core l $l nf 1]
        zl::device pfet_01v8 $x $yp_inv [list w $wp_inv l $l nf 1]
    }
    zl::device nfet_01v8_lvt $mid $yn_core [list w $wn_core l $l nf 2]
    zl::device pfet_01v8 $mid $yp_direct [list w $wp_direct l $l nf 2]

    # Join each n-gate to its p-gate
    foreach {x nt pb} [list $gia $ntop $pbot  $gan $ntop $pbot  $gb $ntop $pbot \
                            $ga $ntop $pbot  $gbn $ntop $pbot  $gib $ntop $pbot] {
        zl::rect poly [expr {$x - $l / 2}] $nt [expr {$x + $l / 2}] $pb
    }

    # Supply columns: inverter sources, the chains' ends, the pull-ups to VPWR
    foreach {x yn} [list [expr {$gia - 0.22}] $yn_in  [expr {$gib + 0.22}] $yn_in \
                         [expr {$gan - 0.22}] $yn_core  [expr {$gbn + 0.22}] $yn_core] {
        vwire locali $x 0 $yn
    }
    foreach {x yp} [list [expr {$gia - 0.22}] $yp_in  [expr {$gib + 0.22}] $yp_in \
                         [expr {$mid + 0.48}] $yp_direct  [expr {$gbn - 0.22}] $yp_inv] {
        vwire locali $x $yp $h
    }

    # Inverter outputs: drain to drain across the gap
    foreach x [list [expr {$gia + 0.22}] [expr {$gib - 0.22}]] {
        vwire locali $x $yn_in $yp_in
    }

    # Chain nodes between the diffusions
    hwire locali [expr {$gan + 0.22}] [expr {$mid - 0.48}] $yn_core
    hwire locali [expr {$mid + 0.48}] [expr {$gbn - 0.22}] $yn_core

    # Y: the pull-down column up to row 6, along it to the pull-ups' join,
    # which fills the space between their two columns down past the ends of
    # their li1 (a bar between them would leave notches under li1 spacing)
    set yj [expr {$pbot + 0.2}]
    set xj [expr {$gan + 0.5}]
    vwire locali $mid $yn_core $r6
    hwire locali $xj $mid $r6
    vwire locali $xj $r6 $yj
    zl::rect locali [expr {$gan + 0.22 - 0.085}] [expr {$r7 + 0.085 + 0.185}] [expr {$mid - 0.48 + 0.085}] [expr {$yj + 0.085}]

    # M: the pull-ups' middle node on met1 across them
    set ym [zoted::track_y 9]
    vwire locali $mid $yp_direct [expr {$ym + 0.17}]
    foreach x [list [expr {$gan - 0.22}] $mid [expr {$gbn + 0.22}]] { via $x $ym }
    hwire metal1 [expr {$gan - 0.22}] [expr {$gbn + 0.22}] $ym 0.07

    # Gate contacts: AN and B on row 7 over their gates, A on row 6 right of
    # its gate, the inverters' inputs beside their sources.  Each side contact
    # is joined by poly as tall as its pad, which leaves no notch.
    contact $gan $r7
    contact $gb $r7
    set xa_core [expr {$ga + 0.3}]
    contact $xa_core $r6
    zl::rect poly $ga [expr {$r6 - 0.165}] $xa_core [expr {$r6 + 0.165}]
    contact $gbn $r7
    set xa [expr {$gia - 0.35}]
    contact $xa $r6
    zl::rect poly $xa [expr {$r6 - 0.165}] $gia [expr {$r6 + 0.165}]
    set xb [expr {$gib + 0.38}]
    contact $xb $r7
    zl::rect poly $gib [expr {$r7 - 0.165}] $xb [expr {$r7 + 0.165}]

    # AN and BN along row 7 from the inverter drains
    hwire locali [expr {$gia + 0.22}] $gan $r7
    hwire locali $gbn [expr {$gib - 0.22}] $r7

    # A and B on met1
    via $xa $r6
    via $xa_core $r6
    hwire metal1 $xa $xa_core $r6 0.07
    via $gb $r7
    via $xb $r7
    hwire metal1 $gb $xb $r7 0.07

    # Output stage, its input from Y on met1 below the gap
    set out [zl::inverter [expr {$x0 + 0.48}] 2 -wn $wn_out -wp $wp_out -l $l -row 7]
    if {abs([dict get $out xin] - $x0) > 1e-6} { error "xor2: output stage input at [dict get $out xin], not $x0" }
    box locali $x0 $r7 0.165 0.085
    set yy [zoted::track_y 3]
    via $mid $yy
    hwire metal1 $mid $x0 $yy 0.07
    vwire metal1 $x0 $yy $r7 0.07
    via $x0 $r7

    # X: widen the output column's li1 to the next site centre
    set xo [dict get $out xout_first]
    set kx [expr {int(ceil(($xo - [zoted::tpl li_x0]) / [zoted::tpl li_pitch] - 1e-9))}]
    set xx [zoted::site_x $kx]
    zl::rect locali [expr {$xo - 0.085}] [expr {$r7 - 0.085}] [expr {$xx + 0.085}] [expr {$r7 + 0.085}]

    # Label the ports
    zl::pin A locali [zoted::site_x 0] $r6 -dir input
    zl::pin B locali [zoted::site_x 12] $r7 -dir input
    zl::pin X locali $xx $r7 -dir output
    zl::pin VPWR metal1 [expr {$w / 2.0}] $h -use power -w $w -h [zoted::tpl rail_w]
    zl::pin VGND metal1 [expr {$w / 2.0}] 0 -use ground -w $w -h [zoted::tpl rail_w]
    zl::finish
}

xor2::draw
