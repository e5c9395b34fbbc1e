# The one ngspice driver
namespace eval zoted::spice {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable limits [file join $root signoff zoted.limits.toml]
    variable init_lines {
        "set num_threads=1"
        "set ng_nomodcheck"
        "set norefvalue"
        "set numdgt=10"
        "set ngbehavior=hsa"
    }
}

proc zoted::spice::options {} {
    variable root
    set path [file join $root tech spice_options]
    if {![file readable $path]} { error "spice: cannot read the spice-options line $path" }
    set fd [open $path]; set lines [split [string trim [read $fd]] \n]; close $fd
    if {[llength $lines] != 1 || [lindex $lines 0] eq ""} {
        error "spice: $path must hold exactly one line of options"
    }
    set line [lindex $lines 0]
    # ngspice takes the last value of an option given twice: every gmin
    # given must be at most 1e-15.
    set gmins [regexp -all -inline {(?:^|\s)gmin=(\S+)} $line]
    if {![llength $gmins]} { error "spice: $path must set gmin at most 1e-15 (architecture, section 4): '$line'" }
    foreach {- gmin} $gmins {
        if {![string is double -strict $gmin] || $gmin > 1e-15} {
            error "spice: $path must set gmin at most 1e-15 (architecture, section 4): '$line'"
        }
    }
    return $line
}

