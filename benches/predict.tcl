# Prediction bench of the OTA

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib sweda bench.tcl]
source [file join $root lib sweda predict.tcl]
namespace import ::sweda::bench::*

set variant [variant predict $argv]
set spec [spec $variant]
set corner [setting CORNER]
set vdd [setting VDD]
set predicted [::sweda::predict::read_row [file join build ota $variant predicted.csv] $corner]
set vicm [dict get $spec vicm]
set vcm [dict get $spec vcm]

# Operating point and open loop, the ideal CMFB holding VCM as the sizer assumes
puts "predict: operating point and open loop at $corner"
set body [join [list [dut $variant] [sources $spec] [phases phi2] \
    "Vinp inp 0 dc $vicm ac 0.5\nVinn inn 0 dc $vicm ac -0.5" \
    [ideal_cmfb $vcm inductor]] \n]
set control [join [list \
    [precise] \
    "op" \
    "let bias_v = v(ibias)" \
    "let vgs_ibias_v = v(ibias)" \
    "let vsg_vbp_v = $vdd - v(xdut.vbp)" \
    "let vgs_cmfb_v = v(cmfb)" \
    "let vgs_vcn_v = v(xdut.vcn)" \
    "let vsg_vcp_v = $vdd - v(xdut.vcp)" \
    "print bias_v vgs_ibias_v vsg_vbp_v vgs_cmfb_v vgs_vcn_v vsg_vcp_v" \
    "ac dec 20 1e3 1e9" \
    "let gain = db(v(outp) - v(outn))" \
    "meas ac ugf when gain=0" \
    "let ugf_mhz = ugf / 1e6" \
    "print ugf_mhz"] \n]
set open [run open [deck "predict: operating point and open loop" $body $control] \
    {bias_v vgs_ibias_v vsg_vbp_v vgs_cmfb_v vgs_vcn_v vsg_vcp_v ugf_mhz}]
biased predict $open

# Transconductance into outputs held at VCM, the CMFB gate where the
# operating point put it, so the held outputs carry no DC current
puts "predict: transconductance at $corner"
set body [join [list [dut $variant] [sources $spec] [phases phi2] \
    "Vinp inp 0 dc $vicm ac 0.5\nVinn inn 0 dc $vicm ac -0.5" \
    "Vcmfb cmfb 0 dc [dict get $open vgs_cmfb_v]" \
    "Voutp outp 0 dc $vcm" "Voutn outn 0 dc $vcm"] \n]
set control [join [list \
    [precise] \
    "op" \
    "let bias_v = v(ibias)" \
    "let held_ua = abs(i(voutp)) * 1e6" \
    "print bias_v held_ua" \
    "ac lin 1 1e3 1e3" \
    "let gm_us = abs(i(voutn) - i(voutp)) * 1e6" \
    "print gm_us"] \n]
set held [run held [deck "predict: transconductance" $body $control] {bias_v held_ua gm_us}]
biased predict $held

set simulated [dict create gm_us [dict get $held gm_us] ugf_mhz [dict get $open ugf_mhz]]
foreach key {vgs_ibias_v vsg_vbp_v vgs_cmfb_v vgs_vcn_v vsg_vcp_v} {
    dict set simulated $key [dict get $open $key]
}
set errors [::sweda::predict::errors $predicted $simulated]

figure gm_err_pct [dict get $errors gm_err_pct]
figure ugf_err_pct [dict get $errors ugf_err_pct]
figure vgs_err_mv [dict get $errors vgs_err_mv]
puts "vgs_worst_net: [dict get $errors vgs_worst_net]"
figure gm_us [dict get $simulated gm_us]
figure gm_predicted_us [dict get $predicted gm_us]
figure ugf_mhz [dict get $simulated ugf_mhz]
figure ugf_predicted_mhz [dict get $predicted ugf_mhz]
figure held_ua [dict get $held held_ua]
dict for {net gate} [::sweda::predict::gates] {
    set key [lindex $gate 0]
    figure $key [dict get $simulated $key]
    figure err_${net}_mv [dict get $errors err_${net}_mv]
}
