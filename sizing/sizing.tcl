#!/usr/bin/env tclsh
# TDTB_1 sizing under mismatch

set root [file normalize [file join [file dirname [file normalize [info script]]] ..]]
source [file join $root spice ngspice.tcl]
source [file join $root benches tdtb_count.tcl]
source [file join $root benches tdtb_margin.tcl]
source [file join $root tech template.tcl]
package require md5

namespace eval zoted::sizing {
    variable root $::root
    variable steps [file join $::root sizing steps.tcl]
    variable cdl [file join $::root cells tdtb zoted__tdtb_1.cdl]
    variable config [file join $::root signoff zoted.toml]
    variable limits [file join $::root signoff zoted.limits.toml]
    variable out [file join $::root build sizing]
    variable report [file join $::root reports tdtb_sizing.md]
    variable samples 200
    variable acceptance 1000
    # The most zoted__dlyl stages a candidate's chain may take
    variable most_long 16
    variable corner tt
    variable sessions 0
    variable min_width 0.42
    # The devices a candidate may name: the specification's four
    variable devices {nfet_01v8 nfet_01v8_lvt pfet_01v8 pfet_01v8_hvt}
    variable window_report [file join $::root reports tdtb_window_sizing.md]
}

# Read the starting sizes and the groups
proc zoted::sizing::load_steps {{path ""}} {
    variable steps
    if {$path eq ""} { set path $steps }
    if {![file readable $path]} { error "sizing: cannot read the steps $path" }
    set fd [open $path]; set text [read $fd]; close $fd
    set safe [interp create -safe]
    set ::zoted::sizing::loaded [dict create start {} groups {} accepted {} candidates {} counts {}]
    interp alias $safe start {} zoted::sizing::define_start
    interp alias $safe group {} zoted::sizing::define_group
    interp alias $safe accepted {} zoted::sizing::define_accepted
    interp alias $safe candidate {} zoted::sizing::define_candidate
    interp alias $safe counts {} zoted::sizing::define_counts
    set status [catch {$safe eval $text} msg]
    interp delete $safe
    if {$status} { error "sizing: $path: $msg" }
    set loaded $::zoted::sizing::loaded
    if {![dict size [dict get $loaded start]]} { error "sizing: $path gives no starting sizes" }
    if {![llength [dict get $loaded groups]]} { error "sizing: $path gives no group" }
    foreach group [dict get $loaded groups] {
        lassign $group name devices
        foreach device $devices {
            if {![dict exists $loaded start $device]} { error "sizing: group $name names $device, which has no starting size" }
        }
    }
    if {![llength [dict get $loaded counts]]} { error "sizing: $path gives no counts of the first aim" }
    foreach c [dict get $loaded candidates] {
        lassign $c name stages fingers sizes
        dict for {device size} $sizes {
            if {![dict exists $loaded start $device]} { error "sizing: candidate $name names $device, which has no starting size" }
            foreach key {device fingers} {
                if {[dict exists [lrange $size 2 end] $key] && ![dict exists [lrange [dict get $loaded start $device] 2 end] $key]} {
                    error "sizing: candidate $name sets the $key of $device, whose starting size gives none"
                }
            }
        }
    }
    dict for {name k} [dict get $loaded accepted] {
        set group [lsearch -inline -index 0 [dict get $loaded groups] $name]
        if {$group eq ""} { error "sizing: $path: the accepted choice names group $name, which is not swept" }
        if {$k >= [llength [lindex $group 2]]} { error "sizing: $path: group $name has no step $k" }
    }
    return $loaded
}

# The first aim's choice as accepted: group -> step
proc zoted::sizing::define_accepted {choice} {
    if {[llength $choice] % 2} { error "the accepted choice is not group and step pairs" }
    dict for {name k} $choice {
        if {![string is integer -strict $k] || $k < 0} { error "accepted step of group $name is not a step number: '$k'" }
    }
    dict set ::zoted::sizing::loaded accepted $choice
}

# A candidate of the second aim: its name, the zoted__dly4 stages of CLKD,
# I3's fingers and sizes {W L ?device?} over the first aim's choice
proc zoted::sizing::define_candidate {name stages fingers sizes} {
    variable devices
    if {![regexp {^\w+$} $name]} { error "candidate '$name' has no plain name" }
    foreach {what n} [list stages $stages fingers $fingers] { check_count "candidate $name: $what" $n }
    if {[llength $sizes] % 2} { error "candidate $name: the sizes are not device and size pairs" }
    dict for {device size} $sizes {
        if {[catch {check_size $size} msg]} { error "candidate $name: size of $device: $msg" }
        if {[string match XNI3* $device] || [string match XPI3* $device]} { error "candidate $name: I3's fingers are set by their count, not by $device" }
    }
    foreach c [dict get $::zoted::sizing::loaded candidates] {
        if {[lindex $c 0] eq $name} { error "candidate $name is given twice" }
    }
    dict lappend ::zoted::sizing::loaded candidates [list $name $stages $fingers $sizes]
}

# A count of stages or fingers: an integer from 1 to 64, or an error that
# names WHAT
proc zoted::sizing::check_count {what n} {
    if {![string is integer -strict $n] || $n < 1 || $n > 64} { error "$what '$n' is not a count from 1 to 64" }
}

# A size: W and L in um, then optionally 'device NAME' (one of the
# specification's four) and 'fingers N' (N parallel lines, each W wide)
proc zoted::sizing::check_size {size} {
    variable devices
    if {[llength $size] < 2 || [llength $size] % 2} { error "'$size' is not W and L in um with optional device and fingers" }
    lassign $size w l
    if {![string is double -strict $w] || ![string is double -strict $l] || $w <= 0 || $l <= 0} {
        error "'$size' is not W and L in um with optional device and fingers"
    }
    dict for {key value} [lrange $size 2 end] {
        switch -- $key {
            device { if {$value ni $devices} { error "device '$value' is not one of [join $devices {, }]" } }
            fingers { check_count fingers $value }
            default { error "'$key' is neither device nor fingers" }
        }
    }
    if {[llength [dict keys [lrange $size 2 end]]] * 2 != [llength $size] - 2} { error "'$size' gives an option twice" }
}

proc zoted::sizing::define_start {sizes} {
    if {[llength $sizes] % 2} { error "the starting sizes are not device and size pairs" }
    dict for {device wl} $sizes {
        if {[catch {check_size $wl} msg]} { error "starting size of $device: $msg" }
    }
    dict set ::zoted::sizing::loaded start $sizes
}

# The first aim's counts: zoted__dly4 stages of CLKD and fingers of I3
proc zoted::sizing::define_counts {stages fingers} {
    foreach {what n} [list stages $stages fingers $fingers] { check_count "the first aim's $what" $n }
    dict set ::zoted::sizing::loaded counts [list $stages $fingers]
}

proc zoted::sizing::define_group {name devices steps} {
    if {![llength $devices]} { error "group $name has no device" }
    if {![llength $steps]} { error "group $name has no step" }
    set last 0
    foreach step $steps {
        lassign $step factor length
        if {[llength $step] > 2 || ![string is double -strict $factor] || $factor <= 0
            || ($length ne "" && (![string is double -strict $length] || $length <= 0))} {
            error "group $name: step '$step' is not a width factor and an optional L"
        }
        if {$factor < $last} { error "group $name: step '$step' is narrower than the step before it" }
        set last $factor
    }
    foreach group [dict get $::zoted::sizing::loaded groups] {
        if {[lindex $group 0] eq $name} { error "group $name is given twice" }
    }
    dict lappend ::zoted::sizing::loaded groups [list $name $devices $steps]
}

# Sizes of every device, each group in CHOICE at its step and the others
# at their starting sizes
proc zoted::sizing::sizes {loaded choice} {
    variable min_width
    set sizes [dict get $loaded start]
    foreach group [dict get $loaded groups] {
        lassign $group name devices steps
        if {![dict exists $choice $name]} continue
        set k [dict get $choice $name]
        if {$k < 0 || $k >= [llength $steps]} { error "sizing: group $name has no step $k" }
        lassign [lindex $steps $k] factor length
        foreach device $devices {
            set options [lassign [dict get $sizes $device] w l]
            set w [format %.2f [expr {$w * $factor}]]
            if {$w < $min_width} { error "sizing: group $name's step $k makes $device $w um wide, under the kit's $min_width um" }
            if {$length ne ""} { set l $length }
            dict set sizes $device [list [number $w] [number $l] {*}$options]
        }
    }
    return $sizes
}

proc zoted::sizing::number {value} {
    set text [format %.3f $value]
    set text [string trimright [string trimright $text 0] .]
    return $text
}

# The schematic with SIZES set on its device lines
proc zoted::sizing::apply {text sizes} {
    dict for {device size} $sizes {
        set options [lassign $size w l]
        set lines [split $text \n]
        set at [lsearch -all -regexp $lines "^${device}(_\\d+)?\\s"]
        if {![llength $at]} { error "sizing: the schematic has 0 lines for $device with w= and l=, not one" }
        if {[lindex $at end] - [lindex $at 0] + 1 != [llength $at]} { error "sizing: the schematic has [llength $at] lines for $device with w= and l=, not one block" }
        set first [lindex $lines [lindex $at 0]]
        if {![dict exists $options fingers] && [llength $at] != 1} {
            error "sizing: the schematic has [llength $at] lines for $device with w= and l=, not one"
        }
        if {![regexp "^${device}(?:_\\d+)?(\\s(?:\\S+\\s+){4})sky130_fd_pr__(\\S+)(\\s+)w=\\S+\\s+l=\\S+\\s*$" $first -> nets model gap]} {
            error "sizing: the schematic has 0 lines for $device with w= and l=, not one"
        }
        if {[dict exists $options device]} { set model [dict get $options device] }
        set n [expr {[dict exists $options fingers] ? [dict get $options fingers] : 1}]
        set new {}
        for {set k 0} {$k < $n} {incr k} {
            set name [expr {$n == 1 ? $device : "${device}_$k"}]
            lappend new "$name${nets}sky130_fd_pr__$model${gap}w=$w l=$l"
        }
        set text [join [lreplace $lines [lindex $at 0] [lindex $at end] {*}$new] \n]
    }
    return $text
}

