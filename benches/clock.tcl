# Timing of the two-phase clock and latch

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib sweda bench.tcl]
source [file join $root lib sweda integrator.tcl]
source [file join $root lib sweda modulator.tcl]
namespace import ::sweda::bench::* ::sweda::modulator::*

set modulator [::sweda::integrator::modulator_spec]
set period [expr {1e9 / [dict get $modulator fs_hz]}]
set vdd [setting VDD]

# Four cycles from the master, the decision input toggling every cycle
puts "clock: four cycles of [format %.3f $period] ns"
run clock [clock_deck $period 4] {}
set traces [traces [file join [setting DIR] clock.txt] $::sweda::modulator::clock_names]
set timing [clock_timing $traces $vdd [expr {$period * 1e-9}]]

puts "clock: least gap at the [dict get $timing nonoverlap_at], least lead at the [dict get $timing lead_at]"
foreach name {nonoverlap_ns lead_ns transfer_ns phi1_ns phi2_ns skew_ns period_ns} {
    figure $name [dict get $timing $name]
}
