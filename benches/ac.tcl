# Open-loop AC bench of the OTA

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib sweda bench.tcl]
namespace import ::sweda::bench::*

set variant [variant ac $argv]
set spec [spec $variant]
set vicm [dict get $spec vicm]
set inputs "Vinp inp 0 dc $vicm ac 0.5\nVinn inn 0 dc $vicm ac -0.5"

# Settled output common mode with the CMFB clocked
puts "ac: settling the clocked CMFB"
set vocm [clocked_cm ac $variant $spec 96]

# Switched-capacitor load on each output
puts "ac: measuring the switched-capacitor load"
lassign [switched_load ac $variant $spec $vocm] switched resistance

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