# The schematic with N fingers of I3 (RP's load), each as the first one
proc zoted::sizing::fingers {text n} {
    if {![string is integer -strict $n] || $n < 1} { error "sizing: '$n' is not a count of I3's fingers" }
    set lines [split $text \n]
    set nlines [lsearch -all -regexp $lines {^XNI3\d+ }]
    set plines [lsearch -all -regexp $lines {^XPI3\d+ }]
    if {![llength $nlines] || [llength $nlines] != [llength $plines]} {
        error "sizing: the schematic has [llength $nlines] n and [llength $plines] p fingers of I3, not an equal count above none"
    }
    set all [concat $nlines $plines]
    if {[lindex [lsort -integer $all] end] - [lindex [lsort -integer $all] 0] + 1 != [llength $all]} {
        error "sizing: I3's fingers are not one block of lines in the schematic"
    }
    set nfirst [lindex $lines [lindex $nlines 0]]
    set pfirst [lindex $lines [lindex $plines 0]]
    set new {}
    foreach first [list $nfirst $pfirst] {
        regexp {^(XNI3|XPI3)\d+(\s.*)$} $first -> prefix rest
        for {set k 0} {$k < $n} {incr k} { lappend new "$prefix$k$rest" }
    }
    set from [lindex [lsort -integer $all] 0]
    set to [lindex [lsort -integer $all] end]
    return [join [lreplace $lines $from $to {*}$new] \n]
}

# A design's folder, named from all that its samples depend on: the
# session header, the session deck around the bench on every cell's
# schematic (as signoff sim --schematic runs it, so that the counts can be
# set beside signoff's own), those schematics (from CELLDIR where given)
# and the latch schematic; or, given NET, the latch's extracted netlist
# (drawn), with every other cell as signoff extracts it
proc zoted::sizing::key {text {celldir ""} {net ""}} {
    variable corner; variable cdl
    if {$net ne ""} {
        # The latch as drawn, every other cell as signoff extracts it (as
        # signoff sim runs it without --schematic)
        # The netlist by its text, not by the folder it is drawn in
        set margin::use_extracted 1
        set setup [zoted::spice::header $corner "" "" 1][session_deck [string map [list $net zoted__tdtb_1.spice] [margin::body $corner $net]] 1]
        set fd [open $net]; set drawn [read $fd]; close $fd
        return [digest "drawn\n$setup[cell_texts]\n$drawn"]
    }
    set margin::use_extracted 0
    set setup [zoted::spice::header $corner "" "" 1][session_deck [margin::body $corner $cdl "" $celldir] 1]
    return [digest "$setup[cell_texts $celldir]\n$text"]
}

# The netlists of the bench's cells (as margin::cell_paths gives them), each
# after a newline
proc zoted::sizing::cell_texts {{celldir ""}} {
    set text ""
    foreach path [margin::cell_paths $celldir] {
        set fd [open $path]; append text \n[read $fd]; close $fd
    }
    return $text
}

# A folder's name from all that its runs depend on
proc zoted::sizing::digest {text} {
    return [string range [string tolower [md5::md5 -hex $text]] 0 11]
}

# The [[spec]] blocks of the specification's rows (PATH, or its copy),
# comments taken out, each up to the next table
proc zoted::sizing::spec_blocks {path} {
    variable limits
    if {$path eq ""} { set path $limits }
    if {![file readable $path]} { error "sizing: cannot read the specification's rows $path" }
    set fd [open $path]; set text [read $fd]; close $fd
    regsub -all -line {#.*$} $text "" text
    set blocks {}
    foreach block [lrange [split [regsub -all {\[\[spec\]\]} $text \x01] \x01] 1 end] {
        regsub {\n\s*\[.*$} $block "" block
        lappend blocks $block
    }
    return $blocks
}

# The Monte-Carlo rows: figure -> largest value a sample may print
proc zoted::sizing::mc_rows {{path ""}} {
    set rows [dict create]
    foreach block [spec_blocks $path] {
        if {![regexp {\n\s*samples\s*=} $block]} continue
        if {![regexp {\n\s*name\s*=\s*"([^"]+)"} $block -> name]
            || ![regexp {\n\s*figure\s*=\s*"tdtb_margin\.(\w+)"} $block -> figure]} continue
        if {[regexp {\n\s*(min|statistic)\s*=} $block]} { error "sizing: row $name is not a largest-count row" }
        if {![regexp {\n\s*max\s*=\s*(\S+)} $block -> max] || ![string is double -strict $max]} {
            error "sizing: row $name has no numeric max"
        }
        dict set rows $figure [list $name $max]
    }
    if {![dict size $rows]} { error "sizing: $path has no tdtb_margin row with samples" }
    return $rows
}

# The measures the bench may fail without voiding the run
proc zoted::sizing::may_fail {{path ""}} {
    variable config
    if {$path eq ""} { set path $config }
    if {![file readable $path]} { error "sizing: cannot read $path" }
    set fd [open $path]; set text [read $fd]; close $fd
    regsub -all -line {#.*$} $text "" text
    foreach block [lrange [split [regsub -all {\[\[bench\]\]} $text \x01] \x01] 1 end] {
        if {![regexp {name\s*=\s*"tdtb_margin"} $block]} continue
        if {![regexp {may_fail\s*=\s*\[([^\]]*)\]} $block -> list]} { return {} }
        return [regexp -all -inline {[A-Za-z_]\w*} $list]
    }
    error "sizing: $path has no \[\[bench\]\] tdtb_margin"
}

# One sample's log: its figures, or void with the reason
proc zoted::sizing::judge {path rows mayfail} {
    set result [dict create void "" window_margin_ns "" error_swing_pct ""]
    dict for {figure row} $rows { dict set result $figure "" }
    if {![file readable $path]} { dict set result void "no log $path"; return $result }
    set fd [open $path]; set text [read $fd]; close $fd
    set bad [zoted::spice::errors $text]
    if {[llength $bad]} { dict set result void "ngspice: [lindex $bad 0]"; return $result }
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*meas\w*\s+\w+\s+(\w+).*failed!} $line -> name] && [string tolower $name] ni $mayfail} {
            dict set result void "measure $name failed"
            return $result
        }
    }
    if {[catch {tdtb::figures [tdtb::read_log $path] $tdtb::schedule} figures]} {
        dict set result void $figures
        return $result
    }
    dict for {figure row} $rows {
        if {![dict exists $figures $figure]} { dict set result void "no $figure"; return $result }
        dict set result $figure [dict get $figures $figure]
    }
    if {[dict exists $figures window_margin_ns]} {
        dict set result window_margin_ns [dict get $figures window_margin_ns]
    } else {
        dict set result substituted [dict get $figures substituted]
    }
    dict set result error_swing_pct [dict get $figures error_swing_pct]
    return $result
}

# Whether a judged sample fails, and on which figures
proc zoted::sizing::failures {result rows} {
    if {[dict get $result void] ne ""} { return void }
    set failed {}
    dict for {figure row} $rows {
        if {[dict get $result $figure] > [lindex $row 1]} { lappend failed $figure }
    }
    return $failed
}

# Tally of judged samples: count, failures by figure, least margin and swing
proc zoted::sizing::tally {results rows} {
    set counts [dict create void 0]
    dict for {figure row} $rows { dict set counts $figure 0 }
    set failed 0
    set failing [dict create]
    set margin ""; set swing ""
    set unmeasured {}
    dict for {seed result} $results {
        set f [failures $result $rows]
        if {[llength $f]} {
            incr failed
            dict set failing $seed [expr {$f eq "void" ? "void: [dict get $result void]" : [join $f {, }]}]
        }
        foreach figure $f { dict incr counts $figure }
        if {[dict get $result void] eq ""} {
            set m [dict get $result window_margin_ns]
            set s [dict get $result error_swing_pct]
            if {$m eq ""} {
                lappend unmeasured $seed
            } elseif {$margin eq "" || $m < $margin} {
                set margin $m
            }
            if {$swing eq "" || $s < $swing} { set swing $s }
        }
    }

    # A margin over samples of which one was substituted is no least margin
    if {[llength $unmeasured]} { set margin "" }
    return [dict create samples [dict size $results] failed $failed failures $counts \
        least_margin_ns $margin least_swing_pct $swing failing $failing unmeasured $unmeasured]
}

# A step meets when every one of SAMPLES samples ran and none failed
proc zoted::sizing::meets {tally samples} {
    return [expr {[dict get $tally samples] == $samples && [dict get $tally failed] == 0}]
}

# The first step of a group that meets, from its steps' tallies in order;
# -1 when none does.  A missing tally stops the search.
proc zoted::sizing::pick {tallies samples} {
    set k 0
    foreach t $tallies {
        if {$t eq ""} { error "sizing: step $k has no result" }
        foreach name {samples failed failures} {
            if {![dict exists $t $name]} { error "sizing: step $k's result has no $name" }
        }
        if {[meets $t $samples]} { return $k }
        incr k
    }
    return -1
}

# The session deck: the bench's control run once a seed, with the deck's
# own parameters restored before each sample.  Every reset in the control is
# preceded by setseed, because a bare reset draws new mismatch, while signoff
# keeps one sample's draw across the bench's own resets.
proc zoted::sizing::session_deck {body seeds} {
    set lines [split $body \n]
    set begin [lsearch -exact $lines .control]
    set end [lsearch -exact $lines .endc]
    if {$begin < 0 || $end < $begin} { error "sizing: the bench has no .control section" }
    set defaults {}
    foreach line [lrange $lines 0 [expr {$begin - 1}]] {
        if {[regexp -nocase {^\s*\.param\s+(.*)$} $line -> rest]} {
            foreach {- name value} [regexp -all -inline {(\w+)\s*=\s*(\S+)} $rest] {
                lappend defaults "alterparam $name = $value"
            }
        }
    }
    set control {}
    foreach line [lrange $lines [expr {$begin + 1}] [expr {$end - 1}]] {
        # ngspice 45 takes a continue in a nested loop to the outermost one,
        # here the foreach over seeds, so the sample would end unfinished
        if {[regexp {^\s*continue\s*$} $line]} { error "sizing: the bench's control uses continue, which would end a session's sample" }
        if {[regexp {^\s*reset\s*$} $line]} { lappend control "setseed \$sizing_seed" }
        lappend control $line
    }
    set deck [lrange $lines 0 $begin]
    lappend deck "foreach sizing_seed $seeds"
    lappend deck "setseed \$sizing_seed"
    lappend deck {*}$defaults
    lappend deck "reset"
    lappend deck "echo \"sizing_begin = \$sizing_seed\""
    lappend deck {*}$control
    lappend deck "echo \"sizing_end = \$sizing_seed\""
    lappend deck "destroy all"
    lappend deck "end"
    lappend deck {*}[lrange $lines $end end]
    return [join $deck \n]
}

