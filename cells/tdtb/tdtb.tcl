# Timing-error latch layout

source [file join [file dirname [info script]] .. .. layout zoted.tcl]

namespace eval tdtb {
    variable here [file dirname [file normalize [info script]]]
    variable cell zoted__tdtb_1
    variable dev [dict create]      ;# CDL device -> {d g s model w l}
    variable islands {}             ;# placed islands in order
    variable shapes {}              ;# {layer net x1 y1 x2 y2} for the spacing check

    # Vertical plan (um).  n-diffusions end at ntop under two gate-contact
    # levels in the gap (track rows 6 and 7); an n-device too wide for that
    # stands on nbot and reaches into the gap, and then its gate runs on the
    # upper level only.  p-diffusions start 0.18 inside the n-well.
    variable ntop 1.92
    variable nbot 0.36
    variable ntall_top 2.38
    variable pbot 2.90
    variable ptop 5.08
    variable ylow 2.21
    variable yhigh 2.55
    variable nrun 2.13

    # Spacings: same layer, and between layers when packing islands
    variable rule [dict create li 0.17 poly 0.21 m1 0.14 ndiff 0.27 pdiff 0.27 \
        {poly ndiff} 0.075 {poly pdiff} 0.075 {pc ndiff} 0.19 {pc pdiff} 0.235 \
        {lvtn nfet} 0.18 {hvtp pfet} 0.18 {lvtn hvtp} 0.38]
    # Half spacings kept from the cell's sides.  A poly contact's nitride
    # cut (NPC, the cut grown by 0.1) keeps 0.24 from the side, so that it
    # clears a flipped copy of this cell and zoted__clkbuf_8, whose NPC lies
    # 0.155 from its side.
    variable edge [dict create li 0.085 poly 0.105 m1 0.07 ndiff 0.135 pdiff 0.135 hvtp 0.38 pc 0.34]
}

# Read the hand-written schematic
proc tdtb::read_cdl {path} {
    variable dev
    set f [open $path]
    set text [read $f]
    close $f
    regsub -all {\n\+} $text " " text
    set inside 0
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {[regexp -nocase {^\.subckt\s+zoted__tdtb_1\s+(.*)$} $line -> pins]} {
            variable ports [regexp -all -inline {\S+} $pins]
            set inside 1
            continue
        }
        if {[regexp -nocase {^\.ends} $line]} { set inside 0; continue }
        if {!$inside || ![regexp -nocase {^x} $line]} continue
        set words [regexp -all -inline {\S+} $line]
        set model [lindex $words 5]
        if {![string match sky130_fd_pr__* $model]} continue
        set params [dict create]
        foreach word [lrange $words 6 end] {
            if {[regexp {^(\w+)=(\S+)$} $word -> key value]} { dict set params [string tolower $key] $value }
        }
        dict set dev [string toupper [lindex $words 0]] [dict create \
            d [lindex $words 1] g [lindex $words 2] s [lindex $words 3] \
            model [string range $model 14 end] w [dict get $params w] l [dict get $params l]]
    }
    if {[dict size $dev] == 0} { error "tdtb: no devices read from $path" }
    # Parallel fingers NAME_0, NAME_1, ... of one device become NAME with nf
    set groups [dict create]
    dict for {name v} $dev {
        dict set dev $name nf 1
        if {[regexp {^(.+)_(\d+)$} $name -> base k]} { dict lappend groups $base $name }
    }
    dict for {base names} $groups {
        if {[dict exists $dev $base]} { error "tdtb: $base is both a device and the name of fingers" }
        set first [dict get $dev [lindex $names 0]]
        foreach name $names {
            foreach key {d g s model w l} {
                if {[dict get $dev $name $key] ne [dict get $first $key]} { error "tdtb: the fingers of $base differ in $key" }
            }
            dict unset dev $name
        }
        dict set first nf [llength $names]
        dict set dev $base $first
    }
}

# A device's value; a width as the kit generator draws it, rounded to
# 0.01 um so that both edges stay on the 5 nm grid
proc tdtb::d {name key} {
    variable dev
    if {![dict exists $dev $name]} { error "tdtb: the schematic has no device $name" }
    set v [dict get $dev $name $key]
    if {$key eq "w"} { set v [drawn $v] }
    return $v
}

proc tdtb::drawn {w} { return [expr {floor($w / 0.01 + 0.5 + 1e-9) * 0.01}] }

proc tdtb::snap {v} { return [expr {round($v / 0.005) * 0.005}] }

# ---------------------------------------------------------------------------
# Islands: diffusions with their gates, drawn in local coordinates.  Each
# holds ops (devices and rectangles, each rectangle with its net) and access
# points, which the packer moves to the island's place in the cell.

proc tdtb::island_new {name} {
    variable cur [dict create name $name ops {} aps {} rects {}]
}

proc tdtb::rect {layer net x1 y1 x2 y2} {
    variable cur
    set r [list $layer $net [snap [expr {min($x1,$x2)}]] [snap [expr {min($y1,$y2)}]] \
        [snap [expr {max($x1,$x2)}]] [snap [expr {max($y1,$y2)}]]]
    dict lappend cur ops [linsert $r 0 rect]
    dict lappend cur rects $r
}

proc tdtb::ap {name args} {
    variable cur
    dict set cur aps $name [dict create {*}$args]
}

# The kit generator's footprint: diffusion contacts at the ends and between
# fingers, half a finger pitch from each gate.
proc tdtb::fingers {xc w l nf} {
    set pitch [zl::finger_pitch $nf $l]
    set left [expr {$xc - ($nf * $pitch + 0.29) / 2.0}]
    set contacts {}
    set gates {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend contacts [snap [expr {$left + 0.145 + $i * $pitch}]]
        if {$i < $nf} { lappend gates [snap [expr {$left + 0.145 + ($i + 0.5) * $pitch}]] }
    }
    return [list $contacts $gates $pitch]
}

# One kit device, NF fingers of width W, centred at (xc, yc); nets names
# the contact columns from the left, gate the gate's net.
proc tdtb::device {model xc yc w l nf nets gate} {
    variable cur
    lassign [fingers $xc $w $l $nf] contacts gates pitch
    if {[llength $nets] != $nf + 1} { error "tdtb: $model needs [expr {$nf + 1}] contact nets, not '$nets'" }
    dict lappend cur ops [list dev $model $xc $yc [list w $w l $l nf $nf]]
    set kind [expr {[string match nfet* $model] ? "ndiff" : "pdiff"}]
    set hw [expr {$w / 2.0}]
    set x1 [expr {[lindex $contacts 0] - 0.145}]
    set x2 [expr {[lindex $contacts end] + 0.145}]
    dict lappend cur rects [list $kind ~diff $x1 [expr {$yc - $hw}] $x2 [expr {$yc + $hw}]]
    foreach x $contacts net $nets {
        dict lappend cur rects [list li $net [expr {$x - 0.085}] [expr {$yc - $hw - 0.02}] [expr {$x + 0.085}] [expr {$yc + $hw + 0.02}]]
    }
    set vt [dict get {nfet_01v8 nfet nfet_01v8_lvt lvtn pfet_01v8 pfet pfet_01v8_hvt hvtp} $model]
    foreach x $gates {
        set g [list [expr {$x - $l / 2.0}] [expr {$yc - $hw}] [expr {$x + $l / 2.0}] [expr {$yc + $hw}]]
        dict lappend cur rects [list poly $gate [lindex $g 0] [expr {$yc - $hw - 0.13}] [lindex $g 2] [expr {$yc + $hw + 0.13}]]
        if {$vt in {lvtn hvtp}} {
            dict lappend cur rects [list $vt ~ [expr {[lindex $g 0] - 0.18}] [expr {[lindex $g 1] - 0.18}] \
                [expr {[lindex $g 2] + 0.18}] [expr {[lindex $g 3] + 0.18}]]
        } else {
            dict lappend cur rects [list $vt ~ {*}$g]
        }
    }
    return [list $contacts $gates]
}

