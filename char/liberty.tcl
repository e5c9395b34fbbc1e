# Liberty writer and reader of its own tables

# Units: time 1 ns, capacitance 1 pF, energy 1 pJ, leakage 1 nW, voltage
# 1 V.  Thresholds: delay at 50 %, slew from 20 to 80 %.

namespace eval zoted::lib {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

proc zoted::lib::name {corner} {
    set c [zoted::spice::corner $corner]
    set t [dict get $c temp]
    if {$t < 0} { set temp n[format %02d [expr {int(-$t)}]] } else { set temp [format %03d [expr {int($t)}]] }
    set v [string map {. v} [format %.2f [dict get $c vdd]]]
    return "zoted__[dict get $c process]_${temp}C_$v"
}

proc zoted::lib::area {cell} {
    variable root
    set lef [glob -nocomplain [file join $root cells * $cell.lef]]
    if {[llength $lef] != 1} { error "liberty: no single LEF of $cell under cells/ (found [llength $lef])" }
    set fd [open [lindex $lef 0]]; set text [read $fd]; close $fd
    if {![regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;} $text -> w h]} { error "liberty: [lindex $lef 0] has no SIZE" }
    return [format %.4f [expr {$w * $h}]]
}

proc zoted::lib::load {dir cells} {
    set results [dict create]
    foreach cell $cells {
        set path [file join $dir $cell.dict]
        if {![file readable $path]} { error "liberty: no characterisation result $path" }
        set fd [open $path]; set text [read $fd]; close $fd
        if {[catch {dict size $text}] || ![dict exists $text cell] || [dict get $text cell] ne $cell} {
            error "liberty: $path is not a characterisation result of $cell"
        }
        dict set results $cell $text
    }
    return $results
}

# The larger of two figures: the capacitance a pin shows to its driver.
proc zoted::lib::worst {a b} {
    foreach x [list $a $b] {
        if {![string is double -strict $x]} { error "liberty: '$x' is not a number" }
    }
    return [expr {$a > $b ? $a : $b}]
}

proc zoted::lib::fmt {x} { return [format %.6g $x] }

proc zoted::lib::values {rows} {
    set lines {}
    foreach r $rows {
        foreach x $r { if {![string is double -strict $x]} { error "liberty: table value '$x' is not a number" } }
        lappend lines "\"[join [lmap x $r {fmt $x}] {, }]\""
    }
    return "values ( [join $lines ", \\\n          "] ) ;"
}

proc zoted::lib::check_shape {rows n m what} {
    if {[llength $rows] != $n} { error "liberty: $what has [llength $rows] rows, not $n" }
    foreach r $rows { if {[llength $r] != $m} { error "liberty: $what has a row of [llength $r] values, not $m" } }
}

# The lines of the tables TABS of one arc, each on the template TMPL and
# of the shape of the index.  With LOADS2, the tables state their own
# second index, a part of the template's.
proc zoted::lib::tables {t tabs tmpl slews loads cell {loads2 ""}} {
    set l {}
    if {$loads2 ne ""} { set loads $loads2 }
    foreach tab $tabs {
        set rows [dict get $t $tab]
        check_shape $rows [llength $slews] [llength $loads] "$cell $tab"
        lappend l "        $tab ($tmpl) {"
        if {$loads2 ne ""} { lappend l "          index_2 (\"[join [lmap x $loads2 {fmt $x}] {, }]\") ;" }
        lappend l "          [values $rows]" "        }"
    }
    return $l
}

