# Clock delay cell layout

source [file join [file dirname [info script]] .. .. layout zoted.tcl]

# Device sizes (reports/dly4_sizing.md): the pull-ups are P1's own device
namespace eval dly {
    variable here [file dirname [file normalize [info script]]]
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

# Long-L delay cell: two stages, drawn from its schematic
namespace eval dly {
    # Devices as the schematic names them: drain, gate, source, body, kind
    variable long_devices {
        XN1 {AN A VGND VGND n} XP1 {AN A VPWR VPWR p}
        XN2 {X AN VGND VGND n} XP2 {X AN VPWR VPWR p}
    }
    variable long_pins {A X VPWR VGND}
    variable nmodels {nfet_01v8 nfet_01v8_lvt}
    # HVTP would have to stop 0.38 short of the sides, inside stage 1's
    # p-gate margin, so the p-devices are standard Vt only
    variable pmodels {pfet_01v8}
    # Track rows of the A and X pins
    variable low_row 6
    variable high_row 7
    # Least W and L of the kit's 1.8 V devices
    variable wmin 0.42
    variable lmin 0.15
}

# Read the schematic's four devices: model, W and L of each
proc dly::read_cdl {path cell} {
    variable long_devices; variable long_pins; variable nmodels; variable pmodels
    if {![file readable $path]} { error "dly: cannot read the schematic $path" }
    set f [open $path]
    set text [read $f]
    close $f
    regsub -all {\n\+} $text " " text
    set inside 0
    set found 0
    set devs [dict create]
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s+(.*)\$" $line -> pins]} {
            set pins [regexp -all -inline {\S+} $pins]
            if {$pins ne $long_pins} { error "dly: $cell's pins are '$pins', not '$long_pins'" }
            set inside 1
            set found 1
            continue
        }
        if {[regexp -nocase {^\.ends} $line]} { set inside 0; continue }
        if {!$inside || $line eq "" || [string index $line 0] eq "*"} continue
        set words [regexp -all -inline {\S+} $line]
        set name [string toupper [lindex $words 0]]
        if {![dict exists $long_devices $name]} { error "dly: $cell holds '$line', which is none of [dict keys $long_devices]" }
        if {[dict exists $devs $name]} { error "dly: $cell holds $name twice" }
        lassign [dict get $long_devices $name] d g s b kind
        if {[llength $words] != 8 || [lrange $words 1 4] ne [list $d $g $s $b]} {
            error "dly: $cell's line '$line' is not '$name $d $g $s $b MODEL w=W l=L'"
        }
        set model [lindex $words 5]
        if {![regexp {^sky130_fd_pr__(\w+)$} $model -> model] || $model ni [set ${kind}models]} {
            error "dly: $name's model '[lindex $words 5]' is none of [lmap m [set ${kind}models] {string cat sky130_fd_pr__ $m}]"
        }
        set params [dict create]
        foreach word [lrange $words 6 end] {
            if {![regexp {^(\w+)=(\S+)$} $word -> key value]} { error "dly: $name's '$word' is not KEY=VALUE" }
            dict set params [string tolower $key] $value
        }
        if {[lsort [dict keys $params]] ne {l w}} { error "dly: $name gives '[lrange $words 6 end]', not w= and l=" }
        dict for {key value} $params {
            if {![string is double -strict $value]} { error "dly: $name's $key '$value' is not a number" }
            # Devices centred on their gates land on the 5 nm grid only at
            # whole hundredths
            if {abs($value * 100 - round($value * 100)) > 1e-6} { error "dly: $name's $key $value is not a whole number of 0.01 um" }
        }
        dict set devs $name [dict create model $model w [dict get $params w] l [dict get $params l]]
    }
    if {!$found} { error "dly: $path holds no subcircuit $cell" }
    foreach name [dict keys $long_devices] {
        if {![dict exists $devs $name]} { error "dly: $cell has no device $name" }
    }
    return $devs
}

