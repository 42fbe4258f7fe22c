# On-resistance of the transmission gate over its signal range

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib sweda bench.tcl]
source [file join $root lib sweda integrator.tcl]
source [file join $root lib sweda modulator.tcl]
namespace import ::sweda::bench::* ::sweda::modulator::*

set spec [spec c2p]
set modulator [::sweda::integrator::modulator_spec]
set vdd [setting VDD]
lassign [signal_range [dict get $spec vcm] [dict get $spec swing_vpp] $vdd] low high

# Sweep the closed gate 0.3 V inside each rail; hold C1 at the right
# plate's level and at both ends of the range
set wide_low 0.3
set wide_high [expr {$vdd - 0.3}]
set holds [dict create right [dict get $spec vicm] low $low high $high]
puts "tgate: sweep from $wide_low to $wide_high V, signal range [format %.3f $low] to [format %.3f $high] V"
set text [tgate_deck $wide_low $wide_high 0.005 $holds [dict get $modulator c1_w_um] [dict get $modulator c1_l_um]]
set figures [run tgate $text {pedestal_right pedestal_low pedestal_high}]
set points [samples [file join [setting DIR] ron.txt]]

lassign [ron_peak $points $low $high] ron level
lassign [ron_peak $points $wide_low $wide_high] wide wide_level
figure ron_max_ohm $ron
figure ron_level_v $level
figure ron_wide_ohm $wide
figure ron_wide_level_v $wide_level
foreach name {right low high} {
    figure pedestal_${name}_mv [dict get $figures pedestal_$name]
}
