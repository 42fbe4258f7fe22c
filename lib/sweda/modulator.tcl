# Modulator cells: switch, clock and comparator benches

# Needs lib/sweda/bench.tcl sourced first

namespace eval ::sweda::modulator {
    namespace import ::sweda::bench::*
    namespace export signal_range ron_peak crossings switch_events window phase_gap least \
        decisions wrong_bits flip_level traces clock_timing comparator_figures tgate_deck clock_deck comparator_deck comparator_input \
        cell_path

    # Share of the supply within which a switch's gate counts as off, or
    # as just turning on: an nfet gate under 10%, a pfet gate over 90%
    variable off_share 0.1

    # The second OTA's output as the comparator sees it in phase 1: its
    # closed-loop resistance 1/(beta gm) and its load, from the budget's
    # phase 1 figures (beta 0.909, gm 155 uS, load 1.66 pF)
    variable source_ohm 7.1e3
    variable source_pf 1.66

    # Comparator bench: cycles before the first counted decision, cycles
    # of alternating input, and the ramp's half span and step
    variable warmup 2
    variable alternating 8
    variable ramp_mv 30
    variable step_mv 1

    # Outputs of the clock cell in port order, with the level that closes
    # each one's switches; BIT and BITB drive no switch
    variable clock_outputs {
        phi1 high phi1b low phi1d high phi1db low phi2 high phi2b low phi2d high phi2db low
        up high upb low dn high dnb low
    }

    # Vectors of the clock bench's traces
    variable clock_names {clk cmp phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db up upb dn dnb bit bitb}

    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
}

# Path of a cell in the project's cells folder
proc ::sweda::modulator::cell_path {name} {
    variable root
    return [file join $root cells $name.spice]
}

# Columns of a wrdata file of several vectors: a dict of {time value ...}
#
# ngspice writes the scale before each vector, so a line holds twice as
# many fields as there are names.
proc ::sweda::modulator::traces {path names} {
    if {![file exists $path]} {
        error "modulator: no data file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set count [llength $names]
    set result {}
    foreach name $names {
        dict set result $name {}
    }
    set lines 0
    foreach line [split [string trim $text] \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2 * $count} {
            error "modulator: garbled line in $path: $line"
        }
        foreach {time value} $fields name $names {
            if {![finite $time] || ![finite $value]} {
                error "modulator: garbled line in $path: $line"
            }
            dict lappend result $name $time $value
        }
        incr lines
    }
    if {$lines < 2} {
        error "modulator: $path holds $lines lines, too few for a trace"
    }
    return $result
}

# A figure rounded to a millionth of its unit, so that rounding residue
# of the ramp's levels prints as zero
proc ::sweda::modulator::Round {value} {
    return [expr {round($value * 1e6) / 1e6}]
}

# Levels that the integrators' switches see, lowest and highest, in V
#
# The widest range is the second integrator's sampling switch, which
# follows the first OTA's output over its whole differential swing, VCM
# plus or minus a quarter of the swing in Vpp. The input, reference and
# right-plate levels all lie inside it.
proc ::sweda::modulator::signal_range {vcm swing_vpp vdd} {
    foreach {name value} [list VCM $vcm swing $swing_vpp VDD $vdd] {
        if {![finite $value] || $value <= 0} {
            error "modulator: $name '$value' is not a positive number"
        }
    }
    set low [expr {$vcm - $swing_vpp / 4.0}]
    set high [expr {$vcm + $swing_vpp / 4.0}]
    if {$low <= 0 || $high >= $vdd} {
        error "modulator: the signal range [format %.3f $low] to [format %.3f $high] V leaves the supply"
    }
    return [list $low $high]
}

