# TDTB_1 window sizing: the second aim of make sizing and CLKD's chain
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build test window_sizing]
file delete -force $work
file mkdir $work
source [file join $root sizing sizing.tcl]
set zoted::sizing::out $work
set zoted::sizing::window_report [file join $work window_report.md]

proc write {path text} {
    file mkdir [file dirname $path]
    set fd [open $path w]; puts -nonewline $fd $text; close $fd
    return $path
}
proc read_file {path} {
    set fd [open $path]; set text [read $fd]; close $fd
    return $text
}

# CLKD's chain
test chain-1 {the project's count is stated once and the bench and ted_reg8 hold its chain} -body {
    set n [zoted::chain::stages]
    list [expr {$n >= 1 && $n <= 64}] [zoted::chain::main 1]
} -result [list 1 [zoted::chain::makeup]]

test chain-2 {a missing count file fails} -body {
    zoted::chain::stages [file join $work none.tcl]
} -returnCodes error -match glob -result "*cannot read*"

test chain-3 {a count of 0, one of 65 and one that is no number fail; 1 and 64 stand} -body {
    set found {}
    foreach n {0 65 three 1 64} {
        if {[catch {zoted::chain::stages [write $work/count_$n.tcl "set dly4_stages $n\nset dlyl_stages 0\n"]} msg]} {
            lappend found error
        } else {
            lappend found $msg
        }
    }
    set found
} -result {error error error 1 64}

test chain-4 {a count file without the count, or one that runs commands of its own, fails} -body {
    list [catch {zoted::chain::stages [write $work/count_none.tcl "set stages 3\nset dlyl_stages 0\n"]} a] \
        [catch {zoted::chain::stages [write $work/count_exec.tcl "exec true\nset dly4_stages 3\nset dlyl_stages 0\n"]} b] [string match {*invalid command name "exec"*} $b]
} -result {1 1 1}

test chain-4a {a zoted__dlyl count of -1, 65, one that is no number, or none fails; 0 and 64 stand} -body {
    set found {}
    foreach m {-1 65 six none 0 64} {
        set line [expr {$m eq "none" ? "" : "set dlyl_stages $m\n"}]
        if {[catch {zoted::chain::makeup [write $work/long_$m.tcl "set dly4_stages 2\n$line"]} msg]} {
            lappend found error
        } else {
            lappend found $msg
        }
    }
    set found
} -result {error error error error {2 0} {2 64}}

test chain-5 {the bench's chain of one stage and of three} -body {
    list [zoted::chain::lines spice 1] [lrange [zoted::chain::lines spice 3] 1 end-1]
} -result [list [list "* $zoted::chain::begin" {xdl1 cs cd1 vpwr 0 zoted__dly4} {xclkd cd1 clkd vpwr 0 zoted__clkbuf_8} "* $zoted::chain::end"] \
    {{xdl1 cs cd1 vpwr 0 zoted__dly4} {xdl2 cd1 cd2 vpwr 0 zoted__dly4} {xdl3 cd2 cd3 vpwr 0 zoted__dly4} {xclkd cd3 clkd vpwr 0 zoted__clkbuf_8}}]

test chain-5a {the bench's chain of two zoted__dly4 and two zoted__dlyl, and a chain that is not one or two counts} -body {
    list [lrange [zoted::chain::lines spice {2 2}] 1 end-1] [catch {zoted::chain::lines spice {2 2 2}}] [catch {zoted::chain::lines spice {}}] \
        [catch {zoted::chain::lines spice {2 -1}}]
} -result [list {{xdl1 cs cd1 vpwr 0 zoted__dly4} {xdl2 cd1 cd2 vpwr 0 zoted__dly4} {xdll1 cd2 cl1 vpwr 0 zoted__dlyl} {xdll2 cl1 cl2 vpwr 0 zoted__dlyl} {xclkd cl2 clkd vpwr 0 zoted__clkbuf_8}} 1 1 1]

test chain-6a {ted_reg8's chain of one zoted__dly4 and two zoted__dlyl} -body {
    lrange [zoted::chain::lines verilog {1 2}] 1 end-1
} -result {{    wire [0:0] delayed;} {    wire [1:0] delayed_long;} {    zoted__dly4 delay_0 (.A(clk), .X(delayed[0]));} {    zoted__dlyl delay_long_0 (.A(delayed[0]), .X(delayed_long[0]));} {    zoted__dlyl delay_long_1 (.A(delayed_long[0]), .X(delayed_long[1]));} {    zoted__clkbuf_8 clkd_buffer (.A(delayed_long[1]), .X(clkd));}}

