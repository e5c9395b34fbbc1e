#!/usr/bin/env tclsh
# TDTB margin bench on the schematics, and the timing study

set root [file normalize [file join [file dirname [file normalize [info script]]] ..]]
source [file join $root spice ngspice.tcl]
source [file join $root benches tdtb_count.tcl]
source [file join $root sizing chain.tcl]

namespace eval margin {
    variable root $::root
    variable script [file join $::root benches tdtb_margin.tcl]
    variable deck [file join $::root benches tdtb_margin.sp]
    variable report [file join $::root reports tdtb_timing.md]
    variable out [file join $::root build tdtb_margin]
    # The cells the bench instantiates, and the XOR inside the latch; the
    # study takes the first three as signoff extracts them, as its own
    # spec runs do
    variable cells {inv/zoted__inv_4 clkbuf/zoted__clkbuf_8 dly/zoted__dly4 dly/zoted__dlyl xor2/zoted__xor2_2}
    variable extracted {zoted__inv_4 zoted__clkbuf_8 zoted__dly4 zoted__dlyl}
    variable use_extracted 0
    variable tdtb [file join $::root cells tdtb zoted__tdtb_1.cdl]
    # A chain for CLKD other than the deck's own ({DLY4 ?DLYL?}, see
    # sizing/chain.tcl), for the sizing's candidates; empty: the deck's chain
    variable stages ""
    # The four points at 0.5 V: corner and temperature (empty: the corner's own)
    variable points {tt_25 {tt ""} tt_m40 {tt -40} tt_100 {tt 100} ss_m40 {ss ""}}
    # The supply rows' points: corner, temperature and supply
    variable supply_points {
        tt_0v45_m40 {tt -40 0.45} tt_0v45_25 {tt 25 0.45} tt_0v45_100 {tt 100 0.45}
        tt_0v6_m40 {tt -40 0.6} tt_0v6_25 {tt 25 0.6} tt_0v6_100 {tt 100 0.6}
        tt_1v0_m40 {tt -40 1.0} tt_1v0_25 {tt 25 1.0} tt_1v0_100 {tt 100 1.0}
        tt_1v8_m40 {tt -40 1.8} tt_1v8_25 {tt 25 1.8} tt_1v8_100 {tt 100 1.8}
    }
    # Nets of the hand check's waveform
    variable wave {clk clkd f1 f2 d xdut.pulse}
}

# A corner's parameters from the specification's params = {name = value}
proc margin::params {corner} {
    set path $zoted::spice::limits
    set fd [open $path]; set text [read $fd]; close $fd
    regsub -all -line {#.*$} $text "" text
    foreach block [regexp -all -inline {\[\[corner\]\][^\[]*} $text] {
        if {![regexp {name\s*=\s*"([^"]+)"} $block -> name] || $name ne $corner} continue
        if {![regexp {params\s*=\s*\{([^\}]*)\}} $block -> body]} { return {} }
        set found [dict create]
        foreach {- key value} [regexp -all -inline {(\w+)\s*=\s*([^,\s]+)} $body] {
            if {![string is double -strict $value]} { error "margin: corner $corner: parameter $key = '$value' is not a number" }
            dict set found $key $value
        }
        return $found
    }
    error "margin: no corner '$corner' in $path"
}

# The netlists of the cells the bench instantiates: schematics from
# cells/, or from CELLDIR (one CELL.cdl each) where given, and the
# extracted ones where the bench asks for them
proc margin::cell_paths {{celldir ""}} {
    variable cells; variable root; variable extracted; variable use_extracted
    set paths {}
    foreach cell $cells {
        set name [file tail $cell]
        set path [file join $root cells $cell.cdl]
        if {$celldir ne ""} { set path [file join $celldir $name.cdl] }
        if {$use_extracted && $name in $extracted} {
            set path [file join $root build extracted $name.spice]
            if {![file readable $path]} { error "margin: no $path (run `make views` first)" }
        }
        if {![file readable $path]} { error "margin: cannot read $path" }
        lappend paths $path
    }
    return $paths
}

# The deck as a body for the project's driver, on the cells' netlists and
# the given latch schematic, with the corner's parameters
proc margin::body {corner tdtb {extra ""} {celldir ""}} {
    variable deck; variable stages
    if {![file readable $deck]} { error "margin: cannot read the deck $deck" }
    if {![file readable $tdtb]} { error "margin: cannot read the latch schematic $tdtb" }
    set b ""
    foreach path [cell_paths $celldir] { append b ".include \"$path\"\n" }
    append b ".include \"$tdtb\"\n"
    set fd [open $deck]; set lines [split [read $fd] \n]; close $fd
    if {![string match "\\**" [lindex $lines 0]]} { error "margin: $deck does not begin with a title line" }
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\s*\.end\s*$} $line]} break
        if {[string trim $line] eq "* Measure the probe"} { append b $extra }
        append b $line\n
    }
    dict for {key value} [params $corner] { append b ".param $key=$value\n" }
    if {$stages ne ""} { set b [zoted::chain::replace $b spice $stages] }
    return $b
}

