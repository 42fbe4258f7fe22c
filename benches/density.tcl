# Density of the whole modulator at transistor level, at a DC input of 3/8
# of full scale: the count of ones over the counted cycles, the first
# integrator's state at both ends of the window and the implied input error

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib sweda bench.tcl]
source [file join $root lib sweda integrator.tcl]
source [file join $root lib sweda modulator.tcl]
source [file join $root lib sweda density.tcl]
namespace import ::sweda::bench::*

set spec [spec c2p]
set modulator [::sweda::integrator::modulator_spec]
set vref [::sweda::integrator::vref]
set plan [::sweda::density::plan $modulator]

# A study shifts the input by a fraction of full scale (signoff sim
# signoff/modulator.toml density --at shift=5e-4); sign-off runs have none
if {[info exists ::env(SIGNOFF_SHIFT)]} {
    set shift $::env(SIGNOFF_SHIFT)
    if {![finite $shift] || abs($shift) >= 1} {
        error "density: the input shift '$shift' is not a fraction of full scale"
    }
    dict set plan input [expr {[dict get $plan input] + $shift}]
    puts "density: the input is shifted by $shift of full scale, for a study"
}
set period [expr {1e9 / [dict get $modulator fs_hz]}]
set vdd [setting VDD]

puts "density: [dict get $plan reset] reset, [dict get $plan startup] start-up and\
    [dict get $plan counted] counted cycles of [format %.3f $period] ns,\
    input [dict get $plan input] of VREF [format %.4g $vref] V"
set text [::sweda::density::modulator_deck $plan $period [dict get $spec vcm] [dict get $spec vicm] $vref \
    [dict get $spec ibias_ua]]
run density $text {}

# The bit of each counted cycle in its phase 2, and the first
# integrator's state in phase 1 before the first counted transfer and
# after the last
set traces [::sweda::modulator::traces [file join [setting DIR] density.txt] {bit u1 u2}]
set times {}
for {set cycle [dict get $plan first]} {$cycle < [dict get $plan last]} {incr cycle} {
    lappend times [expr {($cycle + $::sweda::density::bit_at) * $period * 1e-9}]
}
set bits [::sweda::density::bits [::sweda::density::read_at [dict get $traces bit] $times] $vdd]
set ends [list [expr {([dict get $plan first] + $::sweda::density::state_at) * $period * 1e-9}] \
    [expr {([dict get $plan last] + $::sweda::density::state_at) * $period * 1e-9}]]
lassign [::sweda::density::read_at [dict get $traces u1] $ends] u1_first u1_last
set figures [::sweda::density::figures $bits $u1_first $u1_last $vref [dict get $plan a1] [dict get $plan input]]

# The second integrator's largest state over the counted window, for the
# comparator's and the OTA's headroom
set states [::sweda::density::read_at [dict get $traces u2] [lmap time $times {expr {$time - 0.3 * $period * 1e-9}}]]
set u2_peak 0.0
foreach state $states {
    set u2_peak [expr {max($u2_peak, abs($state))}]
}

::sweda::density::record [file join [setting DIR] density_record.txt] $figures $bits \
    [dict create corner [setting CORNER] vref_v $vref a1 [dict get $plan a1] input [dict get $plan input] \
        reset [dict get $plan reset] startup [dict get $plan startup]]
foreach name {error_pct ones counted u1_first_v u1_last_v delta_u1_v delta} {
    figure $name [dict get $figures $name]
}
figure u2_peak_v $u2_peak
