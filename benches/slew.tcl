# Slew-rate bench of the OTA in a capacitive-feedback stage

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib sweda bench.tcl]
namespace import ::sweda::bench::*

set variant [variant slew $argv]
set spec [spec $variant]

# Stage of the first integrator, Cin 1 pF and Cf 2 pF, with CL on each
# output: a drive of 4.4 V differential steps the output by 2.2 V, from
# -1.1 V to +1.1 V and back; a step under 2 V fails
puts "slew: clocked stage with steps at cycles 6 and 8"
lassign [slew_stage slew $variant $spec 1 2 4.4 [dict get $spec cl_pf]] rising falling

figure slew_vus [slew_of $rising $falling 2.0]
figure slew_rise_vus [lindex $rising 1]
figure slew_fall_vus [lindex $falling 1]
figure step_rise_v [lindex $rising 0]
figure step_fall_v [lindex $falling 0]
