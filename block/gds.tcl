# Block GDS by Magic

source [file join [file dirname [info script]] flow.tcl]

proc zoted::block::write_gds {} {
    set out [setting out]
    set top [setting top]
    set def [file join $out $top.def]
    check_file "DEF" $def

    # Read each placed cell's own GDS, kept as drawn on output
    gds readonly true
    gds rescale false
    foreach master [def_masters $def] {
        set path [file join [setting gds] $master.gds]
        check_file "cell GDS (make layout)" $path
        gds read $path
    }

    # Read the vias, then the placed and routed block
    lef read [tech_lef]
    def read $def
    load $top
    gds write [file join $out $top.gds]
    say "[file join $out $top.gds] written"
}

if {[catch {
    zoted::block::begin gds
    zoted::block::write_gds
    zoted::block::done
} message]} {
    puts stderr "block: gds failed: $message"
    exit 1
}
quit -noprompt
