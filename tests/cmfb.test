# CMFB bench against charge sharing and switch charge

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests benchenv.tcl]
source [file join $root lib sweda bench.tcl]

set sizes_path [file join $root build ota c2p sizes.tcl]
if {![file exists $sizes_path]} {
    error "cmfb.test: no $sizes_path; make size writes it"
}
set sizes [source $sizes_path]
set spec [source [file join $root specs ota_c2p.tcl]]
set vcm [dict get $spec vcm]
set vicm [dict get $spec vicm]

# Kit MIM capacitance of both CMFB sizes at 1 MHz, in F
proc Mim {} {
    set lines {}
    foreach key {c_switch c_sense} {
        lappend lines \
            "X$key top_$key 0 sky130_fd_pr__cap_mim_m3_1 w=[dict get $::sizes $key w] l=[dict get $::sizes $key l]" \
            "V$key top_$key 0 dc 0 ac 1"
    }
    set control [join [list \
        "ac lin 1 1meg 1meg" \
        "let switch_f = mag(i(vc_switch)) / (2 * pi * 1e6)" \
        "let sense_f = mag(i(vc_sense)) / (2 * pi * 1e6)" \
        "print switch_f sense_f"] \n]
    set deck [::sweda::bench::deck "cmfb.test: MIM capacitors" [join $lines \n] $control]
    return [::sweda::bench::run mim $deck {switch_f sense_f}]
}

# DC levels of CMFB and IBIAS with the outputs held at VCM
proc Balance {} {
    set body [join [list [::sweda::bench::dut c2p] [::sweda::bench::sources $::spec] \
        [::sweda::bench::phases phi2] \
        "Vinp inp 0 dc $::vicm\nVinn inn 0 dc $::vicm" \
        "Ehold cmfb 0 vol={v(ibias) + 1000 * ((v(outp) + v(outn)) / 2 - $::vcm)}"] \n]
    set control "op\nlet cmfb_v = v(cmfb)\nlet ibias_v = v(ibias)\nprint cmfb_v ibias_v"
    set deck [::sweda::bench::deck "cmfb.test: DC balance of the sinks" $body $control]
    return [::sweda::bench::run balance $deck {cmfb_v ibias_v}]
}

# Charge one side's switched capacitor brings to CMFB
#
# Each copy holds CMFB and its output at fixed levels, so only the two
# capacitor plates float. Returns the net charge per cycle and the charge
# s4 leaves on CMFB as it opens, one pair per output level.
proc SwitchCharge {cmfb ibias levels} {
    set period [::sweda::bench::period $::spec]
    set half [expr {[::sweda::bench::setting VDD] / 2.0}]
    set nfet "sky130_fd_pr__nfet_g5v0d10v5 w=[dict get $::sizes switch_n w] l=[dict get $::sizes switch_n l] nf=1"
    set pfet "sky130_fd_pr__pfet_g5v0d10v5 w=[dict get $::sizes switch_p w] l=[dict get $::sizes switch_p l] nf=1"
    set mim "sky130_fd_pr__cap_mim_m3_1 w=[dict get $::sizes c_switch w] l=[dict get $::sizes c_switch l]"
    set lines [list "Vdd vdd 0 {vdd}" "Vcm vcm 0 $::vcm" "Vib ib 0 $ibias" [::sweda::bench::clocks $::spec]]

    # Build a copy per output level
    set copy 0
    foreach level $levels {
        incr copy
        lappend lines "Vout$copy out$copy 0 $level" "Vcmfb$copy cmfb$copy 0 $cmfb"
        set index 0
        foreach {plate node phase} [list left$copy vcm phi1 left$copy out$copy phi2 \
                right$copy ib phi1 right$copy cmfb$copy phi2] {
            incr index
            lappend lines "Xn${copy}_$index $plate $phase $node 0 $nfet" \
                "Xp${copy}_$index $plate ${phase}b $node vdd $pfet"
        }
        lappend lines "Xc$copy right$copy left$copy $mim"
    }

    # Measure cycles 2 to 6 and the fourth opening of s4
    set from [expr {2 * $period}]
    set to [expr {6 * $period}]
    set control [list "tran 0.1n [expr {7 * $period}]n" \
        "meas tran s4_fall when v(phi2)=$half fall=4" \
        "meas tran phi1_rise when v(phi1)=$half rise=5" \
        "let window_start = s4_fall - 5e-9" \
        "let window_end = (s4_fall + phi1_rise) / 2"]
    set names {}
    for {set copy 1} {$copy <= [llength $levels]} {incr copy} {
        lappend control \
            "meas tran net$copy integ i(vcmfb$copy) from=${from}n to=${to}n" \
            "meas tran open$copy integ i(vcmfb$copy) from=\$&window_start to=\$&window_end" \
            "let cycle$copy = net$copy / 4"
        lappend names cycle$copy open$copy
    }
    lappend control "print [join $names]"
    set deck [::sweda::bench::deck "cmfb.test: CMFB switch charge" [join $lines \n] [join $control \n]]
    set figures [::sweda::bench::run charge $deck $names]
    set result {}
    for {set copy 1} {$copy <= [llength $levels]} {incr copy} {
        lappend result [dict get $figures cycle$copy] [dict get $figures open$copy]
    }
    return $result
}

# Run the cmfb bench
puts "cmfb.test: running the cmfb bench at tt"
bench_env cmfb_bench $sizes_path
set bench [bench_figures benches/cmfb.tcl c2p]
set measured [expr {([dict get $bench cm_settled_v] - $vcm) * 1e3}]
puts "cmfb.test: bench settles in [dict get $bench cm_settle_cycles] cycles, output common mode [dict get $bench cm_settled_v] V"

