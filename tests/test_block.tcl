# Block flow input checks and tap distance
package require tcltest 2.5
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root block flow.tcl]

proc near {a b} { expr {abs($a - $b) < 1e-6} }

# Run flow steps under OpenROAD in a folder of the test's own; the settings
# are ZOTED_BLOCK_* variables.  Returns {exit-code output}.
proc run_steps {folder steps settings} {
    global root
    set out [file join $root build test_block $folder]
    file delete -force $out
    file mkdir $out
    set saved [array get ::env ZOTED_*]
    set ::env(ZOTED_BLOCK_OUT) $out
    dict for {name value} $settings { set ::env(ZOTED_BLOCK_$name) $value }
    set output ""
    set code 0
    foreach step $steps {
        puts "  openroad block/$step.tcl in build/test_block/$folder"
        set code [catch {exec openroad -exit -no_init -threads 1 [file join $root block $step.tcl] 2>@1} text]
        append output $text
        if {$code} break
    }
    foreach name [array names ::env ZOTED_*] { unset ::env($name) }
    array set ::env $saved
    return [list $code $output]
}

# Tap distance
test block-1 {the flow's tapcell distance is the template's and lies below the LU rule} -body {
    set distance [zoted::block::tap_distance]
    list [near $distance [zoted::tpl tapcell_distance_um]] [expr {$distance < [zoted::tpl lu_um]}]
} -result {1 1}

test block-2 {a distance 0.01 um past the LU rule is refused} -body {
    set lu [zoted::tpl lu_um]
    zoted::block::check_tap_distance [expr {$lu + 0.01}] $lu
} -returnCodes error -match glob -result "*not below the latch-up rule*"

test block-3 {a distance equal to the LU rule is refused} -body {
    set lu [zoted::tpl lu_um]
    zoted::block::check_tap_distance $lu $lu
} -returnCodes error -match glob -result "*not below the latch-up rule*"

test block-4 {a distance 0.01 um below the LU rule is taken} -body {
    set lu [zoted::tpl lu_um]
    near [zoted::block::check_tap_distance [expr {$lu - 0.01}] $lu] [expr {$lu - 0.01}]
} -result 1

test block-5 {a distance that is no length is refused} -body {
    zoted::block::check_tap_distance abc 15.0
} -returnCodes error -match glob -result "*'abc' is not a length*"

test block-6 {the tapcell step puts taps at whole multiples of the template distance, the first at one} -body {
    lassign [run_steps taps {floorplan tapcell} [dict create \
        TOP taps VERILOG [file join $cases block_taps.v]]] code output
    if {$code} { error "flow failed: $output" }
    set ::env(ZOTED_TEST_ODB) [file join $root build test_block taps tapcell.odb]
    set text [exec openroad -exit -no_init [file join $cases block_tap_offsets.tcl] 2>@1]
    unset ::env(ZOTED_TEST_ODB)
    set distance [zoted::tpl tapcell_distance_um]
    set offsets [lmap {- - offset} [regexp -all -inline -line {^tap (\S+) (\S+)$} $text] { set offset }]
    set multiples [lmap offset $offsets {
        set k [expr {round($offset / $distance)}]
        expr {$k >= 1 && [near $offset [expr {$k * $distance}]]}
    }]
    list [expr {[llength $offsets] >= 3}] [lsort -unique $multiples] \
        [near [tcl::mathfunc::min {*}$offsets] $distance]
} -result {1 1 1}

# Supplies
proc check_supplies {odb} {
    global cases
    set ::env(ZOTED_TEST_ODB) $odb
    set code [catch {exec openroad -exit -no_init [file join $cases block_check_supplies.tcl] 2>@1} text]
    unset ::env(ZOTED_TEST_ODB)
    return [list $code $text]
}

