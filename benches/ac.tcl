# Open-loop AC bench of the OTA

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib sweda bench.tcl]
namespace import ::sweda::bench::*

set variant [variant ac $argv]
set spec [spec $variant]
set period [period $spec]
set vicm [dict get $spec vicm]
set inputs "Vinp inp 0 dc $vicm ac 0.5\nVinn inn 0 dc $vicm ac -0.5"

# Settled output common mode with the CMFB clocked
#
# The run starts from the ideal CMFB's point and is released at 1 ns, so
# only the drift to the clocked CMFB's own level has to settle.
puts "ac: settling the clocked CMFB"
set cycles 96
set body [join [list [dut $variant] [sources $spec] [clocks $spec] $inputs \
    [ideal_cmfb [dict get $spec vcm] release]] \n]
set stop [expr {$cycles * $period}]
set control [join [list \
    [transient $stop] \
    "meas tran bias_v find v(ibias) at=${stop}n" \
    "let vocm = (v(outp) + v(outn)) / 2" \
    "wrdata cm.txt vocm"] \n]
biased ac [run settle [deck "ac: clocked common mode" $body $control] {bias_v}]

set vocm [settled_cm [samples [file join [setting DIR] cm.txt]] $period $cycles]

# Switched-capacitor load on each output
#
# In phase 1 the VCM source charges the left plates of both switched
# capacitors. Their capacitance, less what VCM sees in phase 2, is the
# charge moved to an output each cycle, which loads it with 1/(fs C).
puts "ac: measuring the switched-capacitor load"
set frequency 1e6
set vdd [setting VDD]
set body [join [list [dut $variant] [sources $spec 1] [phases phi1] \
    "Vinp inp 0 dc $vicm\nVinn inn 0 dc $vicm" \
    [ideal_cmfb $vocm inductor]] \n]
set control [join [list \
    [precise] \
    "ac lin 1 $frequency $frequency" \
    "let c1 = -imag(i(vcm)) / (2 * pi * $frequency)" \
    "print c1" \
    "alter vphi1 dc = 0" "alter vphi1b dc = $vdd" "alter vphi2 dc = $vdd" "alter vphi2b dc = 0" \
    "ac lin 1 $frequency $frequency" \
    "let c2 = -imag(i(vcm)) / (2 * pi * $frequency)" \
    "print c2"] \n]
set load [run load [deck "ac: switched-capacitor load" $body $control] {c1 c2}]
set switched [expr {([dict get $load c1] - [dict get $load c2]) / 2.0}]
if {$switched <= 0} {
    error "ac: no switched capacitance found ([dict get $load c1] F in phase 1, [dict get $load c2] F in phase 2)"
}
set resistance [expr {1.0 / ([dict get $spec fs_mhz] * 1e6 * $switched)}]

# Open-loop differential gain
puts "ac: open-loop response"
set body [join [list [dut $variant] [sources $spec] [phases phi2] $inputs \
    [ideal_cmfb $vocm inductor] \
    "Rscp outp vcm $resistance" "Rscn outn vcm $resistance"] \n]
set control [join [list \
    [precise] \
    "op" \
    "let bias_v = v(ibias)" \
    "print bias_v" \
    "ac dec 20 0.1 1e9" \
    "let gain = db(v(outp) - v(outn))" \
    "let phase = 180 / pi * cph(v(outp) - v(outn))" \
    "meas ac gain_db find gain at=0.1" \
    "meas ac ugf when gain=0" \
    "meas ac phase_at_ugf find phase when gain=0" \
    "let ugf_mhz = ugf / 1e6" \
    "let pm_deg = 180 + phase_at_ugf" \
    "print ugf_mhz pm_deg"] \n]
set open [run open [deck "ac: open loop" $body $control] {bias_v gain_db ugf_mhz pm_deg}]
biased ac $open

figure gain_db [dict get $open gain_db]
figure ugf_mhz [dict get $open ugf_mhz]
figure pm_deg [dict get $open pm_deg]
figure cm_clocked_v $vocm
figure switched_ff [expr {$switched * 1e15}]
figure rsc_mohm [expr {$resistance / 1e6}]