# Largest on-resistance within a range of levels: {ohm level}
#
# The points are level and resistance pairs of a sweep, which must reach
# both ends of the range. Of equal values the first is kept.
proc ::sweda::modulator::ron_peak {points low high} {
    if {[llength $points] < 4 || [llength $points] % 2} {
        error "modulator: the on-resistance sweep has no points or an odd count"
    }
    set margin 1e-6
    set levels {}
    foreach {level ron} $points {
        if {![finite $level] || ![finite $ron] || $ron <= 0} {
            error "modulator: garbled on-resistance point '$level $ron'"
        }
        lappend levels $level
    }
    set levels [lsort -real $levels]
    if {[lindex $levels 0] > $low + $margin || [lindex $levels end] < $high - $margin} {
        error "modulator: the sweep from [lindex $levels 0] to [lindex $levels end] V does not cover $low to $high V"
    }
    set peak {}
    foreach {level ron} $points {
        if {$level < $low - $margin || $level > $high + $margin} {
            continue
        }
        if {$peak eq {} || $ron > [lindex $peak 0]} {
            set peak [list $ron $level]
        }
    }
    return $peak
}

# Times at which sampled points cross a level, rising or falling
proc ::sweda::modulator::crossings {points level sense} {
    if {$sense ni {rise fall}} {
        error "modulator: no sense '$sense' (rise or fall)"
    }
    if {![finite $level]} {
        error "modulator: crossing level '$level' is not a number"
    }
    set times {}
    set previous {}
    foreach {t v} $points {
        if {$previous ne {}} {
            lassign $previous t0 v0
            if {($sense eq "rise" && $v0 < $level && $v >= $level)
                    || ($sense eq "fall" && $v0 > $level && $v <= $level)} {
                lappend times [expr {$t0 + ($t - $t0) * double($level - $v0) / ($v - $v0)}]
            }
        }
        set previous [list $t $v]
    }
    return $times
}

# Switching events of one gate signal: a dict of time lists
#
# A gate that closes its switch when high (an nfet's) starts to turn on
# when it rises through the off share of the supply and is fully on at
# the rest; a gate that closes when low (a pfet's) mirrors it. Keys:
# on_start, on_full, off_start, off_full and half (both edges at half the
# supply, in order).
proc ::sweda::modulator::switch_events {points vdd closes} {
    variable off_share
    set low [expr {$off_share * $vdd}]
    set high [expr {(1.0 - $off_share) * $vdd}]
    switch -- $closes {
        high {
            set kinds [list on_start $low rise on_full $high rise off_start $high fall off_full $low fall]
        }
        low {
            set kinds [list on_start $high fall on_full $low fall off_start $low rise off_full $high rise]
        }
        default {
            error "modulator: a gate closes its switch 'high' or 'low', not '$closes'"
        }
    }
    set events {}
    foreach {kind level sense} $kinds {
        dict set events $kind [crossings $points $level $sense]
    }
    set half [concat [crossings $points [expr {$vdd / 2.0}] rise] [crossings $points [expr {$vdd / 2.0}] fall]]
    dict set events half [lsort -real $half]
    return $events
}

# Times within [start, stop); at most one unless several are allowed
proc ::sweda::modulator::window {times start stop {most 1}} {
    set found {}
    foreach time $times {
        if {$time >= $start && $time < $stop} {
            lappend found $time
        }
    }
    if {[llength $found] > $most} {
        error "modulator: [llength $found] edges between $start and $stop s, at most $most expected"
    }
    return $found
}

# Time from the last of one set of events to the first of another
#
# The gap between two phases runs from the last switch of the closing
# phase being off to the first switch of the opening phase starting to
# turn on; a negative gap is an overlap.
proc ::sweda::modulator::phase_gap {ends starts} {
    if {![llength $ends] || ![llength $starts]} {
        error "modulator: a phase change needs events on both sides"
    }
    foreach time [concat $ends $starts] {
        if {![finite $time]} {
            error "modulator: event time '$time' is not a number"
        }
    }
    return [expr {[tcl::mathfunc::min {*}$starts] - [tcl::mathfunc::max {*}$ends]}]
}