# A poly contact with its li pad, 0.08 of li beyond the cut to each side.
# Its poly reaches 0.08 beyond the cut up and down (v) or sideways (h).
proc tdtb::polycontact {net x y {orient v}} {
    lassign [expr {$orient eq "v" ? {0.135 0.165} : {0.165 0.135}}] hx hy
    rect poly $net [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
    rect pc $net [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect li $net [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
}

proc tdtb::vli {net x y1 y2} { rect li $net [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2 }
proc tdtb::hli {net x1 x2 y} {
    rect li $net [expr {min($x1,$x2) - 0.085}] [expr {$y - 0.085}] [expr {max($x1,$x2) + 0.085}] [expr {$y + 0.085}]
}

# n-device rows: top-aligned at ntop, or standing on nbot when too wide
proc tdtb::nrow {w} {
    variable ntop; variable nbot; variable ntall_top
    if {$w <= $ntop - $nbot + 1e-9} { return [list [expr {$ntop - $w / 2.0}] 0] }
    if {$nbot + $w > $ntall_top + 1e-9} { error "tdtb: an n-device $w um wide does not fit the cell's height" }
    return [list [expr {$nbot + $w / 2.0}] 1]
}

proc tdtb::prow {w} {
    variable pbot; variable ptop
    if {$pbot + $w > $ptop + 1e-9} { error "tdtb: a p-device $w um wide does not fit the cell's height" }
    return [expr {$pbot + $w / 2.0}]
}

proc tdtb::supply {net} { return [expr {$net in {VPWR VGND}}] }

# Contact column wiring: supplies to their rail, n and p of one net joined
# across the gap.  Returns the li y-range of the column's signal, if any.
proc tdtb::column {x nnet pnet nlo nhi plo phi} {
    set h [zoted::tpl height]
    if {$nnet eq "VGND"} { vli VGND $x 0 $nhi }
    if {$pnet eq "VPWR"} { vli VPWR $x $plo $h }
    if {$nnet ne "" && $nnet eq $pnet && ![supply $nnet]} { vli $nnet $x $nlo $phi }
}

# ---------------------------------------------------------------------------
# Inverter: the schematic's fingers of one n- and one p-device, each drawn
# at its own width, gates joined by a poly bar on LEVEL with the input
# contact over the first (supply) column.  Odd columns are the output,
# joined on li along the other gap level.  Where two fingers fit the height
# of a half one above the other, its fingers stand in two strips, the one
# next to the gap filled first; a gate runs through both.  -mirror puts the
# input on the right.
proc tdtb::inverter {name ndevs pdevs args} {
    variable ylow; variable yhigh; variable ntop; variable nbot; variable ptop; variable pbot
    set opt [dict merge {-level high -mirror 0} $args]
    island_new $name
    set n0 [lindex $ndevs 0]; set p0 [lindex $pdevs 0]
    foreach half {n p} devs [list $ndevs $pdevs] room [list [expr {$ntop - $nbot}] [expr {$ptop - $pbot}]] {
        set first [lindex $devs 0]
        set count 0
        foreach x $devs {
            foreach key {w l model} {
                if {[d $x $key] ne [d $first $key]} { error "tdtb: $name's $half-fingers differ in $key" }
            }
            incr count [d $x nf]
        }
        set w($half) [d $first w]
        set l($half) [d $first l]
        set strips($half) [expr {$count > 1 && 2 * $w($half) + 0.27 <= $room + 1e-9 ? 2 : 1}]
        set f($half) [expr {int(ceil(double($count) / $strips($half)))}]
        set far($half) [expr {$count - $f($half)}]
    }
    set in [d $n0 g]
    set out [d $n0 d]
    if {[d $p0 g] ne $in || [d $p0 d] ne $out} { error "tdtb: $name's n and p devices differ in input or output" }
    set nf [expr {max($f(n), $f(p))}]
    if {$l(n) != $l(p) && $nf > 1} { error "tdtb: $name has n and p gates of different length on more than one finger" }
    set lmax [expr {max($l(n), $l(p))}]
    lassign [nrow $w(n)] yn tall
    if {$tall && $strips(n) > 1} { error "tdtb: $name's n-fingers are too wide for two strips" }
    set yp [prow $w(p)]
    # the far strips
    set yn2 [expr {$yn - $w(n) - 0.27}]
    set yp2 [expr {$yp + $w(p) + 0.27}]
    set level [expr {[dict get $opt -level] eq "low" ? $ylow : $yhigh}]
    set other [expr {$level == $ylow ? $yhigh : $ylow}]
    if {$tall && $level == $ylow} { error "tdtb: $name is too wide for its gate bar on the lower level" }

    # Single fingers abutted on shared contacts, closer than the
    # generator's own finger pitch; a half with fewer fingers stops short
    set pitch [zl::finger_pitch 1 $lmax]
    set mirror [dict get $opt -mirror]
    set nets {}
    for {set i 0} {$i <= $nf} {incr i} { lappend nets [expr {($mirror ? $nf - $i : $i) % 2 ? $out : ""}] }
    set first [expr {$mirror ? $nf - $f(n) : 0}]
    set pfirst [expr {$mirror ? $nf - $f(p) : 0}]
    # fingers in the far strip take the columns next to the input
    set nfar1 [expr {$mirror ? $nf - $far(n) : 0}]
    set pfar1 [expr {$mirror ? $nf - $far(p) : 0}]
    set gates {}
    for {set i 0} {$i < $nf} {incr i} {
        set xg [expr {0.29 + $lmax / 2.0 + $i * $pitch}]
        set pair [lrange $nets $i [expr {$i + 1}]]
        set npair [lmap n $pair {expr {$n eq "" ? "VGND" : $n}}]
        set ppair [lmap n $pair {expr {$n eq "" ? "VPWR" : $n}}]
        if {$i >= $first && $i < $first + $f(n)} {
            device [d $n0 model] $xg $yn $w(n) $l(n) 1 $npair $in
        }
        if {$i >= $nfar1 && $i < $nfar1 + $far(n)} {
            device [d $n0 model] $xg $yn2 $w(n) $l(n) 1 $npair $in
            rect poly $in [expr {$xg - $l(n) / 2.0}] [expr {$yn2 + $w(n) / 2.0}] [expr {$xg + $l(n) / 2.0}] [expr {$yn - $w(n) / 2.0}]
        }
        if {$i >= $pfirst && $i < $pfirst + $f(p)} {
            device [d $p0 model] $xg $yp $w(p) $l(p) 1 $ppair $in
        }
        if {$i >= $pfar1 && $i < $pfar1 + $far(p)} {
            device [d $p0 model] $xg $yp2 $w(p) $l(p) 1 $ppair $in
            rect poly $in [expr {$xg - $l(p) / 2.0}] [expr {$yp + $w(p) / 2.0}] [expr {$xg + $l(p) / 2.0}] [expr {$yp2 - $w(p) / 2.0}]
        }
        lappend gates $xg
    }
    set ntopd [expr {$yn + $w(n) / 2.0}]
    set pbotd [expr {$yp - $w(p) / 2.0}]
    set nlo [expr {($far(n) ? $yn2 : $yn) - $w(n) / 2.0 - 0.02}]
    set phi [expr {($far(p) ? $yp2 : $yp) + $w(p) / 2.0 + 0.02}]
    set lbar [expr {min($l(n), $l(p))}]
    for {set i 0} {$i < $nf} {incr i} {
        set g [lindex $gates $i]
        set hasn [expr {$i >= $first && $i < $first + $f(n)}]
        # each half's own gate width up to the bar
        if {$hasn} { rect poly $in [expr {$g - $l(n) / 2.0}] $ntopd [expr {$g + $l(n) / 2.0}] [expr {$level + 0.135}] }
        rect poly $in [expr {$g - $l(p) / 2.0}] [expr {$level - 0.135}] [expr {$g + $l(p) / 2.0}] $pbotd
    }

    # Contact columns of each half, at each half's own offset from its gate
    set cn [expr {($l(n) + 0.29) / 2.0}]
    set cp [expr {($l(p) + 0.29) / 2.0}]
    set xs {}
    for {set i 0} {$i <= $nf} {incr i} {
        set g [lindex $gates [expr {min($i, $nf - 1)}]]
        set sign [expr {$i < $nf ? -1 : 1}]
        lappend xs [list [expr {$g + $sign * $cn}] [expr {$g + $sign * $cp}]]
    }
    set cols [lmap x $xs { lindex $x 1 }]

    # Input contact over the first column, bar across the gates
    set xin [expr {$mirror ? max([lindex $xs end 0], [lindex $xs end 1]) : min([lindex $xs 0 0], [lindex $xs 0 1])}]
    set gfar [expr {$mirror ? [lindex $gates 0] - $lbar / 2.0 : [lindex $gates end] + $lbar / 2.0}]
    polycontact $in $xin $level h
    rect poly $in $xin [expr {$level - 0.135}] $gfar [expr {$level + 0.135}]

    # Columns: supplies to the rails, outputs across the gap (with a jog on
    # the other level where the halves' contacts differ); a column that
    # reaches a far strip takes its li over both strips
    set nhi [expr {$ntopd + 0.02}]
    set plo [expr {$pbotd - 0.02}]
    set outs {}
    for {set i 0} {$i <= $nf} {incr i} {
        lassign [lindex $xs $i] xn xp
        set n [lindex $nets $i]
        set hasn [expr {$i >= $first && $i <= $first + $f(n)}]
        set hasp [expr {$i >= $pfirst && $i <= $pfirst + $f(p)}]
        set farn [expr {$far(n) && $i >= $nfar1 && $i <= $nfar1 + $far(n)}]
        set farp [expr {$far(p) && $i >= $pfar1 && $i <= $pfar1 + $far(p)}]
        set cnlo [expr {$farn ? $nlo : $yn - $w(n) / 2.0 - 0.02}]
        set cphi [expr {$farp ? $phi : $yp + $w(p) / 2.0 + 0.02}]
        if {$n eq ""} {
            if {$hasn} { vli VGND $xn 0 $nhi }
            if {$hasp} { vli VPWR $xp $plo [zoted::tpl height] }
            continue
        }
        if {abs($xn - $xp) < 1e-6} {
            vli $out $xn [expr {$hasn ? $cnlo : $other - 0.085}] [expr {$hasp ? $cphi : $other + 0.085}]
        } else {
            if {$hasn} { vli $out $xn $cnlo [expr {max($nhi, $other + 0.085)}] }
            if {$hasp} { vli $out $xp [expr {min($plo, $other - 0.085)}] $cphi }
            hli $out $xn $xp $other
        }
        lappend outs [expr {$hasp ? $xp : $xn}]
    }
    if {[llength $outs] > 1} { hli $out [lindex $outs 0] [lindex $outs end] $other }
    set xout [expr {$mirror ? [lindex $outs 0] : [lindex $outs end]}]
    set ylo [expr {$yn - $w(n) / 2.0 - 0.02}]
    ap in kind pad net $in x $xin y $level
    ap out kind col net $out x $xout ylo [expr {min($ylo, $other - 0.085)}] yhi [expr {$yp + $w(p) / 2.0 + 0.02}] nhi $nhi plo $plo
    return [finish_island]
}

# Transmission gate: one n- and one p-device between the same two nets on
# one gate column, both columns taken across the gap on li.  The n-gate's
# contact sits below the n-diffusion on track row -nrow, the p-gate's above
# the p-diffusion on -prow (or as near as the diffusion allows).  -tie 1
# runs each gate in poly beside the diffusions to the rail it is tied to
# (n-gate to VPWR on the -npad side, p-gate to VGND on the other).
# -inv {N P} adds a left-facing inverter whose output is the right column,
# on the same diffusions.
proc tdtb::tgate {name ndev pdev args} {
    variable ylow; variable yhigh; variable nrun
    set opt [dict merge {-npad left -tie 0 -nrow 3 -prow 11 -inv {} -invside right} $args]
    island_new $name
    set left [d $ndev s]; set right [d $ndev d]
    if {![dict exists $opt -left]} { dict set opt -left $left }
    if {[dict get $opt -left] ne $left} { lassign [list $right $left] left right }
    if {[lsort [list [d $pdev s] [d $pdev d]]] ne [lsort [list $left $right]]} { error "tdtb: $name is no transmission gate" }
    set wn [d $ndev w]; set wp [d $pdev w]; set ln [d $ndev l]; set lp [d $pdev l]
    lassign [nrow $wn] yn tall
    if {$tall} { error "tdtb: $name's n-device is too wide for a transmission gate" }
    set yp [prow $wp]
    set cn [lindex [fingers 0 $wn $ln 1] 0]
    set cp [lindex [fingers 0 $wp $lp 1] 0]
    device [d $ndev model] 0 $yn $wn $ln 1 [list $left $right] [d $ndev g]
    device [d $pdev model] 0 $yp $wp $lp 1 [list $left $right] [d $pdev g]
    set nlo [expr {$yn - $wn / 2.0 - 0.02}]
    set nbotd [expr {$yn - $wn / 2.0}]
    set ntopd [expr {$yn + $wn / 2.0}]
    set pbotd [expr {$yp - $wp / 2.0}]
    set ptopd [expr {$yp + $wp / 2.0}]
    set phi [expr {$ptopd + 0.02}]
    foreach i {0 1} net [list $left $right] {
        set xa [lindex $cn $i]; set xb [lindex $cp $i]
        rect li $net [expr {min($xa,$xb) - 0.085}] $nlo [expr {max($xa,$xb) + 0.085}] $phi
    }
    set c [expr {max(abs([lindex $cn 0]), abs([lindex $cp 0]))}]
    set h [zoted::tpl height]
    if {[dict get $opt -tie]} {
        if {[d $ndev g] ne "VPWR" || [d $pdev g] ne "VGND"} { error "tdtb: $name's gates are not tied to the rails" }
        # Spines 0.075 clear of the diffusions, contacts at the rails
        set sn [expr {[dict get $opt -npad] eq "left" ? -1 : 1}]
        set xn [expr {$sn * ($c + 0.295)}]
        set xp [expr {-$xn}]
        rect poly VPWR [expr {-$ln / 2.0}] $ntopd [expr {$ln / 2.0}] [expr {$nrun + 0.075}]
        rect poly VPWR [expr {min(0, $xn) - 0.075}] [expr {$nrun - 0.075}] [expr {max(0, $xn) + 0.075}] [expr {$nrun + 0.075}]
        rect poly VPWR [expr {$xn - 0.075}] $nrun [expr {$xn + 0.075}] 5.10
        # Narrow li on the cut, 0.08 beyond it up and down, to the strap
        rect poly VPWR [expr {$xn - 0.135}] 4.935 [expr {$xn + 0.135}] 5.265
        rect pc VPWR [expr {$xn - 0.085}] 5.015 [expr {$xn + 0.085}] 5.185
        rect li VPWR [expr {$xn - 0.085}] 4.935 [expr {$xn + 0.085}] $h
        rect poly VGND [expr {-$lp / 2.0}] [expr {$yhigh - 0.075}] [expr {$lp / 2.0}] $pbotd
        rect poly VGND [expr {min(0, $xp) - 0.075}] [expr {$yhigh - 0.075}] [expr {max(0, $xp) + 0.075}] [expr {$yhigh + 0.075}]
        rect poly VGND [expr {$xp - 0.075}] 0.34 [expr {$xp + 0.075}] $yhigh
        rect poly VGND [expr {$xp - 0.135}] 0.175 [expr {$xp + 0.135}] 0.505
        rect pc VGND [expr {$xp - 0.085}] 0.255 [expr {$xp + 0.085}] 0.425
        rect li VGND [expr {$xp - 0.085}] 0 [expr {$xp + 0.085}] 0.505
    } else {
        # Gate contacts below and above the diffusions, 0.19 clear of them
        set yrow [zoted::track_y [dict get $opt -nrow]]
        set yc [expr {min($yrow, $nbotd - 0.275)}]
        if {$yc < 0.425 - 1e-9} { error "tdtb: $name's n-device leaves no room for its gate contact below it" }
        rect poly [d $ndev g] [expr {-$ln / 2.0}] $yc [expr {$ln / 2.0}] $nbotd
        polycontact [d $ndev g] 0 $yc
        if {$yc < $yrow - 1e-9} {
            # Pushed below its row by a wide device: li out beside the
            # diffusion and up to the row, where the via goes
            set xj [expr {([dict get $opt -invside] eq "left" && [llength [dict get $opt -inv]] ? 1 : -1) * ($c + 0.34)}]
            rect li [d $ndev g] [expr {min(0, $xj)}] [expr {$yc - 0.085}] [expr {max(0, $xj)}] [expr {$yc + 0.085}]
            rect li [d $ndev g] [expr {$xj - 0.085}] [expr {$yc - 0.085}] [expr {$xj + 0.085}] [expr {$yrow + 0.085}]
            ap ngate kind pad net [d $ndev g] x $xj y $yrow
        } else {
            ap ngate kind pad net [d $ndev g] x 0 y $yc
        }
        set yc [zoted::track_y [dict get $opt -prow]]
        if {$yc < $ptopd + 0.32 - 1e-9} { set yc [expr {$ptopd + 0.32}] }
        if {$yc > 4.705 + 1e-9} { error "tdtb: $name's p-device leaves no room for its gate contact above it" }
        rect poly [d $pdev g] [expr {-$lp / 2.0}] $ptopd [expr {$lp / 2.0}] $yc
        polycontact [d $pdev g] 0 $yc
        ap pgate kind pad net [d $pdev g] x 0 y $yc
    }
    ap left kind col net $left x [lindex $cn 0] ylo $nlo yhi $phi nhi [expr {$ntopd + 0.02}] plo [expr {$pbotd - 0.02}]
    ap right kind col net $right x [lindex $cn 1] ylo $nlo yhi $phi nhi [expr {$ntopd + 0.02}] plo [expr {$pbotd - 0.02}]

    # An inverter on one of the columns (-invside), its input contact over
    # its supply column.  Devices of another width or threshold share the
    # contact 0.075 further out, which keeps the step in the diffusion and
    # the implant edge clear of the neighbouring gate.
    if {[llength [dict get $opt -inv]]} {
        lassign [dict get $opt -inv] in_n in_p
        set sd [expr {[dict get $opt -invside] eq "left" ? -1 : 1}]
        set net [expr {$sd < 0 ? $left : $right}]
        if {[d $in_n d] ne $net || [d $in_p d] ne $net} { error "tdtb: $name's inverter does not drive $net" }
        set l [d $in_n l]
        set shift 0
        foreach {a b} [list $ndev $in_n $pdev $in_p] {
            if {[d $a w] != [d $b w] || [d $a model] ne [d $b model]} { set shift 0.075 }
        }
        set wi [d $in_n w]; set wq [d $in_p w]
        lassign [nrow $wi] yi talli
        if {$talli} { error "tdtb: $name's inverter is too wide to share its diffusion" }
        set yq [prow $wq]
        set xc [lindex $cn [expr {$sd < 0 ? 0 : 1}]]
        set g2 [expr {$xc + $sd * (0.145 + $l / 2.0 + $shift)}]
        set pair [expr {$sd < 0 ? [list VGND $net] : [list $net VGND]}]
        lassign [device [d $in_n model] $g2 $yi $wi $l 1 $pair [d $in_n g]] cols
        device [d $in_p model] $g2 $yq $wq $l 1 [string map {VGND VPWR} $pair] [d $in_p g]
        set xs [lindex $cols [expr {$sd < 0 ? 0 : 1}]]
        set ntopi [expr {$yi + $wi / 2.0}]
        set pboti [expr {$yq - $wq / 2.0}]
        rect poly [d $in_n g] [expr {$g2 - $l / 2.0}] $ntopi [expr {$g2 + $l / 2.0}] $pboti
        polycontact [d $in_n g] $xs $yhigh h
        rect poly [d $in_n g] $g2 [expr {$yhigh - 0.135}] $xs [expr {$yhigh + 0.135}]
        column $xs VGND VPWR [expr {$yi - $wi / 2.0 - 0.02}] [expr {$ntopi + 0.02}] [expr {$pboti - 0.02}] [expr {$yq + $wq / 2.0 + 0.02}]
        # The shared column's li reaches over both devices' contacts
        set xo [lindex $cols [expr {$sd < 0 ? 1 : 0}]]
        rect li $net [expr {min($xc, $xo) - 0.085}] [expr {min($nlo, $yi - $wi / 2.0 - 0.02)}] \
            [expr {max($xc, $xo) + 0.085}] [expr {max($phi, $yq + $wq / 2.0 + 0.02)}]
        ap in kind pad net [d $in_n g] x $xs y $yhigh
    }
    return [finish_island]
}

# Single fingers of an island, each given as device, gate x, contact nets
# and a lift of a p-device above the p-row's foot: n-devices top-aligned,
# p-devices on the p-row.  Returns device -> {bottom top} of its diffusion.
proc tdtb::lone_fingers {name specs} {
    variable ptop
    set ys {}
    foreach {dv xg nets lift} $specs {
        set w [d $dv w]
        if {[string match nfet* [d $dv model]]} {
            lassign [nrow $w] y tall
            if {$tall} { error "tdtb: $name's [string range $dv 1 end] is too wide" }
        } else {
            set y [expr {[prow $w] + $lift}]
            if {$y + $w / 2.0 > $ptop + 1e-9} { error "tdtb: $name's [string range $dv 1 end] is too wide" }
        }
        device [d $dv model] $xg $y $w [d $dv l] 1 $nets [d $dv g]
        dict set ys $dv [list [expr {$y - $w / 2.0}] [expr {$y + $w / 2.0}]]
    }
    return $ys
}

# The latch's output side on one diffusion: Q's inverter and LB on a shared
# supply column, their gates joined by a bar on the upper level with MB's
# contact over that column, then TF from MF to M and TI from M to D, the
# columns of Q, MF, M and D taken across the gap on li.  Columns 0.075
# further apart where the two inverters differ in width or threshold.
# The transmission gates' contacts sit below the n- and above the
# p-diffusion, TF's on rows 2 and 12, TI's on rows 3 and 13, TF's 0.04 to
# the left so that the two clear each other by the poly spacing.
proc tdtb::latch {name nq pq nlb plb ntf ptf nti pti} {
    variable yhigh
    island_new $name
    set l [d $nq l]
    foreach dv [list $pq $nlb $plb $ntf $ptf $nti $pti] {
        if {[d $dv l] != $l} { error "tdtb: $name's gates differ in length" }
    }
    set mb [d $nq g]; set q [d $nq d]; set mf [d $nlb d]
    if {[d $pq g] ne $mb || [d $nlb g] ne $mb || [d $plb g] ne $mb} { error "tdtb: $name's inverters have different inputs" }
    set m [expr {[d $ntf s] eq $mf ? [d $ntf d] : [d $ntf s]}]
    set dd [expr {[d $nti s] eq $m ? [d $nti d] : [d $nti s]}]
    foreach dv [list $ntf $ptf] { if {[lsort [list [d $dv s] [d $dv d]]] ne [lsort [list $mf $m]]} { error "tdtb: $name's [string range $dv 1 end] does not join $mf and $m" } }
    foreach dv [list $nti $pti] { if {[lsort [list [d $dv s] [d $dv d]]] ne [lsort [list $m $dd]]} { error "tdtb: $name's [string range $dv 1 end] does not join $m and $dd" } }
    set half [expr {[zl::finger_pitch 1 $l] / 2.0}]
    set shift 0
    foreach {a b} [list $nq $nlb $pq $plb] {
        if {[d $a w] != [d $b w] || [d $a model] ne [d $b model]} { set shift 0.075 }
    }
    set gq $half
    set c1 [expr {2 * $half}]
    set c1b [expr {$c1 + $shift}]
    set glb [expr {$c1b + $half}]
    set c2 [expr {$glb + $half}]
    set gtf [expr {$c2 + $half}]
    set c3 [expr {$gtf + $half}]
    set gti [expr {$c3 + $half}]
    set c4 [expr {$gti + $half}]
    set ys [lone_fingers $name [list $nq $gq [list $q VGND] 0 $pq $gq [list $q VPWR] 0 $nlb $glb [list VGND $mf] 0 $plb $glb [list VPWR $mf] 0 \
        $ntf $gtf [list $mf $m] 0 $ptf $gtf [list $mf $m] 0 $nti $gti [list $m $dd] 0 $pti $gti [list $m $dd] 0]]
    lassign [dict get $ys $nq] nqlo nqhi
    lassign [dict get $ys $pq] pqlo pqhi
    lassign [dict get $ys $nlb] nblo nbhi
    lassign [dict get $ys $plb] pblo pbhi
    # Q's and LB's gates across the gap, the bar and MB's contact
    foreach g [list $gq $glb] dn [list $nq $nlb] dp [list $pq $plb] {
        rect poly $mb [expr {$g - $l / 2.0}] [lindex [dict get $ys $dn] 1] [expr {$g + $l / 2.0}] [lindex [dict get $ys $dp] 0]
    }
    set xmb [expr {($c1 + $c1b) / 2.0}]
    rect poly $mb [expr {$gq - $l / 2.0}] [expr {$yhigh - 0.135}] [expr {$glb + $l / 2.0}] [expr {$yhigh + 0.135}]
    polycontact $mb $xmb $yhigh h
    # Supply column
    rect li VGND [expr {$c1 - 0.085}] 0 [expr {$c1b + 0.085}] [expr {max($nqhi, $nbhi) + 0.02}]
    rect li VPWR [expr {$c1 - 0.085}] [expr {min($pqlo, $pblo) - 0.02}] [expr {$c1b + 0.085}] [zoted::tpl height]
    # Signal columns across the gap
    set cols [dict create q [list 0 $q $nq $pq] mf [list $c2 $mf $ntf $ptf] m [list $c3 $m $ntf $ptf] d [list $c4 $dd $nti $pti]]
    dict for {key col} $cols {
        lassign $col x net dn dp
        set lo [expr {[lindex [dict get $ys $dn] 0] - 0.02}]
        set hi [expr {[lindex [dict get $ys $dp] 1] + 0.02}]
        if {$key eq "mf"} {
            set lo [expr {min($lo, $nblo - 0.02)}]
            set hi [expr {max($hi, $pbhi + 0.02)}]
        }
        vli $net $x $lo $hi
        ap $key kind col net $net x $x ylo $lo yhi $hi
    }
    # Transmission gates' contacts
    foreach {key g dv row dx} [list tfn $gtf $ntf 2 -0.04 tin $gti $nti 3 0 tfp $gtf $ptf 12 -0.04 tip $gti $pti 13 0] {
        set y [zoted::track_y $row]
        lassign [dict get $ys $dv] lo hi
        if {[string match n* [string index $key 2]]} {
            if {$y + 0.085 > $lo - 0.19 + 1e-9} { error "tdtb: $name's [string range $dv 1 end] leaves no room for its gate contact on row $row" }
            rect poly [d $dv g] [expr {$g - $l / 2.0}] $y [expr {$g + $l / 2.0}] $lo
        } else {
            if {$y - 0.085 < $hi + 0.235 - 1e-9} { error "tdtb: $name's [string range $dv 1 end] leaves no room for its gate contact on row $row" }
            rect poly [d $dv g] [expr {$g - $l / 2.0}] $hi [expr {$g + $l / 2.0}] $y
        }
        polycontact [d $dv g] [expr {$g + $dx}] $y
        ap $key kind pad net [d $dv g] x [expr {$g + $dx}] y $y
    }
    ap mb kind pad net $mb x $xmb y $yhigh
    return [finish_island]
}

# Two inverters on one diffusion, sharing their supply column: the left one
# faces left, its gates reach neither into the gap, their contacts sit
# below its n- and above its p-diffusion, joined on met1 on the column
# 0.02 inside its output; its p-device stands 0.125 higher, so that the
# right one's input contact over the shared column on the upper level
# clears its gate by the poly spacing.  The right one's devices sit 0.075
# further out, clear of the step in the p-diffusion.  The left output's
# column, which the met1 passes over, is only for li.
proc tdtb::pair {name ln lp rn rp args} {
    variable yhigh
    set opt [dict merge {-nrow 3} $args]
    island_new $name
    set l [d $ln l]
    foreach dv [list $lp $rn $rp] {
        if {[d $dv l] != $l} { error "tdtb: $name's gates differ in length" }
        if {[d $dv nf] != 1} { error "tdtb: $name's [string range $dv 1 end] has more than one finger" }
    }
    set inl [d $ln g]; set outl [d $ln d]; set inr [d $rn g]; set outr [d $rn d]
    if {[d $lp g] ne $inl || [d $lp d] ne $outl || [d $rp g] ne $inr || [d $rp d] ne $outr} {
        error "tdtb: $name's n and p devices differ in input or output"
    }
    set half [expr {[zl::finger_pitch 1 $l] / 2.0}]
    set gl $half
    set cs [expr {2 * $half}]
    set cs2 [expr {$cs + 0.075}]
    set gr [expr {$cs2 + $half}]
    set cr [expr {$gr + $half}]
    set ys [lone_fingers $name [list $ln $gl [list $outl VGND] 0 $lp $gl [list $outl VPWR] 0.125 \
        $rn $gr [list VGND $outr] 0 $rp $gr [list VPWR $outr] 0]]
    lassign [dict get $ys $ln] lnlo lnhi
    lassign [dict get $ys $lp] lplo lphi
    lassign [dict get $ys $rn] rnlo rnhi
    lassign [dict get $ys $rp] rplo rphi
    # Columns
    vli $outl 0 [expr {$lnlo - 0.02}] [expr {$lphi + 0.02}]
    vli $outr $cr [expr {$rnlo - 0.02}] [expr {$rphi + 0.02}]
    rect li VGND [expr {$cs - 0.085}] 0 [expr {$cs2 + 0.085}] [expr {max($lnhi, $rnhi) + 0.02}]
    rect li VPWR [expr {$cs - 0.085}] [expr {min($lplo, $rplo) - 0.02}] [expr {$cs2 + 0.085}] [zoted::tpl height]
    # The left gates' contacts, 0.17 of li clear of the supply column
    set xp [expr {$cs - 0.085 - 0.17 - 0.165}]
    set yn [expr {min([zoted::track_y [dict get $opt -nrow]], $lnlo - 0.275)}]
    if {$yn < 0.425 - 1e-9} { error "tdtb: $name's [string range $ln 1 end] leaves no room for its gate contact below it" }
    set yp ""
    for {set r 8} {$r < [zoted::tpl tracks]} {incr r} {
        if {[zoted::track_y $r] - 0.085 >= $lphi + 0.235 - 1e-9} { set yp [zoted::track_y $r]; break }
    }
    if {$yp eq "" || $yp > 4.705 + 1e-9} { error "tdtb: $name's [string range $lp 1 end] leaves no room for its gate contact above it" }
    rect poly $inl [expr {$gl - $l / 2.0}] [expr {$yn - 0.165}] [expr {$gl + $l / 2.0}] $lnlo
    rect poly $inl [expr {$xp - 0.135}] [expr {$yn - 0.165}] [expr {$gl + $l / 2.0}] [expr {$yn + 0.165}]
    polycontact $inl $xp $yn
    rect poly $inl [expr {$gl - $l / 2.0}] $lphi [expr {$gl + $l / 2.0}] [expr {$yp + 0.165}]
    rect poly $inl [expr {$xp - 0.135}] [expr {$yp - 0.165}] [expr {$gl + $l / 2.0}] [expr {$yp + 0.165}]
    polycontact $inl $xp $yp
    foreach y [list $yn $yp] {
        rect mcon $inl [expr {$xp - 0.085}] [expr {$y - 0.085}] [expr {$xp + 0.085}] [expr {$y + 0.085}]
        rect m1 $inl [expr {$xp - 0.145}] [expr {$y - 0.115}] [expr {$xp + 0.145}] [expr {$y + 0.115}]
    }
    rect m1 $inl [expr {$xp - 0.07}] $yn [expr {$xp + 0.07}] $yp
    # The right gate across the gap, its contact over the shared column
    set xr [expr {($cs + $cs2) / 2.0}]
    rect poly $inr [expr {$gr - $l / 2.0}] $rnhi [expr {$gr + $l / 2.0}] $rplo
    rect poly $inr [expr {$xr - 0.165}] [expr {$yhigh - 0.135}] [expr {$gr + $l / 2.0}] [expr {$yhigh + 0.135}]
    polycontact $inr $xr $yhigh h
    ap outl kind col net $outl x 0 ylo [expr {$lnlo - 0.02}] yhi [expr {$lphi + 0.02}]
    ap outr kind col net $outr x $cr ylo [expr {$rnlo - 0.02}] yhi [expr {$rphi + 0.02}]
    ap inl kind m1 net $inl x $xp y $yn
    ap inlp kind m1 net $inl x $xp y $yp
    ap inr kind pad net $inr x $xr y $yhigh
    return [finish_island]
}

# Two inverters of one input on one diffusion, one finger each, sharing
# their supply column between the gates: the left output's column, the
# supply, the right output's column.  The gates are joined by a poly bar on
# the upper level with the input contact over the supply column, and each
# output column is taken across the gap on li.  Both inverters' n-devices
# must match, as must their p-devices.
proc tdtb::twin {name ln lp rn rp} {
    variable yhigh
    island_new $name
    set in [d $ln g]
    foreach {a b} [list $ln $rn $lp $rp] {
        foreach key {w l model} {
            if {[d $a $key] ne [d $b $key]} { error "tdtb: $name's [string range $a 1 end] and [string range $b 1 end] differ in $key" }
        }
    }
    foreach dv [list $ln $lp $rn $rp] {
        if {[d $dv nf] != 1} { error "tdtb: $name's [string range $dv 1 end] has more than one finger" }
        if {[d $dv g] ne $in} { error "tdtb: $name's inverters differ in input" }
    }
    set outl [d $ln d]; set outr [d $rn d]
    if {[d $lp d] ne $outl || [d $rp d] ne $outr} { error "tdtb: $name's n and p devices differ in output" }
    if {$outl eq $outr} { error "tdtb: $name's two inverters drive one net, $outl" }
    set wn [d $ln w]; set wp [d $lp w]; set l [d $ln l]
    if {[d $lp l] != $l} { error "tdtb: $name's n and p gates differ in length" }
    lassign [nrow $wn] yn tall
    if {$tall} { error "tdtb: $name's n-devices are too wide for a gate bar in the gap" }
    set yp [prow $wp]
    set pitch [zl::finger_pitch 1 $l]
    set g0 [expr {0.29 + $l / 2.0}]
    set g1 [expr {$g0 + $pitch}]
    set c0 [expr {$g0 - $pitch / 2.0}]
    set cs [expr {$g0 + $pitch / 2.0}]
    set c1 [expr {$g1 + $pitch / 2.0}]
    device [d $ln model] $g0 $yn $wn $l 1 [list $outl VGND] $in
    device [d $rn model] $g1 $yn $wn $l 1 [list VGND $outr] $in
    device [d $lp model] $g0 $yp $wp $l 1 [list $outl VPWR] $in
    device [d $rp model] $g1 $yp $wp $l 1 [list VPWR $outr] $in
    set ntopd [expr {$yn + $wn / 2.0}]
    set pbotd [expr {$yp - $wp / 2.0}]
    foreach g [list $g0 $g1] {
        rect poly $in [expr {$g - $l / 2.0}] $ntopd [expr {$g + $l / 2.0}] $pbotd
    }
    rect poly $in [expr {$g0 - $l / 2.0}] [expr {$yhigh - 0.135}] [expr {$g1 + $l / 2.0}] [expr {$yhigh + 0.135}]
    polycontact $in $cs $yhigh h
    # The supply column to both rails, the outputs across the gap
    vli VGND $cs 0 [expr {$ntopd + 0.02}]
    vli VPWR $cs [expr {$pbotd - 0.02}] [zoted::tpl height]
    set ylo [expr {$yn - $wn / 2.0 - 0.02}]
    set yhi [expr {$yp + $wp / 2.0 + 0.02}]
    vli $outl $c0 $ylo $yhi
    vli $outr $c1 $ylo $yhi
    ap in kind pad net $in x $cs y $yhigh
    ap outl kind col net $outl x $c0 ylo $ylo yhi $yhi
    ap outr kind col net $outr x $c1 ylo $ylo yhi $yhi
    return [finish_island]
}

# Whether an inverter can share a transmission gate's diffusions: gates of
# one length, and an n-device short enough to stand at the common top
proc tdtb::shares {ndev pdev in_n in_p} {
    variable ntop; variable nbot
    foreach {a b} [list $ndev $in_n $pdev $in_p] {
        if {[d $a l] != [d $b l]} { return 0 }
    }
    return [expr {[d $in_n w] <= $ntop - $nbot + 1e-9}]
}

# N1 with P1 above it to its left, sharing the column of K, which is taken
# across the gap on li.  N1's gate contact sits over its right column on
# the upper level (beside it when N1 is too wide).  P1's gates are joined
# by a poly bar above its diffusion, and the one next to K comes down to
# P1's contact over its first VPWR column on the lower level.  N2 (VGND,
# its gate, NS) stands under P1's far fingers, its gate contact over its
# VGND column on the lower level; NS runs on li below N1 to N1's right
# column.
proc tdtb::stack {name n1 p1 n2} {
    variable ylow; variable yhigh
    island_new $name
    set l1 [d $n1 l]; set w1 [d $n1 w]; set lp [d $p1 l]; set wp [d $p1 w]
    if {[d $n1 d] ne [d $p1 d]} { error "tdtb: $name's devices share no drain" }
    set k [d $n1 d]
    set ns [d $n1 s]
    if {$ns ni [list [d $n2 d] [d $n2 s]] || "VGND" ni [list [d $n2 d] [d $n2 s]]} {
        error "tdtb: $name's [string range $n2 1 end] does not stand between $ns and VGND"
    }
    lassign [nrow $w1] yn tall
    set yp [prow $wp]
    set c1 [expr {0.145 + $l1 / 2.0}]
    set cp [expr {0.145 + $lp / 2.0}]
    set xp [expr {-$c1 - $cp}]
    # A wide N1 reaches up beside P1's gate: P1 moves out until its gate
    # clears N1's diffusion by 0.075, its K column beside N1's
    if {$tall} { set xp [expr {min($xp, -($c1 + 0.145 + 0.075 + $lp / 2.0))}] }
    device [d $n1 model] 0 $yn $w1 $l1 1 [list $k $ns] [d $n1 g]
    # P1's fingers leftward from the shared column: columns alternate K and
    # VPWR; the K columns beyond the first are joined on li on the upper
    # gap level
    set nfp [d $p1 nf]
    set pitch [expr {2.0 * $cp}]
    set x0 [expr {$xp + $cp}]
    set pnet [list $k [d $p1 s]]
    for {set j 0} {$j < $nfp} {incr j} {
        set xg [expr {$x0 - $cp - $j * $pitch}]
        device [d $p1 model] $xg $yp $wp $lp 1 [list [lindex $pnet [expr {($j + 1) % 2}]] [lindex $pnet [expr {$j % 2}]]] [d $p1 g]
        lappend pgates $xg
    }
    set nlo [expr {$yn - $w1 / 2.0 - 0.02}]
    set nhi [expr {$yn + $w1 / 2.0 + 0.02}]
    set plo [expr {$yp - $wp / 2.0 - 0.02}]
    set phi [expr {$yp + $wp / 2.0 + 0.02}]
    rect li $k [expr {min(-$c1, $x0) - 0.085}] $nlo [expr {max(-$c1, $x0) + 0.085}] $phi
    set kfar $x0
    for {set j 1} {$j <= $nfp} {incr j} {
        set x [expr {$x0 - $j * $pitch}]
        if {$j % 2} {
            vli VPWR $x $plo [zoted::tpl height]
        } else {
            vli $k $x [expr {$yhigh - 0.085}] $phi
            set kfar $x
        }
    }
    if {$kfar != $x0} { hli $k $kfar $x0 $yhigh }
    # N1's gate
    set beside [expr {$yhigh - 0.085 - 0.19 < $nhi - 0.02 - 1e-9}]
    set xg [expr {$beside ? $c1 + 0.42 : $c1}]
    set hr [expr {$beside ? 0.075 : 0.135}]
    rect poly [d $n1 g] [expr {-$l1 / 2.0}] [expr {$nhi - 0.02}] [expr {$l1 / 2.0}] [expr {$yhigh + $hr}]
    rect poly [d $n1 g] [expr {-$l1 / 2.0}] [expr {$yhigh - $hr}] $xg [expr {$yhigh + $hr}]
    polycontact [d $n1 g] $xg $yhigh h
    # P1's gates: a bar 0.08 above the diffusion, 0.15 high, under the VPWR
    # rail; the gate next to K down to the contact under the first VPWR
    # column
    set ptopd [expr {$phi - 0.02}]
    foreach g $pgates {
        rect poly [d $p1 g] [expr {$g - $lp / 2.0}] $ptopd [expr {$g + $lp / 2.0}] [expr {$ptopd + 0.23}]
    }
    rect poly [d $p1 g] [expr {[lindex $pgates end] - $lp / 2.0}] [expr {$ptopd + 0.08}] [expr {[lindex $pgates 0] + $lp / 2.0}] [expr {$ptopd + 0.23}]
    set xq [expr {$x0 - $pitch}]
    set g0 [lindex $pgates 0]
    rect poly [d $p1 g] [expr {$g0 - $lp / 2.0}] [expr {$ylow - 0.135}] [expr {$g0 + $lp / 2.0}] [expr {$plo + 0.02}]
    rect poly [d $p1 g] [expr {$xq - 0.135}] [expr {$ylow - 0.135}] [expr {$g0 + $lp / 2.0}] [expr {$ylow + 0.135}]
    polycontact [d $p1 g] $xq $ylow h
    # N2: its gate's poly 0.21 clear of P1's contact poly, its diffusion
    # 0.27 clear of N1's
    set l2 [d $n2 l]; set w2 [d $n2 w]
    lassign [nrow $w2] y2 tall2
    if {$tall2} { error "tdtb: $name's [string range $n2 1 end] is too wide to stand under P1" }
    set c2 [expr {0.145 + $l2 / 2.0}]
    set g2 [expr {min(-$c1 - 0.145 - 0.27 - 0.145 - $c2, $xq - 0.165 - 0.21 - $l2 / 2.0)}]
    device [d $n2 model] $g2 $y2 $w2 $l2 1 [list VGND $ns] [d $n2 g]
    set lo2 [expr {$y2 - $w2 / 2.0 - 0.02}]
    set hi2 [expr {$y2 + $w2 / 2.0 + 0.02}]
    set xv [expr {$g2 - $c2}]
    set xs [expr {$g2 + $c2}]
    vli VGND $xv 0 $hi2
    set xpad [expr {min($xv, $xq - 0.165 - 0.21 - 0.165)}]
    rect poly [d $n2 g] [expr {$g2 - $l2 / 2.0}] [expr {$hi2 - 0.02}] [expr {$g2 + $l2 / 2.0}] [expr {$ylow + 0.135}]
    rect poly [d $n2 g] $xpad [expr {$ylow - 0.135}] [expr {$g2 + $l2 / 2.0}] [expr {$ylow + 0.135}]
    polycontact [d $n2 g] $xpad $ylow h
    # NS on li 0.55 above the cell's foot, below N1
    set yns 0.55
    vli $ns $xs [expr {$yns - 0.085}] $hi2
    vli $ns $c1 [expr {$yns - 0.085}] $nhi
    hli $ns $xs $c1 $yns
    ap k kind col net $k x [expr {-$c1}] ylo $nlo yhi $phi
    ap ngate kind pad net [d $n1 g] x $xg y $yhigh
    ap pgate kind pad net [d $p1 g] x $xq y $ylow
    ap n2gate kind pad net [d $n2 g] x $xpad y $ylow
    return [finish_island]
}

# A lone n- or p-device.  -left names the net of its left column.  Its
# gate contact goes on LEVEL, -pad gate (over the gate), left or right (over
# that column), or outleft or outright (beside the diffusion, where a column
# taken across the gap leaves room).  A contact that would come within 0.19
# of the diffusion moves beside it on the same side.
proc tdtb::single {name dev args} {
    variable ylow; variable yhigh
    island_new $name
    set opt [dict merge {-level high -pad gate} $args]
    set left [d $dev s]; set right [d $dev d]
    if {[dict exists $opt -left] && [dict get $opt -left] ne $left} { lassign [list $right $left] left right }
    set w [d $dev w]; set l [d $dev l]; set g [d $dev g]
    set level [expr {[dict get $opt -level] eq "low" ? $ylow : $yhigh}]
    set isn [string match nfet* [d $dev model]]
    if {$isn} {
        lassign [nrow $w] y tall
        if {$tall && $level == $ylow} { error "tdtb: $name is too wide for a gate contact on the lower level" }
    } else {
        set y [prow $w]
    }
    lassign [device [d $dev model] 0 $y $w $l 1 [list $left $right] $g] cols
    set c [lindex $cols 1]
    set lo [expr {$y - $w / 2.0}]
    set hi [expr {$y + $w / 2.0}]
    set pad [dict get $opt -pad]
    set clear [expr {$isn ? ($level - 0.085 - 0.19 >= $hi - 1e-9) : ($level + 0.085 + 0.235 <= $lo + 1e-9)}]
    if {!$clear && $pad in {gate right}} { set pad outright }
    if {!$clear && $pad eq "left"} { set pad outleft }
    set xg [dict get [dict create gate 0 left [expr {-$c}] right $c \
        outleft [expr {-$c - 0.42}] outright [expr {$c + 0.42}]] $pad]
    # A run as tall as the contact's poly where the contact is near the gate,
    # so that no notch is left; a thin one to a contact beside the
    # diffusion, which clears a wide device's top by 0.075
    set hr [expr {[string match out* $pad] ? 0.075 : 0.135}]
    if {$isn} {
        rect poly $g [expr {-$l / 2.0}] $hi [expr {$l / 2.0}] [expr {$level + $hr}]
    } else {
        rect poly $g [expr {-$l / 2.0}] [expr {$level - $hr}] [expr {$l / 2.0}] $lo
    }
    rect poly $g [expr {min(0, $xg) - $l / 2.0}] [expr {$level - $hr}] [expr {max(0, $xg) + $l / 2.0}] [expr {$level + $hr}]
    polycontact $g $xg $level h
    set h [zoted::tpl height]
    foreach x $cols net [list $left $right] side {left right} {
        set ylo [expr {$lo - 0.02}]; set yhi [expr {$hi + 0.02}]
        if {$net eq "VGND"} { vli VGND $x 0 $yhi }
        if {$net eq "VPWR"} { vli VPWR $x $ylo $h }
        # -reach {SIDE Y} takes a column's li across the gap to Y
        if {[dict exists $opt -reach] && [lindex [dict get $opt -reach] 0] eq $side} {
            set y [lindex [dict get $opt -reach] 1]
            vli $net $x [expr {min($y, $ylo)}] [expr {max($y, $yhi)}]
            set ylo [expr {min($y, $ylo)}]; set yhi [expr {max($y, $yhi)}]
        }
        ap $side kind col net $net x $x ylo $ylo yhi $yhi
    }
    ap gate kind pad net $g x $xg y $level
    return [finish_island]
}

# Two-input NAND on one diffusion: n-devices in series from the output
# (left column) to VGND, p-devices in parallel.  The left gate's contact
# sits beyond the output column, the right gate's over the right column,
# both on the upper level.
proc tdtb::nand {name nout nin pout pin} {
    variable yhigh
    island_new $name
    set out [d $nout d]
    set mid [d $nout s]
    foreach a {w l model} {
        if {[d $nout $a] ne [d $nin $a] || [d $pout $a] ne [d $pin $a]} { error "tdtb: $name's devices differ in $a" }
    }
    set wn [d $nout w]; set wp [d $pout w]; set l [d $nout l]
    lassign [nrow $wn] yn tall
    set yp [prow $wp]
    # The CLK gate's contact goes below the n-diffusions; a wide pair rises
    # for it as far as the contacts on the upper gap level allow (0.19)
    set ntopd [expr {$yn + $wn / 2.0}]
    set lift [expr {min($yhigh - 0.085 - 0.19, 0.735 + 0.275 + $wn) - $ntopd}]
    if {!$tall && $lift > 0} { set yn [expr {$yn + $lift}] }
    # Two single fingers abutted on their shared contact
    set pitch [zl::finger_pitch 1 $l]
    set g1 [expr {0.29 + $l / 2.0}]
    set g2 [expr {$g1 + $pitch}]
    device [d $nout model] $g1 $yn $wn $l 1 [list $out $mid] [d $nout g]
    device [d $nin model] $g2 $yn $wn $l 1 [list $mid VGND] [d $nin g]
    device [d $pout model] $g1 $yp $wp $l 1 [list $out VPWR] [d $pout g]
    device [d $pin model] $g2 $yp $wp $l 1 [list VPWR $out] [d $pin g]
    set c0 [expr {$g1 - $pitch / 2.0}]
    set c1 [expr {$g1 + $pitch / 2.0}]
    set c2 [expr {$g2 + $pitch / 2.0}]
    set nlo [expr {$yn - $wn / 2.0 - 0.02}]
    set nhi [expr {$yn + $wn / 2.0 + 0.02}]
    set plo [expr {$yp - $wp / 2.0 - 0.02}]
    set phi [expr {$yp + $wp / 2.0 + 0.02}]
    foreach g [list $g1 $g2] dv [list $nout $nin] {
        rect poly [d $dv g] [expr {$g - $l / 2.0}] [expr {$nhi - 0.02}] [expr {$g + $l / 2.0}] [expr {$plo + 0.02}]
    }
    column $c0 $out $out $nlo $nhi $plo $phi
    column $c1 $mid VPWR $nlo $nhi $plo $phi
    column $c2 VGND $out $nlo $nhi $plo $phi
    # The left gate's contact below the n-diffusion when there is room,
    # else beyond the output column
    set ya [expr {min([zoted::track_y 2], $nlo + 0.02 - 0.275)}]
    if {$ya >= 0.735 - 1e-9} {
        set xa $g1
        rect poly [d $nout g] [expr {$g1 - $l / 2.0}] $ya [expr {$g1 + $l / 2.0}] [expr {$nlo + 0.02}]
        polycontact [d $nout g] $xa $ya
    } else {
        set xa [expr {$c0 - 0.42}]
        set ya $yhigh
        rect poly [d $nout g] [expr {$xa - 0.135}] [expr {$yhigh - 0.135}] [expr {$g1 + $l / 2.0}] [expr {$yhigh + 0.135}]
        polycontact [d $nout g] $xa $yhigh
    }
    rect poly [d $nin g] [expr {$g2 - $l / 2.0}] [expr {$yhigh - 0.135}] [expr {$c2 + 0.135}] [expr {$yhigh + 0.135}]
    polycontact [d $nin g] $c2 $yhigh h
    ap out kind col net $out x $c0 ylo $nlo yhi $phi nhi $nhi plo $plo
    ap outp kind col net $out x $c2 ylo $plo yhi $phi
    ap mid kind col net $mid x $c1 ylo $nlo yhi $nhi
    ap a kind pad net [d $nout g] x $xa y $ya
    ap b kind pad net [d $nin g] x $c2 y $yhigh
    return [finish_island]
}

# Reflect an island about x = 0
proc tdtb::mirror {island} {
    set ops {}
    foreach op [dict get $island ops] {
        switch -- [lindex $op 0] {
            dev { lset op 2 [expr {-[lindex $op 2]}] }
            rect { lassign $op - l n x1 y1 x2 y2; set op [list rect $l $n [expr {-$x2}] $y1 [expr {-$x1}] $y2] }
        }
        lappend ops $op
    }
    dict set island ops $ops
    dict set island rects [lmap r [dict get $island rects] {
        lassign $r l n x1 y1 x2 y2
        list $l $n [expr {-$x2}] $y1 [expr {-$x1}] $y2
    }]
    dict for {name p} [dict get $island aps] {
        dict set island aps $name x [expr {-[dict get $p x]}]
    }
    return $island
}

proc tdtb::finish_island {} {
    variable cur
    return $cur
}

proc tdtb::find {i} {
    upvar group group
    while {$group($i) != $i} { set i $group($i) }
    return $i
}

# ---------------------------------------------------------------------------
# The XOR: the signed-off zoted__xor2_2, read from its GDS and flattened in.
# Its shapes, read back from a scratch .mag, take part in packing and in the
# spacing check.

proc tdtb::xor_island {gds} {
    variable cur
    island_new XPG
    set scratch [file join $zl::outdir scratch]
    file mkdir $scratch
    gds read $gds
    load zoted__xor2_2 -silent
    select top cell
    set bb [box values]
    # Its labels would name nets of this cell
    box values [lindex $bb 0] [lindex $bb 1] [lindex $bb 2] [lindex $bb 3]
    erase labels
    set here_dir [pwd]
    cd $scratch
    save zoted__xor2_2
    cd $here_dir
    set f [open [file join $scratch zoted__xor2_2.mag]]
    set text [read $f]
    close $f
    set scale 0.005
    regexp {magscale\s+(\d+)\s+(\d+)} $text -> a b
    set scale [expr {0.01 * $a / $b}]
    set layers [dict create locali li metal1 m1 viali {li m1} poly poly polycont {poly li} \
        ndiff ndiff ndiffc {ndiff li} nmos {ndiff poly} nmoslvt {ndiff poly} \
        pdiff pdiff pdiffc {pdiff li} pmos {pdiff poly} pmoshvt {pdiff poly}]
    set layer ""
    set h [zoted::tpl height]
    set found {}
    foreach line [split $text "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {![regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} continue
        if {![dict exists $layers $layer]} continue
        set r [lmap v [list $x1 $y1 $x2 $y2] {snap [expr {$v * $scale}]}]
        # Rails and straps are the cell's own
        if {[lindex $r 3] <= 0.5 || [lindex $r 1] >= $h - 0.5} continue
        foreach kind [dict get $layers $layer] { lappend found [list $kind {*}$r] }
    }
    # Nets of the XOR's own shapes: touching shapes of a layer are one net,
    # which is a supply where it meets a strap and a port where the
    # generator puts it
    set r6 [zoted::track_y 6]; set r7 [zoted::track_y 7]
    set named [list m1 0.35 $r6 D  m1 5.60 $r7 DD  li [zoted::site_x 14] $r7 PULSE]
    set n [llength $found]
    for {set i 0} {$i < $n} {incr i} { set group($i) $i }
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $found $i] la ax1 ay1 ax2 ay2
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            lassign [lindex $found $j] lb bx1 by1 bx2 by2
            if {$la ne $lb || $bx1 > $ax2 || $ax1 > $bx2 || $by1 > $ay2 || $ay1 > $by2} continue
            set group([find $i]) [find $j]
        }
    }
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $found $i] la x1 y1 x2 y2
        set root [find $i]
        if {$y1 <= 0.171} { set net($root) VGND }
        if {$y2 >= $h - 0.171} { set net($root) VPWR }
        foreach {lp px py pn} $named {
            if {$la eq $lp && $px >= $x1 && $px <= $x2 && $py >= $y1 && $py <= $y2} { set net($root) $pn }
        }
    }
    for {set i 0} {$i < $n} {incr i} {
        set root [find $i]
        dict lappend cur rects [linsert [lindex $found $i] 1 [expr {[info exists net($root)] ? $net($root) : "xor"}]]
    }
    dict lappend cur ops [list xor]
    # Ports and pins as the generator draws them (cells/xor2/xor2.tcl)
    ap a kind m1 net D x 0.35 y $r6
    ap b kind m1 net DD x 5.60 y $r7
    ap x kind li net PULSE x [zoted::site_x 14] y $r7
    dict set cur width [expr {16 * [zoted::tpl site_w]}]
    return $cur
}