# The lines of a combinational cell: leakage by state, input pins, and the
# output with one timing group for each input and sense.
proc zoted::lib::comb {cell r slews loads} {
    set info [dict get $r info]
    set out [dict get $info output]
    set inputs [dict get $info inputs]
    foreach key {timing power capacitance leakage} {
        if {![dict exists $r $key]} { error "liberty: the result of $cell has no $key" }
    }
    set leak [dict get $r leakage]
    set states [expr {1 << [llength $inputs]}]
    if {[dict size $leak] != $states} {
        error "liberty: $cell has leakage for [dict size $leak] input states, not $states"
    }
    set l {}
    set sum 0.0
    dict for {when value} $leak {
        if {![string is double -strict $value]} { error "liberty: $cell leakage '$value' is not a number" }
        set sum [expr {$sum + $value}]
    }
    lappend l "    cell_leakage_power : [fmt [expr {$sum / $states}]] ;"
    dict for {when value} $leak {
        lappend l "    leakage_power () {" "      when : \"$when\" ;" "      value : [fmt $value] ;" "    }"
    }
    foreach pin $inputs {
        if {![dict exists $r capacitance $pin]} { error "liberty: $cell has no capacitance of $pin" }
        set cap [dict get $r capacitance $pin]
        lappend l "    pin ($pin) {"
        lappend l "      direction : input ;"
        lappend l "      related_power_pin : VPWR ;"
        lappend l "      related_ground_pin : VGND ;"
        lappend l "      capacitance : [fmt [worst [dict get $cap rise] [dict get $cap fall]]] ;"
        lappend l "      rise_capacitance : [fmt [dict get $cap rise]] ;"
        lappend l "      fall_capacitance : [fmt [dict get $cap fall]] ;"
        lappend l "      max_transition : [fmt [lindex $slews end]] ;"
        lappend l "    }"
    }
    lappend l "    pin ($out) {"
    lappend l "      direction : output ;"
    lappend l "      related_power_pin : VPWR ;"
    lappend l "      related_ground_pin : VGND ;"
    lappend l "      function : \"[dict get $info function]\" ;"
    lappend l "      max_capacitance : [fmt [lindex $loads end]] ;"
    foreach key [lsort [dict keys [dict get $r timing]]] {
        lassign $key pin sense
        lappend l "      timing () {"
        lappend l "        related_pin : \"$pin\" ;"
        lappend l "        timing_sense : $sense ;"
        lappend l "        timing_type : combinational ;"
        lappend l {*}[tables [dict get $r timing $key] {cell_rise rise_transition cell_fall fall_transition} delay_tmpl $slews $loads $cell]
        lappend l "      }"
    }
    foreach pin $inputs {
        if {![dict exists $r power $pin]} { error "liberty: $cell has no energy of $pin" }
        lappend l "      internal_power () {"
        lappend l "        related_pin : \"$pin\" ;"
        lappend l {*}[tables [dict get $r power $pin] {rise_power fall_power} energy_tmpl $slews $loads $cell]
        lappend l "      }"
    }
    lappend l "    }"
    return $l
}

