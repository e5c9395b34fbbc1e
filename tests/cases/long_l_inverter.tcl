# Long-gate inverter for tests/test_layout_long_l.tcl
# Run under Magic with ZOTED_CASES="L NF" and ZOTED_OUT a folder; it prints
# "RESULT L NF drc COUNT" and its devices as "DEVICE L NF ...".  One
# inverter a session: Magic has crashed writing a second cell's LEF after
# an extraction.

source [file join [file dirname [info script]] .. .. layout zoted.tcl]

foreach {l nf} $::env(ZOTED_CASES) {
    set name [string map {. p} "long_l_${l}_$nf"]

    # Draw one stage with its input wired on li1
    set pitch [zl::finger_pitch $nf $l]
    set sites [expr {int(ceil(($nf * $pitch + 0.29 + 0.27) / [zoted::tpl site_w] - 1e-9))}]
    zl::begin $name $sites
    zl::rails
    set stage [zl::inverter [expr {$zl::width / 2.0}] $nf -l $l -wn 0.42 -wp 1 -n nfet_01v8 -p pfet_01v8]
    set x0 [dict get $stage xin]
    set ybar [dict get $stage ybar]
    zl::rect locali [expr {$x0 - 0.165}] [expr {$ybar - 0.085}] [expr {$x0 + 0.165}] [expr {$ybar + 0.085}]
    zl::pin A locali $x0 $ybar -dir input
    zl::pin Y locali [dict get $stage xout_first] $ybar -dir output
    zl::pin VPWR metal1 [expr {$zl::width / 2.0}] [zoted::tpl height] -use power -w $zl::width -h [zoted::tpl rail_w]
    zl::pin VGND metal1 [expr {$zl::width / 2.0}] 0 -use ground -w $zl::width -h [zoted::tpl rail_w]
    set zl::outdir $::env(ZOTED_OUT)
    zl::finish

    # Check it and extract its devices
    select top cell
    drc catchup
    drc check
    drc catchup
    puts "RESULT $l $nf drc [drc list count total]"
    set here [pwd]
    cd $::env(ZOTED_OUT)
    extract all
    ext2spice lvs
    ext2spice
    cd $here
    set fd [open [file join $::env(ZOTED_OUT) $name.spice]]; set text [read $fd]; close $fd
    foreach line [regexp -all -inline -line {^X\S+ .*sky130_fd_pr__.*$} $text] { puts "DEVICE $l $nf $line" }
}
quit -noprompt