# Every point of the specification's nominal rows: the four at 0.5 V and
# the supply rows'
proc margin::all_points {} {
    variable points; variable supply_points
    return [dict merge $points $supply_points]
}

# One run: the figures of benches/tdtb_count.tcl and the printed values,
# at the corner's supply or VDD
proc margin::run {name corner temp tdtb {extra ""} {vdd ""}} {
    variable out
    set t0 [clock milliseconds]
    set log [zoted::spice::run [file join $out $name] $name $corner [body $corner $tdtb $extra] $temp 1 0 $vdd]
    set values [tdtb::read_log [file join $out $name $name.log]]
    set result [tdtb::figures $values $tdtb::schedule]
    dict set result values $values
    dict set result seconds [expr {([clock milliseconds] - $t0) / 1000.0}]
    return $result
}

# A copy of the latch schematic with P1 as pfet_01v8, for the study only
proc margin::svt_copy {} {
    variable tdtb; variable out
    set fd [open $tdtb]; set text [read $fd]; close $fd
    set n [regsub -all -line {^(XP1(?:_\d+)? K RP VPWR VPWR sky130_fd_pr__)pfet_01v8_hvt } $text {\1pfet_01v8 } text]
    if {$n < 1} { error "margin: the latch schematic has no P1 line to change" }
    file mkdir $out
    set path [file join $out zoted__tdtb_1_p1_svt.cdl]
    set fd [open $path w]; puts -nonewline $fd $text; close $fd
    return $path
}

# Crossing times of a waveform column through LEVEL, by linear interpolation
proc margin::crossings {times volts level edge} {
    set found {}
    for {set i 1} {$i < [llength $times]} {incr i} {
        set a [lindex $volts [expr {$i - 1}]]
        set b [lindex $volts $i]
        if {($edge eq "rise" && $a < $level && $b >= $level) || ($edge eq "fall" && $a > $level && $b <= $level)} {
            set ta [lindex $times [expr {$i - 1}]]
            set tb [lindex $times $i]
            lappend found [expr {$ta + ($level - $a) / ($b - $a) * ($tb - $ta)}]
        }
    }
    return $found
}

# Columns of a wrdata file of NETS: time, then each net
proc margin::columns {file nets} {
    if {![file readable $file]} { error "margin: no waveform $file" }
    set fd [open $file]; set lines [split [string trim [read $fd]] \n]; close $fd
    set columns [dict create]
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 2 * [llength $nets]} { error "margin: a waveform line of $file has [llength $words] words" }
        dict lappend columns time [lindex $words 0]
        set k 0
        foreach net $nets { dict lappend columns $net [lindex $words [expr {2 * $k + 1}]]; incr k }
    }
    return $columns
}

# The hand check: t_d and the FO4 delay read off the waveform of the probe
# run that the bench measures them in
proc margin::hand_check {file vdd} {
    variable wave
    set columns [columns $file $wave]
    set half [expr {$vdd / 2.0}]
    set t [dict get $columns time]
    set clk [lindex [crossings $t [dict get $columns clk] $half rise] 0]
    set clkd [lindex [crossings $t [dict get $columns clkd] $half rise] 0]
    set f1f [lindex [crossings $t [dict get $columns f1] $half fall] 0]
    set f2r [lindex [crossings $t [dict get $columns f2] $half rise] 0]
    set f1r [lindex [crossings $t [dict get $columns f1] $half rise] 0]
    set f2f [lindex [crossings $t [dict get $columns f2] $half fall] 0]
    # PULSE's end after D's rise and after D's fall: its first fall past each
    set dr [lindex [crossings $t [dict get $columns d] $half rise] 0]
    set df [lindex [crossings $t [dict get $columns d] $half fall] 0]
    set pr ""; set pf ""
    foreach x [crossings $t [dict get $columns xdut.pulse] $half fall] {
        if {$dr ne "" && $pr eq "" && $x > $dr && ($df eq "" || $x < $df)} { set pr $x }
        if {$df ne "" && $pf eq "" && $x > $df} { set pf $x }
    }
    foreach v {clk clkd f1f f2r f1r f2f dr df pr pf} { if {[set $v] eq ""} { error "margin: the waveform has no $v crossing" } }
    set td [expr {$clkd - $clk}]
    set fo4 [expr {(($f2r - $f1f) + ($f2f - $f1r)) / 2.0}]
    return [dict create td_ns [expr {$td * 1e9}] fo4_ns [expr {$fo4 * 1e9}] clkd_fo4 [expr {$td / $fo4}] \
        pulse_rise_end_ns [expr {($pr - $dr) * 1e9}] pulse_fall_end_ns [expr {($pf - $df) * 1e9}]]
}

