# Block test: the supply check on a database
source [file join [file dirname [info script]] .. .. block flow.tcl]
read_db $::env(ZOTED_TEST_ODB)
puts "supply pins [zoted::block::check_supplies]"
