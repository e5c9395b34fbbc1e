# Block floorplan

source [file join [file dirname [info script]] flow.tcl]
zoted::block::begin floorplan

zoted::block::read_design

# Size the core for the netlist's cells
set utilisation 0.40
set block [ord::get_db_block]
set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
set area 0.0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
}
lassign [zoted::block::core_size $area $utilisation] sites rows
zoted::block::say [format "cells %.1f um2, core of %d rows of %d sites at %.0f %% utilisation" \
    $area $rows $sites [expr {100 * $utilisation}]]

# Make rows with a margin of one row height and twelve sites for pins and straps
set site [zoted::tpl site_w]
set height [zoted::tpl height]
set margin_x [expr {12 * $site}]
set margin_y $height
set core_w [expr {$sites * $site}]
set core_h [expr {$rows * $height}]
set die_w [expr {$core_w + 2 * $margin_x}]
set die_h [expr {$core_h + 2 * $margin_y}]
initialize_floorplan -site [zoted::tpl site_name] \
    -die_area [list 0 0 $die_w $die_h] \
    -core_area [list $margin_x $margin_y [expr {$margin_x + $core_w}] [expr {$margin_y + $core_h}]]

# Make tracks from the technology LEF's pitches and offsets
make_tracks
foreach name {li1 met1 met2 met3 met4 met5} {
    set grid [$block findTrackGrid [[ord::get_db_tech] findLayer $name]]
    set x [$grid getGridPatternX 0]
    set y [$grid getGridPatternY 0]
    zoted::block::say [format "tracks %-4s x %.3f + k %.3f, y %.3f + k %.3f" $name \
        [expr {double([lindex $x 0]) / $dbu}] [expr {double([lindex $x 2]) / $dbu}] \
        [expr {double([lindex $y 0]) / $dbu}] [expr {double([lindex $y 2]) / $dbu}]]
}

zoted::block::write_step floorplan
zoted::block::done
