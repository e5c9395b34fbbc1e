#!/usr/bin/env tclsh
# TDTB_1 across the supply

set root [file normalize [file join [file dirname [file normalize [info script]]] ..]]
source [file join $root spice ngspice.tcl]
source [file join $root benches tdtb_count.tcl]
source [file join $root sizing chain.tcl]

namespace eval supply {
    variable root $::root
    variable config signoff/zoted.toml
    variable limits [file join $::root signoff zoted.limits.toml]
    variable bench tdtb_margin
    variable corner tt
    variable out [file join $::root build tdtb_supply]
    variable report [file join $::root reports tdtb_supply.md]
    variable jobs 2
    # The specification's row whose supplies and temperatures are swept;
    # the corner's own supply is added to them
    variable row tdtb_window_margin_supply
    # The hand check's point {vdd temp}, and how far its sum of stage
    # delays may lie from the bench's t_d, relative to t_d
    variable hand_point {1.8 25}
    variable hand_tolerance 0.10
    # A figure recomputed here from run.log against the one the post
    # printed, relative to t_d or to the figure: both come from values
    # that ngspice printed to six digits
    variable print_tolerance 1e-4
    variable run_names {vdd_v td_ns fo4_ns guard_ns pulse_rise_end_ns pulse_fall_end_ns
                        rp_delay_ns rp_width_ns fallbacks pulse_fallback rp_fallback}
}

# A TOML number as Tcl reads it, or an error naming WHAT
proc supply::number {text what} {
    if {![regexp {^[-+]?(0|[1-9][0-9]*)(\.[0-9]+)?([eE][-+]?[0-9]+)?$} $text] || ![string is double -strict $text]} {
        error "supply: $what: '$text' is not a number"
    }
    return $text
}

# The swept points: {vdds temps}, each a list of the numbers as written
# in the specification, supplies in rising order
proc supply::grid {{path ""}} {
    variable limits; variable row; variable corner
    if {$path eq ""} { set path $limits }
    if {![file readable $path]} { error "supply: cannot read the specification $path" }
    set fd [open $path]; set text [read $fd]; close $fd
    regsub -all -line {#.*$} $text "" text
    set found ""
    foreach block [regexp -all -inline {\[\[spec\]\][^\[]*(?:\[[^\[\]]*\][^\[]*)*} $text] {
        if {[regexp {\n\s*name\s*=\s*"([^"]+)"} $block -> name] && $name eq $row} { set found $block; break }
    }
    if {$found eq ""} { error "supply: $path has no \[\[spec\]\] named $row" }
    if {![regexp {\n\s*at\s*=\s*\{([^\}]*)\}} $found -> at]} { error "supply: the row $row of $path has no at = {...}" }
    set lists [dict create]
    foreach key {vdd temp} {
        if {![regexp "(?:^|\[\\s,\])$key\\s*=\\s*\\\[(\[^\\\]\]*)\\\]" $at -> items]} {
            error "supply: the row $row of $path gives no list of $key in its at"
        }
        set values [lmap item [split $items ,] { number [string trim $item] "$row's $key" }]
        if {![llength $values]} { error "supply: the row $row of $path gives an empty list of $key" }
        dict set lists $key $values
    }
    set corners [zoted::spice::corners $path]
    if {![dict exists $corners $corner]} { error "supply: $path has no corner $corner" }
    set nominal [dict get $corners $corner vdd]
    set vdds [dict get $lists vdd]
    if {[lsearch -real $vdds $nominal] < 0} { lappend vdds $nominal }
    return [list [lsort -real $vdds] [dict get $lists temp]]
}

# The points of a grid, temperature by temperature: {vdd temp} each
proc supply::points {grid} {
    lassign $grid vdds temps
    set points {}
    foreach temp $temps { foreach vdd $vdds { lappend points [list $vdd $temp] } }
    return $points
}

proc supply::label {point} {
    lassign $point vdd temp
    return "$vdd V, $temp C"
}

# The signoff sim command for a grid, run from the project's root
proc supply::command {grid} {
    variable config; variable bench; variable corner; variable jobs; variable out; variable root
    lassign $grid vdds temps
    set folder [string range $out [string length $root/] end]
    return [list signoff sim $config $bench --corner $corner --samples 0 \
        --at vdd=[join $vdds ,] --at temp=[join $temps ,] -j $jobs --out $folder]
}

# Run the sweep; signoff exits 1 where a post failed, which the report
# shows, and any other status fails here
proc supply::simulate {grid} {
    variable root; variable out
    set command [command $grid]
    puts "supply: [join $command]"
    set here [pwd]
    cd $root
    set fd [open |[concat $command [list 2>@1]] r]
    set text ""
    while {[gets $fd line] >= 0} { puts $line; append text $line\n }
    set status 0
    if {[catch {close $fd} msg options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} { cd $here; error "supply: signoff sim did not run: $msg" }
        set status [lindex $code 2]
    }
    cd $here
    file mkdir $out
    set fd [open [file join $out signoff.txt] w]; puts -nonewline $fd $text; close $fd
    if {$status ni {0 1}} { error "supply: signoff sim exited with $status (its output is in [file join $out signoff.txt])" }
    return $status
}

# The last value printed under each of NAMES in PATH, each a number
proc supply::read_values {path names} {
    if {![file readable $path]} { error "supply: cannot read $path" }
    set fd [open $path]; set text [read $fd]; close $fd
    set bad [zoted::spice::errors $text]
    if {[llength $bad]} { error "supply: $path holds an ngspice error: [lindex $bad 0]" }
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S*)} $line -> name value]} { dict set found [string tolower $name] $value }
    }
    set values [dict create]
    foreach name $names {
        if {![dict exists $found $name]} { error "supply: $path has no $name" }
        set value [dict get $found $name]
        if {![string is double -strict $value]} { error "supply: $path: $name = '$value' is not a number" }
        dict set values $name $value
    }
    return $values
}