# Corners from the [[corner]] tables of the specification's file.
proc zoted::spice::corners {{path ""}} {
    variable limits
    if {$path eq ""} { set path $limits }
    if {![file readable $path]} { error "spice: cannot read the corners in $path" }
    set fd [open $path]; set text [read $fd]; close $fd
    regsub -all -line {#.*$} $text "" text
    set corners [dict create]
    foreach block [lrange [regexp -all -inline -indices {\[\[corner\]\]} $text] 0 end] {
        set start [lindex $block 1]
        set rest [string range $text [expr {$start + 1}] end]
        if {[regexp -indices {\n\s*\[} $rest stop]} { set rest [string range $rest 0 [lindex $stop 0]] }
        set c [dict create]
        foreach line [split $rest \n] {
            set line [string trim [regsub {#.*$} $line ""]]
            if {$line eq ""} continue
            if {![regexp {^(\w+)\s*=\s*(.+)$} $line -> key value]} {
                error "spice: cannot read '$line' in a \[\[corner\]\] of $path"
            }
            dict set c $key [string trim $value {" }]
        }
        foreach key {name process vdd temp} {
            if {![dict exists $c $key]} { error "spice: a \[\[corner\]\] of $path has no $key" }
        }
        foreach key {vdd temp} {
            # TOML numbers: no leading zero (Tcl would read 025 as octal).
            set v [dict get $c $key]
            if {![regexp {^[-+]?(0|[1-9][0-9]*)(\.[0-9]+)?([eE][-+]?[0-9]+)?$} $v] || [scan $v %f x] != 1} {
                error "spice: corner [dict get $c name]: $key = '$v' is not a number"
            }
        }
        dict set corners [dict get $c name] [dict remove $c name]
    }
    if {[dict size $corners] == 0} { error "spice: no \[\[corner\]\] in $path" }
    return $corners
}

proc zoted::spice::corner {name} {
    set all [corners]
    if {![dict exists $all $name]} { error "spice: no corner '$name' (known: [dict keys $all])" }
    return [dict get $all $name]
}

# The deck header that signoff's [spice] settings give: the kit's combined
# models at the corner's process, the options line, .temp and .param vdd.
# TEMP overrides the corner's temperature.  With MISMATCH, the kit's
# section with mismatch (tt_mm for tt) draws each device from SEED.  An
# empty SEED leaves .option seed out: with it in the deck, ngspice's reset
# keeps that seed's draw and ignores a later setseed.
proc zoted::spice::header {name {temp ""} {seed 1} {mismatch 0} {vdd ""}} {
    set c [corner $name]
    if {$temp eq ""} { set temp [dict get $c temp] }
    if {$vdd eq ""} { set vdd [dict get $c vdd] }
    if {![string is double -strict $vdd] || $vdd <= 0} { error "spice: '$vdd' is no supply" }
    set section [dict get $c process]
    if {$mismatch} { append section _mm }
    if {![info exists ::env(PDK_ROOT)]} { error "spice: PDK_ROOT is not set" }
    set lib [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file readable $lib]} { error "spice: cannot read the kit's models $lib" }
    return [join [list \
        ".lib \"$lib\" $section" \
        ".option [expr {$seed eq "" ? "" : "seed=$seed "}][options]" \
        ".temp $temp" \
        ".param vdd=$vdd"] \n]\n
}

# Run BODY (no title, models or .end) at CORNER in FOLDER as NAME.sp,
# with the kit's mismatch drawn by SEED where MISMATCH is set, at the
# corner's supply or VDD.
proc zoted::spice::run {folder name corner body {temp ""} {seed 1} {mismatch 0} {vdd ""}} {
    return [run_deck [write $folder $name $corner $body $temp $seed $mismatch $vdd]]
}

# Run the written DECK (NAME.sp) in its own folder, its log NAME.log beside
# it; returns the log's text, or fails as check does.
proc zoted::spice::run_deck {deck} {
    if {[auto_execok ngspice] eq ""} { error "spice: ngspice is not on PATH" }
    set here [pwd]
    cd [file dirname $deck]
    set name [file rootname [file tail $deck]]
    set status [catch {exec ngspice -b $name.sp >& $name.log} msg]
    cd $here
    return [check $deck $status $msg]
}

# The deck FOLDER/NAME.sp and its .spiceinit; returns the deck's path.
proc zoted::spice::write {folder name corner body {temp ""} {seed 1} {mismatch 0} {vdd ""}} {
    variable init_lines
    file mkdir $folder
    set fd [open [file join $folder .spiceinit] w]
    puts $fd [join $init_lines \n]
    close $fd
    set deck [file join $folder $name.sp]
    set fd [open $deck w]
    puts $fd "* $name at $corner"
    puts -nonewline $fd [header $corner $temp $seed $mismatch $vdd]
    puts $fd $body
    puts $fd ".end"
    close $fd
    return $deck
}

# The log of DECK (its .log beside it) once ngspice has ended, with STATUS
# and MSG as exec (or close on its pipe) left them: the log's text, or an
# error naming what went wrong.
proc zoted::spice::check {deck status msg} {
    set log "[file rootname $deck].log"
    set fd [open $log]; set text [read $fd]; close $fd
    set bad [errors $text]
    if {[llength $bad]} {
        error "spice: ngspice failed on $deck: [join [lrange $bad 0 2] {; }] (log $log)"
    }
    if {$status && ![string match "*child process exited abnormally*" $msg] && ![regexp {^\s*$} $msg]} {
        error "spice: ngspice did not run on $deck: $msg"
    }
    if {$status} { error "spice: ngspice exited with an error on $deck (log $log)" }
    return $text
}

# Several sessions side by side: RUNS is a list of {folder name corner
# body}, run at most MAXJOBS at once in the order given (each ngspice on
# one thread, as .spiceinit sets).  Returns a dict name -> log text and
# each session's seconds under ::zoted::spice::seconds(NAME).  Every
# session is run to its end; then any that failed fails the call, naming
# each with its reason.
proc zoted::spice::run_many {runs maxjobs} {
    variable many
    variable seconds
    if {$maxjobs < 1} { error "spice: run_many needs at least one job slot, not $maxjobs" }
    if {[auto_execok ngspice] eq ""} { error "spice: ngspice is not on PATH" }
    array unset many
    set names {}
    set queue {}
    foreach r $runs {
        if {[llength $r] != 4} { error "spice: a session to run is {folder name corner body}, not '[string range $r 0 60]'" }
        lassign $r folder name corner body
        if {$name in $names} { error "spice: two sessions are named $name" }
        lappend names $name
        lappend queue [list [write $folder $name $corner $body] $name]
    }
    set many(running) 0
    set many(results) [dict create]
    set many(failures) [dict create]
    while {[llength $queue] || $many(running) > 0} {
        while {$many(running) < $maxjobs && [llength $queue]} {
            set queue [lassign $queue job]
            lassign $job deck name
            set here [pwd]
            cd [file dirname $deck]
            set status [catch {open |[list ngspice -b [file tail $deck] 2>@1] r} fd]
            cd $here
            if {$status} { dict set many(failures) $name "spice: ngspice did not start on $deck: $fd"; continue }
            fconfigure $fd -blocking 0
            set many(out,$fd) ""
            set many(start,$name) [clock milliseconds]
            fileevent $fd readable [list zoted::spice::run_read $fd $deck $name]
            incr many(running)
        }
        if {$many(running) > 0} { vwait zoted::spice::many(running) }
    }
    if {[dict size $many(failures)]} {
        set lines {}
        dict for {name msg} $many(failures) { lappend lines "$name: $msg" }
        error "spice: [dict size $many(failures)] of [llength $runs] session(s) failed:\n[join $lines \n]"
    }
    return $many(results)
}

proc zoted::spice::run_read {fd deck name} {
    variable many
    variable seconds
    append many(out,$fd) [read $fd]
    if {![eof $fd]} return
    fconfigure $fd -blocking 1
    set fl [open "[file rootname $deck].log" w]
    puts -nonewline $fl $many(out,$fd)
    close $fl
    unset many(out,$fd)
    set status [catch {close $fd} msg]
    set seconds($name) [expr {([clock milliseconds] - $many(start,$name)) / 1000.0}]
    if {[catch {check $deck $status $msg} text]} {
        dict set many(failures) $name $text
    } else {
        dict set many(results) $name $text
    }
    incr many(running) -1
}

# The lines of a log that make its results worthless (a failed measure is
# not among them: values leaves it out, and need names it).
proc zoted::spice::errors {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^\s*((Error|ERROR|Fatal|FATAL)\y(?!\s*=)|error:)} $line] ||
            [regexp {simulation\(s\) aborted|Timestep too small|no such command|Unable to open|could not find a valid modelname|^Undefined parameter} $line]} {
            if {![regexp -nocase {measure} $line]} { lappend found [string trim $line] }
        }
    }
    return $found
}

proc zoted::spice::values {text} {
    set found [dict create]
    set failed {}
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)} $line -> name value]} {
            set name [string tolower $name]
            if {[string is double -strict $value]} {
                dict set found $name $value
            } elseif {$value eq "failed"} {
                lappend failed $name
            }
        } elseif {[regexp -nocase {meas\w*\s+\w+\s+(\w+).*failed!} $line -> name]} {
            lappend failed [string tolower $name]
        }
    }
    foreach name $failed { dict unset found $name }
    return $found
}

