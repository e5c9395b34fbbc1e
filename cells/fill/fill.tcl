# Fill cell layouts

source [file join [file dirname [info script]] .. .. layout zoted.tcl]

# Rails and n-well only, so that a row's rails and wells run on through gaps
namespace eval fill {}

proc fill::draw {sites} {
    zl::begin zoted__fill$sites $sites "CORE SPACER"
    zl::rails -implants 0
    set w $zl::width
    zl::pin VPWR metal1 [expr {$w / 2.0}] [zoted::tpl height] -use power -w $w -h [zoted::tpl rail_w]
    zl::pin VGND metal1 [expr {$w / 2.0}] 0 -use ground -w $w -h [zoted::tpl rail_w]
    zl::finish
}

foreach sites {1 2} { fill::draw $sites }
