# Slew bench against the tail current over the output load

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests benchenv.tcl]
source [file join $root lib sweda bench.tcl]

set sizes_path [file join $root build ota c2p sizes.tcl]
if {![file exists $sizes_path]} {
    error "slew.test: no $sizes_path; make size writes it"
}
set sizes [source $sizes_path]
set spec [source [file join $root specs ota_c2p.tcl]]
set vicm [dict get $spec vicm]
set vcm [dict get $spec vcm]

# Take the stage capacitors and drive as benches/slew.tcl sets them, in F and V
set cin 1e-12
set cf 2e-12
set drive 4.4
set step [expr {$drive * $cin / $cf}]

# Bench figure as a number
proc Figure {figures key} {
    if {![dict exists $figures $key]} {
        error "slew.test: the bench printed no $key"
    }
    set value [dict get $figures $key]
    if {![::sweda::bench::finite $value]} {
        error "slew.test: the bench figure $key is not a number: '$value'"
    }
    return $value
}

# Tail current and gate capacitance of each half of the pair at DC
#
# The DC point is the one the stage starts from: phase 2 closed, inputs at
# VICM and the ideal CMFB holding the outputs at VCM.
proc PairPoint {} {
    set path $::env(SIGNOFF_NETLIST)
    set body [join [list [::sweda::bench::dut c2p] [::sweda::bench::sources $::spec] \
        [::sweda::bench::phases phi2] \
        "Vinp inp 0 dc $::vicm\nVinn inn 0 dc $::vicm" \
        [::sweda::bench::ideal_cmfb $::vcm inductor]] \n]
    set groups [dict create \
        tail_a [list id [::sweda::bench::devices $path sweda_ota_c2p pfet VBP {TAIL VDD}]] \
        cgg_p_f [list cgg [::sweda::bench::devices $path sweda_ota_c2p pfet INP {FOLDN TAIL}]] \
        cgg_n_f [list cgg [::sweda::bench::devices $path sweda_ota_c2p pfet INN {FOLDP TAIL}]]]
    set control [list [::sweda::bench::precise] op]
    dict for {key group} $groups {
        lassign $group parameter names
        set terms {}
        foreach name $names {
            lappend terms "abs(@m.xdut.$name.msky130_fd_pr__pfet_g5v0d10v5\[$parameter\])"
        }
        lappend control "let $key = [join $terms { + }]"
    }
    lappend control "print [join [dict keys $groups]]"
    set deck [::sweda::bench::deck "slew.test: tail current and pair capacitance" $body [join $control \n]]
    return [::sweda::bench::run pair $deck [dict keys $groups]]
}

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
    set deck [::sweda::bench::deck "slew.test: MIM capacitors" [join $lines \n] $control]
    return [::sweda::bench::run mim $deck {switch_f sense_f}]
}

# Band of the bench slew rate over the hand figure
#
# The hand figure puts the whole tail current into the output loads. In
# the bench the tail node follows the conducting gate back towards balance
# through the window, so its capacitance takes part of the tail current,
# and the cascode drain overlaps left out add about 1% of load. Both slow
# the bench. The pair's gate capacitance is read at balance and counted in
# full, while in the step the conducting half's gate-source charge rides on
# the tail, which can speed the bench by a few percent. Half or twice the
# rate lies far outside.
proc InBand {bench hand} {
    set ratio [expr {$bench / $hand}]
    return [expr {$ratio > 0.85 && $ratio < 1.05}]
}

# Run the slew bench
puts "slew.test: running the slew bench at tt"
bench_env slew_bench $sizes_path
set started [clock milliseconds]
set bench [bench_figures benches/slew.tcl c2p]
puts "slew.test: bench slew [dict get $bench slew_vus] V/us, rising [dict get $bench slew_rise_vus] and falling\
    [dict get $bench slew_fall_vus] V/us, steps [dict get $bench step_rise_v] and [dict get $bench step_fall_v] V,\
    [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]] s"

# Read the tail current and pair capacitance
puts "slew.test: tail current and pair gate capacitance at DC"
bench_env slew_pair $sizes_path
set pair [PairPoint]
set tail [dict get $pair tail_a]
set gate [expr {max([dict get $pair cgg_p_f], [dict get $pair cgg_n_f])}]

# Measure the kit MIM capacitors
puts "slew.test: MIM capacitors at tt"
bench_env slew_mim $sizes_path
set mim [Mim]
set switched [dict get $mim switch_f]
set sense [dict get $mim sense_f]

# Sum the load on each output
#
# The CMFB node stays still under a differential step, so the sense
# capacitor and, with phase 2 closed, the switched capacitor load each
# output to ground. Cf reaches ground through Cin and the pair's gate.
set feedback [expr {$cf * ($cin + $gate) / ($cf + $cin + $gate)}]
set load [expr {[dict get $spec cl_pf] * 1e-12 + $sense + $switched + $feedback}]

# Slew each output with half the tail current
set hand [expr {2.0 * ($tail / 2.0) / $load * 1e-6}]
puts "slew.test: tail [format %.2f [expr {$tail * 1e6}]] uA, pair gate [format %.1f [expr {$gate * 1e15}]] fF,\
    Csense [format %.1f [expr {$sense * 1e15}]] fF, Cs [format %.1f [expr {$switched * 1e15}]] fF,\
    feedback [format %.1f [expr {$feedback * 1e15}]] fF, load [format %.3f [expr {$load * 1e12}]] pF"
puts "slew.test: hand slew [format %.2f $hand] V/us, bench [dict get $bench slew_vus] V/us"

test slew-hand {slew_vus is within the band of the hand figure} -body {
    InBand [Figure $bench slew_vus] $hand
} -result 1

test slew-edges-hand {each edge's slew rate is within the band of the hand figure} -body {
    lmap key {slew_rise_vus slew_fall_vus} {InBand [Figure $bench $key] $hand}
} -result {1 1}

# The stage is symmetric and both steps start at the same clock phase
test slew-edges-agree {rising and falling slew rates agree within 2%} -body {
    set rise [Figure $bench slew_rise_vus]
    set fall [Figure $bench slew_fall_vus]
    expr {abs($rise - $fall) < 0.02 * min($rise, $fall)}
} -result 1

test slew-steps {the rising edge steps up and the falling edge down, each by Cin/Cf of the drive within 3%} -body {
    set rise [Figure $bench step_rise_v]
    set fall [Figure $bench step_fall_v]
    list [expr {$rise > 0}] [expr {$fall < 0}] \
        [expr {abs($rise - $step) < 0.03 * $step}] [expr {abs(-$fall - $step) < 0.03 * $step}]
} -result {1 1 1 1}

test slew-worse-edge {slew_vus is the slower of the two edges} -body {
    set slower [expr {min([Figure $bench slew_rise_vus], [Figure $bench slew_fall_vus])}]
    expr {abs([Figure $bench slew_vus] - $slower) < 1e-3}
} -result 1

test slew-band-factor-two {the band rejects half and twice the bench slew rate} -body {
    set slew [Figure $bench slew_vus]
    lmap factor {0.5 2.0} {InBand [expr {$factor * $slew}] $hand}
} -result {0 0}

test slew-figure-garbled {a missing or garbled bench figure fails} -body {
    set messages {}
    foreach figures {{} {slew_vus nan} {slew_vus 26.7V/us} {slew_vus {}}} {
        if {[catch {Figure $figures slew_vus} message]} {
            lappend messages [string match slew.test:* $message]
        } else {
            lappend messages passed
        }
    }
    set messages
} -result {1 1 1 1}

cleanupTests