# Split a session's output into samples: seed -> text
proc zoted::sizing::split_samples {text} {
    set found [dict create]
    set seed ""
    set chunk ""
    foreach line [split $text \n] {
        if {[regexp {^sizing_begin = (\d+)\s*$} $line -> s]} {
            set seed $s; set chunk ""
            continue
        }
        if {[regexp {^sizing_end = (\d+)\s*$} $line -> s]} {
            if {$s eq $seed} { dict set found $seed $chunk }
            set seed ""
            continue
        }
        if {$seed ne ""} { append chunk $line\n }
    }
    return $found
}

# Screen one design with up to SAMPLES samples, seeds 1 to SAMPLES, in one
# ngspice session a core, with the other cells from CELLDIR where given, or,
# given NET (the latch's extracted netlist), on NET and the other cells as
# signoff extracts them;
# unless STOP is 0, the first failing sample stops the rest.  Logs of
# finished samples are kept in the folder that the tally names (dir), so a
# stopped screen resumes.
proc zoted::sizing::screen {text samples {celldir ""} {stop 1} {net ""}} {
    variable out; variable corner; variable sessions; variable scr
    set dir [file join $out [key $text $celldir $net]]
    file mkdir $dir
    set path [file join $dir zoted__tdtb_1.cdl]
    set fd [open $path w]; puts -nonewline $fd $text; close $fd
    if {$net ne ""} {
        set path [file join $dir zoted__tdtb_1.spice]
        file copy -force $net $path
    }
    set rows [mc_rows]
    set mayfail [may_fail]

    set results [dict create]
    set todo {}
    for {set seed 1} {$seed <= $samples} {incr seed} {
        set log [file join $dir seed_$seed.log]
        if {[file exists $log]} {
            dict set results $seed [judge $log $rows $mayfail]
        } else {
            lappend todo $seed
        }
    }
    if {[llength $todo] && (!$stop || [dict get [tally $results $rows] failed] == 0)} {
        set n [expr {$sessions > 0 ? $sessions : [zoted::spice::cores]}]
        set n [expr {min($n, [llength $todo])}]
        set margin::use_extracted [expr {$net ne ""}]
        set body [margin::body $corner $path "" $celldir]
        array unset scr
        set scr(open) 0
        set scr(stop) 0
        set scr(first) $stop
        for {set i 0} {$i < $n} {incr i} {
            set seeds [lmap s $todo { expr {[lsearch -exact $todo $s] % $n == $i ? $s : [continue]} }]
            set folder [file join $dir session_$i]
            file mkdir $folder
            set fd [open [file join $folder .spiceinit] w]; puts $fd [join $zoted::spice::init_lines \n]; close $fd
            set fd [open [file join $folder session.sp] w]
            puts $fd "* TDTB_1 sizing session $i"
            puts -nonewline $fd [zoted::spice::header $corner "" "" 1]
            puts $fd [session_deck $body $seeds]
            puts $fd ".end"
            close $fd
            set here [pwd]
            cd $folder
            set chan [open [list | stdbuf -oL ngspice -b session.sp 2>@1] r]
            cd $here
            fconfigure $chan -blocking 0 -buffering line
            set scr(text,$chan) ""
            set scr(seeds,$chan) $seeds
            set scr(folder,$chan) $folder
            incr scr(open)
            fileevent $chan readable [list zoted::sizing::session_read $chan $dir $rows $mayfail]
        }
        puts "sizing: [key $text $celldir $net]: [llength $todo] samples in $n sessions"
        while {$scr(open) > 0} { vwait zoted::sizing::scr(open) }
        foreach name [array names scr result,*] { dict set results [lindex [split $name ,] 1] $scr($name) }
        if {[info exists scr(error)]} { error $scr(error) }
    }
    set results [dict create {*}[lsort -integer -stride 2 -index 0 $results]]
    return [dict replace [tally $results $rows] dir $dir]
}

proc zoted::sizing::session_read {chan dir rows mayfail} {
    variable scr
    while {[gets $chan line] >= 0} {
        append scr(text,$chan) $line\n
        if {[regexp {^sizing_end = (\d+)\s*$} $line -> seed]} {
            set chunk [dict get [split_samples $scr(text,$chan)] $seed]
            set scr(text,$chan) ""
            set log [file join $dir seed_$seed.log]
            set fd [open $log.part w]; puts -nonewline $fd $chunk; close $fd
            file rename -force $log.part $log
            set result [judge $log $rows $mayfail]
            set scr(result,$seed) $result
            set f [failures $result $rows]
            puts "sizing: seed $seed [expr {[llength $f] ? "fails ([join $f {, }])" : "meets"}]"
            if {[llength $f] && $scr(first)} { stop_sessions }
        }
    }
    if {![eof $chan]} return
    set seeds $scr(seeds,$chan)
    fconfigure $chan -blocking 1
    set status [catch {close $chan} msg]
    if {!$scr(stop)} {
        set missing [lmap s $seeds { expr {[info exists scr(result,$s)] ? [continue] : $s} }]
        if {[llength $missing] || $status} {
            set scr(error) "sizing: the ngspice session in $scr(folder,$chan) ended before seeds [join $missing {, }] ([string range $msg 0 200])"
            stop_sessions
        }
    }
    incr scr(open) -1
}

proc zoted::sizing::stop_sessions {} {
    variable scr
    if {$scr(stop)} return
    set scr(stop) 1
    foreach name [array names scr seeds,*] {
        set chan [lindex [split $name ,] 1]
        if {[catch {pid $chan} pids]} continue
        foreach p $pids { catch {exec kill $p} }
    }
}

# Energy drawn by the cell's own supply in the main run's first two cycles
# (D still, then D changing at CLK's rise), at the corner without mismatch,
# on the schematic TEXT or, given NET, on that extracted netlist
proc zoted::sizing::energy {text name {net ""}} {
    variable out; variable corner
    set dir [file join $out energy]
    file mkdir $dir
    set path [file join $dir $name.cdl]
    set fd [open $path w]; puts -nonewline $fd $text; close $fd
    if {$net ne ""} {
        set path [file join $dir $name.spice]
        file copy -force $net $path
    }
    set margin::use_extracted 1
    set body [margin::body $corner $path]
    set n [regsub {(?n)^xdut (\S+ \S+ \S+ \S+ \S+) vpwr 0 zoted__tdtb_1$} $body \
        "vdut vpwr vdutp 0\nxdut \\1 vdutp 0 zoted__tdtb_1" body]
    if {$n != 1} { error "sizing: the bench has no xdut line to give its own supply" }
    set wave [file join $dir $name.txt]
    set measures [join [list \
        "set e1 = \"\$&clk_rise_1\"" "set e2 = \"\$&clk_rise_2\"" "set e3 = \"\$&clk_rise_3\"" \
        "meas tran charge_still integ i(vdut) from=\$e1 to=\$e2" \
        "meas tran charge_toggle integ i(vdut) from=\$e2 to=\$e3" \
        "let energy_still_fj = charge_still*vdd_c*1e15" \
        "let energy_toggle_fj = charge_toggle*vdd_c*1e15" \
        "echo \"energy_still_fj = \$&energy_still_fj\"" \
        "echo \"energy_toggle_fj = \$&energy_toggle_fj\"" \
        "wrdata $wave i(vdut)" ""] \n]
    set marker "* The reset after the late case"
    set at [string first $marker $body]
    if {$at < 0} { error "sizing: the bench has no line '$marker' to measure energy after" }
    set body [string range $body 0 [expr {$at - 1}]]$measures[string range $body $at end]
    set log [zoted::spice::run [file join $dir $name] $name $corner $body]
    set values [zoted::spice::need [zoted::spice::values $log] \
        {energy_still_fj energy_toggle_fj clk_rise_1 clk_rise_2 clk_rise_3 vdd_v} "the energy run of $name"]
    set vdd [dict get $values vdd_v]
    set still [integral $wave [dict get $values clk_rise_1] [dict get $values clk_rise_2]]
    set toggle [integral $wave [dict get $values clk_rise_2] [dict get $values clk_rise_3]]
    return [dict create still_fj [dict get $values energy_still_fj] toggle_fj [dict get $values energy_toggle_fj] \
        still_read_fj [expr {$still * $vdd * 1e15}] toggle_read_fj [expr {$toggle * $vdd * 1e15}]]
}

# The energy measure against the trapezoid integral of the same current:
# within TOLERANCE (relative) for both cycles, or the sizing stops
proc zoted::sizing::energy_check {e {tolerance 0.05}} {
    foreach {measured read cycle} {still_fj still_read_fj "D still" toggle_fj toggle_read_fj "D changing"} {
        foreach name [list $measured $read] {
            if {![dict exists $e $name]} { error "sizing: the energy check of the cycle with $cycle has no $name" }
        }
        zoted::spice::within "sizing: the energy measure of the cycle with $cycle (fJ) against the integral of its current" \
            [dict get $e $measured] [dict get $e $read] $tolerance
    }
    return $e
}

