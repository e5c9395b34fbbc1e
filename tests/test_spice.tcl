# ngspice driver
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set work [file join $root build test spice]
source [file join $root spice ngspice.tcl]

proc near {a b {rel 1e-9}} { expr {abs($a - $b) <= $rel * abs($b)} }

# The [spice] options string of a sign-off TOML file.
proc toml_spice_options {path} {
    set fd [open $path]; set text [read $fd]; close $fd
    set section ""
    set found {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^\[+([^\]]+)\]+$} $line -> section]} continue
        if {$section eq "spice" && [regexp {^options\s*=\s*"([^"]*)"\s*(#.*)?$} $line -> value]} {
            lappend found $value
        }
    }
    if {[llength $found] != 1} { error "$path has [llength $found] \[spice\] options lines, not 1" }
    return [lindex $found 0]
}

# Point the driver at a root whose tech/spice_options is a copy of CASE.
proc with_options {case} {
    global cases work
    set fake [file join $work options_root]
    file delete -force $fake
    file mkdir [file join $fake tech]
    file copy [file join $cases $case] [file join $fake tech spice_options]
    set zoted::spice::root $fake
}
set real_root $zoted::spice::root
proc restore_root {} { set zoted::spice::root $::real_root }

# --- options -------------------------------------------------------------

test spice-opt-1 {options reads tech/spice_options, equal to [spice] options of signoff/zoted.toml} -body {
    set toml [toml_spice_options [file join $root signoff zoted.toml]]
    list [expr {[zoted::spice::options] eq $toml}] [string match *gmin=* $toml]
} -result {1 1}

test spice-opt-2 {a spice_options with gmin 1e-14, just past the limit, fails} -setup {
    with_options spice_options_gmin_1e-14
} -body {
    zoted::spice::options
} -cleanup restore_root -returnCodes error -match glob -result "*gmin at most 1e-15*gmin=1e-14*"

test spice-opt-3 {a spice_options with gmin 1e-15, at the limit, passes} -setup {
    with_options spice_options_gmin_1e-15
} -body {
    zoted::spice::options
} -cleanup restore_root -result "gmin=1e-15 abstol=1e-14 reltol=1e-4 vntol=1e-7"

# ngspice takes the last of two settings of one option, so every gmin of
# the line is held to the limit: "gmin=1e-15 ... gmin=1e-12" fails.
test spice-opt-4 {a line that sets gmin twice, the second past the limit, fails} -setup {
    with_options spice_options_gmin_twice
} -body {
    zoted::spice::options
} -cleanup restore_root -returnCodes error -match glob -result "*gmin*"

test spice-opt-5 {the root is restored after the cases above} -body {
    expr {$zoted::spice::root eq $real_root}
} -result 1

# --- corners -------------------------------------------------------------

test spice-corners-1 {corners reads tt and ss from signoff/zoted.limits.toml with their vdd and temp} -body {
    set c [zoted::spice::corners]
    list [lsort [dict keys $c]] \
        [dict get $c tt process] [dict get $c tt vdd] [dict get $c tt temp] \
        [dict get $c ss process] [dict get $c ss vdd] [dict get $c ss temp]
} -result {{ss tt} tt 0.5 25 ss 0.5 -40}

test spice-corners-2 {a limits file with a garbled corner line fails} -body {
    zoted::spice::corners [file join $cases limits_garbled.toml]
} -returnCodes error -match glob -result "*cannot read 'vdd: 0.5'*"

test spice-corners-3 {a limits file with a corner lacking temp fails} -body {
    zoted::spice::corners [file join $cases limits_no_temp.toml]
} -returnCodes error -match glob -result "*has no temp*"

test spice-corners-4 {a limits file with no corner fails} -body {
    zoted::spice::corners [file join $cases limits_no_corner.toml]
} -returnCodes error -match glob -result "*no \\\[\\\[corner\\\]\\\]*"

