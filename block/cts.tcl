# Block clock buffering

source [file join [file dirname [info script]] flow.tcl]
zoted::block::begin cts

zoted::block::read_step place

# Name the clock; no timing is closed here, so the period only defines it
create_clock -name clk -period 1000 [get_ports clk]
set_wire_rc -clock -layer met3

# Count the clock's register sinks and the netlist's own clock buffers
set sinks [llength [all_registers -clock_pins]]
set own {}
foreach inst [[ord::get_db_block] getInsts] {
    if {[[$inst getMaster] getName] eq "zoted__clkbuf_8"} { lappend own [$inst getName] }
}
set own_text [expr {[llength $own] ? "the netlist's own zoted__clkbuf_8 ([join $own {, }])" : "none"}]
zoted::block::say "clock clk reaches $sinks register clock pins; buffer on the clock: $own_text"

# Buffer the clock with zoted__clkbuf_8 only.  With no sink there is no tree
# to build, and clock_tree_synthesis is not called: OpenROAD 26Q2 stops it
# with RSZ-0022 (no buffers found) before it looks at the nets, because its
# resizer leaves clock buffers out and the library has no other buffer.
if {$sinks == 0} {
    zoted::block::say "no clock tree: clk reaches no register clock pin, so there is nothing to buffer and clock_tree_synthesis is not run; buffer on the clock: $own_text"
} else {
    if {![llength [get_lib_cells -quiet */zoted__clkbuf_8]]} {
        error "block: the clock has $sinks sinks but zoted__clkbuf_8 has no Liberty cell in [zoted::block::setting liberty]"
    }
    set before [llength [[ord::get_db_block] getInsts]]
    clock_tree_synthesis -buf_list zoted__clkbuf_8 -root_buf zoted__clkbuf_8
    set added [expr {[llength [[ord::get_db_block] getInsts]] - $before}]
    zoted::block::say "clock_tree_synthesis added $added zoted__clkbuf_8 for $sinks sinks"
    detailed_placement
    check_placement
}

zoted::block::write_step cts
zoted::block::done