# ---------------------------------------------------------------------------
# Packing: each island goes as far left as the spacing rules allow against
# every island already placed and the cell's left side.

proc tdtb::need {a b} {
    variable rule
    lassign $a la na
    lassign $b lb nb
    if {[dict exists $rule $la] && $la eq $lb} { return [dict get $rule $la] }
    if {[dict exists $rule [list $la $lb]]} { return [dict get $rule [list $la $lb]] }
    if {[dict exists $rule [list $lb $la]]} { return [dict get $rule [list $lb $la]] }
    return ""
}

proc tdtb::place {island} {
    variable islands; variable edge

    set x 0
    foreach r [dict get $island rects] {
        lassign $r layer net x1 y1 x2 y2
        if {[dict exists $edge $layer]} { set x [expr {max($x, [dict get $edge $layer] - $x1)}] }
    }
    foreach other $islands {
        set ox [dict get $other x]
        foreach a [dict get $other rects] {
            lassign $a la na ax1 ay1 ax2 ay2
            set ax1 [expr {$ax1 + $ox}]; set ax2 [expr {$ax2 + $ox}]
            foreach b [dict get $island rects] {
                lassign $b lb nb bx1 by1 bx2 by2
                set s [need $a $b]
                if {$s eq ""} continue
                if {$by1 >= $ay2 + $s - 1e-9 || $ay1 >= $by2 + $s - 1e-9} continue
                if {$ax2 + $s - $bx1 > $x} { set why [list [dict get $other name] $la $na [format %.3f $ax2] $lb $nb $s] }
                set x [expr {max($x, $ax2 + $s - $bx1)}]
            }
        }
    }
    dict set island x [snap $x]
    # what holds the island where it is, for the log
    if {[info exists why]} { puts "tdtb: [dict get $island name] stands [lindex $why 6] from [lindex $why 0]'s [lindex $why 1] ([lindex $why 2]) with its [lindex $why 4] ([lindex $why 5])" }
    lappend islands $island
    return $island
}

