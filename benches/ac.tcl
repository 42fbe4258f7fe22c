# Open-loop AC bench of the OTA

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib sweda bench.tcl]
namespace import ::sweda::bench::*

set variant [variant ac $argv]
set spec [spec $variant]

# Settled output common mode with the CMFB clocked, 96 cycles at most
puts "ac: settling the clocked CMFB"
lassign [clocked_cm ac $variant $spec 96] vocm cycles

# Switched-capacitor load on each output
puts "ac: measuring the switched-capacitor load"
lassign [switched_load ac $variant $spec $vocm] switched resistance

# Open-loop differential gain
puts "ac: open-loop response"
set open [open_loop ac open $variant $spec $vocm $resistance phi2 1.0 [dict get $spec cl_pf]]

figure gain_db [dict get $open gain_db]
figure ugf_mhz [expr {[dict get $open crossover] / 1e6}]
figure pm_deg [dict get $open pm_deg]
figure cm_clocked_v $vocm
figure cm_cycles $cycles
figure switched_ff [expr {$switched * 1e15}]
figure rsc_mohm [expr {$resistance / 1e6}]
