# Block placement

source [file join [file dirname [info script]] flow.tcl]
zoted::block::begin place

zoted::block::read_step pdn

# Place the pins between a placement that leaves them out and the final
# one, so that each pin faces its cells.  None of these commands takes a
# seed in OpenROAD 26Q2, and place_pins given the obsolete -random_seed
# skips the pins altogether.
global_placement -skip_io
place_pins -hor_layers met3 -ver_layers met2
global_placement
detailed_placement
check_placement

zoted::block::write_step place
zoted::block::done