# A pin on li at a site centre on row Y: the nearest site centre that a
# stub along Y from the access point reaches without crowding other li,
# clear of the cuts at a pad's centre.  Returns the pin's x.
proc tdtb::pinstub {net spec y} {
    variable shapes
    set p [at {*}$spec]
    set x [dict get $p x]
    set pitch [zoted::tpl li_pitch]
    set k0 [expr {round(($x - [zoted::tpl li_x0]) / $pitch)}]
    set tries {}
    foreach dk {0 -1 1 -2 2} { lappend tries [expr {$k0 + $dk}] }
    set tries [lsort -command [list apply {{x a b} {
        expr {abs([zoted::site_x $a] - $x) < abs([zoted::site_x $b] - $x) ? -1 : 1}
    }} $x] $tries]
    foreach k $tries {
        set xs [zoted::site_x $k]
        if {$xs < 0.23 - 1e-9 || $xs > $zl::width - 0.23 + 1e-9} continue
        # On a pad, beside its cut
        set level [expr {[dict get $p kind] eq "pad" && abs([dict get $p y] - $y) < 1e-6}]
        if {$level && abs($xs - $x) < 0.1} continue
        if {$level && abs($xs - $x) <= 0.165 + 1e-9} { return $xs }
        if {[dict get $p kind] eq "col" && ($y - 0.085 < [dict get $p ylo] || $y + 0.085 > [dict get $p yhi])} continue
        set rs [list [list li $net [expr {min($x, $xs) - 0.085}] [expr {$y - 0.085}] [expr {max($x, $xs) + 0.085}] [expr {$y + 0.085}]]]
        # From a pad on another row: li straight up or down to the row first
        if {[dict get $p kind] eq "pad" && abs([dict get $p y] - $y) > 1e-6} {
            set py [dict get $p y]
            lappend rs [list li $net [expr {$x - 0.085}] [expr {min($py, $y) - 0.085}] [expr {$x + 0.085}] [expr {max($py, $y) + 0.085}]]
        }
        set ok 1
        foreach r $rs {
            foreach sh $shapes {
                lassign $sh l n x1 y1 x2 y2
                if {$l ne "li" || $n eq $net} continue
                if {[lindex $r 2] < $x2 + 0.17 - 1e-6 && $x1 < [lindex $r 4] + 0.17 - 1e-6 && [lindex $r 3] < $y2 + 0.17 - 1e-6 && $y1 < [lindex $r 5] + 0.17 - 1e-6} { set ok 0; break }
            }
        }
        if {!$ok} continue
        foreach r $rs { paint li $net {*}[lrange $r 2 end] }
        return $xs
    }
    error "tdtb: no site centre on row y $y within reach of [join $spec .] for pin $net"
}

