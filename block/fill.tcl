# Block fill and final views

source [file join [file dirname [info script]] flow.tcl]
zoted::block::begin fill

zoted::block::read_step route

# Fill the rows and tie the fillers' rails to the supplies
filler_placement {zoted__fill1 zoted__fill2}
check_placement
global_connect
zoted::block::say "[zoted::block::check_supplies] supply pins on VPWR and VGND"

# Name any row cell of the library that the block does not use
set used {}
foreach inst [[ord::get_db_block] getInsts] { lappend used [[$inst getMaster] getName] }
set unused {}
foreach lib [[ord::get_db] getLibs] {
    foreach master [$lib getMasters] {
        if {[string match CORE* [$master getType]] && [$master getName] ni $used} {
            lappend unused [$master getName]
        }
    }
}
if {[llength $unused]} {
    zoted::block::say "row cells not used: [join [lsort $unused] {, }]"
} else {
    zoted::block::say "every row cell of the library is used"
}

# Write the block's database and DEF
set top [zoted::block::setting top]
write_db [file join [zoted::block::setting out] $top.odb]
write_def [file join [zoted::block::setting out] $top.def]

zoted::block::done
