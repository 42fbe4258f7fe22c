# Integrator phases of the transistor-level modulator: each OTA's loop
# gain in each phase, from the modulator's own netlist held in that phase,
# and each OTA's settling in each phase, from a transient of the modulator

# Needs lib/sweda/bench.tcl and lib/sweda/density.tcl sourced first

namespace eval ::sweda::phases {
    namespace import ::sweda::bench::*
    namespace export flat_body study_body loop_gain_lines loop_deck settling worst

    # Frequencies of the loop-gain sweep, in Hz, and points per decade
    variable sweep_start 1e5
    variable sweep_stop 3e9
    variable sweep_points 40

    # Differential state at which each OTA's loop is taken, in V: small,
    # but enough that the comparator on the second OTA latches
    variable state_v 0.1

    # Settling bands, as shares of a phase's excursion
    variable bands {1e-3 1e-4}

    # A phase's settling is read up to its right-plate switch's gate
    # starting to fall, through this share of the supply. The switch's
    # channel charge starts to leave as soon as the gate falls: at half the
    # supply it had moved the held output by 1.5 mV at tt, and at 95% by
    # up to 7.8 mV against the final value that the trace's next sample,
    # 0.5 ns on, interpolates to.
    variable open_share 0.999
}

# Body of a cell's subcircuit as top-level lines
#
# Continuation lines are joined, comments dropped, VSS becomes ground and
# the other ports keep their names as top-level nodes.
proc ::sweda::phases::flat_body {text cell} {
    set lines {}
    foreach line [split $text \n] {
        if {[string match +* $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } elseif {![string match {\**} $line] && [string trim $line] ne ""} {
            lappend lines $line
        }
    }
    set inside 0
    set body {}
    set found 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt" && [lindex $words 1] eq $cell} {
            set inside 1
            set found 1
            continue
        }
        if {$inside && [string tolower [lindex $words 0]] eq ".ends"} {
            set inside 0
            continue
        }
        if {$inside} {
            lappend body [join [lmap word $words {expr {$word eq "VSS" ? "0" : $word}}] " "]
        }
    }
    if {!$found || $inside} {
        error "phases: no whole subcircuit $cell"
    }
    return $body
}

# The modulator's body with one OTA's inputs broken for loop injection
#
# OTA `stage`'s input pins INP and INN, which the cell wires to XkP and
# XkN, are moved to AkP and AkN; a 0 V source with half the differential
# AC drive, in antiphase on the two lines, joins each back (voltage
# injection), and a current source with half the drive flows into each
# network node (current injection). Each OTA's summing nodes also get a
# DC path: an inductor of 1 MH from its output shifted by VCM - VCMI less
# half the target state, open at every swept frequency, so that the DC
# point has the inputs at VCMI and the output at the target differential
# state. Each CMFB node gets the ideal CMFB through 1 MH, as the OTA's
# small-signal benches do.
proc ::sweda::phases::study_body {body stage vcm vicm state} {
    if {$stage ni {1 2}} {
        error "phases: no OTA $stage (1 or 2)"
    }
    foreach {name value} [list VCM $vcm VCMI $vicm state $state] {
        if {![finite $value]} {
            error "phases: $name '$value' is not a number"
        }
    }
    set result {}
    set broken 0
    foreach line $body {
        set words [split $line " "]
        if {[lindex $words 0] eq "Xota$stage"} {
            if {[lindex $words 3] ne "X${stage}P" || [lindex $words 4] ne "X${stage}N"} {
                error "phases: Xota$stage does not take its inputs from X${stage}P and X${stage}N"
            }
            lset words 3 A${stage}P
            lset words 4 A${stage}N
            set line [join $words " "]
            incr broken
        }
        lappend result $line
    }
    if {$broken != 1} {
        error "phases: the body holds $broken instances Xota$stage, not one"
    }
    set shift [expr {$vcm - $vicm}]
    set half [expr {$state / 2.0}]
    lappend result \
        "Vvp A${stage}P X${stage}P dc 0 ac 0.5" \
        "Vvn A${stage}N X${stage}N dc 0 ac 0.5 180" \
        "Iip 0 X${stage}P dc 0 ac 0" \
        "Iin 0 X${stage}N dc 0 ac 0 180"
    foreach k {1 2} {
        # X k N follows OUT k P: at DC the OTA's output is the target state
        lappend result \
            "Eservo${k}n servo${k}n 0 vol={v(OUT${k}P) - [format %.6g [expr {$shift + $half}]]}" \
            "Lservo${k}n servo${k}n X${k}N 1e6" \
            "Eservo${k}p servo${k}p 0 vol={v(OUT${k}N) - [format %.6g [expr {$shift - $half}]]}" \
            "Lservo${k}p servo${k}p X${k}P 1e6" \
            "Ecmfb$k cmfb${k}_ideal 0 vol={[cmfb_law IBIAS$k OUT${k}P OUT${k}N $vcm]}" \
            "Lcmfb$k cmfb${k}_ideal CMFB$k 1e6"
    }
    return $result
}