# An access point of a placed island, in cell coordinates
proc tdtb::at {name apname {key ""}} {
    variable islands
    foreach island $islands {
        if {[dict get $island name] ne $name} continue
        set p [dict get $island aps $apname]
        dict set p x [snap [expr {[dict get $p x] + [dict get $island x]}]]
        if {$key ne ""} { return [dict get $p $key] }
        return $p
    }
    error "tdtb: no island $name"
}

proc tdtb::right_edge {} {
    variable islands; variable edge
    set right 0
    foreach island $islands {
        set ox [dict get $island x]
        foreach r [dict get $island rects] {
            lassign $r layer net x1 y1 x2 y2
            if {[dict exists $edge $layer]} { set right [expr {max($right, $x2 + $ox + [dict get $edge $layer])}] }
        }
        if {[dict exists $island width]} { set right [expr {max($right, $ox + [dict get $island width])}] }
    }
    return $right
}

# ---------------------------------------------------------------------------
# Drawing in the cell

proc tdtb::paint {layer net x1 y1 x2 y2} {
    variable shapes
    set magic [dict get {li locali poly poly m1 metal1 mcon viali pc polycont} $layer]
    zl::rect $magic $x1 $y1 $x2 $y2
    lappend shapes [list $layer $net $x1 $y1 $x2 $y2]
}