# The lines of the timing-error latch.  Q is a latch (IQ) open while CLK
# is high.  ERROR is the state IERR of a statetable: cleared by CLK's rise,
# set by either edge of D while CLKD is high, held otherwise.  Setup is to
# CLK's fall and hold to CLKD's fall, the window's end.
proc zoted::lib::latch {cell r slews loads} {
    set info [dict get $r info]
    foreach key {timing constraints capacitance min_pulse_width max_transition constraint_slews error_loads} {
        if {![dict exists $r $key]} { error "liberty: the result of $cell has no $key" }
    }
    set data [dict get $info data]
    set enable [dict get $info enable]
    set window [dict get $info window]
    set n [llength [dict get $r constraint_slews]]
    set l {}
    lappend l "    latch (IQ, IQN) {" "      enable : \"$enable\" ;" "      data_in : \"$data\" ;" "    }"
    lappend l "    statetable (\"$enable $window $data\", \"IERR\") {"
    lappend l "      table : \"R - - : - : L, ~R H R : - : H, ~R H F : - : H, ~R - - : - : N\" ;"
    lappend l "    }"
    foreach pin [list $data $enable $window] {
        if {![dict exists $r capacitance $pin rise] || ![dict exists $r capacitance $pin fall]} {
            error "liberty: $cell has no capacitance of $pin"
        }
        set cap [dict get $r capacitance $pin]
        set limit [expr {$pin eq $data ? [dict get $r max_transition] : [lindex $slews end]}]
        lappend l "    pin ($pin) {"
        lappend l "      direction : input ;"
        lappend l "      related_power_pin : VPWR ;"
        lappend l "      related_ground_pin : VGND ;"
        if {$pin ne $data} { lappend l "      clock : true ;" }
        lappend l "      capacitance : [fmt [worst [dict get $cap rise] [dict get $cap fall]]] ;"
        lappend l "      rise_capacitance : [fmt [dict get $cap rise]] ;"
        lappend l "      fall_capacitance : [fmt [dict get $cap fall]] ;"
        lappend l "      max_transition : [fmt $limit] ;"
        if {$pin eq $enable} { lappend l "      min_pulse_width_high : [fmt [dict get $r min_pulse_width]] ;" }
        if {$pin eq $data} {
            foreach {kind related type} [list setup $enable setup_falling hold $window hold_falling] {
                if {![dict exists $r constraints $kind]} { error "liberty: $cell has no $kind tables" }
                lappend l "      timing () {"
                lappend l "        related_pin : \"$related\" ;"
                lappend l "        timing_type : $type ;"
                lappend l {*}[tables [dict get $r constraints $kind] {rise_constraint fall_constraint} constraint_tmpl \
                    [dict get $r constraint_slews] [dict get $r constraint_slews] $cell]
                lappend l "      }"
            }
        }
        lappend l "    }"
    }
    # ERROR's tables stop at the load under which its reset still holds
    set errloads [dict get $r error_loads]
    foreach {out function own} [list [dict get $info output] "function : \"IQ\"" {} \
                                     [dict get $info error] "state_function : \"IERR\"" $errloads] {
        lappend l "    pin ($out) {"
        lappend l "      direction : output ;"
        lappend l "      related_power_pin : VPWR ;"
        lappend l "      related_ground_pin : VGND ;"
        lappend l "      $function ;"
        lappend l "      max_capacitance : [fmt [lindex [expr {$own eq "" ? $loads : $own}] end]] ;"
        dict for {group tabs} [dict get $r timing] {
            lassign $group pin related type sense
            if {$pin ne $out} continue
            lappend l "      timing () {"
            lappend l "        related_pin : \"$related\" ;"
            if {$sense ne ""} { lappend l "        timing_sense : $sense ;" }
            lappend l "        timing_type : $type ;"
            set order [lmap t {cell_rise rise_transition cell_fall fall_transition} { expr {[dict exists $tabs $t] ? $t : [continue]} }]
            lappend l {*}[tables $tabs $order delay_tmpl $slews $loads $cell $own]
            lappend l "      }"
        }
        lappend l "    }"
    }
    return $l
}

# The lines of a tie cell: its leakage and a constant output.
proc zoted::lib::tie {cell r} {
    set info [dict get $r info]
    if {![dict exists $r leakage] || ![string is double -strict [dict get $r leakage]]} {
        error "liberty: the result of $cell has no leakage"
    }
    set l {}
    lappend l "    cell_leakage_power : [fmt [dict get $r leakage]] ;"
    lappend l "    pin ([dict get $info output]) {"
    lappend l "      direction : output ;"
    lappend l "      related_power_pin : VPWR ;"
    lappend l "      related_ground_pin : VGND ;"
    lappend l "      function : \"[dict get $info function]\" ;"
    lappend l "    }"
    return $l
}

