# Characterise every cell at every corner

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root spice ngspice.tcl]
source [file join $root char setup.tcl]
source [file join $root char liberty.tcl]

# With -write, the libs are written from the results already in
# build/char (each made by char/char_one.tcl) and nothing is simulated.
set jobs [zoted::spice::cores]
set cells {}
set simulate 1
for {set i 0} {$i < [llength $argv]} {incr i} {
    set a [lindex $argv $i]
    if {$a eq "-jobs"} { set jobs [lindex $argv [incr i]] } elseif {$a eq "-write"} { set simulate 0 } else { lappend cells $a }
}
if {![llength $cells]} { set cells [dict keys $zoted::char::cells] }
set corners [dict keys [zoted::spice::corners]]

set env(ZOTED_CHAR_JOBS) $jobs
set queue {}
foreach corner $corners { foreach cell $cells { lappend queue [list $cell $corner] } }
set queue [zoted::char::job_order $queue]
set start [clock milliseconds]
if {$simulate} {
    if {[catch {zoted::spice::parallel [file join $root char char_one.tcl] $queue $jobs} done]} {
        puts stderr "characterise: $done"
        exit 1
    }
    dict for {job text} $done { puts -nonewline $text }
}

# Times of the sessions, against the 15-minute budget (architecture, section 9).
set fd [open [file join $root build char times.txt] w]
set total 0.0
foreach corner $corners {
    set results [zoted::lib::load [file join $root build char $corner] $cells]
    dict for {cell r} $results {
        puts $fd [format "%-20s %-4s %8.1f s" $cell $corner [dict get $r seconds]]
        # A latch's sessions (some of them side by side)
        if {[dict exists $r sessions]} {
            dict for {name seconds} [dict get $r sessions] { puts $fd [format "    %-22s %8.1f s" $name $seconds] }
        }
        set total [expr {$total + [dict get $r seconds]}]
    }
    set lib [file join $root build lib [zoted::lib::name $corner].lib]
    zoted::lib::write $corner $results $lib
    puts "characterise: wrote $lib"
}
if {!$simulate} { close $fd; exit 0 }
set wall [expr {([clock milliseconds] - $start) / 1000.0}]
# The budget (architecture, section 9) is reported, not enforced: no run is
# stopped by time.
set budget 900
set verdict [expr {$wall <= $budget ? "within" : "OVER"}]
puts $fd [format "sessions %.1f s in all, %.1f s of wall time on %d jobs, %s the %d s budget" $total $wall $jobs $verdict $budget]
close $fd
puts [format "characterise: %d sessions, %.1f s in all, %.1f s of wall time on %d jobs, %s the %d s budget of Release 1" [expr {[llength $corners] * [llength $cells]}] $total $wall $jobs $verdict $budget]
