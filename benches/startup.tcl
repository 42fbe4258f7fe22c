# Power-up bench of the OTA

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib sweda bench.tcl]
namespace import ::sweda::bench::*

set variant [variant startup $argv]
set spec [spec $variant]
set period [period $spec]
set vdd [setting VDD]
set vicm [dict get $spec vicm]
set vcm [dict get $spec vcm]
set ibias [dict get $spec ibias_ua]

# Clock cycles after each ramp, the start-up cycles of the density bench
set cycles 64
set ramps [list fast 1000 slow [slow_ramp [sizes $variant] $period]]

# Tail devices, read from the netlist because extraction renumbers them
set tails [devices [setting NETLIST] sweda_ota_$variant pfet vbp {tail vdd}]
set probes {}
foreach tail $tails {
    lappend probes "@m.xdut.$tail.msky130_fd_pr__pfet_g5v0d10v5\[id\]"
}
set tail_sum "([join [lmap probe $probes {string cat "abs($probe)"}] { + }]) * 1e6"

# Tail current at the DC point, the ideal CMFB holding VCM
puts "startup: DC operating point"
set body [join [list [dut $variant] [sources $spec] [phases phi2] \
    "Vinp inp 0 dc $vicm\nVinn inn 0 dc $vicm" \
    [ideal_cmfb $vcm inductor]] \n]
set control [join [list \
    [precise] \
    "op" \
    "let bias_v = v(ibias)" \
    "let tail_ua = $tail_sum" \
    "print bias_v tail_ua"] \n]
set dc [run dc [deck "startup: DC operating point" $body $control] {bias_v tail_ua}]
biased startup $dc
set tail_dc [dict get $dc tail_ua]

# Ramps from zero
#
# Every node starts at 0 V. The references and clocks are taken from the
# ramped supply, as on the chip, so that no pin is driven above VDD.
set worst_bias 0.0
set worst_cm 0.0
foreach {name ramp} $ramps {
    puts "startup: $name ramp of [expr {$ramp / 1000.0}] us"
    set total [expr {int(ceil($ramp / $period)) + $cycles}]
    set stop [expr {$total * $period}]
    set end [expr {($total - 0.5) * $period}]
    set body [join [list [dut $variant] \
        "Vdd vdd 0 pwl(0 0 ${ramp}n {vdd})" \
        "Ib vdd ibias pwl(0 0 ${ramp}n ${ibias}u)" \
        "Evcm vcm 0 vdd 0 [expr {$vcm / $vdd}]" \
        "Einp inp 0 vdd 0 [expr {$vicm / $vdd}]" \
        "Einn inn 0 vdd 0 [expr {$vicm / $vdd}]" \
        "Cloadp outp 0 [dict get $spec cl_pf]p" \
        "Cloadn outn 0 [dict get $spec cl_pf]p" \
        [supplied_clocks $spec vdd]] \n]
    set control [join [list \
        "save v(outp) v(outn) v(ibias) [join $probes]" \
        [transient $stop uic] \
        "meas tran bias_v find v(ibias) at=${end}n" \
        "let tail_now = $tail_sum" \
        "meas tran tail_ua find tail_now at=${end}n" \
        "let vocm = (v(outp) + v(outn)) / 2" \
        "wrdata $name.txt vocm"] \n]
    set run [run $name [deck "startup: $name ramp" $body $control] {bias_v tail_ua}]

    # Errors at the end of the run
    set level [settled_cm [samples [file join [setting DIR] $name.txt]] $period $total]
    set bias_err [expr {abs([dict get $run tail_ua] - $tail_dc) / $tail_dc * 100.0}]
    set cm_err [expr {abs($level - $vcm) * 1e3}]
    puts "startup: $name ramp ends with the tail at [format %.2f [dict get $run tail_ua]] uA\
        and the output common mode at [format %.4f $level] V"
    figure tail_${name}_ua [dict get $run tail_ua]
    figure cm_${name}_v $level
    set worst_bias [expr {max($worst_bias, $bias_err)}]
    set worst_cm [expr {max($worst_cm, $cm_err)}]
}

figure startup_bias_err_pct $worst_bias
figure startup_cm_err_mv $worst_cm
figure tail_dc_ua $tail_dc