test block-18 {after the grid every supply pin is on VPWR or VGND} -body {
    lassign [run_steps supplies {floorplan tapcell pdn} [dict create \
        TOP taps VERILOG [file join $cases block_taps.v]]] code output
    if {$code} { error "flow failed: $output" }
    lassign [check_supplies [file join $root build test_block supplies pdn.odb]] code text
    list $code [regexp {supply pins (\d+)} $text -> pins] [expr {$pins > 0}]
} -result {0 1 1}

test block-19 {before the grid the supply check fails, naming the pins} -body {
    lassign [run_steps supplies_before {floorplan tapcell} [dict create \
        TOP taps VERILOG [file join $cases block_taps.v]]] code output
    if {$code} { error "flow failed: $output" }
    lassign [check_supplies [file join $root build test_block supplies_before tapcell.odb]] code text
    list $code [regexp {supply pins off VPWR and VGND: .*drive_0/VPWR} $text]
} -result {1 1}

# Netlist against the LEFs
test block-7 {the flow fails on an instance of a cell that no LEF defines, naming cell and instance} -body {
    lassign [run_steps nocell floorplan [dict create \
        VERILOG [file join $cases block_nocell.v]]] code output
    list $code [regexp {no LEF macro for instance stray of cell zoted__nocell_1} $output] \
        [file exists [file join $root build test_block nocell floorplan.odb]]
} -result {1 1 0}

test block-8 {the flow fails on a missing LEF file, naming it} -body {
    set missing [file join $cases no_such_cell.lef]
    lassign [run_steps nolef floorplan [dict create \
        LEFS [list {*}[zoted::block::default_lefs] $missing]]] code output
    list $code [expr {[string first "LEF file $missing is missing" $output] >= 0}] \
        [file exists [file join $root build test_block nolef floorplan.odb]]
} -result {1 1 0}

test block-9 {every instance without a LEF macro is named} -body {
    zoted::block::check_instances [file join $cases block_nocell.v] \
        [list [file join $root cells fill zoted__fill1.lef]]
} -returnCodes error -match glob -result "*instance drive_0 of cell zoted__inv_4, instance stray of cell zoted__nocell_1 *"

test block-10 {a LEF path that is a folder cannot be read} -body {
    zoted::block::check_lef_files [list $cases]
} -returnCodes error -match glob -result "*LEF file * cannot be read"

test block-11 {an empty LEF list is refused} -body {
    zoted::block::check_lef_files {}
} -returnCodes error -result "block: no LEF file is given"

test block-12 {a missing netlist fails, naming it} -body {
    zoted::block::check_instances [file join $cases no_such_netlist.v] [zoted::block::default_lefs]
} -returnCodes error -match glob -result "*Verilog netlist *no_such_netlist.v is missing"

test block-13 {a netlist with no instance fails} -body {
    zoted::block::check_instances [file join $cases block_empty.v] [zoted::block::default_lefs]
} -returnCodes error -match glob -result "*holds no cell instance"

test block-14 {the netlist reader takes cells and instances, not ports, comments or the module} -body {
    zoted::block::verilog_instances [file join $cases block_nocell.v]
} -result {zoted__inv_4 drive_0 zoted__nocell_1 stray}

# Core size and DEF
test block-15 {the core holds the area at the utilisation, with an odd number of sites a row} -body {
    lassign [zoted::block::core_size 150.0 0.4] sites rows
    set core [expr {$sites * [zoted::tpl site_w] * $rows * [zoted::tpl height]}]
    list [expr {$sites % 2}] [expr {$core >= 150.0 / 0.4}]
} -result {1 1}

test block-16 {a utilisation past 1 is refused} -body {
    zoted::block::core_size 150.0 1.01
} -returnCodes error -match glob -result "*utilisation '1.01'*"

test block-17 {a DEF without COMPONENTS fails} -body {
    zoted::block::def_masters [file join $cases block_no_components_def.txt]
} -returnCodes error -match glob -result "*no COMPONENTS section"

cleanupTests
