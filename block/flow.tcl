# Block flow procedures

source [file join [file dirname [info script]] .. tech template.tcl]

namespace eval zoted::block {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable step ""
    variable started 0
}

# Progress lines: the Makefile echoes lines that start with "block:" and
# keeps the rest in the step's log.
proc zoted::block::say {message} {
    puts "block: $message"
    flush stdout
}

# The kit's technology LEF, the site, then every cell LEF.
proc zoted::block::default_lefs {} {
    variable root
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "block: PDK_ROOT is not set, so the kit's technology LEF cannot be found"
    }
    set cells [lsort [glob -nocomplain -directory [file join $root cells] */*.lef]]
    if {![llength $cells]} { error "block: no cell LEF under [file join $root cells]" }
    return [list \
        [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd techlef sky130_fd_sc_hd__nom.tlef] \
        [file join $root tech zoted_site.lef] \
        {*}$cells]
}

# A setting: ZOTED_BLOCK_NAME from the environment when set (the tests
# point the flow at their own netlist, LEFs and folder), else the default.
proc zoted::block::setting {name} {
    variable root
    set variable ZOTED_BLOCK_[string toupper $name]
    if {[info exists ::env($variable)] && $::env($variable) ne ""} {
        return $::env($variable)
    }
    switch -- $name {
        top     { return ted_reg8 }
        verilog { return [file join $root block ted_reg8.v] }
        out     { return [file join $root build block] }
        liberty { return [file join $root lib zoted__tt_025C_0v50.lib] }
        gds     { return [file join $root build gds] }
        lefs    { return [default_lefs] }
        default { error "block: no setting '$name'" }
    }
}

proc zoted::block::tech_lef {} {
    return [lindex [default_lefs] 0]
}

proc zoted::block::odb {name} {
    return [file join [setting out] $name.odb]
}

# Input checks
proc zoted::block::check_file {kind path} {
    if {![file exists $path]} { error "block: $kind $path is missing" }
    if {![file isfile $path] || ![file readable $path]} { error "block: $kind $path cannot be read" }
}

proc zoted::block::check_lef_files {paths} {
    if {![llength $paths]} { error "block: no LEF file is given" }
    foreach path $paths { check_file "LEF file" $path }
}

proc zoted::block::read_text {path} {
    set fd [open $path r]
    set text [read $fd]
    close $fd
    return $text
}

# Macro name -> LEF file.
proc zoted::block::lef_macros {paths} {
    set macros [dict create]
    foreach path $paths {
        foreach {- name} [regexp -all -inline -line {^\s*MACRO\s+(\S+)} [read_text $path]] {
            dict set macros $name $path
        }
    }
    return $macros
}

# {cell instance ...} of a structural Verilog netlist, leaving out instances
# of modules that the netlist defines itself.
proc zoted::block::verilog_instances {path} {
    set text [read_text $path]
    regsub -all {/\*.*?\*/} $text { } text
    regsub -all -line {//.*$} $text { } text
    regsub -all {\mendmodule\M} $text {;} text
    set keywords {module macromodule input output inout wire reg tri supply0 supply1
        assign parameter localparam defparam genvar specify endspecify}
    set identifier {(?:\\\S+|[A-Za-z_][\w$]*)}
    set module_pattern [string map [list ID $identifier] {^(?:module|macromodule)\s+(ID)}]
    set instance_pattern [string map [list ID $identifier] {^(ID)\s*(?:#\s*\([^)]*\))?\s*(ID)\s*\(}]
    set defined {}
    set found {}
    foreach statement [split $text ";"] {
        set statement [string trim $statement]
        if {[regexp $module_pattern $statement -> name]} {
            lappend defined $name
        } elseif {[regexp $instance_pattern $statement -> cell instance] && $cell ni $keywords} {
            lappend found $cell $instance
        }
    }
    set instances {}
    foreach {cell instance} $found {
        if {$cell ni $defined} { lappend instances $cell $instance }
    }
    return $instances
}

# Every instance of the netlist must have a LEF macro: name each that has none.
proc zoted::block::check_instances {verilog lefs} {
    check_file "Verilog netlist" $verilog
    set macros [lef_macros $lefs]
    set instances [verilog_instances $verilog]
    if {![llength $instances]} { error "block: the netlist $verilog holds no cell instance" }
    set missing {}
    foreach {cell instance} $instances {
        if {![dict exists $macros $cell]} { lappend missing "instance $instance of cell $cell" }
    }
    if {[llength $missing]} {
        error "block: no LEF macro for [join $missing {, }] (netlist $verilog; LEFs read: [join $lefs { }])"
    }
    return [expr {[llength $instances] / 2}]
}

# The masters that a DEF places, each once.
proc zoted::block::def_masters {path} {
    set text [read_text $path]
    if {![regexp {\nCOMPONENTS\s+\d+\s*;(.*?)\nEND COMPONENTS} $text -> components]} {
        error "block: $path has no COMPONENTS section"
    }
    set masters {}
    foreach {- master} [regexp -all -inline {\-\s+\S+\s+(\S+)} $components] { lappend masters $master }
    return [lsort -unique $masters]
}

# The tapcell distance: taps stand 2 D apart in a row and alternate rows are
# staggered by D, so every diffusion lies within D of a tap and D must stay
# below the latch-up rule.
proc zoted::block::check_tap_distance {distance lu} {
    if {![string is double -strict $distance] || $distance <= 0} {
        error "block: tapcell distance '$distance' is not a length in um"
    }
    if {$distance >= $lu} {
        error "block: tapcell distance $distance um is not below the latch-up rule $lu um (LU.2, LU.3)"
    }
    return $distance
}

proc zoted::block::tap_distance {} {
    return [check_tap_distance [zoted::tpl tapcell_distance_um] [zoted::tpl lu_um]]
}

# Core size {sites rows} for a cell area (um2) at a utilisation: about
# square, with an odd number of sites a row.  A row whose cells are all an
# even number of sites wide then leaves an odd gap, which takes a
# zoted__fill1, so the one-site filler is used too.
proc zoted::block::core_size {area utilisation} {
    if {![string is double -strict $area] || $area <= 0} { error "block: cell area '$area' is not an area in um2" }
    if {![string is double -strict $utilisation] || $utilisation <= 0 || $utilisation > 1} {
        error "block: utilisation '$utilisation' is not a fraction in (0, 1]"
    }
    set site [zoted::tpl site_w]
    set height [zoted::tpl height]
    set core [expr {$area / $utilisation}]
    set sites [expr {int(ceil(sqrt($core) / $site))}]
    if {$sites % 2 == 0} { incr sites }
    set rows [expr {max(1, int(ceil($core / ($sites * $site) / $height)))}]
    return [list $sites $rows]
}

# Step timing (Magic has no clock command, only tcl::clock)
proc zoted::block::begin {name} {
    variable step $name
    variable started [tcl::clock::milliseconds]
    file mkdir [file join [setting out] time]
    say "$name"
}

proc zoted::block::done {} {
    variable step
    variable started
    set seconds [format %.2f [expr {([tcl::clock::milliseconds] - $started) / 1000.0}]]
    set fd [open [file join [setting out] time $step.txt] w]
    puts $fd $seconds
    close $fd
    say "$step done in $seconds s"
}

# OpenROAD: read the kit and the project's views, check, link.
proc zoted::block::read_design {} {
    set lefs [setting lefs]
    check_lef_files $lefs
    set liberty [setting liberty]
    check_file "Liberty file" $liberty
    set verilog [setting verilog]
    set count [check_instances $verilog $lefs]
    say "every one of $count instances in [file tail $verilog] has a LEF macro"
    foreach lef $lefs { read_lef $lef }
    read_liberty $liberty
    read_verilog $verilog
    link_design [setting top]
}

# OpenROAD: the previous step's database and the tt Liberty.
proc zoted::block::read_step {name} {
    set path [odb $name]
    check_file "database" $path
    read_db $path
    set liberty [setting liberty]
    check_file "Liberty file" $liberty
    read_liberty $liberty
}

# OpenROAD: every power pin on VPWR and every ground pin on VGND.
proc zoted::block::check_supplies {} {
    set loose {}
    set count 0
    foreach inst [[ord::get_db_block] getInsts] {
        foreach iterm [$inst getITerms] {
            set type [[$iterm getMTerm] getSigType]
            if {$type ni {POWER GROUND}} continue
            incr count
            set want [expr {$type eq "POWER" ? "VPWR" : "VGND"}]
            set net [$iterm getNet]
            if {$net eq "NULL" || $net eq "" || [$net getName] ne $want} {
                lappend loose "[$inst getName]/[[$iterm getMTerm] getName]"
            }
        }
    }
    if {[llength $loose]} {
        error "block: supply pins off VPWR and VGND: [join $loose {, }]"
    }
    return $count
}

proc zoted::block::write_step {name} {
    write_db [odb $name]
}