proc tdtb::draw_islands {} {
    variable islands; variable shapes
    foreach island $islands {
        set ox [dict get $island x]
        foreach op [dict get $island ops] {
            switch -- [lindex $op 0] {
                dev {
                    lassign $op - model xc yc params
                    zl::device $model [expr {$xc + $ox}] $yc $params
                }
                rect {
                    lassign $op - layer net x1 y1 x2 y2
                    if {$layer in {li poly m1 mcon pc}} {
                        paint $layer $net [expr {$x1 + $ox}] $y1 [expr {$x2 + $ox}] $y2
                    }
                }
                xor {
                    box values [zl::um $ox] 0 [zl::um $ox] 0
                    getcell zoted__xor2_2 child 0 0
                    identify xpg
                    select cell xpg
                    flatten -doinplace xpg
                    select clear
                    # Its rail contacts sit on its own site grid: put the
                    # cell's in their place
                    set x1 [expr {$ox - 0.3}]
                    set x2 [expr {$ox + [dict get $island width] + 0.3}]
                    foreach y [list 0 [zoted::tpl height]] {
                        zl::setbox $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
                        erase viali
                        zl::rect metal1 $x1 [expr {$y - [zoted::tpl rail_w] / 2.0}] $x2 [expr {$y + [zoted::tpl rail_w] / 2.0}]
                        zl::rect locali $x1 [expr {$y - [zoted::tpl rail_li_w] / 2.0}] $x2 [expr {$y + [zoted::tpl rail_li_w] / 2.0}]
                        for {set k 0} {[zoted::site_x $k] < $zl::width} {incr k} {
                            set xs [zoted::site_x $k]
                            if {$xs < $x1 || $xs > $x2} continue
                            zl::rect viali [expr {$xs - 0.085}] [expr {$y - 0.085}] [expr {$xs + 0.085}] [expr {$y + 0.085}]
                        }
                    }
                }
            }
        }
        # Device shapes and the XOR's take part in the spacing check
        foreach r [dict get $island rects] {
            lassign $r layer net x1 y1 x2 y2
            if {$layer in {li poly m1}} {
                lappend shapes [list $layer $net [expr {$x1 + $ox}] $y1 [expr {$x2 + $ox}] $y2]
            }
        }
    }
}

