# Block well taps

source [file join [file dirname [info script]] flow.tcl]
zoted::block::begin tapcell

zoted::block::read_step floorplan

# Place taps at the template's distance
set distance [zoted::block::tap_distance]
zoted::block::say "tapcell -distance $distance um (template), below the latch-up rule [zoted::tpl lu_um] um"
tapcell -distance $distance -tapcell_master zoted__tap

# Count the taps
set taps 0
foreach inst [[ord::get_db_block] getInsts] {
    if {[[$inst getMaster] getName] eq "zoted__tap"} { incr taps }
}
if {$taps == 0} { error "block: tapcell placed no zoted__tap" }
zoted::block::say "$taps taps placed"

zoted::block::write_step tapcell
zoted::block::done
