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
set buffer_lib [get_lib_cells -quiet */zoted__clkbuf_8]
zoted::block::say "clock clk reaches $sinks register clock pins; netlist clock buffers: [expr {[llength $own] ? [join $own {, }] : {none}}]"

# Buffer the clock with zoted__clkbuf_8 only
set before [llength [[ord::get_db_block] getInsts]]
if {[llength $buffer_lib]} {
    clock_tree_synthesis -buf_list zoted__clkbuf_8 -root_buf zoted__clkbuf_8
} elseif {$sinks == 0} {
    zoted::block::say "clock_tree_synthesis not run: zoted__clkbuf_8 has no Liberty cell in [file tail [zoted::block::setting liberty]] and the clock has no sink"
} else {
    error "block: the clock has $sinks sinks but zoted__clkbuf_8 has no Liberty cell in [zoted::block::setting liberty]"
}
set added [expr {[llength [[ord::get_db_block] getInsts]] - $before}]

if {$added > 0} {
    zoted::block::say "clock_tree_synthesis added $added zoted__clkbuf_8"
    detailed_placement
    check_placement
} elseif {$sinks == 0} {
    if {[llength $own]} {
        zoted::block::say "no clock tree: clk has no register sink, so there is nothing to buffer; the buffer on the clock is the netlist's own zoted__clkbuf_8 ([join $own {, }])"
    } else {
        zoted::block::say "no clock tree: clk has no register sink, so there is nothing to buffer, and the netlist has no zoted__clkbuf_8"
    }
} else {
    zoted::block::say "clock_tree_synthesis added no buffer for $sinks sinks"
}

zoted::block::write_step cts
zoted::block::done