# The post's output: {failed REASON} where the counting script refused
# the run, or {failed "" figures {NAME VALUE ...}}, a figure it could not
# give holding ""
proc supply::read_post {path} {
    if {![file readable $path]} { error "supply: cannot read $path" }
    set fd [open $path]; set text [string trim [read $fd]]; close $fd
    if {$text eq ""} { error "supply: $path is empty" }
    set lines [split $text \n]
    if {[llength $lines] == 1 && [regexp {^tdtb: (.+)$} $text -> why]} {
        regsub {: the run does not test that case$} $why "" why
        return [dict create failed $why]
    }
    set figures [dict create]
    foreach line $lines {
        if {[regexp {^([a-z_]\w*) = (\S+)$} $line -> name value]} {
            if {![string is double -strict $value]} { error "supply: $path: $name = '$value' is not a number" }
            dict set figures $name $value
        } elseif {[regexp {^no ([a-z_]\w*): } $line -> name]} {
            dict set figures $name ""
        } elseif {![regexp {^cycle \d+: } $line]} {
            error "supply: $path: cannot read the line '$line'"
        }
    }
    foreach name {false_errors missed_errors wrong_q window_margin_ns clkd_fo4} {
        if {![dict exists $figures $name]} { error "supply: $path has no $name" }
    }
    foreach name {false_errors missed_errors wrong_q clkd_fo4} {
        if {[dict get $figures $name] eq ""} { error "supply: $path gives no $name" }
    }
    foreach name {false_errors missed_errors wrong_q} {
        set n [dict get $figures $name]
        if {![string is integer -strict $n] || $n < 0} { error "supply: $path: $name = '$n' is not a count" }
    }
    return [dict create failed "" figures $figures]
}

# Whether A and B agree within the print tolerance of SCALE
proc supply::agree {a b scale} {
    variable print_tolerance
    return [expr {abs($a - $b) <= $print_tolerance * max(abs($scale), abs($b))}]
}

