# Slew-rate bench of the OTA in a capacitive-feedback stage

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib sweda bench.tcl]
namespace import ::sweda::bench::*

set variant [variant slew $argv]
set spec [spec $variant]
set period [period $spec]
set vicm [dict get $spec vicm]
set vcm [dict get $spec vcm]

# Stage of the first integrator
#
# Cin takes the input step to each summing node and Cf feeds each output
# back to the opposite one, so the differential gain is Cin/Cf = 1/2. An
# input step of 4.4 V differential steps the output by 2.2 V, from -1.1 V
# to +1.1 V and back, each output staying 0.55 V from the common mode.
set cin 1p
set cf 2p
set half 2.2
set least 2.0

# Step times, each 1 ns after phase 2 closes, and the end of that phase
set timing [dict get [::sweda::bench::ClockTiming $spec] phi2]
lassign [string map {n {}} $timing] delay edge - width
proc Closed {cycle} {
    global period delay edge
    return [expr {$cycle * $period + $delay + 2 * $edge}]
}
set preset [Closed 4]
set rise [Closed 6]
set fall [Closed 8]
set stop [expr {10 * $period}]
set window [expr {$width - 2 * $edge}]

# Drive s(t): to -half at the preset, +half at the rising step, -half at
# the falling step, each in 1 ns; the left plates sit at VCM +- s/2.
# Plain sources: a behavioural source behind Cin stalled the RC netlist
# at its first time step.
proc Plate {sense} {
    global preset rise fall half vcm
    set points [list 0 0 $preset 0 [expr {$preset + 1}] -$half $rise -$half \
        [expr {$rise + 1}] $half $fall $half [expr {$fall + 1}] -$half]
    set pwl {}
    foreach {t s} $points {
        lappend pwl ${t}n [expr {$vcm + $sense * $s / 2.0}]
    }
    return "pwl([join $pwl { }])"
}

# The summing nodes are held at the input common mode until 1 ns, with
# the ideal CMFB; then the clocked CMFB holds the output common mode.
puts "slew: clocked stage with steps at cycles 6 and 8"
set body [join [list [dut $variant] [sources $spec] [clocks $spec] \
    "Vicm icm 0 dc $vicm" \
    "Vleftp leftp 0 [Plate 1]" "Vleftn leftn 0 [Plate -1]" \
    "Cinp leftp inp $cin" "Cinn leftn inn $cin" \
    "Cfp outn inp $cf" "Cfn outp inn $cf" \
    "Vreset reset 0 pwl(0 1 1n 1 2n 0)" \
    "Sresetp inp icm reset 0 reset_switch" "Sresetn inn icm reset 0 reset_switch" \
    ".model reset_switch sw(vt=0.5 vh=0.1 ron=1 roff=1e14)" \
    [ideal_cmfb $vcm release]] \n]
set control [join [list \
    [transient $stop "" 2] \
    "meas tran bias_v find v(ibias) at=${stop}n" \
    "let vd = v(outp) - v(outn)" \
    "wrdata vd.txt vd"] \n]
biased slew [run stage [deck "slew: capacitive-feedback stage" $body $control] {bias_v}]
set points [samples [file join [setting DIR] vd.txt]]

set rising [slew_edge $points [expr {$rise * 1e-9}] [expr {($rise + $window) * 1e-9}]]
set falling [slew_edge $points [expr {$fall * 1e-9}] [expr {($fall + $window) * 1e-9}]]

figure slew_vus [slew_of $rising $falling $least]
figure slew_rise_vus [lindex $rising 1]
figure slew_fall_vus [lindex $falling 1]
figure step_rise_v [lindex $rising 0]
figure step_fall_v [lindex $falling 0]