# Place the long-L cell from its devices.  The stages share their n-device
# supply column, so stage 1's output AN is the left column and X the right
# one; stage 1's p-device keeps its own supply contact one contact pitch
# left of stage 2's, on one diffusion.  In the gap, A's contact stands on
# stage 1's n-gate, which must be long enough to hold it and stage 1's
# p-gate, and AN's contact beside stage 2's gate under AN's run.  Returns
# the sites, the devices and every shape in cell coordinates.
proc dly::long_plan {devs} {
    variable wmin; variable lmin; variable low_row; variable high_row
    foreach name {XN1 XP1 XN2 XP2} key {n1 p1 n2 p2} {
        set model($key) [dict get $devs $name model]
        set w($key) [dict get $devs $name w]
        set l($key) [dict get $devs $name l]
        if {$w($key) < $wmin - 1e-9} { error "dly: $name's W $w($key) is below the kit's $wmin" }
        if {$l($key) < $lmin - 1e-9} { error "dly: $name's L $l($key) is below the kit's $lmin" }
    }

    # Limits of the shared diffusions and of the halves
    if {$model(n1) ne $model(n2)} { error "dly: XN1 and XN2 share a diffusion, so they must be one model, not $model(n1) and $model(n2)" }
    if {$w(n1) != $w(n2)} { error "dly: XN1 and XN2 share a contact column, so they must be one width, not $w(n1) and $w(n2)" }

    # Heights in the gap, top down: AN's run 0.17 under the p-contacts' li,
    # AN's contact with its li 0.08 past the cut up to the run's top, A's
    # contact with its li 0.08 past the cut 0.17 under the run, and the
    # n-diffusion 0.19 under A's cut.  The A and X pins keep their rows.
    set h [zoted::tpl height]
    set pbot [expr {[zoted::tpl well_y] + 0.18}]
    set an_top [expr {$pbot - 0.02 - 0.17}]
    set an_bot [expr {$an_top - 0.17}]
    set yc2 [expr {$an_top - 0.165}]
    set yc1 [expr {$an_bot - 0.17 - 0.165}]
    set ntop [expr {$yc1 - 0.085 - 0.19}]
    set ylow [zoted::track_y $low_row]
    set yhigh [zoted::track_y $high_row]
    set nroom [expr {$ntop - ([zoted::tpl rail_li_w] / 2.0 + 0.17 + 0.02)}]
    set proom [expr {$h - [zoted::tpl rail_li_w] / 2.0 - 0.17 - 0.02 - $pbot}]
    if {$w(n1) > $nroom + 1e-9} { error "dly: the n-devices' W $w(n1) is past the [format %.3f $nroom] um of the lower half" }
    foreach key {p1 p2} name {XP1 XP2} {
        if {$w($key) > $proom + 1e-9} { error "dly: $name's W $w($key) is past the [format %.3f $proom] um of the upper half" }
    }

    # Columns and gates, from S at 0: each gate 0.145 clear of its contacts
    set an_n [expr {-0.29 - $l(n1)}]
    set x_n [expr {0.29 + $l(n2)}]
    set x_p [expr {0.29 + $l(p2)}]
    set sp1 -0.34
    set an_p [expr {$sp1 - 0.29 - $l(p1)}]
    set g1n [list [expr {-0.145 - $l(n1)}] -0.145]
    set g1p [list [expr {$sp1 - 0.145 - $l(p1)}] [expr {$sp1 - 0.145}]]
    set l2 [expr {min($l(n2), $l(p2))}]
    set xmin [expr {min($x_n, $x_p)}]
    set xmax [expr {max($x_n, $x_p)}]

    # AN's contact as far right as li spacing to X allows; A's as far right
    # as poly spacing to AN's pad allows, which keeps it clear of AN's
    # column whenever XP1's gate lies over XN1's
    set c2 [expr {$xmin - 0.34}]
    set c1 [expr {$c2 - 0.135 - 0.21 - 0.135}]
    if {[lindex $g1p 0] < [lindex $g1n 0] - 1e-9} {
        error "dly: XP1's gate must lie over XN1's, so XN1's L $l(n1) must be at least [format %.2f [expr {$l(p1) + 0.34}]]"
    }
    set block [list [expr {min([lindex $g1p 0], $c1 - 0.135)}] [expr {max([lindex $g1p 1], $c1 + 0.135)}]]

    # Size the cell: the fewest sites that hold the diffusions 0.135 clear
    # of each side and a site centre for A on its row between AN's column
    # and AN's contact, the diffusions as near the middle as that allows
    set left [expr {min($an_n, $an_p) - 0.145}]
    set right [expr {$xmax + 0.145}]
    set span [expr {$right - $left}]
    set site [zoted::tpl site_w]
    set least [expr {int(ceil(($span + 0.27) / $site - 1e-9))}]
    set lo [expr {$an_n + 0.34}]
    set hi [expr {$c2 - 0.34}]
    set xa ""
    for {set sites $least} {$sites <= $least + 1 && $xa eq ""} {incr sites} {
        set width [expr {$sites * $site}]
        set middle [expr {($width - $span) / 2.0 - $left}]
        set steps [expr {int(floor(($width - $span - 0.27) / 2.0 / 0.005 + 1e-9))}]
        set offsets [list 0]
        for {set i 1} {$i <= $steps} {incr i} { lappend offsets $i -$i }
        foreach i $offsets {
            set s [expr {round($middle / 0.005 + $i) * 0.005}]
            for {set k 0} {[zoted::site_x $k] <= $s + $hi + 1e-9} {incr k} {
                set x [zoted::site_x $k]
                if {$x >= $s + $lo - 1e-9 && ($xa eq "" || abs($x - $s - $c1) < abs($xa - $s - $c1))} { set xa $x }
            }
            if {$xa ne ""} break
        }
    }
    incr sites -1
    if {$xa eq ""} { error "dly: no site centre for A between AN's column and AN's contact" }
    set a_left [expr {min($xa, $s + $c1) - 0.085}]
    set a_right [expr {max($xa, $s + $c1) + 0.085}]

    # X on the high row at the first site centre right of its column
    set k [expr {int(ceil(($s + $xmax - [zoted::tpl li_x0]) / [zoted::tpl li_pitch] - 1e-9))}]
    set xx [zoted::site_x $k]

    set yn [expr {$ntop - $w(n1) / 2.0}]
    set yp1 [expr {$pbot + $w(p1) / 2.0}]
    set yp2 [expr {$pbot + $w(p2) / 2.0}]
    set devices [list \
        [list $model(n1) [expr {$s - ($l(n1) + 0.29) / 2.0}] $yn $w(n1) $l(n1)] \
        [list $model(p1) [expr {$s + $sp1 - ($l(p1) + 0.29) / 2.0}] $yp1 $w(p1) $l(p1)] \
        [list $model(n2) [expr {$s + ($l(n2) + 0.29) / 2.0}] $yn $w(n2) $l(n2)] \
        [list $model(p2) [expr {$s + ($l(p2) + 0.29) / 2.0}] $yp2 $w(p2) $l(p2)]]

    # Stage 1's gate: p-gate down to the n-gate, A's pad above the n-gate
    set rel {}
    lappend rel [list poly {*}[lindex $g1p 0] $ntop {*}[lindex $g1p 1] $pbot]
    lappend rel [list poly [lindex $block 0] $ntop [lindex $block 1] [expr {$yc1 + 0.165}]]
    lappend rel [list polycont [expr {$c1 - 0.085}] [expr {$yc1 - 0.085}] [expr {$c1 + 0.085}] [expr {$yc1 + 0.085}]]

    # Stage 2's gate and AN's pad beside it
    lappend rel [list poly 0.145 $ntop [expr {0.145 + $l2}] $pbot]
    lappend rel [list poly [expr {$c2 - 0.135}] [expr {$yc2 - 0.165}] [expr {$c2 + 0.135}] [expr {$yc2 + 0.165}]]
    lappend rel [list poly $c2 [expr {$yc2 - 0.135}] [expr {0.145 + $l2}] [expr {$yc2 + 0.135}]]
    lappend rel [list polycont [expr {$c2 - 0.085}] [expr {$yc2 - 0.085}] [expr {$c2 + 0.085}] [expr {$yc2 + 0.085}]]

    # Join the p-diffusions between the two p supply contacts
    lappend rel [list pdiffusion [expr {$sp1 + 0.145}] $pbot -0.145 [expr {$pbot + min($w(p1), $w(p2))}]]

    # Supplies to the rails
    lappend rel [list locali -0.085 0 0.085 $yn]
    foreach x [list $sp1 0] y [list $yp1 $yp2] { lappend rel [list locali [expr {$x - 0.085}] $y [expr {$x + 0.085}] $h] }

    # Contacts' li, 0.08 past each above and below
    foreach c [list $c1 $c2] y [list $yc1 $yc2] {
        lappend rel [list locali [expr {$c - 0.085}] [expr {$y - 0.165}] [expr {$c + 0.085}] [expr {$y + 0.165}]]
    }

    # A along its row
    lappend rel [list locali [expr {$a_left - $s}] [expr {$ylow - 0.085}] [expr {$a_right - $s}] [expr {$ylow + 0.085}]]

    # AN across the gap and along its run to its contact
    lappend rel [list locali [expr {$an_n - 0.085}] $yn [expr {$an_n + 0.085}] $an_top]
    lappend rel [list locali [expr {$an_p - 0.085}] $an_bot [expr {$an_p + 0.085}] $yp1]
    lappend rel [list locali [expr {min($an_n, $an_p) - 0.085}] $an_bot [expr {$c2 + 0.085}] $an_top]

    # X across the gap and along its row to its pin
    lappend rel [list locali [expr {$x_n - 0.085}] $yn [expr {$x_n + 0.085}] [expr {$yhigh + 0.085}]]
    lappend rel [list locali [expr {$x_p - 0.085}] [expr {$yhigh - 0.085}] [expr {$x_p + 0.085}] $yp2]
    lappend rel [list locali [expr {$xmin - 0.085}] [expr {$yhigh - 0.085}] [expr {$xx - $s + 0.085}] [expr {$yhigh + 0.085}]]
    set shapes [lmap r $rel {
        lassign $r layer x1 y1 x2 y2
        list $layer [expr {$s + $x1}] $y1 [expr {$s + $x2}] $y2
    }]

    return [dict create sites $sites width [expr {$sites * $site}] s $s devices $devices shapes $shapes \
        a [list $xa $ylow] x [list $xx $yhigh] lvtn [expr {$model(n1) eq "nfet_01v8_lvt"}]]
}