# One point's row from its run folder
proc supply::point {folder point} {
    lassign $point vdd temp
    set run [file join $folder run.log]
    set v [read_values $run [set [namespace current]::run_names]]
    if {[catch {tdtb::fallbacks $v} n]} { error "supply: $run: [regsub {^tdtb: } $n {}]" }
    if {abs([dict get $v vdd_v] - $vdd) > 1e-9 * abs($vdd)} {
        error "supply: $run ran at vdd_v = [dict get $v vdd_v], not at the folder's $vdd V"
    }
    foreach name {td_ns fo4_ns guard_ns} {
        if {[dict get $v $name] <= 0} { error "supply: $run: $name = [dict get $v $name] is not a time" }
    }
    set td [dict get $v td_ns]
    set rise [dict get $v pulse_rise_end_ns]
    set fall [dict get $v pulse_fall_end_ns]
    set rp [expr {[dict get $v rp_delay_ns] + [dict get $v rp_width_ns]}]
    set guard [dict get $v guard_ns]
    set margin [expr {$n == 0 ? $td - max($rp, $rise, $fall) : ""}]
    set fo4 [expr {double($td) / [dict get $v fo4_ns]}]
    set row [dict create point $point td $td rise_end $rise fall_end $fall rp_end $rp guard $guard \
        td_guard [expr {$td - $guard}] margin $margin clkd_fo4 $fo4 fallbacks $n counts "" post_failed ""]

    # Hold the figures recomputed here to the post's
    set postlog [file join $folder post.log]
    set post [read_post $postlog]
    if {[dict get $post failed] ne ""} {
        dict set row post_failed [dict get $post failed]
    } else {
        set p [dict get $post figures]
        set pm [dict get $p window_margin_ns]
        if {($pm eq "") != ($margin eq "")} {
            error "supply: $postlog gives [expr {$pm eq "" ? "no window margin" : "a window margin"}] where $run has $n fallbacks"
        }
        if {$margin ne "" && ![agree $margin $pm $td]} {
            error "supply: $postlog gives window_margin_ns = $pm, where $run gives [format %.6g $margin]"
        }
        if {![agree $fo4 [dict get $p clkd_fo4] $fo4]} {
            error "supply: $postlog gives clkd_fo4 = [dict get $p clkd_fo4], where $run gives [format %.6g $fo4]"
        }
        dict set row counts [list [dict get $p false_errors] [dict get $p missed_errors] [dict get $p wrong_q]]
    }
    dict set row result [verdict $row]
    return $row
}

# What fails at a point, or an empty list where it passes
proc supply::verdict {row} {
    set failed {}
    set n [dict get $row fallbacks]
    if {$n > 0} { lappend failed "$n [expr {$n == 1 ? "fallback" : "fallbacks"}]" }
    if {[dict get $row post_failed] ne ""} {
        lappend failed "cases not tested ([dict get $row post_failed])"
    } else {
        lassign [dict get $row counts] false missed wrong
        if {$false + $missed + $wrong > 0} { lappend failed "counts: $false false, $missed missed, $wrong wrong Q" }
    }
    if {[dict get $row margin] ne "" && [dict get $row margin] < 0} { lappend failed "margin below 0" }
    if {[dict get $row td_guard] < 0} { lappend failed "t_d below the guard" }
    return $failed
}

# The run folders of DIR by point; every point of the grid must have
# exactly one, and no other may be there
proc supply::folders {dir points} {
    variable bench; variable corner
    set base [file join $dir spec $bench]
    if {![file isdirectory $base]} { error "supply: no runs of $bench in $dir (no $base)" }
    set found [dict create]
    foreach folder [lsort [glob -nocomplain -directory $base -type d *]] {
        set name [file tail $folder]
        if {![regexp {^([^_]+)_temp_(\S+)_vdd_(\S+)$} $name -> c temp vdd] || $c ne $corner ||
            ![string is double -strict $temp] || ![string is double -strict $vdd]} {
            error "supply: cannot read the point of the run folder $folder"
        }
        set match ""
        foreach point $points {
            if {[lindex $point 0] == $vdd && [lindex $point 1] == $temp} { set match $point }
        }
        if {$match eq ""} { error "supply: the run folder $folder is at no point of the sweep" }
        if {[dict exists $found $match]} { error "supply: two run folders at [label $match] in $base" }
        dict set found $match $folder
    }
    foreach point $points {
        if {![dict exists $found $point]} { error "supply: no run at [label $point] in $base" }
    }
    return $found
}