# Least value of label and value pairs: {value label}; of equal values
# the first is kept
proc ::sweda::modulator::least {pairs} {
    if {![llength $pairs] || [llength $pairs] % 2} {
        error "modulator: no label and value pairs to pick from"
    }
    set pick {}
    foreach {label value} $pairs {
        if {![finite $value]} {
            error "modulator: $label is not a number: '$value'"
        }
        if {$pick eq {} || $value < [lindex $pick 0]} {
            set pick [list $value $label]
        }
    }
    return $pick
}

# Decisions of a clocked comparator: one {delay sign} per clock edge
#
# The decision is the first output to rise through half the supply within
# the evaluation window after the clock edge: +1 for OUTP, -1 for OUTN.
# No output within the window is an undecided comparison, and both
# outputs within it a broken one; both fail.
proc ::sweda::modulator::decisions {clock_rises outp_rises outn_rises width} {
    if {![finite $width] || $width <= 0} {
        error "modulator: the evaluation window '$width' is not a positive time"
    }
    if {![llength $clock_rises]} {
        error "modulator: no clock edges to decide on"
    }
    set result {}
    foreach start $clock_rises {
        set stop [expr {$start + $width}]
        set plus [window $outp_rises $start $stop 2]
        set minus [window $outn_rises $start $stop 2]
        if {[llength $plus] && [llength $minus]} {
            error "modulator: both outputs rose in the decision after [format %.4g $start] s"
        }
        if {[llength $plus]} {
            lappend result [list [expr {[lindex $plus 0] - $start}] 1]
        } elseif {[llength $minus]} {
            lappend result [list [expr {[lindex $minus 0] - $start}] -1]
        } else {
            error "modulator: no decision within [format %.4g $width] s after [format %.4g $start] s"
        }
    }
    return $result
}

# Decisions whose sign differs from the input's
proc ::sweda::modulator::wrong_bits {signs inputs} {
    if {[llength $signs] != [llength $inputs] || ![llength $signs]} {
        error "modulator: [llength $signs] decisions against [llength $inputs] inputs"
    }
    set wrong 0
    foreach sign $signs input $inputs {
        if {$sign ni {1 -1}} {
            error "modulator: decision '$sign' is not +1 or -1"
        }
        if {![finite $input] || $input == 0} {
            error "modulator: input '$input' has no sign"
        }
        if {($sign > 0) != ($input > 0)} {
            incr wrong
        }
    }
    return $wrong
}

# Level at which a ramp's decisions change, midway between the two
# levels around the change; a ramp with no change or more than one fails
proc ::sweda::modulator::flip_level {levels bits} {
    if {[llength $levels] != [llength $bits] || [llength $levels] < 2} {
        error "modulator: [llength $bits] decisions against [llength $levels] ramp levels"
    }
    set changes {}
    set previous {}
    foreach level $levels bit $bits {
        if {$bit ni {0 1} || ![finite $level]} {
            error "modulator: garbled ramp point '$level $bit'"
        }
        if {$previous ne {} && $bit != [lindex $previous 1]} {
            lappend changes [expr {([lindex $previous 0] + $level) / 2.0}]
        }
        set previous [list $level $bit]
    }
    if {[llength $changes] != 1} {
        error "modulator: the decisions change [llength $changes] times along the ramp, once expected"
    }
    return [lindex $changes 0]
}

