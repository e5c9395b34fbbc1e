# One run of the TDTB margin bench on a stand-in (or on the cell itself)
set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root benches tdtb_margin.tcl]
source [file join $root tests cases tdtb_standins.tcl]
set name [lindex $argv 0]
set work [file join $root build test tdtb_bench]
file mkdir $work
set margin::out $work
set cdl $margin::tdtb
if {$name ne "cell"} {
    set fd [open $cdl]; set text [read $fd]; close $fd
    foreach {pattern replacement} [dict get $standins $name] {
        if {$pattern eq "append"} {
            regsub {\.ENDS zoted__tdtb_1} $text "$replacement\n.ENDS zoted__tdtb_1" text
        } elseif {$pattern eq "every"} {
            lassign $replacement every_pattern every_replacement
            if {[regsub -all -line $every_pattern $text $every_replacement text] < 1} {
                puts stderr "stand-in $name: the pattern $every_pattern matched no line"
                exit 1
            }
        } elseif {[regsub -line $pattern $text $replacement text] != 1} {
            puts stderr "stand-in $name: the pattern $pattern matched no line once"
            exit 1
        }
    }
    set cdl [file join $work $name.cdl]
    set fd [open $cdl w]; puts -nonewline $fd $text; close $fd
}
if {[catch {margin::run $name tt "" $cdl} r]} { puts stderr "stand-in $name: $r"; exit 1 }
puts [list $name [dict get $r false_errors] [dict get $r missed_errors] [dict get $r wrong_q]]