proc supply::rows {dir points} {
    set folders [folders $dir $points]
    return [lmap point $points { point [dict get $folders $point] $point }]
}

# The row with the least KEY, the first of equals; empty where no row has one
proc supply::least {rows key} {
    set best ""
    foreach row $rows {
        set value [dict get $row $key]
        if {$value eq ""} continue
        if {$best eq "" || $value < [dict get $best $key]} { set best $row }
    }
    return $best
}

# The CLKD chain as sizing/chain.tcl writes it: {instance input output
# cell} a stage, from cs to clkd
proc supply::chain {} {
    set stages {}
    foreach line [zoted::chain::lines spice [zoted::chain::makeup]] {
        if {[string match "\\**" [string trim $line]]} continue
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 6 || [lrange $words 3 4] ne {vpwr 0}} { error "supply: cannot read the chain line '$line'" }
        lappend stages [list [lindex $words 0] [lindex $words 1] [lindex $words 2] [lindex $words 5]]
    }
    set net cs
    foreach stage $stages {
        if {[lindex $stage 1] ne $net} { error "supply: the chain's stage [lindex $stage 0] is driven from [lindex $stage 1], not $net" }
        set net [lindex $stage 2]
    }
    if {![llength $stages] || $net ne "clkd"} { error "supply: the chain does not end on clkd" }
    return $stages
}

# The instance lines of a deck: name -> {nodes cell}
proc supply::instances {text} {
    set found [dict create]
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {![string match -nocase x* [lindex $words 0]] || [llength $words] < 3} continue
        dict set found [string tolower [lindex $words 0]] [list [lrange $words 1 end-1] [lindex $words end]]
    }
    return $found
}

# The pins of SUBCKT in a netlist
proc supply::pins {text subckt} {
    if {![regexp -nocase -line "^\\.subckt\\s+$subckt\\s+(.*)$" $text -> pins]} { error "supply: the cells hold no .subckt $subckt" }
    return [regexp -all -inline {\S+} [string toupper $pins]]
}

