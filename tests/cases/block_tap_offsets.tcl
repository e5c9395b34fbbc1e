# Block test: each tap's offset from its row's start, in um
read_db $::env(ZOTED_TEST_ODB)
set block [ord::get_db_block]
set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
foreach row [$block getRows] {
    set box [$row getBBox]
    foreach inst [$block getInsts] {
        if {[[$inst getMaster] getName] ne "zoted__tap"} continue
        lassign [$inst getLocation] x y
        if {$y == [$box yMin]} {
            puts [format "tap %s %.3f" [$row getName] [expr {double($x - [$box xMin]) / $dbu}]]
        }
    }
}
