# Layout library: its plain geometry procs outside Magic, and the layout's make rule

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib sweda netlist.tcl]
source [file join $root lib sweda layout.tcl]
namespace eval ::sweda::layout {
    namespace export Grow Shift DeviceShape Dummy Framed Spread Block Snap
}
namespace import ::sweda::layout::*

proc Slot {name bulk {w 2} {kind nfet}} {
    return [dict create name $name kind $kind w $w l 0.5 nf 2 nets {D G S} bulk $bulk flip 0]
}

# Grid and rectangles

test snap-grid {values round to the 5 nm grid, either side of a half step} -body {
    list [Snap 1.0024] [Snap 1.0026] [Snap -0.0026]
} -result {1.000 1.005 -0.005}

test grow-shift {a rectangle grows on every side and moves whole} -body {
    list [Grow {0 0 2 1} 0.5] [Shift {0 0 2 1} 1 -1] [Shift {} 1 1]
} -result {{-0.5 -0.5 2.5 1.5} {1 -1 3 0} {}}

# Device shape

test device-shape-columns {contact columns repeat at l + 0.29 um about the origin, the drain first} -body {
    set shape [DeviceShape nfet 2 0.5 2]
    list [dict get $shape pitch] [dict get $shape columns] [dict get $shape fingers]
} -result {0.79 {-0.79 0.0 0.79} {-0.395 0.395}}

test device-shape-flip {a flipped device mirrors its columns and gate pad} -body {
    set plain [DeviceShape pfet 2 0.5 2]
    set flipped [DeviceShape pfet 2 0.5 2 1]
    list [expr {[dict get $flipped pad_x] == -[dict get $plain pad_x]}] \
        [expr {[dict get $flipped left] == -[dict get $plain right]}] \
        [expr {[dict get $flipped columns] eq [lmap x [dict get $plain columns] {expr {-$x}}]}]
} -result {1 1 1}

test device-shape-kind {the pfet's gate contact sits 0.045 um farther from the diffusion than the nfet's} -body {
    format %.3f [expr {[dict get [DeviceShape pfet 2 0.5 1] gate_y] - [dict get [DeviceShape nfet 2 0.5 1] gate_y]}]
} -result 0.045

test device-shape-unknown {a kind the kit offsets do not hold fails, naming it} -body {
    DeviceShape nmos 2 0.5 1
} -returnCodes error -match glob -result {*nmos*}

# Slots and dummies

test dummy-sized {a dummy takes its neighbour's size and shorts every terminal to the bulk} -body {
    set dummy [Dummy [Slot XM_a VSS 3]]
    list [dict get $dummy name] [dict get $dummy w] [dict get $dummy nets] [dict get $dummy bulk]
} -result {dummy 3 {VSS VSS VSS} VSS}

test framed-ends {a framed row has a dummy at each end, each sized as its neighbour} -body {
    set row [Framed [list [Slot XM_a VSS 1] [Slot XM_b VSS 2]]]
    list [llength $row] [lmap slot $row {dict get $slot name}] [lmap slot $row {dict get $slot w}]
} -result {4 {dummy XM_a XM_b dummy} {1 1 2 2}}

test spread-even {the shorter list is spread through the longer one} -body {
    list [Spread {a b c d} {X Y}] [Spread {a b} {}] [Spread {} {X}]
} -result {{a b X c d Y} {a b} X}

# Blocks

test block-one-bulk {a block holds devices of one kind on one bulk} -body {
    set block [Block pair [list [list top up [list [Slot XM_a TAIL] [Slot XM_b TAIL]]]] VSS]
    list [dict get $block kind] [dict get $block net] [dict get $block outer]
} -result {nfet TAIL VSS}