# The hand check's deck: each chain stage, and the CLK buffer, alone,
# driven as in the bench and loaded by its own successor, from the run
# folder of the bench at that point (its header, cells and FO4 delay)
proc supply::hand_deck {folder stages} {
    set sp [file join $folder run.sp]
    set cells [file normalize [file join $folder cells.spice]]
    foreach path [list $sp $cells] { if {![file readable $path]} { error "supply: cannot read $path" } }
    set fd [open $sp]; set text [read $fd]; close $fd
    set fd [open $cells]; set netlist [read $fd]; close $fd
    set values [read_values [file join $folder run.log] {vdd_v fo4_ns td_ns}]

    # Take signoff's header: models, options, temperature and supply
    set lines [split $text \n]
    set at [lsearch -regexp $lines {^\.include\s+cells\.spice\s*$}]
    if {$at < 1} { error "supply: $sp has no line '.include cells.spice' after its header" }
    set header [lrange $lines 1 [expr {$at - 1}]]
    if {[lsearch -regexp $header {^\.temp\s}] < 0 || [lsearch -regexp $header {^\.param vdd=}] < 0} {
        error "supply: the header of $sp sets no .temp or no vdd"
    }

    # Check that the bench ran this chain, and that the latch alone loads CLK and CLKD
    set inst [instances $text]
    foreach stage $stages {
        lassign $stage name in out cell
        if {![dict exists $inst $name] || [dict get $inst $name] ne [list [list $in $out vpwr 0] $cell]} {
            error "supply: $sp holds another CLKD chain than sizing/chain.tcl gives (at $name)"
        }
    }
    set latch [pins $netlist zoted__tdtb_1]
    set buffers [dict keys [dict filter $inst script {name spec} { expr {[lindex $spec 0] eq {cs clk vpwr 0}} }]]
    if {[llength $buffers] != 1} { error "supply: $sp has [llength $buffers] CLK buffers from cs to clk, not one" }
    set buffer [lindex $buffers 0]
    set clkbuf [lindex [dict get $inst $buffer] 1]
    if {![dict exists $inst xdut] || [lindex [dict get $inst xdut] 1] ne "zoted__tdtb_1"} { error "supply: $sp has no latch xdut" }
    set dut [lindex [dict get $inst xdut] 0]
    if {[lindex $dut [lsearch $latch CLK]] ne "clk" || [lindex $dut [lsearch $latch CLKD]] ne "clkd"} {
        error "supply: the latch of $sp does not take clk and clkd on its CLK and CLKD pins"
    }
    foreach net [list clk clkd {*}[lmap stage [lrange $stages 0 end-1] { lindex $stage 2 }]] {
        set users [dict keys [dict filter $inst script {name spec} { expr {$net in [lindex $spec 0]} }]]
        set want {}
        foreach stage $stages { if {$net in [lrange $stage 1 2]} { lappend want [lindex $stage 0] } }
        if {$net eq "clk"} { lappend want $buffer }
        if {$net in {clk clkd}} { lappend want xdut }
        if {[lsort $users] ne [lsort $want]} {
            error "supply: the net $net of $sp has the instances [join [lsort $users] {, }], not the [join [lsort $want] {, }] that the hand check builds"
        }
    }

    # One fixture a stage: the CLK buffer first, then the chain
    set vdd [dict get $values vdd_v]
    set ramp [expr {[dict get $values fo4_ns] * 1e-9}]
    set t0 $ramp
    set stop [expr {$t0 + $ramp + 4 * ([dict get $values td_ns] * 1e-9 + 10 * $ramp)}]
    set step [expr {$ramp / 100}]
    set deck [list "* TDTB_1 CLKD chain stage by stage" {*}$header ".include \"$cells\"" \
        "vpwr vpwr 0 {vdd}" "vs hs 0 pwl(0 0 $t0 0 [expr {$t0 + $ramp}] {vdd})" ".option method=gear"]
    set parts [list [list clk_buffer $buffer $clkbuf "" latch_clk]]
    set k 0
    foreach stage $stages {
        incr k
        lassign $stage name in out cell
        set driver [expr {$k == 1 ? "" : [lindex $stages [expr {$k - 2}] 3]}]
        set load [expr {$k == [llength $stages] ? "latch_clkd" : [lindex $stages $k 3]}]
        lappend parts [list stage_$k $name $cell $driver $load]
    }
    set meas {}
    foreach part $parts {
        lassign $part tag name cell driver load
        lappend deck "" "* $tag ($name, $cell), loaded by [string map {latch_clkd "the latch's CLKD" latch_clk "the latch's CLK"} $load]"
        set in hs
        if {$driver ne ""} {
            set in h_${tag}_a
            lappend deck "xh_${tag}_p hs $in vpwr 0 $driver"
        }
        lappend deck "xh_${tag}_d $in h_${tag}_y vpwr 0 $cell"
        if {$load in {latch_clk latch_clkd}} {
            set tie [dict create D 0 CLK [expr {$load eq "latch_clk" ? "h_${tag}_y" : "vpwr"}] \
                CLKD [expr {$load eq "latch_clkd" ? "h_${tag}_y" : 0}] Q h_${tag}_q ERROR h_${tag}_e VPWR vpwr VGND 0]
            foreach pin $latch { if {![dict exists $tie $pin]} { error "supply: the latch's pin $pin is not one the hand check ties" } }
            lappend deck "xh_${tag}_l [join [lmap pin $latch { dict get $tie $pin }]] zoted__tdtb_1"
        } else {
            lappend deck "xh_${tag}_l h_${tag}_y h_${tag}_z vpwr 0 $load"
        }
        lappend meas [list $tag $in h_${tag}_y $cell]
    }
    set half [expr {$vdd / 2.0}]
    lappend deck "" ".control" "set num_threads=1" "tran $step $stop 0 $step"
    foreach m $meas {
        lassign $m tag in out cell
        lappend deck "let hand_$tag = 0" \
            "meas tran hand_$tag trig v($in) val=$half rise=1 targ v($out) val=$half rise=1" \
            "let v = hand_$tag*1e9" "echo \"hand_${tag}_ns = \$&v\"" "echo \"hand_${tag}_cell = $cell\""
    }
    lappend deck "echo \"hand_stages = [llength $stages]\"" ".endc" ".end"
    return [join $deck \n]\n
}