# ---------------------------------------------------------------------------
# Wiring between islands.  met1 runs on track rows; li joins neighbours.

# An mcon with its met1 pad, 0.06 of met1 beyond the cut left and right
proc tdtb::via {net x y} {
    paint mcon $net [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    paint m1 $net [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
}

proc tdtb::hm1 {net x1 x2 y} { paint m1 $net [expr {min($x1,$x2) - 0.07}] [expr {$y - 0.07}] [expr {max($x1,$x2) + 0.07}] [expr {$y + 0.07}] }
proc tdtb::vm1 {net x y1 y2} { paint m1 $net [expr {$x - 0.07}] [expr {min($y1,$y2)}] [expr {$x + 0.07}] [expr {max($y1,$y2)}] }

# Reach row y from an access point: a column's li is stretched to it, a pad
# or an existing met1 point climbs to it on met1.  Returns the x of the drop.
proc tdtb::drop {p y} {
    set net [dict get $p net]
    set x [dict get $p x]
    switch -- [dict get $p kind] {
        col {
            set lo [expr {$y - 0.085}]; set hi [expr {$y + 0.085}]
            if {$lo < [dict get $p ylo] || $hi > [dict get $p yhi]} {
                paint li $net [expr {$x - 0.085}] [expr {min($lo, [dict get $p ylo])}] [expr {$x + 0.085}] [expr {max($hi, [dict get $p yhi])}]
            }
            via $net $x $y
        }
        pad - li {
            via $net $x [dict get $p y]
            if {abs($y - [dict get $p y]) > 1e-6} {
                vm1 $net $x [dict get $p y] $y
                via_pad $net $x $y
            }
        }
        m1 {
            vm1 $net $x [dict get $p y] $y
        }
    }
    return $x
}

proc tdtb::via_pad {net x y} {
    paint m1 $net [expr {$x - 0.07}] [expr {$y - 0.07}] [expr {$x + 0.07}] [expr {$y + 0.07}]
}

# A met1 run on track row ROW joining access points (island ap pairs)
proc tdtb::route {net row args} {
    set y [zoted::track_y $row]
    set xs {}
    foreach spec $args {
        set p [at {*}$spec]
        if {[dict get $p net] ne $net} { error "tdtb: [join $spec .] is [dict get $p net], not $net" }
        lappend xs [drop $p $y]
    }
    hm1 $net [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $y
    return $y
}

# A straight li wire, 0.17 wide, between two points in the cell
proc tdtb::lirun {net x1 y1 x2 y2} {
    paint li $net [expr {min($x1,$x2) - 0.085}] [expr {min($y1,$y2) - ($y1 == $y2 ? 0.085 : 0)}] \
        [expr {max($x1,$x2) + 0.085}] [expr {max($y1,$y2) + ($y1 == $y2 ? 0.085 : 0)}]
}

# li along a gap level between two access points
proc tdtb::lijoin {net y a b} {
    set pa [at {*}$a]; set pb [at {*}$b]
    foreach p [list $pa $pb] spec [list $a $b] {
        if {[dict get $p net] ne $net} { error "tdtb: [join $spec .] is [dict get $p net], not $net" }
        if {[dict get $p kind] eq "col" && ($y - 0.085 < [dict get $p ylo] || $y + 0.085 > [dict get $p yhi])} {
            error "tdtb: [join $spec .] does not reach y $y"
        }
    }
    paint li $net [expr {min([dict get $pa x], [dict get $pb x]) - 0.085}] [expr {$y - 0.085}] \
        [expr {max([dict get $pa x], [dict get $pb x]) + 0.085}] [expr {$y + 0.085}]
}

# ---------------------------------------------------------------------------
# Spacing check of li, poly and met1 between different nets: shorts and
# near misses that Magic's DRC would not name by net.
proc tdtb::check {} {
    variable shapes; variable rule
    set bad 0
    set n [llength $shapes]
    # A shape inside another of its layer and net adds nothing to their
    # union, so it makes no notch
    set inside {}
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $shapes $i] la na ax1 ay1 ax2 ay2
        foreach c $shapes {
            lassign $c lc nc cx1 cy1 cx2 cy2
            if {$lc eq $la && $nc eq $na && $c ne [lindex $shapes $i] && $cx1 <= $ax1 + 1e-6 && $cy1 <= $ay1 + 1e-6 && $cx2 >= $ax2 - 1e-6 && $cy2 >= $ay2 - 1e-6} {
                dict set inside $i 1
                break
            }
        }
    }
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $shapes $i] la na ax1 ay1 ax2 ay2
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            lassign [lindex $shapes $j] lb nb bx1 by1 bx2 by2
            if {$la ne $lb || $la ni {li poly m1}} continue
            if {[string match ~* $na] || [string match ~* $nb]} continue
            if {$na eq "xor" && $nb eq "xor"} continue
            set s [dict get $rule $la]
            set dx [expr {max($bx1 - $ax2, $ax1 - $bx2)}]
            set dy [expr {max($by1 - $ay2, $ay1 - $by2)}]
            # One net: only a gap narrower than the spacing that no other
            # shape fills (a notch) counts
            if {$na eq $nb} {
                if {[dict exists $inside $i] || [dict exists $inside $j]} continue
                if {!($dx > 1e-6 || $dy > 1e-6) || $dx >= $s - 1e-6 || $dy >= $s - 1e-6} continue
                set gx1 [expr {$dx > 0 ? min($ax2, $bx2) : max($ax1, $bx1)}]
                set gx2 [expr {$dx > 0 ? max($ax1, $bx1) : min($ax2, $bx2)}]
                set gy1 [expr {$dy > 0 ? min($ay2, $by2) : max($ay1, $by1)}]
                set gy2 [expr {$dy > 0 ? max($ay1, $by1) : min($ay2, $by2)}]
                set filled 0
                foreach c $shapes {
                    lassign $c lc nc cx1 cy1 cx2 cy2
                    if {$lc eq $la && $cx1 <= $gx1 + 1e-6 && $cx2 >= $gx2 - 1e-6 && $cy1 <= $gy1 + 1e-6 && $cy2 >= $gy2 - 1e-6} { set filled 1; break }
                }
                if {$filled} continue
            }
            if {$dx < $s - 1e-6 && $dy < $s - 1e-6} {
                puts "tdtb: $la $na ($ax1 $ay1 $ax2 $ay2) and $nb ($bx1 $by1 $bx2 $by2) [expr {max($dx,$dy) < 0 ? "overlap" : "too close"}]"
                incr bad
            }
        }
    }
    return $bad
}