proc zoted::lib::write {corner results libfile} {
    set c [zoted::spice::corner $corner]
    set lib [name $corner]
    set vdd [dict get $c vdd]
    set temp [dict get $c temp]
    # The index of the results themselves; every cell's must be the same.
    set index ""
    dict for {cell r} $results {
        if {![dict exists $r index]} { error "liberty: the result of $cell has no index" }
        set ri [dict get $r index]
        if {$index eq ""} { set index $ri } elseif {[dict get $ri slew] ne [dict get $index slew] || [dict get $ri load] ne [dict get $index load]} {
            error "liberty: the result of $cell has another index than the other cells at $corner"
        }
    }
    if {$index eq ""} { error "liberty: no result to write at $corner" }
    set slews [dict get $index slew]
    set loads [dict get $index load]
    set l {}
    lappend l "/* $lib.lib -- generated by char/characterise.tcl (char/liberty.tcl) from ngspice"
    lappend l " * runs on build/extracted/*.spice, the netlists that `signoff extract` writes."
    lappend l " * Do not edit: run `make lib`.  Corner $corner: process [dict get $c process], $vdd V, $temp C. */"
    lappend l "library ($lib) {"
    lappend l "  technology (cmos) ;"
    lappend l "  delay_model : table_lookup ;"
    lappend l "  time_unit : \"1ns\" ;"
    lappend l "  voltage_unit : \"1V\" ;"
    lappend l "  current_unit : \"1uA\" ;"
    lappend l "  pulling_resistance_unit : \"1kohm\" ;"
    lappend l "  leakage_power_unit : \"1nW\" ;"
    lappend l "  capacitive_load_unit (1, pf) ;"
    lappend l "  nom_process : 1 ;"
    lappend l "  nom_temperature : $temp ;"
    lappend l "  nom_voltage : $vdd ;"
    lappend l "  operating_conditions ($lib) {"
    lappend l "    process : 1 ;"
    lappend l "    temperature : $temp ;"
    lappend l "    voltage : $vdd ;"
    lappend l "  }"
    lappend l "  default_operating_conditions : $lib ;"
    lappend l "  voltage_map (VPWR, $vdd) ;"
    lappend l "  voltage_map (VGND, 0) ;"
    foreach edge {rise fall} {
        lappend l "  input_threshold_pct_$edge : 50 ;"
        lappend l "  output_threshold_pct_$edge : 50 ;"
        lappend l "  slew_lower_threshold_pct_$edge : 20 ;"
        lappend l "  slew_upper_threshold_pct_$edge : 80 ;"
    }
    lappend l "  slew_derate_from_library : 1 ;"
    lappend l "  default_cell_leakage_power : 0 ;"
    lappend l "  default_fanout_load : 1 ;"
    lappend l "  default_inout_pin_cap : 0 ;"
    lappend l "  default_input_pin_cap : 0 ;"
    lappend l "  default_output_pin_cap : 0 ;"
    lappend l "  default_leakage_power_density : 0 ;"
    lappend l "  default_max_transition : [fmt [lindex $slews end]] ;"
    # Power tables name the input slew input_transition_time: OpenSTA's
    # power model refuses input_net_transition there.
    foreach {tmpl kind slew} {delay_tmpl lu_table_template input_net_transition
                              energy_tmpl power_lut_template input_transition_time} {
        lappend l "  $kind ($tmpl) {"
        lappend l "    variable_1 : $slew ;"
        lappend l "    variable_2 : total_output_net_capacitance ;"
        lappend l "    index_1 (\"[join [lmap x $slews {fmt $x}] {, }]\") ;"
        lappend l "    index_2 (\"[join [lmap x $loads {fmt $x}] {, }]\") ;"
        lappend l "  }"
    }
    # Setup and hold tables: constrained (D) slew by the clock's slew
    set latches [lmap cell [lsort [dict keys $results]] {
        expr {[dict get $results $cell info kind] eq "latch" ? $cell : [continue]}
    }]
    if {[llength $latches]} {
        set points [dict get $results [lindex $latches 0] constraint_slews]
        foreach cell $latches {
            if {[dict get $results $cell constraint_slews] ne $points} {
                error "liberty: the constraint slews of $cell differ from those of [lindex $latches 0]"
            }
        }
        lappend l "  lu_table_template (constraint_tmpl) {"
        lappend l "    variable_1 : constrained_pin_transition ;"
        lappend l "    variable_2 : related_pin_transition ;"
        lappend l "    index_1 (\"[join [lmap x $points {fmt $x}] {, }]\") ;"
        lappend l "    index_2 (\"[join [lmap x $points {fmt $x}] {, }]\") ;"
        lappend l "  }"
    }
    foreach cell [lsort [dict keys $results]] {
        set r [dict get $results $cell]
        if {[dict get $r corner] ne $corner} { error "liberty: the result of $cell is for corner [dict get $r corner], not $corner" }
        set info [dict get $r info]
        lappend l "  cell ($cell) {"
        lappend l "    area : [area $cell] ;"
        if {[dict get $info kind] eq "physical"} {
            lappend l "    dont_touch : true ;"
            lappend l "    dont_use : true ;"
            lappend l "    cell_leakage_power : 0 ;"
        }
        lappend l "    pg_pin (VPWR) {"
        lappend l "      pg_type : primary_power ;"
        lappend l "      voltage_name : VPWR ;"
        lappend l "    }"
        lappend l "    pg_pin (VGND) {"
        lappend l "      pg_type : primary_ground ;"
        lappend l "      voltage_name : VGND ;"
        lappend l "    }"
        switch -- [dict get $info kind] {
            comb { lappend l {*}[comb $cell $r $slews $loads] }
            tie  { lappend l {*}[tie $cell $r] }
            latch { lappend l {*}[latch $cell $r $slews $loads] }
        }
        lappend l "  }"
    }
    lappend l "}"
    file mkdir [file dirname $libfile]
    set fd [open $libfile w]
    puts $fd [join $l \n]
    close $fd
    return $libfile
}