# Run the hand check's deck in FOLDER; its log is tdtb_chain.log
proc supply::hand_run {folder deck} {
    file mkdir $folder
    set fd [open [file join $folder .spiceinit] w]; puts $fd [join $zoted::spice::init_lines \n]; close $fd
    set fd [open [file join $folder tdtb_chain.sp] w]; puts -nonewline $fd $deck; close $fd
    if {[auto_execok ngspice] eq ""} { error "supply: ngspice is not on PATH" }
    puts "supply: running the hand check's deck [file join $folder tdtb_chain.sp]"
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b tdtb_chain.sp >& tdtb_chain.log} msg]
    cd $here
    if {$status} { error "supply: ngspice failed on [file join $folder tdtb_chain.sp]: $msg" }
}

# The hand check's stage delays from its log: {clk {cell ns} stages {{cell ns} ...}}
proc supply::hand_read {log} {
    set v [read_values $log {hand_stages hand_clk_buffer_ns}]
    set n [dict get $v hand_stages]
    if {![string is integer -strict $n] || $n < 1} { error "supply: $log: hand_stages = '$n' is not a count" }
    set tags [list clk_buffer]
    for {set k 1} {$k <= $n} {incr k} { lappend tags stage_$k }
    set v [read_values $log [lmap tag $tags { string cat hand_ ${tag}_ns }]]
    set fd [open $log]; set text [read $fd]; close $fd
    set parts {}
    foreach tag $tags {
        set delay [dict get $v hand_${tag}_ns]
        if {$delay <= 0} { error "supply: $log: hand_${tag}_ns = $delay (the stage's measure failed)" }
        if {![regexp -line "^hand_${tag}_cell = (\\w+)\\s*$" $text -> cell]} { error "supply: $log has no hand_${tag}_cell" }
        lappend parts [list $cell $delay]
    }
    return [dict create clk [lindex $parts 0] stages [lrange $parts 1 end]]
}

# The hand sum against the bench's t_d: {sum ratio agrees}
proc supply::hand_compare {hand td} {
    variable hand_tolerance
    if {![string is double -strict $td] || $td <= 0} { error "supply: no t_d to compare the hand sum with ('$td')" }
    set sum [expr {-[lindex [dict get $hand clk] 1]}]
    foreach stage [dict get $hand stages] { set sum [expr {$sum + [lindex $stage 1]}] }
    set ratio [expr {double($sum) / $td}]
    return [dict create sum $sum ratio $ratio agrees [expr {abs($ratio - 1.0) <= $hand_tolerance}]]
}

# The tree's commit, with -dirty where it differs from HEAD in any file
# but the report itself
proc supply::commit {} {
    variable root; variable report
    set head [string trim [exec git -C $root rev-parse --short HEAD]]
    set own [shown $report]
    set dirty [lmap line [split [exec git -C $root status --porcelain] \n] {
        expr {[string range $line 3 end] in [list $own "" ] ? [continue] : $line}
    }]
    return $head[expr {[llength $dirty] ? "-dirty" : ""}]
}

proc supply::ns {value} {
    if {$value eq ""} { return none }
    return [regsub {e\+?(-?)0*(\d)} [format %.4g $value] {e\1\2}]
}

# A path as the report names it: from the project's root where it lies in it
proc supply::shown {path} {
    variable root
    set path [file normalize $path]
    if {[string first $root/ $path] == 0} { return [string range $path [string length $root/] end] }
    return $path
}