test chain-6 {ted_reg8's chain of two stages} -body {
    lrange [zoted::chain::lines verilog 2] 1 end-1
} -result {{    wire [1:0] delayed;} {    zoted__dly4 delay_0 (.A(clk), .X(delayed[0]));} {    zoted__dly4 delay_1 (.A(delayed[0]), .X(delayed[1]));} {    zoted__clkbuf_8 clkd_buffer (.A(delayed[1]), .X(clkd));}}

test chain-7 {a text without markers, with two begin markers, or with the end before the begin fails} -body {
    set b "* $zoted::chain::begin"
    set e "* $zoted::chain::end"
    set found {}
    foreach text [list "a\nb\n" "$b\n$b\nx\n$e\n" "$e\nx\n$b\n"] {
        lappend found [catch {zoted::chain::replace $text spice 2}]
    }
    set found
} -result {1 1 1}

set n [zoted::chain::stages]
set other [expr {$n == 1 ? 2 : $n - 1}]
test chain-8 {the check names the file whose chain differs from the count, and the writer mends it} -setup {
    set saved [list $zoted::chain::count $zoted::chain::files]
    set bench [write $work/chain/bench.sp [read_file [file join $root benches tdtb_margin.sp]]]
    set verilog [write $work/chain/ted_reg8.v [read_file [file join $root block ted_reg8.v]]]
    set zoted::chain::count [write $work/chain/clkd.tcl "set dly4_stages $other\nset dlyl_stages 3\n"]
    set zoted::chain::files [list $bench $verilog]
} -body {
    set first [catch {zoted::chain::main 1} msg]
    set named [expr {[string match "*bench.sp*" $msg] && [string match "*ted_reg8.v*" $msg]}]
    zoted::chain::main
    list $first $named [zoted::chain::main 1] [regexp -all -line {^xdl\d+ } [read_file $bench]] \
        [regexp -all {zoted__dly4 delay_} [read_file $verilog]] [regexp -all -line {^xdll\d+ } [read_file $bench]] \
        [regexp -all {zoted__dlyl delay_long_} [read_file $verilog]]
} -cleanup {
    lassign $saved zoted::chain::count zoted::chain::files
} -result [list 1 1 [list $other 3] $other $other 3 3]

test chain-8a {the count is written into its file, and a file without the line fails} -body {
    set path [write $work/count_write.tcl "# comment\nset dly4_stages 8\nset dlyl_stages 5\n"]
    zoted::chain::write_stages 3 $path
    set one [zoted::chain::makeup $path]
    zoted::chain::write_stages {2 7} $path
    list $one [zoted::chain::makeup $path] [string match "# comment\n*" [read_file $path]] \
        [catch {zoted::chain::write_stages 3 [write $work/count_noline.tcl "set stages 3\n"]}] \
        [catch {zoted::chain::write_stages {3 1} [write $work/count_nolong.tcl "set dly4_stages 3\n"]}] \
        [catch {zoted::chain::write_stages 0 $path}] [catch {zoted::chain::write_stages {2 -1} $path}]
} -result {{3 5} {2 7} 1 1 1 1 1}

test chain-9 {the bench body takes a count of stages other than the deck's own} -body {
    set saved $margin::stages
    set margin::stages 2
    set b [margin::body tt $zoted::sizing::cdl]
    set margin::stages $saved
    list [regexp -all -line {^xdl\d+ } $b] [regexp -line {^xclkd cd2 clkd } $b]
} -result {2 1}

# Candidates
set loaded [zoted::sizing::load_steps]
test window-steps-1 {the project's candidates run fewest stages first, then fewest fingers, then as listed} -body {
    set order [lmap c [zoted::sizing::candidates $loaded] { lrange $c 1 2 }]
    list [expr {$order eq [lsort -integer -index 0 [lsort -integer -index 1 $order]]}] \
        [lsearch -index 0 -all -inline [zoted::sizing::candidates $loaded] s2_f3*]
} -match glob -result {1 {{s2_f3 2 3 *} {s2_f3_short 2 3 *}}}

