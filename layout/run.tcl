# Run one cell script under Magic
if {![info exists ::env(ZOTED_SCRIPT)] || ![file readable $::env(ZOTED_SCRIPT)]} {
    puts stderr "layout: ZOTED_SCRIPT names no readable cell script"
    exit 2
}
if {[catch {source $::env(ZOTED_SCRIPT)} msg]} {
    puts stderr "layout: $::env(ZOTED_SCRIPT) failed: $msg\n$::errorInfo"
    exit 1
}
quit -noprompt
