# Characteriser window per index point
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set hand [file join $root tests cases inv_hand.spice]
set work [file join $root build test char_window]
source [file join $root char char_one.tcl]

# Evaluate a window expression in Tcl with the probes' delays put in
proc window_of {tramp scale dmax dmin} {
    set text [zoted::char::point_window $tramp $scale]
    expr [string map [list {$dmax} $dmax {$dmin} $dmin] $text]
}
proc near {a b} { expr {abs($a - $b) <= 1e-9 * abs($b)} }

set tramp [expr {2e-9 / 0.6}]
set scale [expr {0.006 / 0.261}]

test window-1 {an inverter's window is the slowest delay scaled by the load, as before} -body {
    set dmax 600e-9; set dmin 5e-9
    near [window_of $tramp $scale $dmax $dmin] [expr {3 * $tramp + 12 * $dmax * $scale}]
} -result 1

test window-2 {a buffer's window at a small load follows the smallest load's delay} -body {
    set dmax 437e-9; set dmin 220e-9
    near [window_of $tramp $scale $dmax $dmin] [expr {3 * $tramp + 12 * $dmin}]
} -result 1

test window-3 {either delay just past the other decides, in both orders} -body {
    set scaled [expr {600e-9 * $scale}]
    list [near [window_of $tramp $scale 600e-9 [expr {$scaled * 1.001}]] [expr {3 * $tramp + 12 * $scaled * 1.001}]] \
         [near [window_of $tramp $scale 600e-9 [expr {$scaled * 0.999}]] [expr {3 * $tramp + 12 * $scaled}]]
} -result {1 1}

test window-4 {the deck probes the smallest load before the first point} -setup {
    set saved_index $zoted::char::index
    dict set zoted::char::index tt slew {2 8 32 128 512}
} -cleanup {
    set zoted::char::index $saved_index
} -body {
    lassign [zoted::char::deck zoted__inv_4 tt $hand] body meta
    set a [string first "alterparam cload=0.001p" $body]
    set b [string first "meas tran probemin_a0_out1" $body]
    set c [string first "set dmin = " $body]
    set d [string first "meas tran a0_0_0_in1" $body]
    list [expr {$a > 0 && $a < $b && $b < $c && $c < $d}] [regexp -all {\$dmin} $body]
} -result {1 50}

test window-5 {ngspice reads the window expression as Tcl does} -body {
    set dmax 4.3684E-07; set dmin 2.2E-07
    set b "R1 n 0 1\nV1 n 0 0\n.control\nop\n"
    append b "set dmax = \"$dmax\"\nset dmin = \"$dmin\"\n"
    append b "let w = [zoted::char::point_window $tramp $scale]\necho \"w = \$&w\"\n.endc\n"
    set v [zoted::spice::values [zoted::spice::run $work window tt $b]]
    zoted::spice::need $v w "the window run"
    near [dict get $v w] [window_of $tramp $scale $dmax $dmin]
} -result 1

test window-6 {a window without the smallest load's delay fails in ngspice} -body {
    set b "R1 n 0 1\nV1 n 0 0\n.control\nop\nset dmax = \"4e-7\"\n"
    append b "let w = [zoted::char::point_window $tramp $scale]\necho \"w = \$&w\"\n.endc\n"
    zoted::spice::need [zoted::spice::values [zoted::spice::run $work window_garbled tt $b]] w "the window run"
} -returnCodes error -match glob -result "*ngspice failed*dmin: no such variable*"

# --- the probe window of each cell --------------------------------------

test probe-1 {a cell's own probe window is read for its corner} -body {
    list [zoted::char::probe_ns zoted__dly4 tt] [zoted::char::probe_ns zoted__dly4 ss]
} -result {1e6 3e9}

test probe-2 {a cell without its own takes the corner's} -body {
    list [zoted::char::probe_ns zoted__inv_4 tt] [zoted::char::probe_ns zoted__inv_4 ss]
} -result {2e4 2e6}

test probe-3 {a cell with its own for one corner takes the corner's for the other} -body {
    set saved $zoted::char::cells
    dict set zoted::char::cells zoted__inv_4 tprobe_ns {ss 5e6}
    list [zoted::char::probe_ns zoted__inv_4 tt] [zoted::char::probe_ns zoted__inv_4 ss]
} -cleanup {
    set zoted::char::cells $saved
} -result {2e4 5e6}

test probe-4 {a garbled, zero or negative own value fails, naming the cell} -body {
    set saved $zoted::char::cells
    set out {}
    foreach bad {1e6x 0 -2e4 {}} {
        dict set zoted::char::cells zoted__inv_4 tprobe_ns [list tt $bad]
        lappend out [catch {zoted::char::probe_ns zoted__inv_4 tt} msg] [string match "*zoted__inv_4 at tt*not a positive number*" $msg]
    }
    set out
} -cleanup {
    set zoted::char::cells $saved
} -result {1 1 1 1 1 1 1 1}

test probe-5 {an own value that is no corner list fails} -body {
    set saved $zoted::char::cells
    dict set zoted::char::cells zoted__inv_4 tprobe_ns {tt 1e6 ss}
    zoted::char::probe_ns zoted__inv_4 tt
} -cleanup {
    set zoted::char::cells $saved
} -returnCodes error -match glob -result "*tprobe_ns of zoted__inv_4*no corner list*"

test probe-6 {a garbled corner default fails} -body {
    set saved $zoted::char::index
    dict set zoted::char::index tt tprobe_ns 2e4ns
    zoted::char::probe_ns zoted__inv_4 tt
} -cleanup {
    set zoted::char::index $saved
} -returnCodes error -match glob -result "*tprobe_ns of corner tt*'2e4ns'*"

test probe-7 {the deck's probe run spans the cell's own window} -body {
    set saved $zoted::char::cells
    set saved_index $zoted::char::index
    dict set zoted::char::index tt slew {2 8 32 128 512}
    dict set zoted::char::cells zoted__inv_4 tprobe_ns {tt 7e5}
    lassign [zoted::char::deck zoted__inv_4 tt $hand] body meta
    list [regexp {win=7e5n} $body] [regexp -line {^let w = 0.0007$} $body]
} -cleanup {
    set zoted::char::cells $saved
    set zoted::char::index $saved_index
} -result {1 1}

# --- the steps of each cell -----------------------------------------------

test steps-1 {a cell's own step count, else the default} -body {
    list [zoted::char::steps_of zoted__dly4] [zoted::char::steps_of zoted__inv_4]
} -result {20000 4000}

test steps-2 {a garbled, fractional or zero step count fails, naming the cell} -body {
    set saved $zoted::char::cells
    set out {}
    foreach bad {2e4 4000.5 0 -1 {}} {
        dict set zoted::char::cells zoted__inv_4 steps $bad
        lappend out [catch {zoted::char::steps_of zoted__inv_4} msg] [string match "*steps of zoted__inv_4*not a positive whole number*" $msg]
    }
    set out
} -cleanup {
    set zoted::char::cells $saved
} -result {1 1 1 1 1 1 1 1 1 1}

test steps-3 {the deck's windows take the cell's own step count} -body {
    set saved $zoted::char::cells
    set saved_index $zoted::char::index
    dict set zoted::char::index tt slew {2 8 32 128 512}
    dict set zoted::char::cells zoted__inv_4 steps 12345
    lassign [zoted::char::deck zoted__inv_4 tt $hand] body meta
    list [regexp -all -line {^let tstep = w/12345$} $body] [regexp -all -line {^let tstep = w/4000$} $body]
} -cleanup {
    set zoted::char::cells $saved
    set zoted::char::index $saved_index
} -result {26 0}

cleanupTests