# --- reading back -------------------------------------------------------

proc zoted::lib::text {libfile} {
    if {![file readable $libfile]} { error "liberty: cannot read $libfile" }
    set fd [open $libfile]; set t [read $fd]; close $fd
    return [string map [list "\\\n" " "] $t]
}

# The body of the first group "KIND (NAME) {" in TEXT, braces balanced.
# The bodies of the groups "KIND (NAME) {" in TEXT, braces balanced.
proc zoted::lib::groups {text kind name} {
    set re [format {\y%s\s*\(\s*"?%s"?\s*\)\s*\{} $kind [string map {( \\( ) \\)} $name]]
    set found {}
    foreach match [regexp -all -indices -inline $re $text] {
        set start [expr {[lindex $match 1] + 1}]
        set depth 1
        for {set i $start} {$i < [string length $text] && $depth > 0} {incr i} {
            switch -- [string index $text $i] {
                "\{" { incr depth }
                "\}" { incr depth -1 }
            }
        }
        if {$depth} { error "liberty: group $kind ($name) is not closed" }
        lappend found [string range $text $start [expr {$i - 2}]]
    }
    return $found
}

# The body of the first such group, or nothing.
proc zoted::lib::group {text kind name} {
    return [lindex [groups $text $kind $name] 0]
}

# One table of the timing or power group of PIN related to RELATED (and
# of SENSE where an input has two), as a list of rows.
proc zoted::lib::table {libfile cell pin related tab {sense ""}} {
    set text [text $libfile]
    set c [group $text cell $cell]
    if {$c eq ""} { error "liberty: $libfile has no cell $cell" }
    set p [group $c pin $pin]
    if {$p eq ""} { error "liberty: cell $cell in $libfile has no pin $pin" }
    set kind [expr {[string match *power $tab] ? "internal_power" : "timing"}]
    set matching {}
    foreach g [groups $p $kind ""] {
        if {![regexp "related_pin\\s*:\\s*\"$related\"" $g]} continue
        if {$sense ne "" && ![regexp "timing_sense\\s*:\\s*$sense\\s*;" $g]} continue
        lappend matching $g
    }
    if {[llength $matching] == 0} {
        error "liberty: pin $pin of $cell has no $kind group related to $related[expr {$sense eq "" ? "" : " ($sense)"}]"
    }
    if {[llength $matching] > 1} {
        error "liberty: pin $pin of $cell has [llength $matching] $kind groups related to $related: name the sense"
    }
    set g [lindex $matching 0]
    set re [format {%s\s*\(\s*\w+\s*\)\s*\{\s*(?:index_\d\s*\([^)]*\)\s*;\s*)*values\s*\(([^;]*)\)\s*;} $tab]
    if {![regexp $re $g -> body]} {
        error "liberty: pin $pin of $cell has no $tab table"
    }
    set rows {}
    foreach {- row} [regexp -all -inline {"([^"]*)"} $body] {
        set vals {}
        foreach x [split $row ,] {
            set x [string trim $x]
            if {![string is double -strict $x]} { error "liberty: $tab of $cell/$pin has '$x', not a number" }
            lappend vals $x
        }
        lappend rows $vals
    }
    if {[llength $rows] == 0} { error "liberty: $tab of $cell/$pin has no values" }
    return $rows
}

proc zoted::lib::attribute {libfile cell pin attr} {
    set text [text $libfile]
    set c [group $text cell $cell]
    if {$c eq ""} { error "liberty: $libfile has no cell $cell" }
    set p [expr {$pin eq "" ? $c : [group $c pin $pin]}]
    if {$p eq ""} { error "liberty: cell $cell in $libfile has no pin $pin" }
    if {![regexp "(?:^|\[\\s;\])$attr\\s*:\\s*(\[^;\]+);" $p -> value]} { error "liberty: $cell/$pin has no $attr" }
    return [string trim $value " \""]
}