# Trapezoid integral of a wrdata column from A to B, ends interpolated
proc zoted::sizing::integral {file a b} {
    if {![file readable $file]} { error "sizing: no waveform $file" }
    if {$b <= $a} { error "sizing: empty interval $a to $b" }
    set fd [open $file]; set lines [split [string trim [read $fd]] \n]; close $fd
    set points {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 2 || ![string is double -strict [lindex $words 0]] || ![string is double -strict [lindex $words 1]]} {
            error "sizing: cannot read '$line' in $file"
        }
        lappend points $words
    }
    if {[llength $points] < 2 || [lindex $points 0 0] > $a || [lindex $points end 0] < $b} {
        error "sizing: the waveform in $file does not span $a to $b"
    }
    set sum 0.0
    for {set i 1} {$i < [llength $points]} {incr i} {
        lassign [lindex $points [expr {$i - 1}]] t0 y0
        lassign [lindex $points $i] t1 y1
        if {$t1 <= $a || $t0 >= $b || $t1 <= $t0} continue
        set lo [expr {max($t0, $a)}]
        set hi [expr {min($t1, $b)}]
        set ylo [expr {$y0 + ($y1 - $y0) * ($lo - $t0) / ($t1 - $t0)}]
        set yhi [expr {$y0 + ($y1 - $y0) * ($hi - $t0) / ($t1 - $t0)}]
        set sum [expr {$sum + ($ylo + $yhi) / 2.0 * ($hi - $lo)}]
    }
    return $sum
}

# Transistor gate area, sum of W L (times m) over the cell's devices and
# those of each zoted__xor2_2 inside it, um^2
proc zoted::sizing::gate_area {text} {
    variable root
    set xor [file join $root cells xor2 zoted__xor2_2.cdl]
    if {![file readable $xor]} { error "sizing: cannot read $xor" }
    set fd [open $xor]; set xortext [read $fd]; close $fd
    return [device_area $text [device_area $xortext ""]]
}

# Sum of W L over the device lines of a CDL text; XOR is the area of one
# zoted__xor2_2, or empty where an instance of it cannot stand.  Any other
# line that is not a comment, a card or blank fails.
proc zoted::sizing::device_area {text xor} {
    set area 0.0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string match {[*.]*} $line]} continue
        set words [regexp -all -inline {\S+} $line]
        if {[regexp -nocase {^x} [lindex $words 0]] && [lindex $words end] eq "zoted__xor2_2"} {
            if {$xor eq ""} { error "sizing: an instance of zoted__xor2_2 inside zoted__xor2_2: '$line'" }
            set area [expr {$area + $xor}]
            continue
        }
        set params [dict create]
        foreach word [lrange $words 6 end] {
            if {![regexp {^([a-z]+)=([0-9.eE+-]+)$} $word -> key value] || ![string is double -strict $value]
                || $key ni {w l m} || [dict exists $params $key]} {
                set params {}
                break
            }
            dict set params $key $value
        }
        if {![regexp -nocase {^x} [lindex $words 0]] || ![string match sky130_fd_pr__* [lindex $words 5]]
            || ![dict exists $params w] || ![dict exists $params l]} {
            error "sizing: cannot read the device line '$line'"
        }
        set m [expr {[dict exists $params m] ? [dict get $params m] : 1}]
        set area [expr {$area + [dict get $params w] * [dict get $params l] * $m}]
    }
    return $area
}

# Sweep the groups in order; each keeps the first step that meets
proc zoted::sizing::sweep {loaded template} {
    variable samples
    set choice [dict create]
    set records {}
    foreach group [dict get $loaded groups] {
        lassign $group name devices steps
        set tallies {}
        set chosen -1
        for {set k 0} {$k < [llength $steps]} {incr k} {
            set trial [dict replace $choice $name $k]
            set sizes [sizes $loaded $trial]
            set text [fingers [apply $template $sizes] [lindex [dict get $loaded counts] 1]]
            puts "sizing: group $name, step $k ([lindex $steps $k])"
            set t [screen $text $samples]
            lappend tallies $t
            lappend records [list $name $k $devices $sizes [key $text] $t]
            write_report $loaded $records $choice
            if {[pick $tallies $samples] == $k} { set chosen $k; break }
        }
        if {$chosen < 0} { error "sizing: no step of group $name meets every Monte-Carlo row in $samples samples" }
        dict set choice $name $chosen
    }
    return [list $choice $records]
}

# The nominal rows of the margin bench: figure -> {bound value}, bound
# min or max; rows with samples and stretch goals are left to others
proc zoted::sizing::nominal_rows {{path ""}} {
    variable limits
    if {$path eq ""} { set path $limits }
    set rows [dict create]
    foreach block [spec_blocks $path] {
        if {[regexp {\n\s*samples\s*=} $block] || [regexp {\n\s*stretch\s*=\s*true} $block]} continue
        if {![regexp {\n\s*figure\s*=\s*"tdtb_margin\.(\w+)"} $block -> figure]} continue
        set bounds [regexp -all -inline {\n\s*(min|max)\s*=\s*(\S+)} $block]
        if {[llength $bounds] != 3 || ![string is double -strict [lindex $bounds 2]]} {
            error "sizing: the row of $figure has not one numeric min or max"
        }
        set row [lrange $bounds 1 2]
        if {[dict exists $rows $figure] && [dict get $rows $figure] ne $row} {
            error "sizing: the rows of $figure bound it differently at different points"
        }
        dict set rows $figure $row
    }
    if {![dict size $rows]} { error "sizing: $path has no nominal tdtb_margin row" }
    return $rows
}

# The nominal rows a point's figures fail, or void with the reason
proc zoted::sizing::point_failures {figures rows} {
    if {[dict exists $figures void]} { return void }
    set failed {}
    dict for {figure row} $rows {
        lassign $row bound value
        if {![dict exists $figures $figure]} { lappend failed $figure; continue }
        set v [dict get $figures $figure]
        if {($bound eq "max" && $v > $value) || ($bound eq "min" && $v < $value)} { lappend failed $figure }
    }
    return $failed
}

# The latch drawn from the schematic TEXT and extracted: cells/tdtb/tdtb.tcl
# draws it under Magic in a copy of the cells, layout, tech and signoff
# folders (with the built zoted__xor2_2, which it flattens in), and signoff
# extract extracts it as signoff's checks do.  The folder is named from the
# schematic and every source the drawing reads; one already made is read
# back.  Returns the extracted netlist's path; a candidate that cannot be
# drawn is an error.
proc zoted::sizing::drawn {text} {
    variable root; variable out
    set xor [file join $root build gds zoted__xor2_2.gds]
    if {![file readable $xor]} { error "sizing: no $xor to draw the latch with (run make layout first)" }
    set sources [lsort [concat [glob -directory [file join $root layout] *.tcl] [glob -directory [file join $root tech] *] \
        [list [file join $root cells tdtb tdtb.tcl] [file join $root signoff zoted.toml] [file join $root signoff zoted.limits.toml] $xor]]]
    set all $text
    foreach path $sources {
        set fd [open $path rb]; append all \n$path\n[read $fd]; close $fd
    }
    set dir [file join $out drawn [digest $all]]
    set net [file join $dir extracted zoted__tdtb_1.spice]
    if {[file exists $net]} { return $net }
    set work $dir.part
    file delete -force $work
    file mkdir $work
    foreach sub {cells layout tech signoff} { file copy [file join $root $sub] $work }
    file mkdir [file join $work build gds]
    file copy $xor [file join $work build gds]
    set fd [open [file join $work cells tdtb zoted__tdtb_1.cdl] w]; puts -nonewline $fd $text; close $fd
    set here [pwd]
    cd $work
    set rc [catch {
        exec env ZOTED_SCRIPT=cells/tdtb/tdtb.tcl magic -dnull -noconsole \
            -rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc] layout/run.tcl >& layout.log
    } msg]
    if {!$rc} {
        set rc [catch { exec signoff extract signoff/zoted.toml zoted__tdtb_1 --to extracted --out extract >& extract.log } msg]
        set msg "signoff extract failed ($msg); see [file join $work extract.log]"
    } else {
        set msg "the layout generator failed; see [file join $work layout.log]"
    }
    cd $here
    if {$rc || ![file readable [file join $work extracted zoted__tdtb_1.spice]]} { error "sizing: cannot draw the candidate: $msg" }
    file delete -force $dir
    file rename $work $dir
    return $net
}

# The drawn width of the latch whose extracted netlist is NET: sites and um,
# from the LEF the drawing wrote beside it
proc zoted::sizing::drawn_width {net} {
    set w [lef_width [file join [file dirname [file dirname $net]] build lef zoted__tdtb_1.lef]]
    return [list [expr {round($w / [zoted::tpl site_w])}] $w]
}

# A cell's width (um) as the LEF at PATH states it in SIZE
proc zoted::sizing::lef_width {path} {
    if {![file readable $path]} { error "sizing: no $path" }
    set fd [open $path]; set text [read $fd]; close $fd
    if {![regexp {SIZE\s+(\S+)\s+BY} $text -> w] || ![string is double -strict $w] || $w <= 0} { error "sizing: $path states no SIZE" }
    return $w
}

# The sites free between two taps of a row: the template's tap pitch less
# the tap cell's width, from its LEF (PATH, or the committed one)
proc zoted::sizing::free_sites {{path ""}} {
    variable root
    if {$path eq ""} { set path [file join $root cells tap zoted__tap.lef] }
    return [expr {[zoted::tpl tap_pitch_sites] - round([lef_width $path] / [zoted::tpl site_w])}]
}

# The candidates in the order the second aim prefers them: fewest stages,
# then fewest fingers of I3 (the shortest RP), then as listed
proc zoted::sizing::candidates {loaded} {
    set indexed {}
    set i 0
    foreach c [dict get $loaded candidates] { lappend indexed [list {*}$c $i]; incr i }
    set sorted [lsort -integer -index 1 [lsort -integer -index 2 [lsort -integer -index 4 $indexed]]]
    return [lmap c $sorted { lrange $c 0 3 }]
}

# A candidate's schematic: the template at the BASE sizes, with its fingers
# of I3 and its own sizes
proc zoted::sizing::candidate_text {template base candidate} {
    lassign $candidate name stages fingers sizes
    return [apply [fingers [apply $template $base] $fingers] $sizes]
}

