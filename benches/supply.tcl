# Supply current bench of the OTA

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib sweda bench.tcl]
namespace import ::sweda::bench::*

set variant [variant supply $argv]
set spec [spec $variant]
set period [period $spec]
set vicm [dict get $spec vicm]

# Clocked run from the ideal CMFB's point
#
# The supply source also feeds IBIAS, so the reference current counts.
# The clock sources are the modulator's and are not counted.
puts "supply: clocked run"
set cycles 48
set first [expr {$cycles - 32}]
set body [join [list [dut $variant] [sources $spec] [clocks $spec] \
    "Vinp inp 0 dc $vicm\nVinn inn 0 dc $vicm" \
    [ideal_cmfb [dict get $spec vcm] release]] \n]
set control [join [list \
    [transient [expr {$cycles * $period}]] \
    "meas tran bias_v find v(ibias) at=[expr {$cycles * $period}]n" \
    "meas tran supply_a avg i(vdd) from=[expr {$first * $period}]n to=[expr {$cycles * $period}]n" \
    "let current_ua = -supply_a * 1e6" \
    "print current_ua"] \n]
set run [run supply [deck "supply: clocked current" $body $control] {bias_v current_ua}]
biased supply $run

figure current_ua [dict get $run current_ua]
