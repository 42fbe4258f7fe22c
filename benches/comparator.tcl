# Decision time and offset of the comparator with the clock and latch

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib sweda bench.tcl]
source [file join $root lib sweda integrator.tcl]
source [file join $root lib sweda modulator.tcl]
namespace import ::sweda::bench::* ::sweda::modulator::*

set spec [spec c2p]
set modulator [::sweda::integrator::modulator_spec]
set period [expr {1e9 / [dict get $modulator fs_hz]}]
set vdd [setting VDD]

# Alternating 1 mV decisions, then ramps up and down
set ramp [expr {$::sweda::modulator::ramp_mv * 1e-3}]
set step [expr {$::sweda::modulator::step_mv * 1e-3}]
lassign [comparator_input $period 1e-3 $ramp $step] points levels
set cycles [llength $levels]
puts "comparator: $cycles cycles at VCM [dict get $spec vcm] V, ramps of +-[format %g [expr {$ramp * 1e3}]] mV"
set text [comparator_deck $period [dict get $spec vcm] $points $cycles [cell_path sweda_clock]]
run comparator $text {}
set traces [traces [file join [setting DIR] comparator.txt] {phi1d outp outn bit vin}]
set figures [comparator_figures $traces $levels $vdd [expr {$period * 1e-9}]]

foreach name {decision_ns wrong_bits offset_mv hysteresis_mv trip_rising_mv trip_falling_mv window_ns} {
    figure $name [dict get $figures $name]
}