# The margin bench at every point of the specification on a candidate as
# drawn (NET, its extracted netlist), every other cell as signoff extracts
# it: point -> figures
proc zoted::sizing::points {text name stages net} {
    variable out
    # The folder is named from all the runs depend on: the drawn latch, the
    # stages, the deck and every cell's netlist; a point already run there
    # is read back
    set saved [list $margin::stages $margin::use_extracted $margin::out]
    set margin::stages $stages
    set margin::use_extracted 1
    set fd [open $net]; set drawn [read $fd]; close $fd
    set setup "$stages\n$drawn\n[margin::body tt $zoted::sizing::cdl][cell_texts]\n[zoted::spice::header tt "" "" 1]"
    set dir [file join $out points [digest $setup]]
    file mkdir $dir
    set path [file join $dir zoted__tdtb_1.cdl]
    set fd [open $path w]; puts -nonewline $fd $text; close $fd
    file copy -force $net [file join $dir zoted__tdtb_1.spice]
    lassign $saved margin::stages margin::use_extracted margin::out
    # The points not yet run, each in a tclsh of its own, all at once
    set jobs {}
    foreach {point where} [margin::all_points] {
        if {![file exists [file join $dir $point.dict]]} { lappend jobs [list -point $dir $point $stages] }
    }
    if {[llength $jobs]} {
        puts "sizing: candidate $name at [join [lmap j $jobs { lindex $j 2 }] {, }]"
        zoted::spice::parallel [file join $::root sizing sizing.tcl] $jobs [expr {min([llength $jobs], [zoted::spice::cores])}]
    }
    set found [dict create]
    foreach {point where} [margin::all_points] {
        set fd [open [file join $dir $point.dict]]; dict set found $point [read $fd]; close $fd
    }
    return $found
}

# One point of a candidate (a job of points): the figures, or void with the
# reason, into DIR/POINT.dict
proc zoted::sizing::point_job {dir point stages} {
    set margin::stages $stages
    set margin::use_extracted 1
    set margin::out $dir
    lassign [dict get [margin::all_points] $point] corner temp vdd
    if {[catch {margin::run $point $corner $temp [file join $dir zoted__tdtb_1.spice] "" $vdd} r]} {
        set r [dict create void $r]
    } else {
        set v [dict get $r values]
        foreach name {td_ns fo4_ns} { dict set r $name [dict get $v $name] }
    }
    set kept [file join $dir $point.dict]
    set fd [open $kept.part w]; puts -nonewline $fd $r; close $fd
    file rename -force $kept.part $kept
}

# The supply points' failures of a candidate's points: point -> figures
# failed, for the points of margin::supply_points only
proc zoted::sizing::supply_failures {points rows} {
    set failing {}
    foreach {point where} $margin::supply_points {
        if {![dict exists $points $point]} { lappend failing $point void; continue }
        set failed [point_failures [dict get $points $point] $rows]
        if {[llength $failed]} { lappend failing $point $failed }
    }
    return $failing
}

# The fewest zoted__dlyl stages, from 0 to most_long, with which a
# candidate of N zoted__dly4 stages clears every supply point: its chain
# {N M}, its points, and 1; or the chain at most_long, its points and 0
proc zoted::sizing::long_stages {text name n net rows} {
    variable most_long
    for {set m 0} {$m <= $most_long} {incr m} {
        set found [points $text $name [list $n $m] $net]
        if {![llength [supply_failures $found $rows]]} { return [list [list $n $m] $found 1] }
    }
    return [list [list $n $most_long] $found 0]
}

# t_d at tt 25 C of a record, or none where its run there was void
proc zoted::sizing::record_td {record} {
    set p [dict get $record points tt_25]
    if {[dict exists $p void] || ![dict exists $p td_ns]} { return "" }
    return [dict get $p td_ns]
}

# The second aim: every candidate drawn and extracted, its chain given the
# fewest zoted__dlyl stages that clear every supply point for its
# zoted__dly4 count, and run at every point of the specification on its
# extracted netlist (as signoff judges the rows).  One that fails a point,
# or is drawn wider than the sites between two taps, is not screened; the
# rest are screened like a step, in the order of their t_d at tt 25 C, and
# one in REJECTED (name -> its acceptance) failed signoff's acceptance run.
# The first to meet every row is kept, as {name chain fingers sizes}.
# Returns the kept candidate (empty when none meets) and every record.
proc zoted::sizing::window_sweep {loaded template base {rejected ""}} {
    variable samples; variable most_long
    set rows [nominal_rows]
    set records {}
    foreach c [candidates $loaded] {
        lassign $c name stages fingers sizes
        set text [candidate_text $template $base $c]
        set record [dict create candidate $c area [gate_area $text]]
        set net [drawn $text]
        dict set record drawn [drawn_width $net]
        lassign [long_stages $text $name $stages $net $rows] chain points cleared
        dict set record chain $chain
        dict set record points $points
        set failing {}
        # A latch wider than the sites between two taps fits no row
        set free [free_sites]
        if {[lindex [dict get $record drawn] 0] > $free} {
            lappend failing drawn [list "[lindex [dict get $record drawn] 0] sites, more than the $free between two taps"]
        }
        if {!$cleared} {
            lappend failing supply [list "no count of zoted__dlyl up to $most_long clears every supply point"]
        }
        dict for {point f} $points {
            set failed [point_failures $f $rows]
            if {[llength $failed]} { lappend failing $point $failed }
        }
        dict set record point_failures $failing
        set saved $margin::stages
        set margin::stages $chain
        dict set record energy [energy $text $name $net]
        set margin::stages $saved
        dict set record meets 0
        lappend records $record
        write_window_report $records ""
    }

    # Screen the candidates that pass every point, earliest window first
    set order {}
    set i 0
    foreach r $records {
        if {![llength [dict get $r point_failures]] && [record_td $r] ne ""} { lappend order [list $i [record_td $r]] }
        incr i
    }
    set kept ""
    foreach entry [lsort -real -index 1 [lsort -integer -index 0 $order]] {
        set i [lindex $entry 0]
        set r [lindex $records $i]
        lassign [dict get $r candidate] name stages fingers sizes
        set text [candidate_text $template $base [dict get $r candidate]]
        set chain [dict get $r chain]
        set saved $margin::stages
        set margin::stages $chain
        puts "sizing: candidate $name ($chain stages, $fingers fingers) under mismatch"
        set net [drawn $text]
        dict set r tally [screen $text $samples "" 1 $net]
        dict set r key [key $text "" $net]
        set margin::stages $saved
        set meets [meets [dict get $r tally] $samples]
        # One that met the screen but failed signoff's acceptance run
        if {$meets && [dict exists $rejected $name]} {
            dict set r acceptance [dict get $rejected $name]
            set meets 0
        }
        dict set r meets $meets
        lset records $i $r
        write_window_report $records ""
        if {$meets} { set kept [list $name $chain $fingers $sizes]; break }
    }
    return [list $kept $records]
}

# Sizes as the reports give them: P1 4 x 2/0.15, PI6 0.42/0.24 pfet_01v8
proc zoted::sizing::size_list {sizes} {
    return [join [lmap {device size} $sizes { string cat [string range $device 1 end] " " [size_of $size] }] ", "]
}

# One size as the reports give it: 4 x 2/0.15, 0.42/0.24 pfet_01v8
proc zoted::sizing::size_of {size} {
    set options [lassign $size w l]
    set text ""
    if {[dict exists $options fingers]} { append text "[dict get $options fingers] x " }
    append text $w/$l
    if {[dict exists $options device]} { append text " [dict get $options device]" }
    return $text
}

# A figure as the reports give it, or none where there is none
proc zoted::sizing::shown {value {form %.4g}} {
    if {$value eq ""} { return none }
    return [format $form $value]
}