# The report's text
proc supply::text {rows hand comparison info} {
    variable hand_point; variable hand_tolerance; variable bench
    set failing [lmap row $rows { expr {[llength [dict get $row result]] ? $row : [continue]} }]
    set l {}
    lappend l "# TDTB_1 across the supply" ""
    lappend l "Generated by benches/tdtb_supply.tcl at commit [dict get $info commit]; do not edit by hand." \
        "Command: `[dict get $info command]`[dict get $info ran]." ""
    lappend l "The margin bench benches/tdtb_margin.sp (post benches/tdtb_count.tcl) ran through `signoff sim` at the" \
        "typical process on the extracted netlists, without mismatch, at each supply and temperature of the" \
        "specification's supply rows and at the corner's own [dict get $info nominal] V. t_d runs from CLK's rise to CLKD's rise at the" \
        "latch's pins. PULSE's ends run from D's rise and from D's fall to PULSE's fall, RP's end is rp_delay_ns" \
        "plus rp_width_ns, and the guard is the later PULSE end plus two FO4 delays. The window margin is t_d" \
        "minus the later of RP's end and PULSE's end, and is not given where a measure fell back. Each figure is" \
        "read or computed from the run's run.log, and the counts and the post's verdict from its post.log, whose" \
        "window margin and clkd_fo4 must agree with the ones computed here. Times are in ns." ""
    lappend l "A point passes when no measure fell back, the post tested every case and counted no false error," \
        "missed error or wrong Q, the window margin is at least 0 and t_d is at least the guard." ""
    lappend l "| Supply (V) | Temp (C) | t_d | PULSE end, D rise | PULSE end, D fall | RP end | Guard | t_d - guard | Window margin | clkd_fo4 | Fallbacks | False, missed, wrong Q | Result |"
    lappend l "|---|---|---|---|---|---|---|---|---|---|---|---|---|"
    foreach row $rows {
        lassign [dict get $row point] vdd temp
        set counts [expr {[dict get $row counts] eq "" ? "none" : [join [dict get $row counts] {, }]}]
        set result [expr {[llength [dict get $row result]] ? "fails: [join [dict get $row result] {; }]" : "pass"}]
        lappend l "| $vdd | $temp | [ns [dict get $row td]] | [ns [dict get $row rise_end]] | [ns [dict get $row fall_end]] | [ns [dict get $row rp_end]] | [ns [dict get $row guard]] | [ns [dict get $row td_guard]] | [ns [dict get $row margin]] | [format %.1f [dict get $row clkd_fo4]] | [dict get $row fallbacks] | $counts | $result |"
    }
    lappend l ""
    lappend l "[expr {[llength $rows] - [llength $failing]}] of [llength $rows] points pass."
    set least [least $rows margin]
    if {$least eq ""} {
        lappend l "No point gives a window margin."
    } else {
        set none [llength [lmap row $rows { expr {[dict get $row margin] eq "" ? 1 : [continue]} }]]
        lappend l "The least window margin is [ns [dict get $least margin]] ns, at [label [dict get $least point]][expr {$none ? " ($none points give none)" : ""}]."
    }
    set least [least $rows td_guard]
    lappend l "The least t_d minus the guard is [ns [dict get $least td_guard]] ns, at [label [dict get $least point]]." ""

    lappend l "## Hand check of t_d" ""
    lappend l "At [label $hand_point], each stage of CLKD's chain and the CLK buffer was simulated alone in a deck of" \
        "this script's own ([dict get $info deck]), with the header and the extracted cells that signoff" \
        "wrote for the bench's run at that point. Each stage is driven as in the bench (the first stage and the CLK" \
        "buffer from the bench's source ramp of one FO4 delay, every later stage through a copy of its predecessor)" \
        "and loaded by its own successor in the bench: the next stage, or the latch's CLKD or CLK pin with the" \
        "latch's other inputs held (D low, and CLKD low or CLK high). Each delay runs from the input's rise to the" \
        "output's rise at half the supply. The sum of the chain's delays minus the CLK buffer's must lie within" \
        "[format %g [expr {100 * $hand_tolerance}]] % of the bench's t_d." ""
    lappend l "| Stage | Cell | Load | Delay (ns) |" "|---|---|---|---|"
    lassign [dict get $hand clk] cell delay
    lappend l "| CLK buffer | $cell | the latch's CLK pin | [format %.4g $delay] |"
    set stages [dict get $hand stages]
    set k 0
    foreach stage $stages {
        lassign $stage cell delay
        set load [expr {$k == [llength $stages] - 1 ? "the latch's CLKD pin" : "stage [expr {$k + 2}] ([lindex $stages [expr {$k + 1}] 0])"}]
        lappend l "| stage [incr k] | $cell | $load | [format %.4g $delay] |"
    }
    lappend l ""
    lappend l [format "The chain's stages minus the CLK buffer sum to %.4g ns, against the bench's t_d of %.4g ns: a ratio of %.4f, which %s." \
        [dict get $comparison sum] [dict get $comparison td] [dict get $comparison ratio] \
        [expr {[dict get $comparison agrees] ? "agrees" : "does not agree"}]]
    return [join $l \n]\n
}

