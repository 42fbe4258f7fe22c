# Clocked CMFB bench: settled level and common-mode step

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib sweda bench.tcl]
namespace import ::sweda::bench::*

set variant [variant cmfb $argv]
set spec [spec $variant]
set period [period $spec]
set vicm [dict get $spec vicm]
set vcm [dict get $spec vcm]
set step 0.1

# Cycles before the step and in all
#
# The clocked level settles with a time constant of tau cycles from an
# error e0, and the settled check compares two 16-cycle means whose
# difference is e0 (tau/16) (1 - exp(-16/tau))^2 exp(-(n - 32)/tau) after
# n cycles. A block at both own rows' limits, 30 mV from VCM and 32 cycles
# to 1% (tau 6.95 cycles), passes the 0.5 mV check 54 cycles after the
# ideal CMFB lets it go 30 mV off, and 62 cycles after the 100 mV step.
# The c2p block (tau 4.48, at most 14.5 mV) needs 42 and 50.
set settled 64
set cycles 128

# Clocked run with a step on VCM after the settling block
#
# The step moves the target of the CMFB by 100 mV at the start of cycle 64.
puts "cmfb: clocked run with a VCM step"
set at [expr {$settled * $period}]
set body [join [list [dut $variant] \
    [string map [list "Vcm vcm 0 dc $vcm ac 0" "Vcm vcm 0 pwl(0 $vcm ${at}n $vcm [expr {$at + 1}]n [expr {$vcm + $step}])"] [sources $spec]] \
    [clocks $spec] "Vinp inp 0 dc $vicm\nVinn inn 0 dc $vicm" \
    [ideal_cmfb $vcm release]] \n]
set control [join [list \
    [transient [expr {$cycles * $period}]] \
    "meas tran bias_v find v(ibias) at=[expr {$cycles * $period}]n" \
    "let vocm = (v(outp) + v(outn)) / 2" \
    "wrdata cmstep.txt vocm"] \n]
biased cmfb [run cmstep [deck "cmfb: VCM step" $body $control] {bias_v}]
set points [samples [file join [setting DIR] cmstep.txt]]

# Settled level before the step
set before [settled_cm $points $period $settled]
set error_mv [expr {abs($before - $vcm) * 1e3}]

# Cycles to settle within 1% of the step and stay there, whole and
# interpolated
set after [settled_cm $points $period $cycles]
if {abs(($after - $before) - $step) > 0.2 * $step} {
    error "cmfb: the output common mode moved [format %.1f [expr {($after - $before) * 1e3}]] mV for a [expr {$step * 1e3}] mV step"
}
lassign [step_settling $points $period $settled $cycles $after [expr {0.01 * $step}]] settle_cycles crossing

figure cm_error_mv $error_mv
figure cm_settle_cycles $settle_cycles
figure cm_settle_crossing_cycles $crossing
figure cm_settled_v $before