proc zoted::sizing::write_window_report {records kept {accepted ""}} {
    variable window_report; variable samples; variable acceptance; variable corner
    lassign [zoted::spice::runinfo {sizing/sizing.tcl sizing/steps.tcl sizing/chain.tcl benches/tdtb_margin.sp benches/tdtb_count.tcl benches/tdtb_margin.tcl spice/ngspice.tcl cells/tdtb/tdtb.tcl}] head state
    set l {}
    lappend l "# TDTB_1 window sizing, the second aim (0.5 V)" ""
    lappend l "Generated by sizing/sizing.tcl (`make sizing`, or `tclsh sizing/sizing.tcl -window` from the first aim's accepted" \
              "choice) from the candidates of sizing/steps.tcl; do not edit by hand."
    lappend l "Run: [clock format [clock seconds] -gmt 1 -format {%Y-%m-%d %H:%M:%S UTC}], commit $head, $state." ""
    lappend l "Each candidate is drawn by cells/tdtb/tdtb.tcl from its schematic and extracted by `signoff extract`," \
              "as signoff judges the rows: the schematic leaves out the junction and wiring capacitance that lengthens" \
              "PULSE and RP. Its CLKD chain holds its zoted__dly4 stages and the fewest zoted__dlyl stages (0 to" \
              "[set zoted::sizing::most_long]) with which the margin bench clears every supply point of the specification. Each then runs" \
              "the margin bench at every point of the specification on its extracted netlist, with every other cell as" \
              "`signoff extract` gives them (as signoff runs the nominal rows); one that fails a nominal row there is not" \
              "screened. The rest are screened in the order of their t_d at tt 25 C, like the first aim's steps, on the" \
              "same netlists: up to $samples samples at $corner, ending at the first failing sample. The first candidate" \
              "screened with no failure is kept. t_d, clkd_fo4, RP's end and K's reset are those of" \
              "the tt 25 C nominal run; gate area is the sum of W L over the cell's transistors; the drawn width is the" \
              "LEF's, in sites of [zoted::tpl site_w] um (a row of ted_reg8 has 62 free sites between its taps); energy is drawn from" \
              "the cell's own supply at $corner without mismatch over the bench's first cycle (D still) and second (D" \
              "changing at CLK's rise). Times in ns." ""
    lappend l "| candidate | zoted__dly4 stages | zoted__dlyl stages | I3 fingers | sizes W/L (um) | t_d | clkd_fo4 | RP's end | K's reset | least window margin over the points (point) | nominal rows failed | samples | failing samples | least window margin under mismatch | gate area (um^2) | drawn width (sites) | energy, D still (fJ) | energy, D changing (fJ) | result |"
    lappend l "|[string repeat ---| 19]"
    set notes {}
    foreach r $records {
        lassign [dict get $r candidate] name stages fingers sizes
        set chain [expr {[dict exists $r chain] ? [dict get $r chain] : [list $stages 0]}]
        set cells [list $name [lindex $chain 0] [lindex $chain 1] $fingers [size_list $sizes]]
        set p [dict get $r points tt_25]
        if {[dict exists $p void]} {
            lappend cells void void - -
        } else {
            set v [dict get $p values]
            lappend cells [format %.4g [dict get $p td_ns]] [format %.3g [dict get $p clkd_fo4]] \
                [format %.4g [expr {[dict get $v rp_delay_ns] + [dict get $v rp_width_ns]}]] \
                [shown [expr {[dict exists $p k_reset_ns] ? [dict get $p k_reset_ns] : ""}]]
        }
        set least ""
        dict for {point f} [dict get $r points] {
            if {[dict exists $f window_margin_ns] && ($least eq "" || [dict get $f window_margin_ns] < [lindex $least 0])} {
                set least [list [dict get $f window_margin_ns] $point]
            }
        }
        lappend cells [expr {$least eq "" ? "none" : "[shown [lindex $least 0]] ([lindex $least 1])"}]
        set pf [dict get $r point_failures]
        lappend cells [expr {[llength $pf] ? [join [lmap {point f} $pf { string cat $point ": " [join $f {, }] }] "; "] : "none"}]
        foreach {point f} $pf {
            if {$f eq "void"} { lappend notes "- $name at $point: void: [dict get $r points $point void]" }
        }
        if {[dict exists $r tally]} {
            set t [dict get $r tally]
            lappend cells [dict get $t samples] [dict get $t failed] \
                [shown [dict get $t least_margin_ns]]
            dict for {seed reason} [dict get $t failing] { lappend notes "- $name, sample $seed: $reason" }
        } else {
            lappend cells "not screened" - -
        }
        set e [dict get $r energy]
        lappend cells [format %.3f [dict get $r area]] [lindex [dict get $r drawn] 0] [format %.4g [dict get $e still_fj]] [format %.4g [dict get $e toggle_fj]]
        if {[dict exists $r acceptance]} {
            set total 0
            dict for {figure n} [dict get $r acceptance counts] { incr total $n }
            lappend cells "not accepted"
            lappend notes "- $name met the screen, but signoff's acceptance run gave $total failing samples of [dict get $r acceptance samples] ([join [lmap {figure n} [dict get $r acceptance counts] { expr {$n ? "$figure $n" : [continue]} }] {, }])"
        } else {
            lappend cells [expr {[dict get $r meets] ? "meets" : "fails"}]
        }
        lappend l "| [join $cells { | }] |"
    }
    lappend l ""
    if {[llength $notes]} {
        lappend l "Failing samples, void runs (a void run is one that the bench cannot judge, and counts as a failure) and failed acceptance runs:" "" {*}$notes ""
    }
    lappend l "## Each point" "" \
              "Where each candidate's window margin goes at each point, in its nominal run: the guard is the later" \
              "PULSE's end and two FO4 delays, which t_d must pass for an on-time D at CLK's rise to stay out of the" \
              "window; RP's end must fall before t_d, and the RP pulse must outlast K's reset by enough for the keeper" \
              "to settle high. Times in ns." "" \
              "| candidate | point | t_d | guard | RP's end | K's reset | RP pulse over K's reset | window margin | nominal rows failed |" \
              "|---|---|---|---|---|---|---|---|---|"
    set rows [nominal_rows]
    foreach r $records {
        set name [lindex [dict get $r candidate] 0]
        dict for {point p} [dict get $r points] {
            if {[dict exists $p void]} {
                lappend l "| $name | $point | void | | | | | | void |"
                continue
            }
            set v [dict get $p values]
            set k [expr {[dict exists $p k_reset_ns] ? [dict get $p k_reset_ns] : ""}]
            set failed [point_failures $p $rows]
            lappend l [format "| %s | %s | %.4g | %.4g | %.4g | %s | %s | %s | %s |" $name $point [dict get $v td_ns] [dict get $v guard_ns] \
                [expr {[dict get $v rp_delay_ns] + [dict get $v rp_width_ns]}] [shown $k] \
                [shown [expr {$k eq "" || $k <= 0 ? "" : [dict get $v rp_width_ns] / $k}] %.3g] \
                [shown [expr {[dict exists $p window_margin_ns] ? [dict get $p window_margin_ns] : ""}]] \
                [expr {[llength $failed] ? [join $failed {, }] : "none"}]]
        }
    }
    lappend l ""
    if {$kept eq "first"} {
        lappend l "No candidate meets every row, so the cell keeps the first aim's sizes and CLKD's chain."
    } elseif {$kept ne ""} {
        lassign $kept name chain fingers
        lappend l "Kept: $name, [lindex $chain 0] zoted__dly4 stages, [lindex $chain 1] zoted__dlyl stages and $fingers fingers of I3, written into cells/tdtb/zoted__tdtb_1.cdl" \
                  "and cells/tdtb/clkd.tcl (and from it by sizing/chain.tcl into the margin bench and ted_reg8)."
        set r [lsearch -inline -index 0 [lmap x $records { list [lindex [dict get $x candidate] 0] $x }] $name]
        if {$r ne "" && [dict exists [lindex $r 1] acceptance]} {
            lappend l "" "No candidate passed signoff's acceptance run. $name met the screen and failed the fewest samples of" \
                      "its acceptance run, so it is kept, not accepted; the miss stands in signoff/pending."
        }
    } else {
        lappend l "The sweep had not finished when this report was written."
    }
    lappend l ""
    if {$kept ne "" && $kept ne "first"} {
        lappend l "## Acceptance" ""
        if {$accepted eq ""} {
            lappend l "The acceptance run (`make layout extract`, then `signoff sim signoff/zoted.toml tdtb_margin --samples $acceptance" \
                      "--corner $corner`) has not been made on the kept candidate yet, so it is not accepted."
        } else {
            set rows [mc_rows]
            set a $accepted
            lappend l "Run: `make layout extract`, then `signoff sim signoff/zoted.toml tdtb_margin --samples [dict get $a samples] --corner $corner`" \
                      "on the committed schematic and chain, the latch as drawn and extracted." "" "| row | samples | failures |" "|---|---|---|"
            set total 0
            dict for {figure row} $rows {
                lappend l "| [lindex $row 0] | [dict get $a samples] | [dict get $a counts $figure] |"
                incr total [dict get $a counts $figure]
            }
            lappend l "" [expr {$total ? "The kept candidate is not accepted: $total failures." : "No sample failed. Zero failures in [dict get $a samples] samples is an observed count, not a proof that 99.9 % of cells meet the rows."}]
            if {[dict exists $a least_margin]} {
                lassign [dict get $a least_margin] m seed
                lappend l "" [format "The least window margin in the %d samples is %.4g ns (sample %d), read from each sample's log." [dict get $a samples] $m $seed]
            }
            lappend l "" [format "Of seeds 1 to %d, which both the sweep's sessions and signoff's own runs simulated, %d give the same t_d within %.1f %% (the largest difference is %.2g %%)." \
                $samples [dict get $a same] [expr {100.0 * [dict get $a tolerance]}] [expr {100.0 * [dict get $a worst]}]]
        }
    }
    set fd [open $window_report w]; puts $fd [join $l \n]; close $fd
}

# Write the kept candidate: its schematic and CLKD's count, and the chain
# from the count into the bench and ted_reg8
proc zoted::sizing::write_candidate {text stages} {
    variable cdl
    set fd [open $cdl w]; puts -nonewline $fd $text; close $fd
    zoted::chain::write_stages $stages
    zoted::chain::main
    puts "sizing: wrote the kept candidate into $cdl and $stages stages into $zoted::chain::count"
}

# The acceptance run by signoff, its failures by row, and t_d of each of
# the first SCREENED samples set beside the sweep's own.  DRAWN: on the
# committed latch as drawn, which make layout extract draws and extracts
# first (signoff sim without --schematic); else on every cell's schematic.
proc zoted::sizing::acceptance {key screened {drawn 0}} {
    variable root; variable acceptance; variable corner; variable out
    set kept [file join $out acceptance_$key.csv]
    set kept_td [file join $out acceptance_${key}_td.txt]
    if {[file exists $kept] && [file exists $kept_td]} {
        puts "sizing: the acceptance run of $key has been made; reading $kept"
        return [read_acceptance $kept $kept_td $key $screened]
    }
    set log [file join $out acceptance.log]
    set command [list signoff sim signoff/zoted.toml tdtb_margin --schematic --samples $acceptance --corner $corner]
    if {$drawn} { set command [lsearch -all -inline -not -exact $command --schematic] }
    set here [pwd]
    cd $root
    set status 0
    if {$drawn} {
        puts "sizing: make layout extract"
        set status [catch {exec make layout extract >& [file join $out acceptance_build.log]} msg]
    }
    if {!$status} {
        puts "sizing: [join $command]"
        set status [catch {exec {*}$command >& $log} msg]
    }
    cd $here
    set spec [file join $root build signoff zoted.sim.tdtb_margin spec]
    set csv [file join $spec values.csv]
    # signoff sim exits with 1 when a row misses; its values then still
    # stand, and read_acceptance counts the failures.  Anything else, or no
    # fresh values, is a run that failed.
    if {$status && !([acceptance_missed $log] && [file readable $csv])} {
        error "sizing: the acceptance run failed ($msg); see $log"
    }
    if {![file readable $csv] || [file mtime $csv] < [file mtime $log] - 3600} {
        error "sizing: the acceptance run left no fresh values; see $log"
    }
    file copy -force $csv $kept
    set fd [open $kept_td w]
    dict for {seed td} [sample_td [file join $spec tdtb_margin] $corner $screened] { puts $fd "$seed $td" }
    close $fd
    return [read_acceptance $kept $kept_td $key $screened]
}

# Whether signoff sim's log (PATH) ends as a finished run whose rows missed:
# its closing line, and a missed row
proc zoted::sizing::acceptance_missed {path} {
    if {![file readable $path]} { return 0 }
    set fd [open $path]; set text [read $fd]; close $fd
    set lines [split [string trim $text] \n]
    return [expr {[string match "Not a sign-off.*" [lindex $lines end]] && [regexp -line {^row \S+, missed: } $text]}]
}

