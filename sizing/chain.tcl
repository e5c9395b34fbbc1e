#!/usr/bin/env tclsh
# The CLKD chain (CLK through zoted__dly4 stages, zoted__dlyl stages and a
# zoted__clkbuf_8), written from the two counts in cells/tdtb/clkd.tcl into
# the margin bench and into ted_reg8, between marker lines; -check fails
# where either file holds another chain.  A chain is the list {DLY4 DLYL};
# a lone count is DLY4 stages and no zoted__dlyl.

namespace eval zoted::chain {
    variable root [file normalize [file join [file dirname [file normalize [info script]]] ..]]
    variable count [file join $root cells tdtb clkd.tcl]
    variable files [list [file join $root benches tdtb_margin.sp] [file join $root block ted_reg8.v]]
    variable begin "CLKD chain: written by sizing/chain.tcl from cells/tdtb/clkd.tcl; do not edit"
    variable end "End of the CLKD chain"
    variable most 64
}

# The chain stated in PATH: {DLY4 DLYL}
proc zoted::chain::makeup {{path ""}} {
    variable count; variable most
    if {$path eq ""} { set path $count }
    if {![file readable $path]} { error "chain: cannot read $path" }
    set fd [open $path]; set text [read $fd]; close $fd
    set safe [interp create -safe]
    set status [catch {$safe eval $text} msg]
    set found {}
    foreach name {dly4_stages dlyl_stages} {
        lappend found [expr {$status ? "" : [catch {$safe eval [list set $name]} v] ? "" : $v}]
    }
    interp delete $safe
    if {$status} { error "chain: $path: $msg" }
    lassign $found n m
    if {![string is integer -strict $n] || $n < 1 || $n > $most} {
        error "chain: $path does not set dly4_stages to a count from 1 to $most ('$n')"
    }
    if {![string is integer -strict $m] || $m < 0 || $m > $most} {
        error "chain: $path does not set dlyl_stages to a count from 0 to $most ('$m')"
    }
    return [list [expr {$n}] [expr {$m}]]
}

# The zoted__dly4 count stated in PATH
proc zoted::chain::stages {{path ""}} {
    return [lindex [makeup $path] 0]
}

# A chain {DLY4 ?DLYL?} checked: its two counts, DLYL 0 where not given
proc zoted::chain::counts {chain} {
    variable most
    if {[llength $chain] < 1 || [llength $chain] > 2} { error "chain: '$chain' is not {DLY4 ?DLYL?}" }
    lassign $chain n m
    if {$m eq ""} { set m 0 }
    if {![string is integer -strict $n] || $n < 1 || $n > $most} { error "chain: '$n' is not a zoted__dly4 count from 1 to $most" }
    if {![string is integer -strict $m] || $m < 0 || $m > $most} { error "chain: '$m' is not a zoted__dlyl count from 0 to $most" }
    return [list [expr {$n}] [expr {$m}]]
}

# Set the chain in PATH to CHAIN ({DLY4 ?DLYL?}), the rest of the file as
# it is; a lone count leaves the zoted__dlyl line as it is
proc zoted::chain::write_stages {chain {path ""}} {
    variable count
    if {$path eq ""} { set path $count }
    lassign [counts $chain] n m
    if {![file readable $path]} { error "chain: cannot read $path" }
    set fd [open $path]; set old [read $fd]; close $fd
    if {[regsub -line {^set dly4_stages \d+$} $old "set dly4_stages $n" new] != 1} {
        error "chain: $path has no line 'set dly4_stages N' to write"
    }
    if {[llength $chain] == 2 && [regsub -line {^set dlyl_stages \d+$} $new "set dlyl_stages $m" new] != 1} {
        error "chain: $path has no line 'set dlyl_stages N' to write"
    }
    set fd [open $path w]; puts -nonewline $fd $new; close $fd
}

# The chain's lines for a file of KIND (spice or verilog)
proc zoted::chain::lines {kind chain} {
    variable begin; variable end
    lassign [counts $chain] n m
    set l {}
    switch -- $kind {
        spice {
            lappend l "* $begin"
            set prev cs
            for {set k 1} {$k <= $n} {incr k} {
                lappend l "xdl$k $prev cd$k vpwr 0 zoted__dly4"
                set prev cd$k
            }
            for {set k 1} {$k <= $m} {incr k} {
                lappend l "xdll$k $prev cl$k vpwr 0 zoted__dlyl"
                set prev cl$k
            }
            lappend l "xclkd $prev clkd vpwr 0 zoted__clkbuf_8" "* $end"
        }
        verilog {
            lappend l "    // $begin" "    wire \[[expr {$n - 1}]:0\] delayed;"
            if {$m} { lappend l "    wire \[[expr {$m - 1}]:0\] delayed_long;" }
            set prev clk
            for {set k 0} {$k < $n} {incr k} {
                lappend l "    zoted__dly4 delay_$k (.A($prev), .X(delayed\[$k\]));"
                set prev "delayed\[$k\]"
            }
            for {set k 0} {$k < $m} {incr k} {
                lappend l "    zoted__dlyl delay_long_$k (.A($prev), .X(delayed_long\[$k\]));"
                set prev "delayed_long\[$k\]"
            }
            lappend l "    zoted__clkbuf_8 clkd_buffer (.A($prev), .X(clkd));" "    // $end"
        }
        default { error "chain: no kind '$kind'" }
    }
    return $l
}

proc zoted::chain::kind {path} {
    switch -- [file extension $path] {
        .sp { return spice }
        .v { return verilog }
    }
    error "chain: no chain kind for $path"
}

# TEXT with the part between the markers replaced by CHAIN
proc zoted::chain::replace {text kind chain} {
    variable begin; variable end
    set lines [split $text \n]
    set first [lsearch -all [lmap line $lines { string match "*$begin" [string trim $line] }] 1]
    set last [lsearch -all [lmap line $lines { string match "*$end" [string trim $line] }] 1]
    if {[llength $first] != 1 || [llength $last] != 1 || [lindex $last 0] < [lindex $first 0]} {
        error "chain: the text has [llength $first] begin and [llength $last] end markers of the CLKD chain, not one of each in order"
    }
    return [join [lreplace $lines [lindex $first 0] [lindex $last 0] {*}[lines $kind $chain]] \n]
}

# Write the chain into every file, or with CHECK fail where one differs
proc zoted::chain::main {{check 0}} {
    variable files
    set chain [makeup]
    lassign $chain n m
    set differ {}
    foreach path $files {
        if {![file readable $path]} { error "chain: cannot read $path" }
        set fd [open $path]; set text [read $fd]; close $fd
        set new [replace $text [kind $path] $chain]
        if {$new eq $text} continue
        if {$check} { lappend differ $path; continue }
        set fd [open $path w]; puts -nonewline $fd $new; close $fd
        puts "chain: wrote $n zoted__dly4 and $m zoted__dlyl stages into $path"
    }
    if {[llength $differ]} { error "chain: [join $differ {, }] [expr {[llength $differ] > 1 ? "hold" : "holds"}] another CLKD chain than the $n zoted__dly4 and $m zoted__dlyl stages of cells/tdtb/clkd.tcl (run tclsh sizing/chain.tcl)" }
    return $chain
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] > 1 || ([llength $argv] && [lindex $argv 0] ne "-check")} {
        puts stderr "usage: tclsh sizing/chain.tcl ?-check?"
        exit 2
    }
    if {[catch {zoted::chain::main [llength $argv]} msg]} {
        puts stderr $msg
        exit 1
    }
}