# The hand check's figures against the bench's, each within TOLERANCE
# (relative); CLKD's fall lags CLK's by 7 to 27 % more than its rise at
# the four points, so t_d from the wrong edges fails too
proc margin::agree {hand bench {tolerance 0.005}} {
    foreach name {td_ns fo4_ns clkd_fo4 pulse_rise_end_ns pulse_fall_end_ns} {
        if {![dict exists $hand $name] || ![dict exists $bench $name]} { error "margin: the hand check has no $name to compare" }
        zoted::spice::within "margin: the waveform's $name against the bench's" [dict get $hand $name] [dict get $bench $name] $tolerance
    }
}

proc margin::report {} {
    variable points; variable report; variable tdtb; variable out; variable wave
    set svt [svt_copy]
    set jobs {}
    foreach {point spec} $points {
        lappend jobs [list -run $point hvt] [list -run $point svt] [list -run $point drawn]
    }
    set done [zoted::spice::parallel $margin::script $jobs [zoted::spice::cores]]
    set results [dict create]
    dict for {job text} $done {
        lassign $job - point kind
        set path [file join $out $point-$kind.dict]
        set fd [open $path]; dict set results $point $kind [read $fd]; close $fd
    }
    lassign [zoted::spice::runinfo {benches/tdtb_margin.sp benches/tdtb_margin.tcl benches/tdtb_count.tcl cells/tdtb/zoted__tdtb_1.cdl cells/tdtb/clkd.tcl cells/tdtb/tdtb.tcl spice/ngspice.tcl}] head state
    set l {}
    lappend l "# TDTB_1 timing (0.5 V)" ""
    lappend l "Generated by benches/tdtb_margin.tcl from the bench benches/tdtb_margin.sp; do not edit by hand."
    lappend l "Run: `tclsh benches/tdtb_margin.tcl -report`, [clock format [clock seconds] -gmt 1 -format {%Y-%m-%d %H:%M:%S UTC}], commit $head, $state." ""
    lappend l "The bench runs at each point on zoted__tdtb_1's schematic, with zoted__inv_4, zoted__clkbuf_8," \
              "zoted__dly4 and zoted__dlyl as `signoff extract` gives them (as in signoff's own runs of the rows): once as the cell" \
              "is drawn (P1 pfet_01v8_hvt) and once with a study copy whose P1 alone is pfet_01v8, made by this" \
              "script in build/tdtb_margin/ and never built by CI. The copy keeps the hvt copy of P1 that times" \
              "RP and the hvt pull-ups of the DLY4 chain, so its t_d and RP pulse stay as drawn and only K's" \
              "reset and reset_fo4 show what the hvt device costs. A third run takes the latch as drawn and extracted" \
              "(build/extracted/zoted__tdtb_1.spice, written by `signoff extract`, as signoff's own runs of the rows take" \
              "it), beside its schematic. t_d runs from CLK's rise to CLKD's rise at the cell's" \
              "pins through [lindex [zoted::chain::makeup] 0] zoted__dly4 and [lindex [zoted::chain::makeup] 1] zoted__dlyl (cells/tdtb/clkd.tcl) and the two zoted__clkbuf_8; PULSE's end runs from D's edge" \
              "to PULSE's fall, the later of D's rise and D's fall; the RP pulse is its low time; K's reset" \
              "runs from RP's fall to K at half the supply after an error; reset_fo4 from CLK's rise to ERROR's" \
              "fall after an error. Times in ns; FO4 is that of zoted__inv_4 in the same run." ""
    lappend l "| point | latch | t_d | PULSE's end | RP pulse | K's reset | FO4 | clkd_fo4 | reset_fo4 | window margin | false, missed, wrong Q | points | seconds |"
    lappend l "|---|---|---|---|---|---|---|---|---|---|---|---|---|"
    foreach {point spec} $points {
        foreach kind {hvt svt drawn} {
            set r [dict get $results $point $kind]
            set v [dict get $r values]
            set k none; set rf none
            set wm "none ([join [dict get $r substituted] { and }] substituted)"
            if {[dict exists $r window_margin_ns]} { set wm [format %.4g [dict get $r window_margin_ns]] }
            if {[dict exists $r k_reset_ns]} { set k [format %.4g [dict get $r k_reset_ns]] }
            if {[dict exists $r reset_fo4]} { set rf [format %.3g [dict get $r reset_fo4]] }
            lappend l [format "| %s | %s | %.4g | %.4g | %.4g | %s | %.4g | %.3g | %s | %s | %d, %d, %d | %d | %.0f |" \
                [string map {_m " -" _ " "} $point] [dict get {hvt "schematic, P1 pfet_01v8_hvt" svt "study copy, P1 pfet_01v8" drawn "extracted layout"} $kind] \
                [dict get $v td_ns] [expr {[dict get $v pulse_delay_ns] + [dict get $v pulse_width_ns]}] [dict get $v rp_width_ns] $k \
                [dict get $v fo4_ns] [dict get $r clkd_fo4] $rf $wm \
                [dict get $r false_errors] [dict get $r missed_errors] [dict get $r wrong_q] \
                [expr {int([dict get $v probe_points] + [dict get $v main_points] + [dict get $v quiet_points])}] \
                [dict get $r seconds]]
        }
    }
    set tt [dict get $results tt_25 hvt]
    set hand [hand_check [file join $out tt_25-hvt wave.txt] [dict get $tt values vdd_v]]
    agree $hand [dict create td_ns [dict get $tt values td_ns] fo4_ns [dict get $tt values fo4_ns] clkd_fo4 [dict get $tt clkd_fo4] \
        pulse_rise_end_ns [dict get $tt values pulse_rise_end_ns] pulse_fall_end_ns [dict get $tt values pulse_fall_end_ns]]
    lappend l "" "## Hand check" ""
    lappend l "From the waveform of the tt 25 C run's last probe (written by wrdata), in which the bench takes" \
              "these figures, this script finds the 50 % crossings by linear interpolation: CLK's and CLKD's first" \
              "rises give t_d, the FO4 chain's second stage gives the FO4 delay as the mean of its two edges, and" \
              "PULSE's first fall after D's rise and after D's fall gives the end of each edge's pulse." \
              "The report is written only when each figure agrees with the bench's within 0.5 %." ""
    lappend l "| figure | waveform, read here | bench |"
    lappend l "|---|---|---|"
    lappend l [format "| t_d (ns) | %.4g | %.4g |" [dict get $hand td_ns] [dict get $tt values td_ns]]
    lappend l [format "| FO4 (ns) | %.4g | %.4g |" [dict get $hand fo4_ns] [dict get $tt values fo4_ns]]
    lappend l [format "| clkd_fo4 | %.4g | %.4g |" [dict get $hand clkd_fo4] [dict get $tt clkd_fo4]]
    lappend l [format "| PULSE's end after D's rise (ns) | %.4g | %.4g |" [dict get $hand pulse_rise_end_ns] [dict get $tt values pulse_rise_end_ns]]
    lappend l [format "| PULSE's end after D's fall (ns) | %.4g | %.4g |" [dict get $hand pulse_fall_end_ns] [dict get $tt values pulse_fall_end_ns]]
    lappend l ""
    set fd [open $report w]; puts $fd [join $l \n]; close $fd
    puts "margin: wrote $report"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[lindex $argv 0] eq "-run"} {
        lassign $argv - point kind
        set margin::use_extracted 1
        if {![dict exists $margin::points $point]} { puts stderr "margin: no point '$point'"; exit 2 }
        if {$kind ni {hvt svt drawn}} { puts stderr "margin: no latch '$kind' (hvt, svt or drawn)"; exit 2 }
        lassign [dict get $margin::points $point] corner temp
        set tdtb [dict get [dict create hvt $margin::tdtb svt [file join $margin::out zoted__tdtb_1_p1_svt.cdl] \
            drawn [file join $margin::root build extracted zoted__tdtb_1.spice]] $kind]
        set name $point-$kind
        set wave [file join $margin::out $name wave.txt]
        set extra "wrdata $wave [join [lmap n $margin::wave { string cat v( $n ) }]]\n"
        if {[catch {margin::run $name $corner $temp $tdtb $extra} r]} { puts stderr "margin: $name: $r"; exit 1 }
        set fd [open [file join $margin::out $name.dict] w]; puts $fd $r; close $fd
        puts [format "margin: %s false %d missed %d wrong_q %d, %.0f s" $name \
            [dict get $r false_errors] [dict get $r missed_errors] [dict get $r wrong_q] [dict get $r seconds]]
        exit 0
    }
    if {[lindex $argv 0] eq "-report"} {
        if {[catch {margin::report} msg]} { puts stderr "margin: $msg"; exit 1 }
        exit 0
    }
    puts stderr "usage: tclsh benches/tdtb_margin.tcl -report"
    exit 2
}