# The least of the margins (seed -> ns), and its seed; the first seed of a tie
proc zoted::sizing::least_margin {margins} {
    if {![dict size $margins]} { error "sizing: no margins to take the least of" }
    set least ""; set at ""
    foreach seed [lsort -integer [dict keys $margins]] {
        set m [dict get $margins $seed]
        if {![string is double -strict $m]} { error "sizing: sample $seed's margin '$m' is not a number" }
        if {$least eq "" || $m < $least} { set least $m; set at $seed }
    }
    return [list $least $at]
}

# The least window margin over the acceptance run's samples, read from
# each sample's log while signoff's folder still holds that run (its
# values.csv the same as the one kept), and kept beside it
proc zoted::sizing::acceptance_margin {key} {
    variable root; variable acceptance; variable corner; variable out
    set kept [file join $out acceptance_${key}_margin.txt]
    if {[file exists $kept]} {
        set fd [open $kept]; set found [string trim [read $fd]]; close $fd
        if {[llength $found] != 2} { error "sizing: cannot read '$found' in $kept" }
        return $found
    }
    set spec [file join $root build signoff zoted.sim.tdtb_margin spec]
    set csv [file join $out acceptance_$key.csv]
    foreach path [list $csv [file join $spec values.csv]] {
        if {![file readable $path]} { error "sizing: no $path to read the acceptance's margins by" }
    }
    set fd [open $csv]; set a [read $fd]; close $fd
    set fd [open [file join $spec values.csv]]; set b [read $fd]; close $fd
    if {$a ne $b} { error "sizing: signoff's folder holds another run than the acceptance of $key" }
    set margins [dict create]
    for {set seed 1} {$seed <= $acceptance} {incr seed} {
        set log [file join $spec tdtb_margin ${corner}_sample_$seed run.log]
        set r [tdtb::figures [tdtb::read_log $log] $tdtb::schedule]
        if {![dict exists $r window_margin_ns]} { error "sizing: $log gives no window margin" }
        dict set margins $seed [dict get $r window_margin_ns]
    }
    set found [least_margin $margins]
    set fd [open $kept w]; puts $fd $found; close $fd
    return $found
}

# t_d (ns) of signoff's samples 1 to N, from each sample's own log
proc zoted::sizing::sample_td {dir corner n} {
    set found [dict create]
    for {set seed 1} {$seed <= $n} {incr seed} {
        set log [file join $dir ${corner}_sample_$seed run.log]
        set values [tdtb::read_log $log]
        if {![dict exists $values td_ns]} { error "sizing: $log holds no td_ns" }
        dict set found $seed [dict get $values td_ns]
    }
    return $found
}

# The same draw of mismatch gives the same t_d: each seed's t_d in the
# sweep (OURS) against signoff's (THEIRS), within TOLERANCE relative
proc zoted::sizing::compare_draws {ours theirs {tolerance 1e-3}} {
    set same 0; set differ {}; set worst 0.0
    dict for {seed a} $ours {
        if {![dict exists $theirs $seed]} { error "sizing: signoff's run has no t_d for seed $seed" }
        set b [dict get $theirs $seed]
        if {![string is double -strict $a] || ![string is double -strict $b] || $a <= 0 || $b <= 0} {
            error "sizing: seed $seed has no t_d to compare ($a, $b)"
        }
        set d [expr {abs($a - $b) / $b}]
        set worst [expr {max($worst, $d)}]
        if {$d <= $tolerance} { incr same } else { lappend differ $seed }
    }
    return [dict create same $same differ $differ worst $worst tolerance $tolerance]
}

# Counts by row from signoff's values.csv, and the draws compared by t_d
proc zoted::sizing::read_acceptance {csv tdfile key screened} {
    variable out; variable acceptance
    set rows [mc_rows]
    if {![file readable $csv]} { error "sizing: no $csv" }
    set fd [open $csv]; set lines [split [string trim [read $fd]] \n]; close $fd
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} { error "sizing: $csv does not begin with its header" }
    set byrow [dict create]
    dict for {figure row} $rows { dict set byrow [lindex $row 0] $figure }
    set values [dict create]
    foreach line [lrange $lines 1 end] {
        set f [split $line ,]
        if {[llength $f] != 5} { error "sizing: cannot read '$line' in $csv" }
        lassign $f row where value
        if {![dict exists $byrow $row]} continue
        if {![regexp {^\S+ sample (\d+)$} $where -> seed] || ![string is double -strict $value]} {
            error "sizing: cannot read '$line' in $csv"
        }
        dict set values [dict get $byrow $row] $seed $value
    }
    set counts [dict create]
    dict for {figure row} $rows {
        if {![dict exists $values $figure]} { error "sizing: $csv has no row [lindex $row 0]" }
        set seeds [dict get $values $figure]
        if {[dict size $seeds] != $acceptance} {
            error "sizing: $csv holds [dict size $seeds] samples of [lindex $row 0], not $acceptance"
        }
        set n 0
        dict for {seed value} $seeds { if {$value > [lindex $row 1]} { incr n } }
        dict set counts $figure $n
    }

    # t_d of the screened seeds, signoff's and the sweep's
    if {![file readable $tdfile]} { error "sizing: no $tdfile" }
    set theirs [dict create]
    set fd [open $tdfile]; set text [string trim [read $fd]]; close $fd
    foreach line [split $text \n] {
        if {[llength $line] != 2 || ![string is integer -strict [lindex $line 0]]} { error "sizing: cannot read '$line' in $tdfile" }
        dict set theirs {*}$line
    }
    set ours [dict create]
    for {set seed 1} {$seed <= $screened} {incr seed} {
        set values [tdtb::read_log [file join $out $key seed_$seed.log]]
        dict set ours $seed [expr {[dict exists $values td_ns] ? [dict get $values td_ns] : ""}]
    }
    return [dict merge [dict create counts $counts samples $acceptance] [compare_draws $ours $theirs]]
}

proc zoted::sizing::size_text {sizes devices} {
    return [size_list [concat {*}[lmap d $devices { list $d [dict get $sizes $d] }]]]
}

proc zoted::sizing::write_report {loaded records choice {final ""}} {
    variable report; variable samples; variable acceptance; variable corner
    lassign [zoted::spice::runinfo {sizing/sizing.tcl sizing/steps.tcl benches/tdtb_margin.sp benches/tdtb_count.tcl benches/tdtb_margin.tcl spice/ngspice.tcl}] head state
    set rows [mc_rows]
    set l {}
    lappend l "# TDTB_1 sizing under mismatch (0.5 V, tt 25 C)" ""
    lappend l "Generated by sizing/sizing.tcl (`make sizing`) from sizing/steps.tcl; do not edit by hand."
    lappend l "Run: [clock format [clock seconds] -gmt 1 -format {%Y-%m-%d %H:%M:%S UTC}], commit $head, $state." ""
    lappend l "Each group of zoted__tdtb_1's devices is swept in turn, in the order below, from its narrowest" \
              "step, with the groups before it at their chosen sizes and those after it at their starting ones." \
              "A step is screened with up to $samples samples of benches/tdtb_margin.sp at $corner with the kit's" \
              "mismatch (seeds 1 to $samples, the seeds that signoff gives its samples), on the schematics of" \
              "every cell, as `signoff sim --schematic` runs the bench. Each core runs one" \
              "ngspice session that parses the models once and draws every sample with setseed and reset. The first" \
              "failing sample ends a step, so a failing step shows the samples that had finished by then. The" \
              "group keeps its first step with no failure of any Monte-Carlo row in all $samples samples." ""
    lappend l "| group | step | sizes W/L (um) | samples | [join [dict keys $rows] { | }] | void | least window margin (ns) | least ERROR swing (%) | result |"
    lappend l "|[string repeat ---| [expr {8 + [dict size $rows]}]]"
    foreach r $records {
        lassign $r name k devices sizes key t
        set cells [list $name $k [size_text $sizes $devices] [dict get $t samples]]
        dict for {figure row} $rows { lappend cells [dict get $t failures $figure] }
        lappend cells [dict get $t failures void]
        lappend cells [shown [dict get $t least_margin_ns]]
        lappend cells [expr {[dict get $t least_swing_pct] eq "" ? "none" : [format %.5g [dict get $t least_swing_pct]]}]
        lappend cells [expr {[meets $t $samples] ? "meets" : "fails"}]
        lappend l "| [join $cells { | }] |"
    }
    lappend l ""
    set notes {}
    foreach r $records {
        lassign $r name k devices sizes key t
        if {![dict exists $t failing]} continue
        dict for {seed reason} [dict get $t failing] { lappend notes "- $name step $k, sample $seed: $reason" }
    }
    foreach r $records {
        lassign $r name k devices sizes key t
        if {![dict exists $t unmeasured]} continue
        foreach seed [dict get $t unmeasured] {
            lappend notes "- $name step $k, sample $seed: PULSE or RP not measured, so no window margin and no least margin for the step"
        }
    }
    if {[llength $notes]} {
        lappend l "Failing samples, and samples without a measured margin (a void sample is one that the bench" \
                  "cannot judge, and counts as a failure):" "" {*}$notes ""
    }
    if {$final eq ""} {
        lappend l "The sweep had not finished when this report was written."
    } else {
        set start [sizes $loaded {}]
        set chosen [sizes $loaded $choice]
        lappend l "## Chosen sizes" ""
        set moved [lmap d [dict keys $start] { expr {[dict get $start $d] ne [dict get $chosen $d] ? $d : [continue]} }]
        if {![llength $moved]} {
            lappend l "Every group keeps its first step, so the chosen sizes are the starting ones."
        } else {
            lappend l "| device | start W/L (um) | chosen W/L (um) |" "|---|---|---|"
            foreach d $moved { lappend l "| [string range $d 1 end] | [size_of [dict get $start $d]] | [size_of [dict get $chosen $d]] |" }
        }
        lappend l "" "The cell has no layout yet, so its area is given as the sum of W L over its transistors (those of" \
                  "its zoted__xor2_2 included). Energy is drawn from the cell's own supply in the margin bench at $corner" \
                  "without mismatch, over the first cycle (D still) and the second (D changing at CLK's rise), with" \
                  "zoted__inv_4, zoted__clkbuf_8 and zoted__dly4 as `signoff extract` gives them." ""
        lappend l "| design | gate area (um^2) | energy, D still (fJ) | energy, D changing (fJ) |" "|---|---|---|---|"
        foreach name {start chosen} {
            set e [dict get $final energy $name]
            lappend l [format "| %s | %.3f | %.4g | %.4g |" $name [dict get $final area $name] [dict get $e still_fj] [dict get $e toggle_fj]]
        }
        set e [dict get $final energy start]
        lappend l "" [format "Check of the energy measure: the same cycles of the starting design's supply current, written by wrdata and integrated here by trapezoids, give %.4g fJ and %.4g fJ; the sizing stops when either differs from the measure by more than 5 %%." \
            [dict get $e still_read_fj] [dict get $e toggle_read_fj]] ""
        lappend l "## Acceptance" ""
    }
    if {$final ne "" && ![dict exists $final acceptance]} {
        lappend l "The acceptance run (`signoff sim signoff/zoted.toml tdtb_margin --schematic --samples $acceptance" \
                  "--corner $corner`) has not been made on these sizes yet, so they are not accepted."
    } elseif {$final ne ""} {
        set a [dict get $final acceptance]
        lappend l "Run: `signoff sim signoff/zoted.toml tdtb_margin --schematic --samples $acceptance --corner $corner` on the" \
                  "committed schematic with the chosen sizes." ""
        lappend l "| row | samples | failures |" "|---|---|---|"
        dict for {figure row} $rows { lappend l "| [lindex $row 0] | [dict get $a samples] | [dict get $a counts $figure] |" }
        lappend l ""
        set total 0
        dict for {figure n} [dict get $a counts] { incr total $n }
        if {$total == 0} {
            lappend l "No sample failed. Zero failures in $acceptance samples is an observed count, not a proof" \
                      "that 99.9 % of cells meet the rows."
        } else {
            lappend l "The chosen sizes are not accepted: $total failures in $acceptance samples."
        }
        lappend l "" "The counts of the Monte-Carlo rows are 0 in every sample of an accepted design, so their agreement" \
                  "between the sweep and signoff cannot show that both drew the same mismatch. t_d, which moves by" \
                  "several per cent from one draw to the next, does: of seeds 1 to $samples, which both the sweep's" \
                  [format "sessions and signoff's own runs simulated, %d give the same t_d within %.1f %% (the largest difference is %.2g %%)." \
                      [dict get $a same] [expr {100.0 * [dict get $a tolerance]}] [expr {100.0 * [dict get $a worst]}]] \
                  [expr {[llength [dict get $a differ]] ? "Seeds whose t_d differs: [join [dict get $a differ] {, }]." : ""}]
    }
    set fd [open $report w]; puts $fd [join $l \n]; close $fd
}