# Figures of the comparator bench from its traces and input levels
#
# Decisions are timed on the alternating cycles from PHI1D rising to the
# first output rising, both at half the supply, and each must agree with
# the latched BIT. The ramps are read from BIT in phase 2 of each cycle.
# The trip points of the rising and falling ramps give the offset (their
# mean, the differential input at which the decision changes) and the
# hysteresis (rising less falling).
proc ::sweda::modulator::comparator_figures {traces levels vdd period} {
    variable warmup
    variable alternating
    foreach name {phi1d outp outn bit} {
        if {![dict exists $traces $name]} {
            error "modulator: the comparator traces have no $name"
        }
    }
    set half [expr {$vdd / 2.0}]
    set clock [crossings [dict get $traces phi1d] $half rise]
    set ends [crossings [dict get $traces phi1d] $half fall]
    if {[llength $clock] < [llength $levels] || ![llength $ends]} {
        error "modulator: PHI1D has [llength $clock] rising edges for [llength $levels] decisions"
    }
    set width [expr {[lindex $ends 0] - [lindex $clock 0]}]

    # Alternating cycles
    set first $warmup
    set last [expr {$warmup + $alternating - 1}]
    set timed [decisions [lrange $clock $first $last] [crossings [dict get $traces outp] $half rise] \
        [crossings [dict get $traces outn] $half rise] $width]
    set delays {}
    set signs {}
    foreach decision $timed cycle [lrange $clock $first $last] {
        lassign $decision delay sign
        lappend delays [expr {$delay * 1e9}]
        lappend signs $sign
        set held [expr {[at [dict get $traces bit] [expr {$cycle + 0.5 * $period}]] > $half ? 1 : -1}]
        if {$held != $sign} {
            error "modulator: the latch holds [expr {$held > 0}] after the decision at [format %.4g $cycle] s"
        }
    }
    set wrong [wrong_bits $signs [lrange $levels $first $last]]

    # Ramps up and down
    set count [expr {([llength $levels] - $warmup - $alternating) / 2}]
    set bits {}
    foreach cycle [lrange $clock [expr {$last + 1}] [expr {$last + 2 * $count}]] {
        lappend bits [expr {[at [dict get $traces bit] [expr {$cycle + 0.5 * $period}]] > $half}]
    }
    set up [expr {$last + 1}]
    set down [expr {$last + 1 + $count}]
    set rising [flip_level [lrange $levels $up [expr {$down - 1}]] [lrange $bits 0 [expr {$count - 1}]]]
    set falling [flip_level [lrange $levels $down end] [lrange $bits $count end]]

    return [dict create decision_ns [tcl::mathfunc::max {*}$delays] wrong_bits $wrong \
        offset_mv [Round [expr {($rising + $falling) / 2.0 * 1e3}]] \
        hysteresis_mv [Round [expr {($rising - $falling) * 1e3}]] \
        trip_rising_mv [Round [expr {$rising * 1e3}]] trip_falling_mv [Round [expr {$falling * 1e3}]] \
        window_ns [expr {$width * 1e9}]]
}

# On-resistance sweep and charge injection of the transmission gate
#
# The swept gate has 0.5 mV on either side of the level, so its
# resistance is 1 mV over the current; ron.txt holds it against the
# level. Each hold gate tracks its level onto C1, a kit MIM capacitor of
# the drawn size, and opens at 20 ns with the clock's 1 ns edge; the
# pedestal is the held voltage 40 ns later less the level.
proc ::sweda::modulator::tgate_deck {low high step holds c1_w c1_l} {
    foreach {name value} [list low $low high $high step $step C1_w $c1_w C1_l $c1_l] {
        if {![finite $value]} {
            error "modulator: tgate deck $name '$value' is not a number"
        }
    }
    if {$high <= $low || $step <= 0} {
        error "modulator: no sweep from $low to $high V in steps of $step V"
    }
    set lines [list \
        "Vdd vdd 0 {vdd}" \
        "Vlevel middle 0 dc $low" \
        "Vplus a middle dc 0.5m" \
        "Vminus middle b dc 0.5m" \
        "Xswept a b vdd 0 vdd 0 sweda_tgate" \
        "Vgate gate 0 pulse({vdd} 0 20n 1n 1n 1u 2u)" \
        "Vgateb gateb 0 pulse(0 {vdd} 20n 1n 1n 1u 2u)"]
    set control [list [precise] "dc vlevel $low $high $step" \
        "let ron = 1e-3 / abs(i(vplus))" "wrdata ron.txt ron" "option sparse" "tran 0.05n 60n 0 0.5n"]
    dict for {name level} $holds {
        if {![finite $level]} {
            error "modulator: hold level $name '$level' is not a number"
        }
        lappend lines "Vhold_$name source_$name 0 dc $level" \
            "Xhold_$name source_$name held_$name gate gateb vdd 0 sweda_tgate" \
            "XC1_$name held_$name 0 sky130_fd_pr__cap_mim_m3_1 w=$c1_w l=$c1_l"
        lappend control "meas tran held_$name find v(held_$name) at=60n" \
            "let pedestal_$name = (held_$name - $level) * 1e3" "print pedestal_$name"
    }
    return [deck "tgate: on-resistance and charge injection" [join $lines \n] [join $control \n]]
}