set minimal "start {XP1 {1 0.15 fingers 1} XPI6 {1 0.15 device pfet_01v8_hvt} XN1 {1 0.25}}\ncounts 8 9\ngroup p1 {XP1} {1 2}\n"
test window-steps-2 {unequal candidates come out in the same order whichever way they are listed} -body {
    set a [zoted::sizing::load_steps [write $work/c_a.tcl "$minimal\ncandidate b 3 5 {}\ncandidate a 2 7 {}\ncandidate c 3 4 {}\n"]]
    set b [zoted::sizing::load_steps [write $work/c_b.tcl "$minimal\ncandidate c 3 4 {}\ncandidate a 2 7 {}\ncandidate b 3 5 {}\n"]]
    list [lmap c [zoted::sizing::candidates $a] { lindex $c 0 }] [lmap c [zoted::sizing::candidates $b] { lindex $c 0 }]
} -result {{a c b} {a c b}}

test window-steps-3 {candidates that cannot stand fail} -body {
    set found {}
    foreach line {
        "candidate x 2 3 {XP9 {1 0.15}}"
        "candidate x 2 3 {XN1 {1 0.25 device nfet_01v8_lvt}}"
        "candidate x 2 3 {XP1 {1 0.15 fingers 0}}"
        "candidate x 2 3 {XP1 {1 0.15 colour red}}"
        "candidate x 2 3 {XPI6 {1 0.15 device nokit}}"
        "candidate x 2 3 {XNI30 {1 0.15}}"
        "candidate x 0 3 {}"
        "candidate x 2 65 {}"
        "candidate x 2 3 {}\ncandidate x 3 3 {}"
    } {
        lappend found [catch {zoted::sizing::load_steps [write $work/c_bad.tcl "$minimal\n$line\n"]}]
    }
    set found
} -result {1 1 1 1 1 1 1 1 1}

test window-steps-4 {steps without the first aim's counts fail} -body {
    zoted::sizing::load_steps [write $work/c_nocounts.tcl "start {XN1 {1 0.25}}\ngroup n1 {XN1} {1 2}\n"]
} -returnCodes error -match glob -result "*no counts of the first aim*"

# Sizes with fingers and devices
set cell "* c\n.SUBCKT c A Y VPWR VGND\nXP1 K RP VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\nXPI6 X1 D VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\nXNI30 CLKLB R3 VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15\nXNI31 CLKLB R3 VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15\nXPI30 CLKLB R3 VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.65 l=0.15\nXPI31 CLKLB R3 VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.65 l=0.15\n.ENDS c\n"
test window-apply-1 {fingers write one line a finger, and one finger gives the single line back} -body {
    set four [zoted::sizing::apply $cell {XP1 {2 0.15 fingers 4}}]
    list [regexp -all -line {^XP1_[0-3] K RP VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15$} $four] \
        [expr {[zoted::sizing::apply $four {XP1 {1 0.15 fingers 1}}] eq $cell}]
} -result {4 1}

test window-apply-2 {a device option changes the device and nothing else on its line} -body {
    lindex [split [zoted::sizing::apply $cell {XPI6 {0.42 0.24 device pfet_01v8}}] \n] 3
} -result {XPI6 X1 D VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.24}

test window-apply-3 {fingers of a device split by another line fail} -body {
    zoted::sizing::apply "XP1_0 K RP VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\nXN1 K P NS VGND sky130_fd_pr__nfet_01v8 w=1 l=0.25\nXP1_1 K RP VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n" {XP1 {2 0.15 fingers 2}}
} -returnCodes error -match glob -result "*2 lines for XP1*not one block*"

test window-fingers-1 {I3 takes any count of fingers, each as the first} -body {
    set one [zoted::sizing::fingers $cell 1]
    set five [zoted::sizing::fingers $cell 5]
    list [regexp -all -line {^XNI3\d+ } $one] [regexp -all -line {^XPI3\d+ } $five] [expr {[zoted::sizing::fingers $cell 2] eq $cell}]
} -result {1 5 1}

test window-fingers-2 {a schematic without I3, with unequal halves, or a count of none fails} -body {
    list [catch {zoted::sizing::fingers "* c\n" 3}] \
        [catch {zoted::sizing::fingers [string map {"XPI31 CLKLB" "XQ CLKLB"} $cell] 3}] \
        [catch {zoted::sizing::fingers $cell 0}]
} -result {1 1 1}