proc zoted::spice::need {values names {what ""}} {
    set missing {}
    foreach name $names {
        set key [string tolower $name]
        if {![dict exists $values $key]} { lappend missing $name }
    }
    if {[llength $missing]} {
        error "spice: $what lacks [join $missing {, }] (a failed or absent measure)"
    }
    return $values
}

# Run one child tclsh a job, as many at once as MAXJOBS, and return a dict
# job -> its output.  A job is a list of arguments to the child's script.
# Any child that exits non-zero fails the whole call, naming each failure
# with its output; nothing is dropped.
# A figure against its check, within TOLERANCE relative to the check;
# LABEL names both in the error
proc zoted::spice::within {label figure check tolerance} {
    if {![string is double -strict $figure] || ![string is double -strict $check] || $check <= 0} {
        error "$label: no figures to compare ($figure, $check)"
    }
    set off [expr {abs(double($figure) - $check) / $check}]
    if {$off > $tolerance} {
        error [format "%s: %.5g is %.2f %% off %.5g, past %g %%" $label $figure [expr {100.0 * $off}] $check [expr {100.0 * $tolerance}]]
    }
    return $off
}

proc zoted::spice::parallel {script jobs maxjobs} {
    variable par
    array unset par
    set par(queue) $jobs
    set par(running) 0
    set par(results) [dict create]
    set par(failures) [dict create]
    if {$maxjobs < 1} { error "spice: parallel needs at least one job slot, not $maxjobs" }
    while {[llength $par(queue)] || $par(running) > 0} {
        while {$par(running) < $maxjobs && [llength $par(queue)]} {
            set job [lindex $par(queue) 0]
            set par(queue) [lrange $par(queue) 1 end]
            set fd [open |[list [info nameofexecutable] $script {*}$job 2>@1] r]
            fconfigure $fd -blocking 0
            set par(out,$fd) ""
            fileevent $fd readable [list zoted::spice::parallel_read $fd $job]
            incr par(running)
        }
        vwait zoted::spice::par(running)
    }
    if {[dict size $par(failures)]} {
        set lines {}
        dict for {job msg} $par(failures) { lappend lines "$job: $msg" }
        error "spice: [dict size $par(failures)] job(s) of $script failed:\n[join $lines \n]"
    }
    return $par(results)
}

proc zoted::spice::parallel_read {fd job} {
    variable par
    append par(out,$fd) [read $fd]
    if {![eof $fd]} return
    fconfigure $fd -blocking 1
    set text $par(out,$fd)
    unset par(out,$fd)
    if {[catch {close $fd} msg]} {
        dict set par(failures) $job [string trim "$text\n$msg"]
    } else {
        dict set par(results) $job $text
    }
    incr par(running) -1
}

# The number of cores, for the number of sessions at once.
proc zoted::spice::cores {} {
    if {![catch {exec nproc} n] && [string is integer -strict $n] && $n > 0} { return $n }
    return 1
}

# The run that made a report: {HEAD state}, where state says whether the
# tree was clean, dirty in other files, or dirty in FILES (the report's
# own bench, runner and driver).
proc zoted::spice::runinfo {files} {
    variable root
    set head [string trim [exec git -C $root rev-parse --short HEAD]]
    set dirty [string trim [exec git -C $root status --porcelain]]
    set own [string trim [exec git -C $root status --porcelain -- {*}$files]]
    if {$dirty eq ""} {
        set state "clean tree"
    } elseif {$own eq ""} {
        set state "dirty tree (other files; the bench and driver are as committed)"
    } else {
        set state "dirty tree (the bench or driver differs from HEAD: [join [lmap l [split $own \n] {string trim $l}] {, }])"
    }
    return [list $head $state]
}
