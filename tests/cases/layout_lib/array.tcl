# Layout library case: an ABBA array with end dummies in one block, planned
# by BlockPlan in Magic, its figures printed for tests/layout_lib.test

source lib/sweda/netlist.tcl
source lib/sweda/layout.tcl

namespace eval ::case {
    namespace path ::sweda::layout
}

proc ::case::Slot {name kind flip} {
    return [dict create name $name kind $kind w 4 l 1 nf 1 nets [list D$name G$name S] bulk VSS flip $flip]
}

proc ::case::run {} {
    cellname create case
    load case
    foreach kind {nfet pfet} {
        set slots [Framed [list [Slot A $kind 1] [Slot B $kind 0] [Slot B $kind 1] [Slot A $kind 0]]]
        set plan [BlockPlan case [Block array [list [list low up $slots]]]]
        set centres {}
        foreach device [dict get $plan devices] {
            set name [dict get $device slot name]
            dict lappend centres $name [dict get $device x]
        }
        set sizes [lmap device [dict get $plan devices] {
            list [dict get $device slot name] [dict get $device slot w] [dict get $device slot l]
        }]
        puts "case: $kind centres $centres"
        puts "case: $kind sizes $sizes"
        puts "case: $kind content [dict get $plan content] ring [dict get $plan ring] extent [dict get $plan extent]"
    }
}

if {[catch {::case::run}]} {
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
