# Open-loop AC bench of the OTA

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib sweda bench.tcl]
namespace import ::sweda::bench::*

set variant [variant ac $argv]
set spec [spec $variant]

# Clocked common mode within 96 cycles, switched-capacitor load and the
# open-loop response, in one deck
puts "ac: clocked CMFB, switched-capacitor load and open-loop response"
set point [operating ac $variant $spec 96 [list open phi2 1.0 [dict get $spec cl_pf]]]
set open [dict get $point responses open]

figure gain_db [dict get $open gain_db]
figure ugf_mhz [expr {[dict get $open crossover] / 1e6}]
figure pm_deg [dict get $open pm_deg]
figure cm_clocked_v [dict get $point level]
figure cm_cycles [dict get $point cycles]
figure switched_ff [expr {[dict get $point switched] * 1e15}]
figure rsc_mohm [expr {[dict get $point resistance] / 1e6}]