# Control lines of a loop gain by Middlebrook's double injection
#
# Two AC runs: the voltage sources drive (Tv = -vB / vA, v the
# differential voltage on the network side B and on the amplifier side A),
# then the current sources (Ti = iB / iA, the currents from the junction
# into each side); T = (Tv Ti - 1) / (Tv + Ti + 2). With one break, give
# the n-side names as "". Prints crossover_hz (T falling through 1),
# pm_deg (180 plus T's phase there) and gain_db (T at the sweep's start).
proc ::sweda::phases::loop_gain_lines {vp vn ip in ap an bp bn} {
    variable sweep_start
    variable sweep_stop
    variable sweep_points
    set sweep "ac dec $sweep_points $sweep_start $sweep_stop"
    if {$vn eq ""} {
        set va "v($ap)"
        set vb "v($bp)"
        set ia "(-i($vp))"
    } else {
        set va "(v($ap) - v($an))"
        set vb "(v($bp) - v($bn))"
        set ia "(i($vn) - i($vp))"
    }
    set lines [list $sweep "let tv = -$vb / $va" "alter @$vp\[acmag\] = 0" "alter @$ip\[acmag\] = [expr {$vn eq "" ? 1 : 0.5}]"]
    if {$vn ne ""} {
        lappend lines "alter @$vn\[acmag\] = 0" "alter @$in\[acmag\] = 0.5"
    }
    lappend lines $sweep \
        "let ia = $ia" \
        "let ti = (1 - ia) / ia" \
        "let loop = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)" \
        "let loop_db = db(loop)" \
        "let loop_deg = 180 / pi * cph(loop)" \
        "meas ac crossover_hz when loop_db=0 fall=1" \
        "meas ac loop_phase find loop_deg at=crossover_hz" \
        "let pm_deg = 180 + loop_phase" \
        "let gain_db = loop_db\[0\]" \
        "print pm_deg gain_db"
    return $lines
}

# Deck of one OTA's loop gain in one phase of the modulator
#
# The clock's master is held at VDD for phase 1 and at 0 for phase 2, so
# the XSPICE clock holds that phase's switches closed at the DC point;
# its latch holds a 0, so phase 2 closes the DN reference switches. Both
# integrators' resets are open.
proc ::sweda::phases::loop_deck {body stage phase vcm vicm vref ibias_ua} {
    variable state_v
    if {$phase ni {1 2}} {
        error "phases: no phase $phase (1 or 2)"
    }
    set clk [expr {$phase == 1 ? "{vdd}" : "0"}]
    # ngspice's node names ignore case, so the cell's VCM is the bench's vcm
    set lines [::sweda::density::supplies $vcm $vicm $vref $ibias_ua]
    lappend lines \
        "Vinp INP VCM dc 0" \
        "Vinn INN VCM dc 0" \
        "Vclk CLK 0 dc $clk" \
        "Vrst RST 0 dc 0" \
        "Vrstb RSTB 0 dc {vdd}"
    lappend lines {*}[study_body $body $stage $vcm $vicm $state_v]
    set control [list [precise] "op" \
        "print v(PHI1) v(PHI2) v(UP) v(DN) v(OUT1P,OUT1N) v(OUT2P,OUT2N) v(X${stage}P) v(X${stage}N)" \
        {*}[loop_gain_lines vvp vvn iip iin A${stage}P A${stage}N X${stage}P X${stage}N]]
    return [deck "phases: OTA $stage in phase $phase" [join $lines \n] [join $control \n]]
}

# Settling of one phase of one trace
#
# points: {time value ...}; start and stop: the phase's start and the
# instant its right-plate switch opens, in s. The excursion is the
# largest distance of the trace from its value at stop within the phase:
# the step of a transfer, or the dip of a held output that the next stage
# loads. Returns a dict: excursion; settle_BAND, the time after start at
# which the trace last lay farther than BAND times the excursion from its
# value at stop, for each of the bands; and bound, the change over the
# phase's last `tail` seconds over the excursion, which bounds the error
# left at stop when the trace settles as an exponential whose time
# constant is under 1.4 times the tail.
proc ::sweda::phases::settling {points start stop tail} {
    variable bands
    foreach {name value} [list start $start stop $stop tail $tail] {
        if {![finite $value]} {
            error "phases: $name '$value' is not a number"
        }
    }
    if {$stop <= $start || $tail <= 0 || $tail >= $stop - $start} {
        error "phases: no phase from $start to $stop s with a tail of $tail s"
    }
    set inside {}
    foreach {time value} $points {
        if {$time >= $start && $time <= $stop} {
            lappend inside $time $value
        }
    }
    if {[llength $inside] < 6} {
        error "phases: fewer than three samples from $start to $stop s"
    }
    set final [::sweda::bench::at $points $stop]
    set late [::sweda::bench::at $points [expr {$stop - $tail}]]
    set excursion 0.0
    foreach {time value} $inside {
        set excursion [expr {max($excursion, abs($value - $final))}]
    }
    if {$excursion == 0} {
        error "phases: the trace does not move from $start to $stop s"
    }
    set result [dict create excursion $excursion bound [expr {abs($final - $late) / $excursion}]]
    foreach band $bands {
        set last 0.0
        foreach {time value} $inside {
            if {abs($value - $final) > $band * $excursion} {
                set last [expr {$time - $start}]
            }
        }
        dict set result settle_$band $last
    }
    return $result
}

# The largest of each figure over the phases read: a dict of the same
# keys as each settling result
proc ::sweda::phases::worst {results} {
    if {![llength $results]} {
        error "phases: no phase was read"
    }
    set worst [lindex $results 0]
    foreach result [lrange $results 1 end] {
        if {[lsort [dict keys $result]] ne [lsort [dict keys $worst]]} {
            error "phases: settling results with other figures: [dict keys $result]"
        }
        dict for {key value} $result {
            dict set worst $key [expr {max([dict get $worst $key], $value)}]
        }
    }
    return $worst
}

package provide sweda::phases 0.1