# ---------------------------------------------------------------------------
# The cell.  Islands from the left: clock inverter and the latch, whose
# inverters face left so that D enters next to the pulse generator; pulse
# generator and XOR; P1, N1 and N2; the keeper; the reset-and-delay unit,
# facing left so that RP leaves next to the keeper.
#
# met1 rows: CLK 12 and 3 over the latch and 2 from TI to the NAND, CLKB 2
# and 13 over the latch, MB 8 and M 9, D 10 and DD 11 to the XOR, PULSE 7,
# K 9 and RP 3 over the switch and keeper, RP 9 from RB to the NAND.
proc tdtb::draw {} {
    variable here; variable cell; variable islands; variable shapes; variable dev
    variable ylow; variable yhigh
    read_cdl [file join $here zoted__tdtb_1.cdl]
    set xor [xor_island [file join $zl::outdir gds zoted__xor2_2.gds]]

    # Latch
    place [inverter CB XNCB XPCB -mirror 1]
    place [inverter LA XNLA XPLA -level low]
    place [latch LT XNQ XPQ XNLB XPLB XNTF XPTF XNTI XPTI]

    # Pulse generator
    place [inverter I6 XNI6 XPI6]
    place [tgate T3 XNT3 XPT3 -left X1 -npad left -tie 1]
    # I7 faces left, its input contact away from T3's spine
    place [inverter I7 XNI7 XPI7 -mirror 1]
    place $xor

    # Switching network
    place [stack SW XN1 XP1 XN2]

    # Keeper: ERROR's output stage I10 beside I9, which drives the loop's
    # node KB, sharing its supply column
    place [twin I9 XNI10 XPI10 XNI9 XPI9]
    if {![shares XNT2 XPT2 XNI8 XPI8]} { error "tdtb: I8 cannot share TG2's diffusions" }
    place [tgate T2 XNT2 XPT2 -left KF -nrow 3 -prow 11 -inv {XNI8 XPI8} -invside left]

    # Reset and delay, ending in the NAND's output column at the right side;
    # RB shares its supply column with I1
    place [pair RB XNRB XPRB XNI1 XPI1]
    place [tgate T1 XNT1 XPT1 -left R1 -npad left -tie 1]
    # I2 faces left, its input contact away from T1's spine
    place [inverter I2 XNI2 XPI2 -level low -mirror 1]
    set i3n [lsort -dictionary [lsearch -all -inline -regexp [dict keys $dev] {^XNI3\d+$}]]
    set i3p [lsort -dictionary [lsearch -all -inline -regexp [dict keys $dev] {^XPI3\d+$}]]
    place [inverter I3 $i3n $i3p]
    place [mirror [nand NAND XN4 XN3 XP3 XP2]]

    set pitch [zoted::tpl site_w]
    set sites [expr {int(ceil([right_edge] / $pitch - 1e-9))}]
    puts [format "tdtb: the islands end %.3f um from the left side" [right_edge]]
    zl::begin $cell $sites
    zl::rails
    set w $zl::width
    set h [zoted::tpl height]
    foreach y [list 0 $h] net {VGND VPWR} {
        lappend shapes [list li $net 0 [expr {$y - 0.17}] $w [expr {$y + 0.17}]]
        lappend shapes [list m1 $net 0 [expr {$y - 0.48}] $w [expr {$y + 0.48}]]
    }
    draw_islands

    # Neighbours on li
    lijoin D $yhigh {LT d} {I6 in}
    lijoin X1 $ylow {I6 out} {T3 left}
    lijoin KB $yhigh {I9 outr} {T2 in}
    lijoin R1 $ylow {RB outr} {T1 left}
    lijoin R3 $yhigh {I2 out} {I3 in}
    lijoin CLKLB $yhigh {I3 out} {NAND b}

    # RPB from T2's gate contact over the p-diffusions to RB's output
    set g [at T2 pgate]; set o [at RB outl]
    lirun RPB [dict get $o x] [dict get $o yhi] [dict get $o x] [dict get $g y]
    lirun RPB [dict get $g x] [dict get $g y] [dict get $o x] [dict get $g y]

    # met1
    route CLK 12 {CB in} {LT tfp}
    route CLK 3 {CB in} {LT tin}
    route CLK 2 {LT tin} {RB inr} {NAND a}
    route CLKB 2 {CB out} {LT tfn}
    route CLKB 13 {CB out} {LT tip}
    route MB 8 {LA out} {LT mb}
    route M 9 {LA in} {LT m}
    route D 10 {I6 in} {XPG a}
    route DD 11 {I7 out} {XPG b}
    route X2 9 {T3 right} {I7 in}
    route R2 8 {T1 right} {I2 in}
    set ypulse [route PULSE 7 {XPG x} {SW ngate}]
    set yk [route K 9 {SW k} {I9 in} {T2 right}]
    set yrp [route RP 3 {SW pgate} {T2 ngate} {RB inl}]
    route RP 9 {RB inl} {NAND outp} {NAND out}

    # Ports
    foreach {name specs} [list D [list {I6 in} $yhigh] CLK [list {CB in} $yhigh {LT tin} [at LT tin y]] \
                               CLKD [list {SW n2gate} $ylow] Q [list {LT q} $ylow] ERROR [list {I9 outl} $ylow]] {
        foreach {spec y} $specs {
            if {![catch {pinstub $name $spec $y} x]} break
        }
        if {![string is double -strict $x]} { error $x }
        set pin($name) [list $x $y]
    }
    set bad [check]
    if {$bad} { error "tdtb: $bad spacing faults between nets" }

    # Inner nets that benches probe, on metal
    foreach {net y a b} [list PULSE $ypulse {XPG x} {SW ngate} K $yk {SW k} {I9 in} RP $yrp {SW pgate} {T2 ngate}] {
        set x [expr {([at {*}$a x] + [at {*}$b x]) / 2.0}]
        zl::setbox $x $y $x $y
        label $net c metal1
    }

    # Implants: LVTN over the lower half but clear of each standard-Vt
    # n-gate by 0.18
    set holes {}
    foreach island $islands {
        foreach r [dict get $island rects] {
            lassign $r layer net x1 y1 x2 y2
            if {$layer eq "nfet"} {
                set ox [dict get $island x]
                lappend holes [list [expr {$x1 + $ox - 0.18}] [expr {$x2 + $ox + 0.18}]]
            }
        }
    }
    set boxes {}
    set x 0
    set top [expr {[zoted::tpl well_y] - 0.38}]
    foreach hole [lsort -real -index 0 $holes] {
        if {[lindex $hole 0] - $x >= 0.38} { lappend boxes $x [zoted::tpl implant_inset] [lindex $hole 0] $top }
        set x [lindex $hole 1]
    }
    if {$w - $x >= 0.38} { lappend boxes $x [zoted::tpl implant_inset] $w $top }
    # An lvt gate's own implant that stands higher than the box and nearer
    # a side than the implant spacing runs on to that side, so that it
    # leaves no notch against a neighbour's implant
    foreach island $islands {
        set ox [dict get $island x]
        foreach r [dict get $island rects] {
            lassign $r layer net x1 y1 x2 y2
            if {$layer ne "lvtn" || $y2 <= $top + 1e-9} continue
            set x1 [expr {$x1 + $ox}]; set x2 [expr {$x2 + $ox}]
            if {$w - $x2 < 0.38} { lappend boxes $x1 $y1 $w $y2 }
            if {$x1 < 0.38} { lappend boxes 0 $y1 $x2 $y2 }
        }
    }
    zl::hint LVTN $boxes

    # Ports in the schematic's order, so that a netlist reading them by
    # position (as the margin bench does) sees what the schematic says
    variable ports
    set signals [dict create D input CLK input CLKD input Q output ERROR output]
    if {[lsort $ports] ne [lsort [list {*}[dict keys $signals] VPWR VGND]]} {
        error "tdtb: the schematic's pins are '$ports', not D CLK CLKD Q ERROR VPWR VGND"
    }
    foreach name $ports {
        switch $name {
            VPWR { zl::pin VPWR metal1 [expr {$w / 2.0}] $h -use power -w $w -h [zoted::tpl rail_w] }
            VGND { zl::pin VGND metal1 [expr {$w / 2.0}] 0 -use ground -w $w -h [zoted::tpl rail_w] }
            default { zl::pin $name locali {*}$pin($name) -dir [dict get $signals $name] }
        }
    }
    puts "tdtb: $cell is $sites sites, [format %.2f $w] um wide"
    foreach island $islands {
        set xs {}
        foreach r [dict get $island rects] { lappend xs [lindex $r 2] [lindex $r 4] }
        set xs [lsort -real $xs]
        puts [format "tdtb: island %-5s at %6.2f, %5.2f wide" [dict get $island name] [expr {[dict get $island x] + [lindex $xs 0]}] [expr {[lindex $xs end] - [lindex $xs 0]}]]
    }
    zl::finish
}

# Under Magic the script draws the cell; a test that sets tdtb_procs_only
# before sourcing it reads the procedures alone
if {![info exists ::tdtb_procs_only]} { tdtb::draw }