test block-mixed {a block that mixes bulks or kinds fails} -body {
    list [catch {Block b [list [list top up [list [Slot XM_a VSS] [Slot XM_b VDD]]]]} one] $one \
        [catch {Block b [list [list top up [list [Slot XM_a VSS] [Slot XM_b VSS 2 pfet]]]]} two] $two
} -match glob -result {1 {*mixes bulks*} 1 {*mixes bulks*}}

# A placed array, planned in Magic

set magicrc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
set status [catch {exec magic -dnull -noconsole -rcfile $magicrc [file join $root tests cases layout_lib array.tcl] \
    < /dev/null 2>@1} array_output]
set array {}
foreach line [split $array_output \n] {
    if {[regexp {^case: (\w+) (centres|sizes|content) (.*)$} $line -> kind key value]} {
        dict set array $kind $key $value
    }
}
puts "layout_lib.test: ABBA array planned in Magic: [dict size $array] kinds"

proc Mean {values} {
    expr {[tcl::mathop::+ {*}$values] / double([llength $values])}
}

test array-centroid {an ABBA array with end dummies centres both devices on the content's middle} -body {
    set result {}
    foreach kind {nfet pfet} {
        set centres [dict get $array $kind centres]
        lassign [lrange [dict get $array $kind content] 0 3] x0 y0 x1 y1
        lappend result [expr {abs([Mean [dict get $centres A]] - [Mean [dict get $centres B]]) < 1e-9}] \
            [expr {abs([Mean [dict get $centres A]] - ($x0 + $x1) / 2.0) < 1e-9}]
    }
    set result
} -result {1 1 1 1}

test array-dummies {the end dummies take the size of their neighbours} -body {
    set sizes [dict get $array nfet sizes]
    list [lindex $sizes 0] [lindex $sizes end] [lrange [lindex $sizes 1] 1 2] [lrange [lindex $sizes end-1] 1 2]
} -result {{dummy 4 1} {dummy 4 1} {4 1} {4 1}}

test array-ring {the ring lies the ring clearance outside the content, and the extent a tap width, and for a pfet the well enclosure, past the ring} -body {
    set result {}
    foreach kind {nfet pfet} {
        regexp {^(\S+) (\S+) (\S+) (\S+) ring (\S+) (\S+) (\S+) (\S+) extent (\S+) (\S+) (\S+) (\S+)$} \
            [dict get $array $kind content] -> cx0 cy0 cx1 cy1 rx0 ry0 rx1 ry1 ex0 ey0 ex1 ey1
        lappend result [format %.3f [expr {$cx0 - $rx0}]] [format %.3f [expr {$ry1 - $cy1}]] \
            [format %.3f [expr {$rx0 - $ex0}]] [format %.3f [expr {$ey1 - $ry1}]]
    }
    set result
} -result {1.500 1.500 0.410 0.410 1.500 1.500 1.010 1.010}

# The make rule

test make-rebuilds {a change to the library makes make rebuild every GDS and the OTA's extraction} -body {
    set output [exec make -C $root -n -W lib/sweda/layout.tcl layout VARIANT=c2p 2>@1]
    list [regexp {magic -dnull -noconsole -rcfile \S+ layout/ota.tcl} $output] [regexp {signoff extract} $output] \
        [regexp {magic -dnull -noconsole -rcfile \S+ layout/tgate.tcl} $output] \
        [regexp {magic -dnull -noconsole -rcfile \S+ layout/comparator.tcl} $output]
} -result {1 1 1 1}

test make-schematic {a change to the comparator's schematic makes make redraw it} -body {
    set output [exec make -C $root -n -W cells/sweda_comparator.spice layout VARIANT=c2p 2>@1]
    list [regexp {layout/comparator.tcl} $output] [regexp {layout/tgate.tcl} $output]
} -result {1 0}

test make-spec-sizes {a change to the modulator spec dict makes make redraw the gate} -body {
    set output [exec make -C $root -n -W specs/modulator.tcl layout VARIANT=c2p 2>@1]
    regexp {layout/tgate.tcl} $output
} -result 1

cleanupTests
