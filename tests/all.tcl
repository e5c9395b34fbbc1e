# Unit test runner
# Each test file runs in a tclsh of its own.  A test marked with the
# constraint knownMiss is skipped, listed as a known miss and does not fail
# the run; a file that does not reach cleanupTests counts as one failure.
if {[lindex $argv 0] eq "-child"} {
    # The child tclsh: knownMiss off, skips reported by name, then the file.
    set file [lindex $argv 1]
    set argv [list -verbose bs {*}[lrange $argv 2 end]]
    package require tcltest 2.5
    tcltest::testConstraint knownMiss 0
    source $file
    exit 0
}

set self [file normalize [info script]]
lassign {0 0 0} passed failed skipped
foreach file [lsort [glob -directory [file dirname $self] test_*.tcl]] {
    set rc [catch {exec [info nameofexecutable] $self -child $file {*}$argv 2>@1} out]
    set counted 0
    foreach line [split $out \n] {
        if {[regexp {^\+\+\+\+ (\S+) SKIPPED: knownMiss$} $line -> name]} {
            puts "known miss: $name"
        } elseif {[regexp {\tTotal\t\d+\tPassed\t(\d+)\tSkipped\t(\d+)\tFailed\t(\d+)$} $line -> p s f]} {
            incr passed $p; incr skipped $s; incr failed $f; set counted 1
            puts $line
        } elseif {$line ne "child process exited abnormally"} {
            puts $line
        }
    }
    if {$rc || !$counted} {
        puts "[file tail $file]: did not load or did not reach cleanupTests"
        incr failed
    }
}
puts "$passed passed, $failed failed[expr {$skipped ? ", $skipped skipped" : ""}]"
exit [expr {$failed > 0}]