proc supply::main {argv} {
    variable out; variable report; variable jobs; variable hand_point; variable limits; variable corner
    set dir ""
    set usage "usage: tclsh benches/tdtb_supply.tcl ?-dir DIR? ?-report PATH? ?-j CORES?"
    if {[llength $argv] % 2} { error $usage }
    foreach {option value} $argv {
        switch -- $option {
            -dir { set dir [file normalize $value] }
            -report { set report [file normalize $value] }
            -j {
                if {![string is integer -strict $value] || $value < 1} { error "supply: -j takes a count of cores, not '$value'" }
                set jobs $value
            }
            default { error $usage }
        }
    }
    set grid [grid]
    set points [points $grid]
    set hand_at [lmap p $points { expr {[lindex $p 0] == [lindex $hand_point 0] && [lindex $p 1] == [lindex $hand_point 1] ? $p : [continue]} }]
    if {[llength $hand_at] != 1} { error "supply: the sweep has no point at [label $hand_point] for the hand check" }
    set hand_at [lindex $hand_at 0]
    set info [dict create commit [commit] command [join [list tclsh benches/tdtb_supply.tcl {*}$argv]] \
        nominal [dict get [zoted::spice::corners $limits] $corner vdd]]

    # Run the sweep, or read one
    set status ""
    if {$dir eq ""} {
        set status [simulate $grid]
        set dir $out
        dict set info ran ", which ran `[join [command $grid]]` and the hand check's deck"
    } else {
        dict set info ran ", which read the runs in [shown $dir] without running them"
    }
    set rows [rows $dir $points]
    set failing [llength [lmap row $rows { expr {[llength [dict get $row result]] ? 1 : [continue]} }]]
    if {$status eq "1" && !$failing} { error "supply: signoff sim exited with 1 though every point passes here (see [file join $out signoff.txt])" }

    # Sum the chain's stages at the hand check's point
    set hand_folder [file join $dir hand]
    dict set info deck [shown [file join $hand_folder tdtb_chain.sp]]
    if {$status ne ""} {
        set folder [dict get [folders $dir $points] $hand_at]
        hand_run $hand_folder [hand_deck $folder [chain]]
    }
    set hand [hand_read [file join $hand_folder tdtb_chain.log]]
    set td ""
    foreach row $rows { if {[dict get $row point] eq $hand_at} { set td [dict get $row td] } }
    set comparison [hand_compare $hand $td]
    dict set comparison td $td

    file mkdir [file dirname $report]
    set fd [open $report w]; puts -nonewline $fd [text $rows $hand $comparison $info]; close $fd
    puts "supply: wrote [shown $report]: [expr {[llength $rows] - $failing}] of [llength $rows] points pass, and the hand sum over t_d is [format %.4f [dict get $comparison ratio]] ([expr {[dict get $comparison agrees] ? "agrees" : "does not agree"}])"
    return [expr {$failing || ![dict get $comparison agrees]}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {supply::main $argv} failed]} {
        puts stderr $failed
        exit 1
    }
    exit $failed
}