# Measure the kit MIM capacitors
puts "cmfb.test: MIM capacitors at tt"
bench_env cmfb_mim $sizes_path
set mim [Mim]
set switched [dict get $mim switch_f]
set sense [dict get $mim sense_f]

# Estimate the settling from charge sharing
set share [expr {$switched / ($switched + $sense)}]
set estimate [expr {log(0.01) / log(1.0 - $share)}]
puts "cmfb.test: Cs [format %.2f [expr {$switched * 1e15}]] fF, Csense [format %.2f [expr {$sense * 1e15}]] fF,\
    [format %.3f $share] of the error per cycle, [format %.1f $estimate] cycles to 1%"

# Predict the settled error
#
# The output settles where the switched capacitor brings CMFB no net charge
# over a cycle, and the copy of one side's switches and capacitor, with CMFB
# at the DC level the sinks need, gives that output level in phase 2 with
# the sink mismatch and the switch charge both in it. The charge s4 leaves
# on CMFB as it opens then lowers the output through phase 1 by that charge
# over Csense, and the bench reads the level after phase 1.
puts "cmfb.test: DC balance and switch charge at tt"
bench_env cmfb_balance $sizes_path
set balance [Balance]
set cmfb [dict get $balance cmfb_v]
set ibias [dict get $balance ibias_v]
set ideal [expr {$vcm + $cmfb - $ibias}]
set low [expr {$ideal - 0.05}]
set high [expr {$ideal + 0.05}]
bench_env cmfb_charge $sizes_path
lassign [SwitchCharge $cmfb $ibias [list $low $high]] cycle_low open_low cycle_high open_high
set fraction [expr {$cycle_low / ($cycle_low - $cycle_high)}]
set phase2 [expr {$low + $fraction * ($high - $low)}]
set opening [expr {$open_low + $fraction * ($open_high - $open_low)}]
set predicted [expr {($phase2 - $opening / $sense - $vcm) * 1e3}]
puts "cmfb.test: CMFB [format %.1f [expr {($cmfb - $ibias) * 1e3}]] mV over IBIAS,\
    phase 2 at [format %.1f [expr {($phase2 - $vcm) * 1e3}]] mV, s4 leaves [format %.2f [expr {$opening * 1e15}]] fC"
puts "cmfb.test: settled error bench [format %.2f $measured] mV, predicted [format %.2f $predicted] mV"

test cmfb-settle {bench settling within 30% of the charge-sharing estimate} -body {
    set ratio [expr {[dict get $bench cm_settle_cycles] / $estimate}]
    expr {$ratio > 0.7 && $ratio < 1.3}
} -result 1

test cmfb-error-magnitude {cm_error_mv is the settled level less VCM in magnitude} -body {
    expr {abs([dict get $bench cm_error_mv] - abs($measured)) < 0.02}
} -result 1

# Band of 30%, so a factor of 2 either way or a sign flip fails
test cmfb-error-signed {settled error within 30% of the switch-charge balance, sign included} -body {
    set ratio [expr {$measured / $predicted}]
    expr {$ratio > 0.7 && $ratio < 1.3}
} -result 1

# Settling counts of the cmfb bench from a hand calculation and from its run
#
# The hand count is the first n from 32 at which a level that settles with
# the charge-sharing time constant tau from an error e0 passes the settled
# check: the two 16-cycle means differ by
# e0 (tau/16) (1 - exp(-16/tau))^2 exp(-(n - 32)/tau), against 0.5 mV.
# The run's count is the first n at which its own data pass settled_cm.
proc HandCycles {e0 tau} {
    set first [expr {$e0 * $tau / 16.0 * pow(1.0 - exp(-16.0 / $tau), 2)}]
    return [expr {32.0 + max(0.0, $tau * log($first / 0.5e-3))}]
}

proc RunCycles {points period from to} {
    for {set cycles [expr {$from + 32}]} {$cycles <= $to} {incr cycles} {
        if {![catch {::sweda::bench::settled_cm $points $period $cycles}]} {
            return [expr {$cycles - $from}]
        }
    }
    error "cmfb.test: the level did not settle between cycles $from and $to"
}

set tau [expr {-1.0 / log(1.0 - $share)}]
set period [::sweda::bench::period $spec]
set points [::sweda::bench::samples [file join $root build tests cmfb_bench cmstep.txt]]
set before_hand [HandCycles [expr {abs($measured) * 1e-3}] $tau]
set before_run [RunCycles $points $period 0 64]
set after_hand [HandCycles 0.1 $tau]
set after_run [RunCycles $points $period 64 128]
puts "cmfb.test: tau [format %.2f $tau] cycles; before the step a hand count of [format %.1f $before_hand] cycles\
    and $before_run in the run; after it [format %.1f $after_hand] and $after_run"

test cmfb-count-before {the settling before the step within 1.5 times its hand count, either way} -body {
    set ratio [expr {$before_run / $before_hand}]
    expr {$ratio > 1 / 1.5 && $ratio < 1.5}
} -result 1

test cmfb-count-after {the settling after the step within 1.5 times its hand count, either way} -body {
    set ratio [expr {$after_run / $after_hand}]
    expr {$ratio > 1 / 1.5 && $ratio < 1.5}
} -result 1

test cmfb-counts-hold {the bench's 64 cycles before the step and 64 after hold both hand counts at the rows' limits} -body {
    list [expr {[HandCycles 0.030 [expr {32.0 / log(100.0)}]] <= 64}] [expr {[HandCycles 0.1 [expr {32.0 / log(100.0)}]] <= 64}]
} -result {1 1}

cleanupTests