test spice-corners-5 {a missing limits file fails} -body {
    zoted::spice::corners [file join $cases no_such_limits.toml]
} -returnCodes error -match glob -result "*cannot read the corners*"

test spice-corners-6 {a corner that is not in the limits fails (nokit is no corner)} -body {
    zoted::spice::corner nokit
} -returnCodes error -match glob -result "*no corner 'nokit'*"

# --- header --------------------------------------------------------------

test spice-header-1 {header ss: the kit's ss model section, the options line, .temp -40, .param vdd=0.5} -body {
    set lines [split [string trim [zoted::spice::header ss]] \n]
    set lib [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    list [llength $lines] \
        [expr {[lindex $lines 0] eq ".lib \"$lib\" ss"}] \
        [expr {[lindex $lines 1] eq ".option seed=1 [zoted::spice::options]"}] \
        [lindex $lines 2] [lindex $lines 3]
} -result {4 1 1 {.temp -40} {.param vdd=0.5}}

test spice-header-2 {the kit's combined models hold the section that header ss names} -body {
    set fd [open [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]]
    set text [read $fd]; close $fd
    regexp -line {^\.lib\s+ss\s*$} $text
} -result 1

test spice-header-3 {header tt with a temperature of its own (the ring's 100 C run)} -body {
    lrange [split [string trim [zoted::spice::header tt 100]] \n] 2 3
} -result {{.temp 100} {.param vdd=0.5}}

test spice-header-4 {header fails when PDK_ROOT is not set} -setup {
    set saved $env(PDK_ROOT)
    unset env(PDK_ROOT)
} -body {
    zoted::spice::header tt
} -cleanup {
    set env(PDK_ROOT) $saved
} -returnCodes error -match glob -result "*PDK_ROOT is not set*"

# --- values and need -----------------------------------------------------

proc fake_log {} {
    set fd [open [file join $::cases ngspice_fake_log.txt]]; set t [read $fd]; close $fd
    return $t
}

test spice-values-1 {values parses a log and leaves out the measure that failed} -body {
    set v [zoted::spice::values [fake_log]]
    list [lsort [dict keys $v]] [dict exists $v p_0_0_out2] \
        [near [dict get $v p_0_0_out1] 2.401753e-06] [near [dict get $v leak_1] 1.45572E-11] \
        [near [dict get $v p_0_0_tr1] 5.639680e-07]
} -result {{leak_0 leak_1 p_0_0_in1 p_0_0_in2 p_0_0_out1 p_0_0_tr1 p_0_0_win} 0 1 1 1}

test spice-values-2 {values drops a name printed once and failed later} -body {
    dict exists [zoted::spice::values "x_1 = 2.5\n meas tran x_1 when v(y)=0.25 rise=1 failed!\n"] x_1
} -result 0

test spice-values-3 {values skips a value that is not a number} -body {
    zoted::spice::values "a_1 = 1.5e-9\nb_1 = nan(ind)\n"
} -result {a_1 1.5e-9}

test spice-need-1 {need fails naming the absent measure} -body {
    zoted::spice::need [zoted::spice::values [fake_log]] {p_0_0_in1 p_0_0_out2 p_0_0_win} "the fake log"
} -returnCodes error -result "spice: the fake log lacks p_0_0_out2 (a failed or absent measure)"

test spice-need-2 {need passes the values through when all are there} -body {
    set v [zoted::spice::values [fake_log]]
    expr {[zoted::spice::need $v {P_0_0_IN1 leak_0}] eq $v}
} -result 1

# --- run -----------------------------------------------------------------

# RC step: 1 kohm, 1 pF, 0 -> vdd at 1 ns; 50 % at 1 ns + RC ln 2.
set rc_body {
vs in 0 pulse(0 {vdd} 1n 1p 1p 100n 200n)
r1 in out 1k
c1 out 0 1p
.control
tran 1p 10n 0 1p
meas tran t50 when v(out)=0.25 rise=1
.endc
}

test spice-run-1 {run on a tiny RC deck returns the measured value (1 ns + RC ln 2)} -body {
    set text [zoted::spice::run [file join $work rc] rc tt $rc_body]
    set t50 [dict get [zoted::spice::values $text] t50]
    list [near $t50 [expr {1e-9 + 1e3 * 1e-12 * log(2)}] 0.005] \
        [file exists [file join $work rc rc.sp]] [file exists [file join $work rc .spiceinit]]
} -result {1 1 1}

set bad_body "x1 a b nosuch\nr1 a 0 1k\n.control\nop\n.endc\n"

test spice-run-2 {run on a deck with an unknown subcircuit fails} -body {
    zoted::spice::run [file join $work bad] bad tt $bad_body
} -returnCodes error -match glob -result "spice: ngspice *bad.sp*"

# errors must see ngspice's "Error: ..." lines (in a Tcl regexp the word
# boundary is \y; \b is a backspace, which once hid every such line), so
# that a failed deck is named with its reason, even where ngspice exits 0.
test spice-run-3 {run on a deck with an unknown subcircuit names the error} -body {
    zoted::spice::run [file join $work bad] bad tt $bad_body
} -returnCodes error -match glob -result "*ngspice failed on*unknown subckt*"

test spice-errors-1 {errors finds the Error lines of a log, and not the failed measures} -body {
    zoted::spice::errors "Circuit: * x\nError: unknown subckt: x1 a b nosuch\nError: measure  t1  when(WHEN) : out of interval\nERROR = 3\n"
} -result {{Error: unknown subckt: x1 a b nosuch}}

# An error inside .control does not change ngspice's exit code: run must
# fail on the log's "Error:" lines, or the deck's results are taken as good.
test spice-run-4 {run on a deck with an error in its .control block fails} -body {
    zoted::spice::run [file join $work ctlerr] ctlerr tt "r1 a 0 1k\nv1 a 0 1\n.control\nop\nlet x = v(nosuchnode)*2\necho \"y_1 = 3\"\n.endc\n"
} -returnCodes error -match glob -result "*ngspice failed on*v(nosuchnode)*"

test spice-run-5 {run at a corner that does not exist fails (nokit)} -body {
    zoted::spice::run [file join $work nokit] rc nokit $rc_body
} -returnCodes error -match glob -result "*no corner 'nokit'*"

# Tcl remembers where auto_execok found a program (::auto_execs), so the
# check in run is only seen in an interpreter that has not run ngspice yet;
# the cache is cleared here for that case, and kept in the next test.
test spice-run-6 {a missing ngspice on PATH fails, with the check's message} -setup {
    set saved $env(PATH)
    file mkdir [file join $work empty_path]
    unset -nocomplain ::auto_execs(ngspice)
    set env(PATH) [file join $work empty_path]
} -body {
    zoted::spice::run [file join $work nopath] rc tt $rc_body
} -cleanup {
    set env(PATH) $saved
    unset -nocomplain ::auto_execs(ngspice)
} -returnCodes error -match glob -result "*ngspice is not on PATH*"

test spice-run-7 {a missing ngspice on PATH fails after a run that found it} -setup {
    set saved $env(PATH)
    file mkdir [file join $work empty_path]
    zoted::spice::run [file join $work rc] rc tt $rc_body
    set env(PATH) [file join $work empty_path]
} -body {
    zoted::spice::run [file join $work nopath] rc tt $rc_body
} -cleanup {
    set env(PATH) $saved
} -returnCodes error -match glob -result "*ngspice*"

test spice-run-8 {PATH is restored: ngspice is found again} -body {
    expr {[auto_execok ngspice] ne ""}
} -result 1

# parallel: every job's output comes back under its job; a failing child
# fails the call, naming the job and its output; the slot count holds.
set pjob [file join $cases parallel_job.tcl]
test spice-parallel-1 {parallel returns each job's output, one or several at once} -body {
    set one [zoted::spice::parallel $pjob {{a 1} {b 2} {c 3}} 1]
    set two [zoted::spice::parallel $pjob {{a 1} {b 2} {c 3}} 2]
    list [dict get $one {b 2}] [expr {$one eq $two || [lsort [dict keys $one]] eq [lsort [dict keys $two]]}]
} -result [list "job b 2\n" 1]

test spice-parallel-2 {a failing job fails the call, naming it and its output} -body {
    zoted::spice::parallel $pjob {{a 1} {bad 2} {c 3}} 3
} -returnCodes error -match glob -result "*1 job(s)*bad 2*failing on purpose*"

test spice-parallel-3 {no job slot is an error} -body {
    zoted::spice::parallel $pjob {{a 1}} 0
} -returnCodes error -match glob -result "*at least one job slot*"

# run_many: sessions side by side, each log under its name and beside its
# deck; a failing session fails the call, naming it, after the others ran.
test spice-many-1 {run_many returns each session's log, one or two at once, and their seconds} -body {
    set body2 [string map {1k 2k} $rc_body]
    set runs [list [list [file join $work many a] a tt $rc_body] [list [file join $work many b] b tt $body2]]
    set one [zoted::spice::run_many $runs 1]
    set two [zoted::spice::run_many $runs 2]
    set ta [dict get [zoted::spice::values [dict get $two a]] t50]
    set tb [dict get [zoted::spice::values [dict get $two b]] t50]
    list [lsort [dict keys $two]] [near $ta [expr {1e-9 + 1e3 * 1e-12 * log(2)}] 0.005] \
        [near $tb [expr {1e-9 + 2e3 * 1e-12 * log(2)}] 0.005] \
        [expr {[dict get $one a] eq [dict get $two a]}] [file exists [file join $work many b b.log]] \
        [file exists [file join $work many b .spiceinit]] [expr {$zoted::spice::seconds(b) > 0}]
} -result {{a b} 1 1 1 1 1 1}

test spice-many-2 {a failing session fails the call, naming it and its reason, once the others have run} -body {
    file delete -force [file join $work many c]
    set runs [list [list [file join $work many bad] bad tt $bad_body] [list [file join $work many c] c tt $rc_body]]
    list [catch {zoted::spice::run_many $runs 1} m] [string match "*1 of 2 session(s) failed*bad: spice: ngspice failed on*unknown subckt*" $m] \
        [file exists [file join $work many c c.log]]
} -result {1 1 1}

test spice-many-3 {no job slot, two sessions of one name or a garbled run fail} -body {
    set r [list [file join $work many a] a tt $rc_body]
    list [catch {zoted::spice::run_many [list $r] 0} m1] $m1 [catch {zoted::spice::run_many [list $r $r] 2} m2] $m2 \
        [catch {zoted::spice::run_many {{a b c}} 1} m3]
} -result {1 {spice: run_many needs at least one job slot, not 0} 1 {spice: two sessions are named a} 1}

test spice-within-1 {a figure within the tolerance of its check passes, one step past fails, a garbled one fails} -body {
    list [format %.4f [zoted::spice::within "x" 101.0 100.0 0.01]] [catch {zoted::spice::within "x" 101.0001 100.0 0.01} m1] $m1 \
        [catch {zoted::spice::within "x" 98.9999 100.0 0.01}] [catch {zoted::spice::within "x" abc 100.0 0.01} m2] $m2
} -result {0.0100 1 {x: 101 is 1.00 % off 100, past 1 %} 1 1 {x: no figures to compare (abc, 100.0)}}

test spice-within-2 {whole numbers are compared as reals: 836 against 1214 is 31 % off, not 0} -body {
    list [catch {zoted::spice::within "x" 836 1214 0.005} m] $m [format %.4f [zoted::spice::within "x" 1214 1214 0.005]]
} -result {1 {x: 836 is 31.14 % off 1214, past 0.5 %} 0.0000}

cleanupTests