# The samples that failed in an acceptance run: those with any failure, from
# the counts by row (a sample may fail more than one row, so this is at most
# their sum)
proc zoted::sizing::failed_samples {a} {
    set total 0
    dict for {figure n} [dict get $a counts] { incr total $n }
    return $total
}

# The acceptance's counts as one total; an error where it failed or its
# draws disagree with the sweep's
proc zoted::sizing::accepted {a} {
    variable samples
    set total 0
    dict for {figure n} [dict get $a counts] { incr total $n }
    puts "sizing: acceptance [dict get $a counts]; t_d of seeds 1 to $samples agrees with the sweep's in [dict get $a same]"
    if {$total || [llength [dict get $a differ]]} { error "sizing: the acceptance run failed or disagrees with the sweep" }
}

# The whole sizing.  The first aim (unless FIRST is 0): the groups swept
# on the schematics, its sizes, energy and report.  The second aim, from
# the first aim's choice (or, with FIRST 0, the choice steps.tcl records as
# accepted): the candidates in order, each as drawn and extracted.  The
# kept candidate, or the first aim's choice where none meets, is written
# into the schematic and CLKD's count, and unless ACCEPT is 0 signoff's
# acceptance run judges it: the kept candidate as drawn, the first aim's
# choice on the schematics.
proc zoted::sizing::main {{accept 1} {first 1}} {
    variable cdl; variable samples
    set loaded [load_steps]
    set fd [open $cdl]; set template [read $fd]; close $fd
    lassign [dict get $loaded counts] stages0 fingers0
    set saved $margin::stages
    set margin::stages $stages0
    if {$first} {
        lassign [sweep $loaded $template] choice records
    } else {
        set choice [dict get $loaded accepted]
        if {![dict size $choice]} { error "sizing: steps.tcl records no accepted choice of the first aim" }
    }
    set start [fingers [apply $template [sizes $loaded {}]] $fingers0]
    set chosen [fingers [apply $template [sizes $loaded $choice]] $fingers0]
    set final [dict create]
    if {$first} {
        dict set final area start [gate_area $start]
        dict set final area chosen [gate_area $chosen]
        dict set final energy start [energy_check [energy $start start]]
        dict set final energy chosen [energy $chosen chosen]
        write_report $loaded $records $choice $final
    }
    set margin::stages $saved

    # The candidates in order; a kept one that signoff's acceptance run
    # fails is rejected, and the sweep goes on from the next
    set rejected [dict create]
    set least ""
    while 1 {
        lassign [window_sweep $loaded $template [sizes $loaded $choice] $rejected] kept wrecords
        # None left: the rejected candidate whose acceptance failed fewest
        # samples is kept, not accepted, and its acceptance stands
        if {$kept eq "" && $least ne ""} {
            set kept [lindex $least 0]
            set a [lindex $least 1]
            set text [candidate_text $template [sizes $loaded $choice] $kept]
            set stages [lindex $kept 1]
            write_candidate $text $stages
            set key [key $text "" [drawn $text]]
            puts "sizing: no candidate passed the acceptance run; [lindex $kept 0] failed fewest samples and is kept"
            break
        }
        if {$kept eq ""} {
            write_window_report $wrecords first
            puts "sizing: no candidate of the second aim meets every row; the first aim's choice stands"
            set text $chosen
            set stages $stages0
        } else {
            write_window_report $wrecords $kept
            set text [candidate_text $template [sizes $loaded $choice] $kept]
            set stages [lindex $kept 1]
        }
        write_candidate $text $stages
        if {!$accept} {
            puts "sizing: sweep done; the acceptance run was not asked for"
            return
        }
        if {$kept eq ""} {
            set key [key $text]
        } else {
            set key [key $text "" [drawn $text]]
        }
        set a [acceptance $key $samples [expr {$kept ne ""}]]
        set total 0
        dict for {figure n} [dict get $a counts] { incr total $n }
        if {$kept ne "" && $total} {
            puts "sizing: [lindex $kept 0] failed the acceptance run ([dict get $a counts]); the sweep goes on"
            dict set rejected [lindex $kept 0] $a
            if {$least eq "" || $total < [failed_samples [lindex $least 1]]} { set least [list $kept $a] }
            continue
        }
        break
    }
    dict set a least_margin [acceptance_margin $key]
    if {$kept eq ""} {
        if {$first} {
            dict set final acceptance $a
            write_report $loaded $records $choice $final
        }
    } else {
        write_window_report $wrecords $kept $a
    }
    accepted $a
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]] && [lindex $argv 0] eq "-point"} {
    lassign $argv - dir point stages
    if {[catch {zoted::sizing::point_job $dir $point $stages} msg]} {
        puts stderr $msg
        exit 1
    }
    exit 0
}
# The committed latch as drawn and extracted (build/extracted) with the
# fewest zoted__dlyl stages that clear every supply point for the
# committed zoted__dly4 count, written into cells/tdtb/clkd.tcl and from
# it into the bench and ted_reg8, and with its points into
# build/sizing/chain.dict; fails where none up to most_long does
proc zoted::sizing::chain_stages {} {
    variable cdl; variable root
    set net [file join $root build extracted zoted__tdtb_1.spice]
    if {![file readable $net]} { error "sizing: no $net (run `make extract` first)" }
    set fd [open $cdl]; set text [read $fd]; close $fd
    set rows [nominal_rows]
    lassign [long_stages $text committed [zoted::chain::stages] $net $rows] chain points cleared
    foreach {point where} [margin::all_points] {
        set p [dict get $points $point]
        set failed [point_failures $p $rows]
        puts [format "sizing: %-12s %s" $point [expr {[dict exists $p void] ? "void: [dict get $p void]" : \
            "t_d [shown [dict get $p td_ns]] ns, window margin [shown [expr {[dict exists $p window_margin_ns] ? [dict get $p window_margin_ns] : ""}]] ns, [expr {[llength $failed] ? "fails [join $failed {, }]" : "meets"}]"}]]
    }
    file mkdir $zoted::sizing::out
    set fd [open [file join $zoted::sizing::out chain.dict] w]
    puts $fd [dict create chain $chain cleared $cleared points $points \
        none [points $text committed [list [lindex $chain 0] 0] $net]]
    close $fd
    if {!$cleared} { error "sizing: no count of zoted__dlyl up to [set zoted::sizing::most_long] clears every supply point" }
    zoted::chain::write_stages $chain
    zoted::chain::main
    puts "sizing: CLKD's chain is [lindex $chain 0] zoted__dly4 and [lindex $chain 1] zoted__dlyl stages"
    return $chain
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]] && $argv eq "-chain"} {
    if {[catch {zoted::sizing::chain_stages} msg]} {
        puts stderr $msg
        exit 1
    }
    exit 0
}
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set accept 1; set first 1
    foreach a $argv {
        switch -- $a {
            -sweep { set accept 0 }
            -window { set first 0 }
            default { set accept -1 }
        }
    }
    if {$accept < 0 || [llength $argv] != [llength [lsort -unique $argv]]} {
        puts stderr "usage: tclsh sizing/sizing.tcl ?-window? ?-sweep? | -chain"
        exit 2
    }
    if {[catch {zoted::sizing::main $accept $first} msg]} {
        puts stderr $msg
        exit 1
    }
}
