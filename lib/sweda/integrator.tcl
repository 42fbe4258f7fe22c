# The OTA in its integrator phases: figures for the behavioural loop

# Needs lib/sweda/bench.tcl and lib/sweda/loop.tcl sourced first

namespace eval ::sweda::integrator {
    namespace import ::sweda::bench::*
    namespace export modulator_spec vref phase_network sampling_noise ota_noise measure

    variable pi [expr {acos(-1.0)}]
}

# Spec dict of the modulator, with the keys the loop bench reads
proc ::sweda::integrator::modulator_spec {} {
    set path [file join specs modulator.tcl]
    if {![file exists $path]} {
        error "integrator: no modulator spec $path"
    }
    set spec [uplevel #0 [list source $path]]
    foreach key {fs_hz band_hz c1_pf c2_pf nonoverlap_ns cin_pf cout_pf record records startup
            tone_bin c1_w_um c1_l_um c2_units switch_wn_um switch_wp_um switch_l_um} {
        if {![dict exists $spec $key] || ![finite [dict get $spec $key]]} {
            error "integrator: $path has no number $key"
        }
    }
    return $spec
}

# VREF in V differential, from the budget's OTA limits
proc ::sweda::integrator::vref {} {
    set path [file join build budget ota_limits.tcl]
    if {![file exists $path]} {
        error "integrator: no $path; make budget writes it"
    }
    set limits [uplevel #0 [list source $path]]
    if {![dict exists $limits vref_v] || ![finite [dict get $limits vref_v]] || [dict get $limits vref_v] <= 0} {
        error "integrator: $path has no positive vref_v"
    }
    return [dict get $limits vref_v]
}

# Feedback factor and external load per output in each phase, as the
# budget takes them: phase 2 integrates through C2 with C1 and Cp at the
# summing node; in phase 1 the next integrator's C1 samples the output
# and C2 sees Cp alone. Capacitances in F; the OTA's own output
# capacitance is in its netlist.
proc ::sweda::integrator::phase_network {c1 c2 cp cnext} {
    foreach {name value} [list C1 $c1 C2 $c2 Cnext $cnext] {
        if {![finite $value] || $value <= 0} {
            error "integrator: $name '$value' is not a positive capacitance"
        }
    }
    if {![finite $cp] || $cp < 0} {
        error "integrator: Cp '$cp' is not a capacitance at or above 0"
    }
    return [dict create \
        beta2 [expr {$c2 / ($c1 + $c2 + $cp)}] \
        load2 [expr {$c2 * ($c1 + $cp) / ($c1 + $c2 + $cp)}] \
        beta1 [expr {$c2 / ($c2 + $cp)}] \
        load1 [expr {$cnext + $c2 * $cp / ($c2 + $cp)}]]
}

# Sampled kT/C noise of the first integrator's switches and C1
#
# The on-resistance of each transmission gate comes from an operating
# point with 1 mV across it at its signal level: the left plate's switch
# at the input common mode in phase 1 and at the higher-resistance
# reference level in phase 2, the right plate's at the OTA's input common
# mode. Each closed switch then becomes a resistor of that value, since
# the kit's fully-on nfet_g5v0d10v5 has negative thermal noise, and
# .noise across the kit MIM capacitor of C1's drawn size gives the noise
# sampled on one side in each phase. Returns a dict with C1, C2, the
# on-resistances and ktc_v2, the differential sum of both phases.
proc ::sweda::integrator::sampling_noise {bench spec modulator vref} {
    set vcm [dict get $spec vcm]
    set vicm [dict get $spec vicm]
    set w [dict get $modulator c1_w_um]
    set l [dict get $modulator c1_l_um]
    set wn [dict get $modulator switch_wn_um]
    set wp [dict get $modulator switch_wp_um]
    set ls [dict get $modulator switch_l_um]
    set levels [dict create left1 $vcm left2_low [expr {$vcm - $vref / 4.0}] \
        left2_high [expr {$vcm + $vref / 4.0}] right $vicm]
    set lines [list \
        ".subckt sweda_loop_tgate a b vdd" \
        "Xn a vdd b 0 sky130_fd_pr__nfet_g5v0d10v5 w=$wn l=$ls" \
        "Xp a 0 b vdd sky130_fd_pr__pfet_g5v0d10v5 w=$wp l=$ls" \
        ".ends" \
        "Vdd vdd 0 {vdd}"]
    dict for {name level} $levels {
        lappend lines "V${name}_a ${name}_a 0 dc [format %.6f [expr {$level + 0.5e-3}]]" \
            "V${name}_b ${name}_b 0 dc [format %.6f [expr {$level - 0.5e-3}]]" \
            "X$name ${name}_a ${name}_b vdd sweda_loop_tgate"
    }

    # C1 and C2 as drawn, C2 in units of C1
    lappend lines "Vcap cap 0 dc 0 ac 1" \
        "Vc1 cap c1 dc 0" "XC1 c1 0 sky130_fd_pr__cap_mim_m3_1 w=$w l=$l" \
        "Vc2 cap c2 dc 0"
    for {set unit 1} {$unit <= [dict get $modulator c2_units]} {incr unit} {
        lappend lines "XC2_$unit c2 0 sky130_fd_pr__cap_mim_m3_1 w=$w l=$l"
    }

    # One side of the sampling network in one phase
    lappend lines "Vsample drive 0 dc 0 ac 1" "Rleft drive plate 1k" \
        "XCs plate summing sky130_fd_pr__cap_mim_m3_1 w=$w l=$l" "Rright summing 0 1k"

    # Vectors belong to the plot of their run, so each on-resistance is
    # kept in a variable for the noise runs; .noise does not run with KLU
    set control [list [precise] "op"]
    dict for {name level} $levels {
        lappend control "let ron_$name = 1e-3 / abs(i(v${name}_a))" "print ron_$name"
    }
    lappend control \
        "set ron_left1 = \"\$&ron_left1\"" \
        "set ron_right = \"\$&ron_right\"" \
        "set ron_left2 = \"\$&ron_left2_low\"" \
        "if ron_left2_high > ron_left2_low" \
        "set ron_left2 = \"\$&ron_left2_high\"" \
        "end" \
        "ac lin 1 1e6 1e6" \
        "let c1_f = abs(imag(i(vc1))) / (2 * pi * 1e6)" \
        "let c2_f = abs(imag(i(vc2))) / (2 * pi * 1e6)" \
        "print c1_f c2_f"
    lappend control "option sparse"
    foreach phase {1 2} {
        lappend control \
            "alter rleft = \$ron_left$phase" \
            "alter rright = \$ron_right" \
            "noise v(plate, summing) vsample dec 20 1 1e12" \
            "let sampled_$phase = onoise_total * onoise_total" \
            "print sampled_$phase"
    }
    set text [deck "$bench: kT/C of the sampling network" [join $lines \n] [join $control \n]]
    set figures [run sampling $text {ron_left1 ron_left2_low ron_left2_high ron_right c1_f c2_f sampled_1 sampled_2}]
    set result [dict create \
        c1_f [dict get $figures c1_f] \
        c2_f [dict get $figures c2_f] \
        ron_left1 [dict get $figures ron_left1] \
        ron_left2 [expr {max([dict get $figures ron_left2_low], [dict get $figures ron_left2_high])}] \
        ron_right [dict get $figures ron_right]]
    foreach key {c1_f c2_f ron_left1 ron_left2 ron_right} {
        if {![finite [dict get $result $key]] || [dict get $result $key] <= 0} {
            error "$bench: the sampling network's $key is not a positive number: '[dict get $result $key]'"
        }
    }
    set sampled {}
    foreach phase {1 2} {
        set value [dict get $figures sampled_$phase]
        if {![finite $value] || $value <= 0} {
            error "$bench: the phase $phase noise of the sampling network is not a positive number: '$value'"
        }
        lappend sampled $value
    }
    dict set result ktc_v2 [expr {2.0 * ([lindex $sampled 0] + [lindex $sampled 1])}]
    return $result
}

# Input-referred noise of the OTA with the CMFB switches open
#
# Returns {f density ...} in V/rtHz from 10 Hz to 100 MHz. The ideal
# CMFB holds the output common mode at the clocked level through 1 MH,
# open at every frequency of the run.
proc ::sweda::integrator::ota_noise {bench variant spec vocm load} {
    set vicm [dict get $spec vicm]
    set body [join [list [dut $variant] [sources $spec 0 [expr {$load * 1e12}]] [phases none] \
        "Vicm icm 0 dc $vicm" "Vid vid 0 dc 0 ac 1" \
        "Einp inp icm vid 0 0.5" "Einn inn icm vid 0 -0.5" \
        [ideal_cmfb $vocm inductor]] \n]
    set folder [setting DIR]
    set control [join [list \
        [precise] \
        "op" \
        "let bias_v = v(ibias)" \
        "print bias_v" \
        "option sparse" \
        "noise v(outp, outn) vid dec 20 10 1e8" \
        "setplot noise1" \
        "wrdata spectrum.txt inoise_spectrum" \
        "let points = length(inoise_spectrum)" \
        "print points"] \n]
    set figures [run noise [deck "$bench: input-referred noise of the OTA" $body $control] {bias_v points}]
    biased $bench $figures
    set spectrum [samples [file join $folder spectrum.txt]]
    if {[llength $spectrum] != 2 * [dict get $figures points]} {
        error "$bench: spectrum.txt holds [expr {[llength $spectrum] / 2}] points, not [dict get $figures points]"
    }
    return $spectrum
}

# Every figure the loop needs at this corner, and the figures to print
proc ::sweda::integrator::measure {bench variant} {
    variable pi
    set spec [spec $variant]
    set modulator [modulator_spec]
    set vref [vref]
    set fs [dict get $modulator fs_hz]
    set band [dict get $modulator band_hz]
    set osr [expr {$fs / (2.0 * $band)}]
    set low [expr {1.5 * $fs / [dict get $modulator record]}]
    set cp [expr {[dict get $modulator cin_pf] * 1e-12}]
    set cout [expr {[dict get $modulator cout_pf] * 1e-12}]
    set temp [setting TEMP]

    # Capacitors, switches and the kT/C check
    puts "$bench: kT/C of the sampling network"
    set sampling [sampling_noise $bench $spec $modulator $vref]
    set c1 [dict get $sampling c1_f]
    set c2 [dict get $sampling c2_f]
    set ratio [::sweda::loop::ktc_check [::sweda::loop::ktc_ratio [dict get $sampling ktc_v2] $c1 $temp]]

    # Clocked common mode and switched-capacitor load, as in ac, and the
    # loop gain in each phase: the open loop with the phase's load on each
    # output and the CMFB switches of that phase closed, times the
    # feedback factor
    puts "$bench: clocked CMFB, switched-capacitor load, the loop gain in each phase and the coarse walk of the swing"
    set network [phase_network $c1 $c2 $cp $c1]
    set responses {}
    foreach phase {1 2} {
        lappend responses phase$phase phi$phase [dict get $network beta$phase] \
            [expr {[dict get $network load$phase] * 1e12}]
    }
    set point [operating $bench $variant $spec 96 $responses 1]
    set vocm [dict get $point level]
    set cycles [dict get $point cycles]
    set resistance [dict get $point resistance]
    set gain_db [dict get $point responses phase2 gain_db]
    foreach phase {1 2} {
        set crossover$phase [dict get $point responses phase$phase crossover]
        set pm$phase [dict get $point responses phase$phase pm_deg]
    }

    # Slew in the first integrator's stage, phase 2, rising and falling;
    # phase 1 scaled by the loads with the budget's OTA output capacitance.
    # A 5 ns step puts four points in each edge's 20% to 80% at 65 V/us,
    # enough for a figure that only has to show the loop settles.
    puts "$bench: slew of the integrator stage"
    lassign [slew_stage $bench $variant $spec [expr {$c1 * 1e12}] [expr {$c2 * 1e12}] 4.4 0 5] rising falling
    set slew2 [expr {[slew_of $rising $falling 2.0] * 1e6}]
    set slew1 [expr {$slew2 * ([dict get $network load2] + $cout) / ([dict get $network load1] + $cout)}]

    # Clipping at the swing, walked as the swing bench walks it, within
    # 50 mV of Vd, so the clip level is known within 25 mV
    puts "$bench: swing at the clocked common mode"
    lassign [swing_walk $bench $variant $spec $vocm $resistance [dict get $spec gain_db] 0.05 6 [dict get $point coarse]] plus minus
    set swing [swing_of $plus $minus]

    # OTA noise
    puts "$bench: input-referred noise of the OTA"
    set spectrum [ota_noise $bench $variant $spec $vocm [dict get $network load2]]
    set band_v2 [::sweda::loop::band_power $spectrum $low $band]
    set white [::sweda::loop::white_floor $spectrum 1e5 [expr {$crossover2 / 10.0}]]
    set flicker [expr {max(0.0, $band_v2 - $white * ($band - $low))}]
    set fold [::sweda::loop::fold $crossover2 $c1 $cp $fs]
    set noise [::sweda::loop::noise_v2 [dict get $sampling ktc_v2] $osr $white $fold $band $flicker]

    # Loop figures
    set gain [expr {pow(10.0, $gain_db / 20.0)}]
    lassign [::sweda::loop::leak $gain $c1 $c2 $cp] p g
    set half [expr {0.5 / $fs}]
    set values [dict create \
        fs_hz $fs vref_v $vref p1 $p g1 $g p2 $p g2 $g \
        settle_s [expr {$half - [dict get $modulator nonoverlap_ns] * 1e-9}] \
        tau1_s [expr {1.0 / (2.0 * $pi * $crossover1)}] \
        tau2_s [expr {1.0 / (2.0 * $pi * $crossover2)}] \
        slew1_vps $slew1 slew2_vps $slew2 \
        kick [expr {$c1 / ($c1 + $c2 * $cp / ($c2 + $cp) + $cout)}] \
        clip_v [expr {$swing / 2.0}] \
        white_rms_v [expr {sqrt(([dict get $noise ktc_v2] + [dict get $noise white_v2]) * $osr)}] \
        flicker_amp_v [::sweda::loop::flicker_amplitude $flicker $low $band] \
        dither_rms_v 0.0]

    set printed [dict create \
        ktc_ratio $ratio \
        noise_v2 [dict get $noise total_v2] \
        ktc_band_v2 [dict get $noise ktc_v2] \
        white_band_v2 [dict get $noise white_v2] \
        flicker_band_v2 [dict get $noise flicker_v2] \
        white_nv [expr {sqrt($white) * 1e9}] \
        gain_db $gain_db \
        ugf1_mhz [expr {$crossover1 / 1e6}] pm1_deg $pm1 \
        ugf2_mhz [expr {$crossover2 / 1e6}] pm2_deg $pm2 \
        slew_vus [expr {$slew2 / 1e6}] \
        swing_vpp $swing \
        c1_pf [expr {$c1 * 1e12}] c2_pf [expr {$c2 * 1e12}] \
        ron_left1_ohm [dict get $sampling ron_left1] \
        ron_left2_ohm [dict get $sampling ron_left2] \
        ron_right_ohm [dict get $sampling ron_right] \
        cm_clocked_v $vocm cm_cycles $cycles]
    return [dict create values $values printed $printed modulator $modulator]
}

package provide sweda::integrator 0.1