# Draw the long-L cell from its schematic, by default the committed one
proc dly::draw_long {name {cdl ""}} {
    variable here
    if {$cdl eq ""} { set cdl [file join $here $name.cdl] }
    set plan [long_plan [read_cdl $cdl $name]]
    zl::begin $name [dict get $plan sites]
    zl::rails -lvtn [dict get $plan lvtn]
    set w $zl::width

    # Devices, then the gates, contacts and wiring around them
    foreach dev [dict get $plan devices] {
        lassign $dev model x y wd ld
        zl::device $model $x $y [list w $wd l $ld nf 1]
    }
    foreach shape [dict get $plan shapes] { zl::rect {*}$shape }

    # Clip the p-devices' own n-well at the cell's sides: stage 1's comes
    # within the generator's n-well margin of the left side
    set h [zoted::tpl height]
    foreach {x1 x2} [list -5 0 $w [expr {$w + 5}]] {
        zl::setbox $x1 -5 $x2 [expr {$h + 5}]
        erase nwell
    }

    # Label the ports
    zl::pin A locali {*}[dict get $plan a] -dir input
    zl::pin X locali {*}[dict get $plan x] -dir output
    zl::pin VPWR metal1 [expr {$w / 2.0}] [zoted::tpl height] -use power -w $w -h [zoted::tpl rail_w]
    zl::pin VGND metal1 [expr {$w / 2.0}] 0 -use ground -w $w -h [zoted::tpl rail_w]
    puts [format "dly: %s is %d sites, %.2f um wide" $name [dict get $plan sites] $w]
    zl::finish
}

# Under Magic the script draws both cells; a test that sets dly_procs_only
# before sourcing it reads the procedures alone
if {![info exists ::dly_procs_only]} {
    dly::draw zoted__dly4
    dly::draw_long zoted__dlyl
}