test window-text-1 {every project candidate's schematic sets its fingers and sizes over the first aim's choice} -body {
    set template [read_file $zoted::sizing::cdl]
    set base [zoted::sizing::sizes $loaded [dict get $loaded accepted]]
    set bad {}
    foreach c [zoted::sizing::candidates $loaded] {
        lassign $c name stages fingers sizes
        set text [zoted::sizing::candidate_text $template $base $c]
        if {[regexp -all -line {^XNI3\d+ } $text] != $fingers} { lappend bad $name }
        dict for {device size} $sizes {
            set n [expr {[dict exists [lrange $size 2 end] fingers] ? [dict get [lrange $size 2 end] fingers] : 1}]
            if {[regexp -all -line "^${device}(_\\d+)? .* w=[lindex $size 0] l=[lindex $size 1]$" $text] != $n} { lappend bad $name/$device }
        }
    }
    set bad
} -result {}

test window-sizes-1 {sizes as the reports give them} -body {
    zoted::sizing::size_list {XP1 {2 0.15 fingers 4} XPI6 {0.42 0.24 device pfet_01v8} XN1 {0.42 0.25}}
} -result {P1 4 x 2/0.15, PI6 0.42/0.24 pfet_01v8, N1 0.42/0.25}

test window-shown-1 {a figure keeps the report's form, large or missing} -body {
    list [zoted::sizing::shown 43850] [zoted::sizing::shown 557.2] [zoted::sizing::shown ""] [zoted::sizing::shown 3.0714 %.3g]
} -result {4.385e+04 557.2 none 3.07}

# Nominal rows
set nrows [zoted::sizing::nominal_rows]
test window-rows-1 {the nominal rows of the margin bench and their bounds} -body {
    set nrows
} -result {false_errors {max 0} missed_errors {max 0} wrong_q {max 0} window_margin_ns {min 0} error_swing_pct {min 90} fallbacks {max 0}}

test window-rows-2 {a missing limits file, a row without a bound and rows that bound a figure twice differently fail} -body {
    set r "\[\[spec\]\]\nname = \"a\"\nfigure = \"tdtb_margin.wrong_q\"\n"
    list [catch {zoted::sizing::nominal_rows [file join $work none.toml]}] \
        [catch {zoted::sizing::nominal_rows [write $work/nr1.toml $r]}] \
        [catch {zoted::sizing::nominal_rows [write $work/nr2.toml "${r}max = 0\n\n${r}max = 1\n"]}]
} -result {1 1 1}

test window-point-1 {each figure one step past its bound fails, and on its bound meets} -body {
    set on {false_errors 0 missed_errors 0 wrong_q 0 window_margin_ns 0 error_swing_pct 90 fallbacks 0}
    set found [list [zoted::sizing::point_failures $on $nrows]]
    foreach {figure past} {false_errors 1 window_margin_ns -0.001 error_swing_pct 89.999 fallbacks 1} {
        lappend found [zoted::sizing::point_failures [dict replace $on $figure $past] $nrows]
    }
    set found
} -result {{} false_errors window_margin_ns error_swing_pct fallbacks}

test window-point-2 {a void run and a run without a figure fail} -body {
    list [zoted::sizing::point_failures {void "tdtb: no log"} $nrows] \
        [zoted::sizing::point_failures {false_errors 0 missed_errors 0 wrong_q 0 error_swing_pct 99 fallbacks 0} $nrows]
} -result {void window_margin_ns}

