# Output swing bench of the OTA

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib sweda bench.tcl]
namespace import ::sweda::bench::*

set variant [variant swing $argv]
set spec [spec $variant]
set row [dict get $spec gain_db]

# Clocked output common mode and switched-capacitor load, as in ac, and
# the coarse walk of the swing
puts "swing: clocked CMFB, switched-capacitor load and the coarse walk"
set point [operating swing $variant $spec 96 {} 1]
set vocm [dict get $point level]
set cycles [dict get $point cycles]
set resistance [dict get $point resistance]

# Edges of each polarity, within 25 mV of Vd, so within 0.05 Vpp
lassign [swing_walk swing $variant $spec $vocm $resistance $row 0.025 12 [dict get $point coarse]] plus minus

figure swing_vpp [swing_of $plus $minus]
figure edge_plus_v $plus
figure edge_minus_v $minus
figure cm_clocked_v $vocm
figure cm_cycles $cycles
