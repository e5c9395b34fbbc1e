# Block routing

source [file join [file dirname [info script]] flow.tcl]
zoted::block::begin route

zoted::block::read_step cts

# Route signal and clock on met1..met4; the cells' li1 pins are reached
# through mcon
set_routing_layers -signal met1-met4 -clock met1-met4
global_route
detailed_route -or_seed 1 -output_drc [file join [zoted::block::setting out] route_drc.rpt]

# Fail on any violation left
set violations [detailed_route_num_drvs]
if {$violations > 0} {
    error "block: detailed routing left $violations violations (route_drc.rpt)"
}
zoted::block::say "routed with no violation"

zoted::block::write_step route
zoted::block::done