# Transient of the clock from a 2.56 MHz master, its decision input
# toggling each cycle so that both reference controls switch
#
# Writes clock.txt with the vectors of clock_names.
proc ::sweda::modulator::clock_deck {period_ns cycles} {
    variable clock_names
    set high [expr {$period_ns / 2.0 - 1.0}]
    set stop [expr {$cycles * $period_ns}]
    set body [join [list \
        "Vdd vdd 0 {vdd}" \
        "Vclk clk 0 pulse(0 {vdd} 0 1n 1n ${high}n ${period_ns}n)" \
        "Vcmp cmp 0 pulse(0 {vdd} [expr {0.75 * $period_ns}]n 1n 1n [expr {$period_ns - 1.0}]n [expr {2.0 * $period_ns}]n)" \
        "Xclock clk cmp phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db up upb dn dnb bit bitb sweda_clock"] \n]
    set vectors {}
    foreach name $clock_names {
        lappend vectors v($name)
    }
    set control [join [list \
        "tran 0.01n ${stop}n 0 0.1n" \
        "wrdata clock.txt $vectors"] \n]
    return [deck "clock: two-phase clock and latch" $body $control]
}

# Timing of the clock cell from its traces: a dict of figures in ns
#
# Every master edge after the first starts a phase change, which is
# judged within a quarter period after it. The closing phase's switches
# must all be off before any of the opening phase's starts to turn on
# (the gap), and each phase's early copy must be off before its delayed
# copy starts to open (the lead). The reference controls UP and DN belong
# to phase 2 with its delayed copy, and switch only in the cycles their
# bit selects. The transfer time is the span in which a phase's early and
# delayed switches are both fully on. The latch must hold the level its
# decision input had when phase 1 ended, through phase 2, and select UP
# for a 1 and DN for a 0.
proc ::sweda::modulator::clock_timing {traces vdd period} {
    variable clock_outputs
    foreach name [concat clk cmp bit [dict keys $clock_outputs]] {
        if {![dict exists $traces $name]} {
            error "modulator: the clock traces have no $name"
        }
    }
    set events {}
    dict for {name closes} $clock_outputs {
        dict set events $name [switch_events [dict get $traces $name] $vdd $closes]
    }
    set half [expr {$vdd / 2.0}]
    set quarter [expr {$period / 4.0}]
    set master [crossings [dict get $traces clk] $half rise]
    set rises [lrange $master 1 end]
    set falls [crossings [dict get $traces clk] $half fall]
    if {[llength $rises] < 2 || [llength $falls] < 2} {
        error "modulator: the master clock has too few edges in the traces"
    }
    set groups {
        1 {early {phi1 phi1b} late {phi1d phi1db} gated {}}
        2 {early {phi2 phi2b} late {phi2d phi2db} gated {up upb dn dnb}}
    }

    # Phase changes: phase 2 to 1 at each master rise, 1 to 2 at each fall
    set changes {}
    foreach edge $rises {
        lappend changes [list $edge 2 1]
    }
    foreach edge $falls {
        if {$edge > [lindex $master 0]} {
            lappend changes [list $edge 1 2]
        }
    }
    set gaps {}
    set leads {}
    set starts_full {}
    set transfers {}
    foreach change [lsort -real -index 0 $changes] {
        lassign $change edge closing opening
        set stop [expr {$edge + $quarter}]
        set label "phase $closing to $opening at [format %.1f [expr {$edge * 1e9}]] ns"

        # Closing phase: each switch fully off, and the delayed ones starting to open
        set ends {}
        set early_ends {}
        set late_starts {}
        set early_opens {}
        dict with groups $closing {
            foreach name [concat $early $late $gated] {
                set found [window [dict get $events $name off_full] $edge $stop]
                if {![llength $found] && $name ni $gated} {
                    error "modulator: $name does not open at the $label"
                }
                lappend ends {*}$found
                if {$name in $early} {
                    lappend early_ends {*}$found
                    lappend early_opens {*}[window [dict get $events $name off_start] $edge $stop]
                } else {
                    lappend late_starts {*}[window [dict get $events $name off_start] $edge $stop]
                }
            }
        }

        # Opening phase: the first switch to start turning on, and the
        # last delayed one fully on
        set starts {}
        set late_full {}
        dict with groups $opening {
            foreach name [concat $early $late $gated] {
                set found [window [dict get $events $name on_start] $edge $stop]
                if {![llength $found] && $name ni $gated} {
                    error "modulator: $name does not close at the $label"
                }
                lappend starts {*}$found
                if {$name ni $early} {
                    lappend late_full {*}[window [dict get $events $name on_full] $edge $stop]
                }
            }
        }
        lappend gaps $label [expr {[phase_gap $ends $starts] * 1e9}]
        lappend leads $label [expr {[phase_gap $early_ends $late_starts] * 1e9}]
        if {[dict exists $starts_full $closing]} {
            lappend transfers "phase $closing ending at [format %.1f [expr {$edge * 1e9}]] ns" \
                [expr {[phase_gap [dict get $starts_full $closing] $early_opens] * 1e9}]
        }
        dict set starts_full $opening $late_full

        # Latch: the decision input's level as phase 1 ends, held in phase 2
        if {$closing == 1} {
            set decided [expr {[at [dict get $traces cmp] $edge] > $half}]
            set held [at [dict get $traces bit] [expr {$edge + $quarter}]]
            if {abs($held - ($decided ? $vdd : 0.0)) > 0.01 * $vdd} {
                error "modulator: BIT holds [format %.3f $held] V after the $label, not the decision $decided"
            }
            set selected [expr {$decided ? "up" : "dn"}]
            set other [expr {$decided ? "dn" : "up"}]
            if {![llength [window [dict get $events $selected on_start] $edge $stop]]
                    || [llength [window [dict get $events $other on_start] $edge $stop]]} {
                error "modulator: the decision $decided does not select [string toupper $selected] alone at the $label"
            }
        }
    }

    # Widths at half the supply and the skew of each complement
    set widths {}
    foreach name {phi1 phi2} {
        set up [crossings [dict get $traces $name] $half rise]
        set down [crossings [dict get $traces $name] $half fall]
        foreach rise $up {
            foreach fall $down {
                if {$fall > $rise} {
                    lappend widths $name [expr {($fall - $rise) * 1e9}]
                    break
                }
            }
        }
    }
    set skew 0.0
    foreach name {phi1 phi1d phi2 phi2d up dn} {
        set true [dict get $events $name half]
        set complement [dict get $events ${name}b half]
        if {[llength $true] != [llength $complement]} {
            error "modulator: $name has [llength $true] edges and ${name}b [llength $complement]"
        }
        foreach one $true other $complement {
            set skew [expr {max($skew, abs($one - $other) * 1e9)}]
        }
    }
    set period_ns [expr {([lindex $rises end] - [lindex $rises 0]) / ([llength $rises] - 1) * 1e9}]

    lassign [least $gaps] gap gap_at
    lassign [least $leads] lead lead_at
    lassign [least $transfers] transfer transfer_at
    if {$lead <= 0} {
        error "modulator: the delayed copy starts to open before the early one is off at the $lead_at"
    }
    set result [dict create nonoverlap_ns $gap nonoverlap_at $gap_at lead_ns $lead lead_at $lead_at \
        transfer_ns $transfer transfer_at $transfer_at skew_ns [Round $skew] period_ns $period_ns]
    foreach name {phi1 phi2} {
        set own {}
        foreach {label value} $widths {
            if {$label eq $name} {
                lappend own $name $value
            }
        }
        dict set result ${name}_ns [lindex [least $own] 0]
    }
    return $result
}

