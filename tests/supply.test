# Supply bench against the mirror ratios

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests benchenv.tcl]

set sizes_path [file join $root build ota c2p sizes.tcl]
if {![file exists $sizes_path]} {
    error "supply.test: no $sizes_path; make size writes it"
}
set sizes [source $sizes_path]
set spec [source [file join $root specs ota_c2p.tcl]]

# Drawn width of a group on one side or branch
proc Width {group} {
    set size [dict get $::sizes $group]
    return [expr {[dict get $size count] * [dict get $size nf] * [dict get $size w]}]
}

# Mirror current from its diode's current, in uA
proc Mirror {group diode current} {
    if {[dict get $::sizes $group l] != [dict get $::sizes $diode l]} {
        error "supply.test: $group and $diode differ in length, so their widths give no ratio"
    }
    return [expr {$current * [Width $group] / [Width $diode]}]
}

# Derive the branch currents
#
# The IBIAS diode is bias_n and the VBP diode bias_p, which carries the
# bias_nm branch on VBP. The CMFB sinks are taken at their ratio, with
# CMFB at the IBIAS level.
set ibias [dict get $spec ibias_ua]
set vbp [Mirror bias_nm bias_n $ibias]
set branches [dict create \
    ibias $ibias \
    tail [Mirror tail bias_p $vbp] \
    sources [expr {2 * [Mirror psrc bias_p $vbp]}] \
    vbp $vbp \
    vcp [Mirror bias_nm bias_n $ibias] \
    vcn [Mirror bias_pm bias_p $vbp]]
set sinks [expr {2 * ([Mirror sink bias_n $ibias] + [Mirror sink_cmfb bias_n $ibias])}]

# Sum what VDD feeds
#
# The fold sinks return the tail and PMOS source currents to VSS, so those
# are counted once, where VDD feeds them. IBIAS is drawn from VDD in the
# bench and counts as a branch of its own.
set expected 0.0
dict for {branch current} $branches {
    set expected [expr {$expected + $current}]
}
puts "supply.test: branches [dict map {branch current} $branches {format %.1f $current}] uA, sum [format %.1f $expected] uA"

# Run the supply bench
puts "supply.test: running the supply bench at tt"
bench_env supply_bench $sizes_path
set bench [bench_figures benches/supply.tcl c2p]
puts "supply.test: bench [dict get $bench current_ua] uA, mirror sum [format %.1f $expected] uA"

test supply-sinks-balance {fold sinks carry the tail and PMOS source currents at their ratios} -body {
    set fed [expr {[dict get $branches tail] + [dict get $branches sources]}]
    expr {abs($sinks - $fed) < 0.01 * $fed}
} -result 1

test supply-current {bench supply current within 10% of the branch sum} -body {
    set ratio [expr {[dict get $bench current_ua] / $expected}]
    expr {$ratio > 0.9 && $ratio < 1.1}
} -result 1

cleanupTests