# Every point of the specification's nominal rows of the margin bench, as
# {corner temp vdd}, the corner's own where a row names none
proc spec_points {path} {
    set corners [dict create]
    set fd [open $path]; set text [read $fd]; close $fd
    foreach block [regexp -all -inline {\[\[corner\]\][^\[]*} $text] {
        regexp {name\s*=\s*"(\w+)"} $block -> name
        regexp {\n\s*vdd\s*=\s*(\S+)} $block -> vdd
        regexp {\n\s*temp\s*=\s*(\S+)} $block -> temp
        dict set corners $name [list $temp $vdd]
    }
    set found {}
    foreach block [zoted::sizing::spec_blocks $path] {
        if {[regexp {\n\s*samples\s*=} $block] || [regexp {\n\s*stretch\s*=\s*true} $block]} continue
        if {![regexp {\n\s*figure\s*=\s*"tdtb_margin\.} $block]} continue
        set names [dict keys $corners]
        if {[regexp {\n\s*corners\s*=\s*\[([^\]]*)\]} $block -> list]} { set names [regexp -all -inline {\w+} $list] }
        foreach corner $names {
            lassign [dict get $corners $corner] temps vdds
            if {[regexp {temp\s*=\s*\[([^\]]*)\]} $block -> list]} { set temps [regexp -all -inline {[-0-9.]+} $list] }
            if {[regexp {vdd\s*=\s*\[([^\]]*)\]} $block -> list]} { set vdds [regexp -all -inline {[-0-9.]+} $list] }
            foreach t $temps { foreach v $vdds { lappend found [list $corner [expr {double($t)}] [expr {double($v)}]] } }
        }
    }
    return [lsort -unique $found]
}

test window-points-1 {the sizing's points are every point of the specification's nominal rows, and no other} -body {
    set corners {tt {25 0.5} ss {-40 0.5}}
    set ours {}
    foreach {point where} [margin::all_points] {
        lassign $where corner temp vdd
        lassign [dict get $corners $corner] t0 v0
        if {$temp eq ""} { set temp $t0 }
        if {$vdd eq ""} { set vdd $v0 }
        lappend ours [list $corner [expr {double($temp)}] [expr {double($vdd)}]]
    }
    list [llength [margin::all_points]] [expr {[lsort -unique $ours] eq [spec_points $zoted::sizing::limits]}]
} -result {32 1}

# The acceptance's least margin
test window-least-1 {the least of unequal margins in both orders, and a garbled or missing set fails} -body {
    list [zoted::sizing::least_margin {1 500.5 2 430.25 3 612}] [zoted::sizing::least_margin {1 430.25 2 500.5 3 612}] \
        [catch {zoted::sizing::least_margin {1 500 2 abc}}] [catch {zoted::sizing::least_margin {}}]
} -result {{430.25 2} {430.25 1} 1 1}

test window-least-2 {an acceptance without its kept values fails} -body {
    zoted::sizing::acceptance_margin nokey
} -returnCodes error -match glob -result "*no *acceptance_nokey.csv*"

# The second aim's sweep, on stand-ins for the bench runs
proc fake_point {margin {td 3000}} {
    dict create false_errors 0 missed_errors 0 wrong_q 0 window_margin_ns $margin error_swing_pct 99 fallbacks 0 \
        td_ns $td fo4_ns 90 clkd_fo4 [expr {$td / 90.0}] k_reset_ns 200 values [list rp_delay_ns 50 rp_width_ns 800 td_ns $td guard_ns 900]
}
proc fake_tally {failed} {
    dict create samples [expr {$failed ? 17 : 200}] failed $failed \
        failures [dict create void 0 false_errors $failed missed_errors 0 wrong_q 0] \
        least_margin_ns [expr {$failed ? 100 : 450}] least_swing_pct 99 \
        failing [expr {$failed ? {17 false_errors} : {}}] unmeasured {}
}
set sweep_steps [write $work/sweep_steps.tcl "$minimal
candidate far 3 5 {}
candidate hot 2 3 {}
candidate one_fails 2 5 {}
candidate meets 3 3 {}
"]
# Each stand-in candidate's t_d at tt 25 C with no zoted__dlyl, and the
# zoted__dlyl stages it needs to clear every supply point; each stage adds
# 100 ns at tt 25 C
set ::fake_td {far 3200 hot 2000 one_fails 2800 meets 3000 early 2500 late 2600 long 1000}
set ::fake_need {far 1 hot 2 one_fails 1 meets 3 early 0 late 0 long 99}
proc with_fakes {script} {
    foreach p {points screen energy key drawn drawn_width} { rename zoted::sizing::$p real_$p }
    proc zoted::sizing::drawn {text} { return drawn.spice }
    proc zoted::sizing::drawn_width {net} { return {62 28.52} }
    proc zoted::sizing::points {text name stages net} {
        lappend ::pointed $name/$stages
        set m [lindex $stages 1]
        set base [expr {[dict exists $::fake_td $name] ? [dict get $::fake_td $name] : 3000}]
        set need [expr {[dict exists $::fake_need $name] ? [dict get $::fake_need $name] : 0}]
        set td [expr {$base + 100 * $m}]
        set all [dict create tt_25 [fake_point 900 $td] tt_m40 [fake_point 700 $td] tt_100 [fake_point 40 $td] ss_m40 [fake_point 800 $td]]
        foreach {point where} $margin::supply_points {
            dict set all $point [fake_point [expr {$m >= $need ? 50 : -1}] $td]
        }
        if {$name eq "hot"} { dict set all tt_100 [fake_point -0.5 $td] }
        return $all
    }
    proc zoted::sizing::screen {text samples {celldir ""} {stop 1} {net ""}} {
        lappend ::screened [regexp -all -line {^XNI3\d+ } $text]/$margin::stages
        return [fake_tally [expr {[regexp -all -line {^XNI3\d+ } $text] == 5 && [lindex $margin::stages 0] == 2}]]
    }
    proc zoted::sizing::energy {text name {net ""}} { dict create still_fj 10 toggle_fj 20 }
    proc zoted::sizing::key {text {celldir ""} {net ""}} { return key }
    set ::pointed {}
    set status [catch {uplevel 1 $script} result]
    foreach p {points screen energy key drawn drawn_width} { rename zoted::sizing::$p {}; rename real_$p zoted::sizing::$p }
    return -code $status $result
}

test window-sweep-1 {a candidate failing a point is not screened; one with a failing sample is rejected; the first to meet is kept} -body {
    set ::screened {}
    with_fakes {
        lassign [zoted::sizing::window_sweep [zoted::sizing::load_steps $sweep_steps] $cell {}] kept records
    }
    list $kept [lmap r $records { lindex [dict get $r candidate] 0 }] [lmap r $records { dict get $r meets }] \
        [lmap r $records { dict exists $r tally }] $::screened [lmap r $records { dict get $r chain }]
} -result {{meets {3 3} 3 {}} {hot one_fails meets far} {0 0 1 0} {0 1 1 0} {{5/2 1} {3/3 3}} {{2 2} {2 1} {3 3} {3 1}}}

test window-sweep-1a {each chain takes the fewest zoted__dlyl stages that clear every supply point, counting up from none} -body {
    with_fakes {
        zoted::sizing::window_sweep [zoted::sizing::load_steps [write $work/one_meets.tcl "$minimal\ncandidate meets 3 3 {}\n"]] $cell {}
    }
    set ::pointed
} -result {{meets/3 0} {meets/3 1} {meets/3 2} {meets/3 3}}

test window-sweep-1b {a candidate that no count up to the most clears is not screened} -body {
    set ::screened {}
    set saved $zoted::sizing::most_long
    set zoted::sizing::most_long 4
    with_fakes {
        lassign [zoted::sizing::window_sweep [zoted::sizing::load_steps [write $work/long.tcl "$minimal\ncandidate long 3 3 {}\n"]] $cell {}] kept records
    }
    set zoted::sizing::most_long $saved
    set r [lindex $records 0]
    list $kept [dict get $r chain] [lindex [dict get $r point_failures] 0] [llength $::pointed] $::screened
} -result {{} {3 4} supply 5 {}}

test window-sweep-1c {unequal candidates are screened earliest window first, whichever way they are listed} -body {
    set found {}
    foreach order {{early late} {late early}} {
        set ::screened {}
        set lines [join [lmap n $order { string cat "candidate $n 3 " [expr {$n eq "early" ? 4 : 3}] " {}" }] \n]
        with_fakes {
            proc zoted::sizing::screen {text samples {celldir ""} {stop 1} {net ""}} {
                lappend ::screened [regexp -all -line {^XNI3\d+ } $text]
                return [fake_tally 1]
            }
            zoted::sizing::window_sweep [zoted::sizing::load_steps [write $work/rank.tcl "$minimal\n$lines\n"]] $cell {}
        }
        lappend found $::screened
    }
    set found
} -result {{4 3} {4 3}}

test window-sweep-2 {the report gives each candidate's row, the least margin over the points with its point, and the failing sample} -body {
    with_fakes {
        lassign [zoted::sizing::window_sweep [zoted::sizing::load_steps $sweep_steps] $cell {}] kept records
    }
    zoted::sizing::write_window_report $records $kept
    set r [read_file $zoted::sizing::window_report]
    list [regexp {\| hot \| 2 \| 2 \| 3 \| [^|]* \| 2200 \| 24.4 \| 850 \| 200 \| -0.5 \(tt_100\) \| tt_100: window_margin_ns \| not screened \|} $r] \
        [regexp {\| one_fails \| 2 \| 1 \| 5 \|.*\| 40 \(tt_100\) \| none \| 17 \| 1 \| 100 \|.*\| fails \|} $r] \
        [regexp {one_fails, sample 17: false_errors} $r] [regexp {Kept: meets, 3 zoted__dly4 stages, 3 zoted__dlyl stages and 3 fingers} $r] \
        [regexp {\| hot \| tt_100 \| 2200 \| 900 \| 850 \| 200 \| 4 \| -0.5 \| window_margin_ns \|} $r] \
        [regexp {\| meets \| ss_m40 \| 3300 \| 900 \| 850 \| 200 \| 4 \| 800 \| none \|} $r]
} -result {1 1 1 1 1 1}

test window-sweep-3 {the least margin over the points is found whichever point holds it} -body {
    set found {}
    foreach order {{tt_25 5 tt_100 3} {tt_25 3 tt_100 5}} {
        set points [dict create]
        foreach {point m} $order { dict set points $point [fake_point $m] }
        set record [dict create candidate {x 2 3 {}} area 1 drawn {62 28.52} points $points point_failures {} energy {still_fj 1 toggle_fj 2} meets 0]
        zoted::sizing::write_window_report [list $record] ""
        regexp {\| (\d) \((tt_\d+)\) \|} [read_file $zoted::sizing::window_report] -> m point
        lappend found $m $point
    }
    set found
} -result {3 tt_100 3 tt_25}

test window-sweep-4 {when no candidate meets, none is kept} -body {
    with_fakes {
        lassign [zoted::sizing::window_sweep [zoted::sizing::load_steps [write $work/none_meets.tcl "$minimal\ncandidate hot 2 3 {}\ncandidate one_fails 2 5 {}\n"]] $cell {}] kept records
    }
    list $kept [llength $records]
} -result {{} 2}

# The drawn latch: its width read from the LEF beside the extracted netlist,
# and a candidate that cannot be drawn
proc lef_beside {name text} {
    file mkdir $::work/$name/build/lef $::work/$name/extracted
    write $::work/$name/build/lef/zoted__tdtb_1.lef $text
    return $::work/$name/extracted/zoted__tdtb_1.spice
}

test window-drawn-1 {the drawn width in sites and um, from the LEF's SIZE} -body {
    zoted::sizing::drawn_width [lef_beside lef62 "MACRO zoted__tdtb_1\n  SIZE 28.520 BY 5.440 ;\nEND zoted__tdtb_1\n"]
} -result {62 28.520}

test window-drawn-2 {a LEF with no SIZE, or none at all, fails} -body {
    set net [lef_beside lefbad "MACRO zoted__tdtb_1\n  SIZE wide BY 5.440 ;\n"]
    list [catch {zoted::sizing::drawn_width $net} m1] [string match "*states no SIZE*" $m1] \
        [catch {zoted::sizing::drawn_width $::work/nolef/extracted/zoted__tdtb_1.spice} m2] [string match "*no *zoted__tdtb_1.lef*" $m2]
} -result {1 1 1 1}

test window-drawn-3 {with no built zoted__xor2_2 to flatten in, a candidate cannot be drawn} -body {
    set saved $zoted::sizing::root
    set zoted::sizing::root $::work/empty_root
    set status [catch {zoted::sizing::drawn "* nothing\n"} msg]
    set zoted::sizing::root $saved
    list $status [string match "*no *zoted__xor2_2.gds to draw the latch with*" $msg]
} -result {1 1}

test window-drawn-4 {a schematic that the generator cannot draw fails, naming the generator's log} -body {
    # a root of its own, whose XOR layout is a stand-in: the generator
    # reads the schematic first and fails there
    set fake $::work/fake_root
    file delete -force $fake
    file mkdir $fake/build/gds
    foreach sub {cells layout tech signoff} { file copy [file join $root $sub] $fake }
    write $fake/build/gds/zoted__xor2_2.gds "stand-in"
    set saved [list $zoted::sizing::root $zoted::sizing::out]
    set zoted::sizing::root $fake
    set zoted::sizing::out $fake/build/sizing
    set status [catch {zoted::sizing::drawn "* garbled: no .SUBCKT here\nXN1 a b c d nothing w=1 l=0.15\n"} msg]
    lassign $saved zoted::sizing::root zoted::sizing::out
    list $status [string match "*cannot draw the candidate: the layout generator failed; see *layout.log" $msg]
} -result {1 1}

test window-width-1 {the sites free between two taps: the tap pitch less the tap's width; a garbled or missing tap LEF fails} -body {
    set good [write $::work/tap/good.lef "MACRO zoted__tap\n  SIZE 0.920 BY 5.440 ;\n"]
    set bad [write $::work/tap/bad.lef "MACRO zoted__tap\n  SIZE BY 5.440 ;\n"]
    list [zoted::sizing::free_sites $good] [expr {[zoted::tpl tap_pitch_sites] - 2}] \
        [catch {zoted::sizing::free_sites $bad} m1] [string match "*states no SIZE*" $m1] \
        [catch {zoted::sizing::free_sites $::work/tap/none.lef} m2] [string match "*no *none.lef*" $m2]
} -result {62 62 1 1 1 1}

test window-width-2 {a candidate drawn one site wider than the sites between two taps fails unscreened; one at the bound is screened} -body {
    set ::screened {}
    set steps [write $::work/width_steps.tcl "$minimal\ncandidate wide 3 3 {}\ncandidate fits 3 5 {}\n"]
    with_fakes {
        # the first candidate drawn is one site too wide, the next fits
        set ::widths {{63 28.98} {62 28.52}}
        proc zoted::sizing::drawn_width {net} {
            set w [lindex $::widths 0]
            set ::widths [lrange $::widths 1 end]
            return $w
        }
        lassign [zoted::sizing::window_sweep [zoted::sizing::load_steps $steps] $cell {}] kept records
    }
    set r0 [lindex $records 0]
    list [lindex [dict get $r0 candidate] 0] [dict get $r0 meets] [dict exists $r0 tally] \
        [dict get $r0 point_failures] [lindex [dict get [lindex $records 1] candidate] 0] [dict exists [lindex $records 1] tally]
} -result {wide 0 0 {drawn {{63 sites, more than the 62 between two taps}}} fits 1}

test window-accept-1 {a finished signoff sim log with a missed row counts as a run whose rows missed; one cut short, or with no missed row, or none, does not} -body {
    set done "row tdtb_false_errors_mc, met: 0 (at most 0) at tt sample 1\nrow tdtb_missed_errors_mc, missed: 1 (at most 0) at tt sample 346\nNot a sign-off. Extracted netlists; runs in x\n"
    set cut "row tdtb_missed_errors_mc, missed: 1 (at most 0) at tt sample 346\n"
    set met "row tdtb_missed_errors_mc, met: 0 (at most 0) at tt\nNot a sign-off. Extracted netlists; runs in x\n"
    list [zoted::sizing::acceptance_missed [write $::work/acc/done.log $done]] [zoted::sizing::acceptance_missed [write $::work/acc/cut.log $cut]] \
        [zoted::sizing::acceptance_missed [write $::work/acc/met.log $met]] [zoted::sizing::acceptance_missed $::work/acc/none.log]
} -result {1 0 0 0}

test window-accept-2 {a candidate that met the screen but failed the acceptance is not kept; the sweep goes on to the next} -body {
    set ::screened {}
    set steps [write $::work/accept_steps.tcl "$minimal\ncandidate first 3 5 {}\ncandidate second 3 5 {XPI6 {0.42 0.2}}\n"]
    with_fakes {
        proc zoted::sizing::screen {text samples {celldir ""} {stop 1} {net ""}} { return [fake_tally 0] }
        lassign [zoted::sizing::window_sweep [zoted::sizing::load_steps $steps] $cell {} \
            [dict create first {counts {false_errors 0 missed_errors 2 wrong_q 0} samples 1000}]] kept records
    }
    zoted::sizing::write_window_report $records $kept
    set r [read_file $zoted::sizing::window_report]
    list [lindex $kept 0] [lmap x $records { dict get $x meets }] [regexp {\| first \|.*\| not accepted \|} $r] \
        [regexp {first met the screen, but signoff's acceptance run gave 2 failing samples of 1000 \(missed_errors 2\)} $r]
} -result {second {0 1} 1 1}

test window-accept-3 {the failed samples of an acceptance run are the sum of its counts by row; a run with none failed gives 0} -body {
    list [zoted::sizing::failed_samples {counts {false_errors 1 missed_errors 0 wrong_q 0} samples 1000}] \
        [zoted::sizing::failed_samples {counts {false_errors 0 missed_errors 2 wrong_q 1} samples 1000}] \
        [zoted::sizing::failed_samples {counts {false_errors 0 missed_errors 0 wrong_q 0} samples 1000}]
} -result {1 3 0}

cleanupTests
