# Input offset bench of the OTA, one mismatch sample per run

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib sweda bench.tcl]
namespace import ::sweda::bench::*

set variant [variant offset $argv]
set spec [spec $variant]
set vicm [dict get $spec vicm]

# DC point with the differential output servoed to zero
#
# The servo drives the input difference through E sources, so the input
# that nulls the output is minus the offset. The ideal CMFB holds the
# output common mode at VCM, where the sizer put the DC point.
puts "offset: operating point, seed [setting SEED]"
set body [join [list [dut $variant] [sources $spec] [phases phi2] \
    [servo $vicm 1000] \
    [ideal_cmfb [dict get $spec vcm] inductor]] \n]
set control [join [list \
    [precise] \
    "op" \
    "let bias_v = v(ibias)" \
    "let vin_v = v(inp) - v(inn)" \
    "let vout_v = v(outp) - v(outn)" \
    "print bias_v vin_v vout_v"] \n]
set point [run point [deck "offset: servoed operating point" $body $control] {bias_v vin_v vout_v}]
biased offset $point

figure offset_mv [offset_of $point 50]
figure vout_mv [expr {[dict get $point vout_v] * 1e3}]
