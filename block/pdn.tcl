# Block power grid

source [file join [file dirname [info script]] flow.tcl]
zoted::block::begin pdn

zoted::block::read_step tapcell

# Connect supplies globally
add_global_connection -net VPWR -pin_pattern {^VPWR$} -power
add_global_connection -net VGND -pin_pattern {^VGND$} -ground
global_connect
zoted::block::say "[zoted::block::check_supplies] supply pins on VPWR and VGND"
set_voltage_domain -name CORE -power VPWR -ground VGND

# Build the grid: rails on the cells' own met1, straps on met4 and met5,
# supply pins on the met5 straps
define_pdn_grid -name core -voltage_domains CORE -pins met5
add_pdn_stripe -grid core -layer met1 -width [zoted::tpl rail_w] -followpins
add_pdn_stripe -grid core -layer met4 -width 1.6 -pitch 13.8 -offset 3.22
add_pdn_stripe -grid core -layer met5 -width 1.6 -pitch 13.6 -offset 3.4
add_pdn_connect -grid core -layers {met1 met4}
add_pdn_connect -grid core -layers {met4 met5}
pdngen

# Check the supply pins of the block
foreach net {VPWR VGND} {
    set bterms [[[ord::get_db_block] findNet $net] getBTerms]
    if {![llength $bterms]} { error "block: the grid made no $net pin" }
}
zoted::block::say "grid built, VPWR and VGND pins on met5"

zoted::block::write_step pdn
zoted::block::done
