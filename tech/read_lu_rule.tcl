# Latch-up distance from the kit's Magic tech file
namespace eval zoted {}

proc zoted::default_techfile {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "read_lu_rule: PDK_ROOT is not set, so the kit's Magic tech file cannot be found"
    }
    return [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.tech]
}

# The least of LU.2 (n-diffusion to p-tap) and LU.3 (p-diffusion to n-tap),
# in um, read from each rule's own message so that no number is typed here.
proc zoted::lu_rule_um {{techfile ""}} {
    if {$techfile eq ""} { set techfile [zoted::default_techfile] }
    if {![file readable $techfile]} {
        error "read_lu_rule: cannot read the Magic tech file $techfile"
    }
    set fd [open $techfile r]
    set text [read $fd]
    close $fd
    set found {}
    foreach rule {LU.2 LU.3} {
        # The rule's own message; LU.2.1 (deep n-well) is a different rule.
        set pattern [format {distance to [NP]-tap must be < *([^ u"]*) *um \(%s\)} [string map {. \\.} $rule]]
        set hits [regexp -all -inline -- $pattern $text]
        if {[llength $hits] == 0} {
            error "read_lu_rule: rule $rule not found in $techfile"
        }
        foreach {whole number} $hits {
            if {![string is double -strict $number] || $number <= 0} {
                error "read_lu_rule: rule $rule in $techfile gives '$number', not a distance in um"
            }
            lappend found $number
        }
    }
    return [tcl::mathfunc::min {*}$found]
}
