# Long-L delay cell from a given schematic, for tests/test_dly_variants.tcl
# Run under Magic with ZOTED_CDL a schematic of zoted__dlyl and ZOTED_OUT a
# folder; it prints "RESULT sites N drc COUNT", each rule broken as "DRC ..."
# and its devices as "DEVICE ...".

set ::dly_procs_only 1
source [file join [file dirname [info script]] .. .. cells dly dly4.tcl]

# Draw the cell into the test's folder
set zl::outdir $::env(ZOTED_OUT)
dly::draw_long zoted__dlyl $::env(ZOTED_CDL)

# Check it in a row: between copies of itself, the row's n-well running
# on past both ends as the neighbours' does, since each cell's n-well stops
# at its sides
set w $zl::width
set h [zoted::tpl height]
load dlyl_row -silent
snap internal
foreach k {0 1 2} {
    zl::setbox [expr {$k * $w}] 0 [expr {$k * $w}] 0
    getcell zoted__dlyl child 0 0
}
zl::rect nwell -1 [zoted::tpl well_y] [expr {3 * $w + 1}] $h
select top cell
drc catchup
drc check
drc catchup
foreach {why boxes} [drc listall why] { puts "DRC $why" }
puts "RESULT sites [expr {round($zl::width / [zoted::tpl site_w])}] drc [drc list count total]"
set here [pwd]
cd $::env(ZOTED_OUT)
load zoted__dlyl
extract all
ext2spice lvs
ext2spice
cd $here
set fd [open [file join $::env(ZOTED_OUT) zoted__dlyl.spice]]; set text [read $fd]; close $fd
foreach line [regexp -all -inline -line {^X\S+ .*sky130_fd_pr__.*$} $text] { puts "DEVICE $line" }
quit -noprompt