# Input of the comparator bench, differential in V, as a staircase
#
# Each level is set in phase 2 of the cycle before its decision, while
# the comparator is reset. Returns {pwl levels}: the PWL points and the
# level of each cycle's decision.
proc ::sweda::modulator::comparator_input {period_ns amplitude ramp step} {
    variable warmup
    variable alternating
    foreach {name value} [list amplitude $amplitude ramp $ramp step $step] {
        if {![finite $value] || $value <= 0} {
            error "modulator: the comparator input's $name '$value' is not positive"
        }
    }
    set levels {}
    for {set cycle 0} {$cycle < $warmup} {incr cycle} {
        lappend levels $amplitude
    }
    for {set cycle 0} {$cycle < $alternating} {incr cycle} {
        lappend levels [expr {$cycle % 2 ? $amplitude : -$amplitude}]
    }
    # Ramp levels sit half a step off zero, where a balanced comparator
    # would hang between its outputs
    set count [expr {int(round(2.0 * $ramp / $step))}]
    for {set index 0} {$index < $count} {incr index} {
        lappend levels [expr {-$ramp + ($index + 0.5) * $step}]
    }
    for {set index [expr {$count - 1}]} {$index >= 0} {incr index -1} {
        lappend levels [expr {-$ramp + ($index + 0.5) * $step}]
    }
    set points [list 0 [lindex $levels 0]]
    for {set cycle 1} {$cycle < [llength $levels]} {incr cycle} {
        set change [expr {($cycle - 0.25) * $period_ns}]
        lappend points [format %.4fn $change] [lindex $levels [expr {$cycle - 1}]] \
            [format %.4fn [expr {$change + 0.1}]] [lindex $levels $cycle]
    }
    return [list $points $levels]
}

