# Layout check on planted pair layouts and on the built OTA

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases layout_check]
set folder [file join $root build tests layout_check]
file delete -force $folder
file mkdir $folder
set magicrc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]

# Draw a case with its Magic script; returns the GDS path
proc Case {name} {
    set gds [file join $::folder $name.gds]
    set ::env(SWEDA_CASE_GDS) $gds
    set script [file join $::cases $name.tcl]
    if {[catch {exec magic -dnull -noconsole -rcfile $::magicrc $script < /dev/null >& [file join $::folder $name.log]}]
            || ![file exists $gds]} {
        error "layout_check.test: Magic drew no $gds (see $::folder/$name.log)"
    }
    return $gds
}

# Run the check; returns {status output}
proc Check {gds args} {
    set command [list klayout -b -r [file join $::root layout check.drc] -rd gds=$gds]
    foreach {key value} $args {
        lappend command -rd $key=$value
    }
    set status [catch {exec {*}$command 2>@1} output]
    return [list $status $output]
}

# A case's status and the lines that name its figures
proc Verdict {result pattern} {
    lassign $result status output
    set lines [lsearch -all -inline -regexp [split $output \n] $pattern]
    return [list $status [join $lines \n]]
}

# Planted pair layouts
test layout-check-clean {the pair as drawn passes} -body {
    Verdict [Check [Case clean] groups pair] {layout-check: (PASS|FAIL)}
} -match regexp -result {^0 \{?layout-check: PASS in }

test layout-check-ring-gap {a 0.01 um gap in the n-tap ring fails on the guard ring} -body {
    lassign [Check [Case ring_gap] groups pair] status output
    list $status [regexp {n-tap ring open, gap 0\.010 um} $output] [regexp {FAIL \(guard ring\)} $output]
} -result {1 1 1}

test layout-check-centroid-x {INP centroid 0.105 um off in x fails} -body {
    lassign [Check [Case centroid_x] groups pair] status output
    list $status [regexp {apart by 0\.1050 um in x and 0\.0000 um in y} $output] [regexp {FAIL \(centroid\)} $output]
} -result {1 1 1}

test layout-check-centroid-inside {INP centroid 0.095 um off in x passes} -body {
    lassign [Check [Case centroid_inside] groups pair] status output
    list $status [regexp {apart by 0\.0950 um in x and 0\.0000 um in y} $output] [regexp {layout-check: PASS} $output]
} -result {0 1 1}

test layout-check-centroid-y {INP centroid 0.102 um off in y fails} -body {
    lassign [Check [Case centroid_y] groups pair] status output
    list $status [regexp {apart by 0\.0000 um in x and 0\.1019 um in y} $output] [regexp {FAIL \(centroid\)} $output]
} -result {1 1 1}

test layout-check-no-dummy {a row without its right dummy fails} -body {
    lassign [Check [Case no_dummy] groups pair] status output
    list $status [regexp {pair y 6\.000 \(4; end dummy right: none\)} $output] [regexp {FAIL \(dummies\)} $output]
} -result {1 1 1}

test layout-check-stray {a device the rows cannot take fails} -body {
    lassign [Check [Case stray] groups pair] status output
    list $status [regexp {cannot place the PMOS at 15\.750, 3\.500} $output]
} -result {1 1}

# The comparator drawn from a copy of its script, with a patch of the cases
# applied unless none; returns the GDS path
proc Comparator {name patch} {
    set copy [file join $::folder $name]
    file delete -force $copy
    file mkdir [file join $copy layout]
    file copy [file join $::root layout comparator.tcl] [file join $copy layout]
    if {$patch ne ""} {
        exec patch -s -p1 -d $copy -i [file join $::cases $patch]
    }
    set ::env(SWEDA_OUT) $copy
    set status [catch {exec magic -dnull -noconsole -rcfile $::magicrc [file join $copy layout comparator.tcl] \
        < /dev/null >& [file join $copy magic.log]}]
    unset ::env(SWEDA_OUT)
    set gds [file join $copy sweda_comparator.gds]
    if {$status || ![file exists $gds]} {
        error "layout_check.test: Magic drew no $gds (see $copy/magic.log)"
    }
    return $gds
}

test layout-check-comparator-clean {the comparator's pair as drawn passes: ring closed, centroids together, end dummies} -body {
    lassign [Check [Comparator comparator_clean ""] cell comparator] status output
    list $status [regexp {p-tap ring closed, holds the 4 input gates} $output] \
        [regexp {apart by 0\.0000 um in x and 0\.0000 um in y} $output] [regexp {pair y \S+ \(4\)} $output]
} -result {0 1 1 1}

test layout-check-comparator-centroid {one INP half 0.3 um off moves the centroid 0.15 um and fails} -body {
    lassign [Check [Comparator comparator_centroid comparator_centroid.patch] cell comparator] status output
    list $status [regexp {apart by 0\.1500 um in x and 0\.0000 um in y} $output] [regexp {FAIL \(centroid\)} $output]
} -result {1 1 1}

test layout-check-comparator-ring {a ring with one side erased fails on the guard ring} -body {
    lassign [Check [Comparator comparator_ring comparator_ring_side.patch] cell comparator] status output
    list $status [regexp {p-tap ring open} $output] [regexp {FAIL \(guard ring\)} $output]
} -result {1 1 1}

test layout-check-unknown-cell {an unknown cell fails} -body {
    Check [file join $folder clean.gds] cell nocell
} -match glob -result {1 *FAIL (unknown cell nocell*}

# Missing and garbled input
test layout-check-no-gds {a missing GDS fails} -body {
    Check [file join $folder absent.gds]
} -match glob -result {1 *FAIL (no GDS *absent.gds)*}

test layout-check-garbled-gds {a file that is not GDS fails} -body {
    set path [file join $folder garbled.gds]
    set channel [open $path w]
    puts $channel "not a layout"
    close $channel
    lindex [Check $path] 0
} -result 1

test layout-check-empty {an empty cell fails} -body {
    Check [Case empty]
} -match glob -result {1 *FAIL (cell empty in *is empty)*}

test layout-check-no-tap {a layout without tap fails on the missing layer} -body {
    Check [Case no_tap] groups pair
} -match glob -result {1 *FAIL (missing layer tap (65/44))*}

test layout-check-unknown-group {an unknown group fails} -body {
    Check [file join $folder clean.gds] groups {pair nogroup}
} -match glob -result {1 *FAIL (unknown group nogroup*}

# The built OTA
set ota [file join $root build ota c2p sweda_ota_c2p.gds]
if {![file exists $ota]} {
    error "layout_check.test: no $ota; make layout writes it"
}
lassign [Check $ota] ota_status ota_output
puts "layout_check.test: [join [lsearch -all -inline -regexp [split $ota_output \n] {^(guard ring|centroid|dummies|layout-check: (PASS|FAIL))}] "\nlayout_check.test: "]"

test layout-check-ota {the built OTA passes every property} -body {
    list $ota_status [regexp {n-tap ring closed, holds the gates in the well; p-tap ring closed} $ota_output] \
        [regexp {dummies: 7 rows checked} $ota_output]
} -result {0 1 1}

# Centroid from the placement of layout/ota.tcl and lib/sweda/layout.tcl
#
# Each pair row holds a dummy, four devices in ABBA (BAAB below) and a
# dummy, all of one shape, so slot k sits at the first slot's centre plus
# k times the slot pitch. INP takes slots 1 and 4 above and 2 and 3 below,
# INN the others: both centroids lie at slot 2.5, midway between the rows,
# and 0 apart.
set shapes [interp create]
set text [read [set channel [open [file join $root layout ota.tcl] r]]]
close $channel
$shapes eval [string range $text 0 [string first "if \{\[catch \{::sweda::layout::main\}\]\}" $text]-1]
set sizes [source [file join $root build ota c2p sizes.tcl]]
set pair [dict get $sizes pair]
set shape [$shapes eval [list ::sweda::layout::DeviceShape pfet [dict get $pair w] [dict get $pair l] [dict get $pair nf]]]
set pitch [expr {[dict get $shape right] - [dict get $shape left] + [$shapes eval {::sweda::layout::Rule slot_gap}]}]
set offset [expr {[dict get $shape pitch] * ([dict get $pair nf] - 1) / 2.0}]
interp delete $shapes

test layout-check-centroid-hand {the OTA's centroids against the placement} -body {
    if {![regexp {pair rows: y (\S+) from x (\S+) to (\S+); y (\S+) from x (\S+) to (\S+)} $ota_output -> y0 first0 last0 y1 first1 last1]
            || ![regexp {centroid: INP (\S+), (\S+), INN (\S+), (\S+), apart by (\S+) um in x and (\S+) um in y} $ota_output -> px py nx ny dx dy]} {
        error "layout_check.test: no pair rows or centroid line in the check's output"
    }
    set start [expr {$first0 + $offset}]
    set x [expr {$start + 2.5 * $pitch}]
    set y [expr {($y0 + $y1) / 2.0}]
    puts "layout_check.test: hand INP and INN at [format %.3f $x], [format %.3f $y], 0 apart; last gate\
        [format %.3f [expr {$start + 5 * $pitch + $offset}]] against $last0; check INP $px, $py, INN $nx, $ny"
    list [expr {abs($x - $px) < 0.005 && abs($x - $nx) < 0.005}] [expr {abs($y - $py) < 0.005 && abs($y - $ny) < 0.005}] \
        [expr {$dx < 0.0005 && $dy < 0.0005}] [expr {abs($start + 5 * $pitch + $offset - $last0) < 0.005}]
} -result {1 1 1 1}

cleanupTests