# Comparator with the clock and latch as the loop uses them
#
# The comparator is clocked by PHI1D and its OUTP is the latch's input.
# Each input reaches it through the second OTA's closed-loop resistance
# and load, which take the kickback. Writes comparator.txt.
proc ::sweda::modulator::comparator_deck {period_ns vcm points cycles clock_path} {
    variable source_ohm
    variable source_pf
    set high [expr {$period_ns / 2.0 - 1.0}]
    set pwl {}
    foreach {time level} $points {
        lappend pwl $time [format %.9g $level]
    }
    set body [join [list \
        ".include $clock_path" \
        "Vdd vdd 0 {vdd}" \
        "Vclk clk 0 pulse(0 {vdd} 0 1n 1n ${high}n ${period_ns}n)" \
        "Vcm cm 0 dc $vcm" \
        "Vin vin 0 pwl($pwl)" \
        "Ep sourcep cm vin 0 0.5" \
        "En sourcen cm vin 0 -0.5" \
        "Rp sourcep inp $source_ohm" \
        "Rn sourcen inn $source_ohm" \
        "Cp inp 0 ${source_pf}p" \
        "Cn inn 0 ${source_pf}p" \
        "Xcomparator inp inn phi1d outp outn vdd 0 sweda_comparator" \
        "Xclock clk outp phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db up upb dn dnb bit bitb sweda_clock"] \n]
    set stop [expr {$cycles * $period_ns}]

    # KLU, bounded by a count of points and run again on Sparse if it
    # stalls; on the comparator's extraction at tt it took 9.6 s against
    # Sparse's 14.6 s, with every output within 5 uV of Sparse's
    set control [join [list \
        [transient $stop "" 20 klu] \
        "wrdata comparator.txt v(phi1d) v(outp) v(outn) v(bit) v(inp,inn)"] \n]
    return [deck "comparator: decisions and ramps" $body $control]
}

package provide sweda::modulator 0.1
