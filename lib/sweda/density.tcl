# Density bench of the transistor-level modulator: deck, bits and figures

# Needs lib/sweda/bench.tcl sourced first

namespace eval ::sweda::density {
    namespace import ::sweda::bench::*
    namespace export plan supplies modulator_deck read_at bits figures record

    # Keys of the modulator spec dict that the bench reads
    variable keys {density_input density_reset density_startup density_counted gains}

    # A latched bit must lie under this share of the supply for a 0, or
    # over one less this share for a 1; anything between is undecided
    variable logic_share 0.1

    # Times within a cycle, in periods from its start: the bit is read in
    # phase 2, the first integrator's state late in phase 1, where that
    # OTA holds it, and the reset opens in phase 1 of its cycle
    variable bit_at 0.75
    variable state_at 0.45
    variable release_at 0.25
}

# Cycle counts of a run from the modulator spec dict, checked
#
# Returns a dict: input (the DC input in full-scale units), reset,
# startup, counted, first (the first counted cycle), last (the cycle
# after the last counted one, whose phase 1 holds the final state) and
# a1 (the first integrator's gain).
proc ::sweda::density::plan {modulator} {
    variable keys
    foreach key $keys {
        if {![dict exists $modulator $key]} {
            error "density: the modulator spec has no $key"
        }
    }
    set input [dict get $modulator density_input]
    if {![finite $input] || $input <= 0 || $input >= 1} {
        error "density: the input '$input' is not a fraction of full scale between 0 and 1"
    }
    foreach key {density_reset density_startup density_counted} {
        set value [dict get $modulator $key]
        if {![string is integer -strict $value] || $value < 1} {
            error "density: $key '$value' is not a whole number of cycles, 1 at least"
        }
    }
    set a1 [lindex [dict get $modulator gains] 0]
    if {![finite $a1] || $a1 <= 0} {
        error "density: the first integrator's gain '$a1' is not positive"
    }
    set reset [dict get $modulator density_reset]
    set startup [dict get $modulator density_startup]
    set counted [dict get $modulator density_counted]
    set first [expr {$reset + $startup}]
    return [dict create input $input reset $reset startup $startup counted $counted \
        first $first last [expr {$first + $counted}] a1 $a1]
}

# Supply, common modes, reference and bias currents of the modulator top
#
# VREFP and VREFN sit VREF/2 over and under VCM, so the reference shares
# the OTAs' output common mode; each OTA takes its own 10 uA.
proc ::sweda::density::supplies {vcm vicm vref ibias_ua} {
    foreach {name value} [list VCM $vcm VCMI $vicm VREF $vref IBIAS $ibias_ua] {
        if {![finite $value] || $value <= 0} {
            error "density: $name '$value' is not a positive number"
        }
    }
    return [list \
        "Vdd vdd 0 {vdd}" \
        "Vcm vcm 0 dc $vcm" \
        "Vcmi vcmi 0 dc $vicm" \
        [format "Vrefp vrefp vcm dc %.9g" [expr {$vref / 2.0}]] \
        [format "Vrefn vcm vrefn dc %.9g" [expr {$vref / 2.0}]] \
        "Ib1 vdd ibias1 ${ibias_ua}u" \
        "Ib2 vdd ibias2 ${ibias_ua}u" \
        ".nodeset v(ibias1)=1.0 v(ibias2)=1.0"]
}

# Deck of the whole modulator at a DC input
#
# The input is the reference's difference times the input fraction, so
# it is an exact ratio of the bench's reference. Both integrators are
# reset from the start to phase 1 of cycle `reset`; the run ends in
# phase 1 of cycle `last`, after the last counted transfer. Each OTA's
# operating point is set by an ideal CMFB on its control node, released
# at 1 ns, after which its own clocked CMFB holds the common mode.
# Writes density.txt: the latched bit and both integrators' states, then
# any more vectors given. A study may give a shorter maximum step and
# control lines to put ahead of the transient, such as a tighter reltol.
proc ::sweda::density::modulator_deck {plan period_ns vcm vicm vref ibias_ua {step 10} {vectors {}} {ahead {}}} {
    variable release_at
    variable state_at
    if {![finite $period_ns] || $period_ns <= 0} {
        error "density: the period '$period_ns' is not a positive number"
    }
    set half [expr {[dict get $plan input] / 2.0}]
    set release [expr {([dict get $plan reset] + $release_at) * $period_ns}]
    set stop [expr {([dict get $plan last] + $state_at + 0.05) * $period_ns}]
    set high [expr {$period_ns / 2.0 - 1.0}]
    # The input follows the reference lines, where the deck of the sign-off
    # figures in doc/modulator.md had it
    set lines [linsert [supplies $vcm $vicm $vref $ibias_ua] 5 \
        [format "Einp inp vcm vrefp vrefn %.12g" $half] \
        [format "Einn inn vcm vrefp vrefn %.12g" [expr {-$half}]]]
    lappend lines \
        "Vclk clk 0 pulse(0 {vdd} 0 1n 1n ${high}n ${period_ns}n)" \
        [format "Vrst rst 0 pwl(0 {vdd} %.4fn {vdd} %.4fn 0)" $release [expr {$release + 1.0}]] \
        [format "Vrstb rstb 0 pwl(0 0 %.4fn 0 %.4fn {vdd})" $release [expr {$release + 1.0}]] \
        "Xdsm vdd 0 inp inn vrefp vrefn vcm vcmi ibias1 ibias2 clk rst rstb bit bitb out1p out1n out2p out2n cmfb1 cmfb2 sweda_dsm" \
        "Vrelease release 0 pwl(0 1 1n 1 2n 0)" \
        ".model release_switch sw(vt=0.5 vh=0.1 ron=1 roff=1e14)"
    foreach stage {1 2} {
        lappend lines \
            "Ecmfb$stage cmfb${stage}_ideal 0 vol={[cmfb_law ibias$stage out${stage}p out${stage}n $vcm]}" \
            "Srelease$stage cmfb${stage}_ideal cmfb$stage release 0 release_switch"
    }
    set control [join [list {*}$ahead \
        [transient $stop "" $step sparse] \
        [string trimright "wrdata density.txt v(bit) v(out1p,out1n) v(out2p,out2n) [join $vectors]"]] \n]
    return [deck "density: the modulator at a DC input of [dict get $plan input] of full scale" [join $lines \n] $control]
}

# Values of sampled points at rising times, in one pass
#
# The points are {time value ...} with times not falling; each time is
# interpolated between the samples around it. A time before the first
# sample or past the last fails.
proc ::sweda::density::read_at {points times} {
    set count [expr {[llength $points] / 2}]
    if {$count < 2 || [llength $points] % 2} {
        error "density: too few points to read a trace at"
    }
    set values {}
    set index 0
    set previous -Inf
    foreach time $times {
        if {![finite $time] || $time < $previous} {
            error "density: read times must be numbers that do not fall: '$time'"
        }
        set previous $time
        if {$time < [lindex $points 0]} {
            error "density: time $time lies before the first sample"
        }
        while {$index < $count - 1 && [lindex $points [expr {2 * $index + 2}]] < $time} {
            incr index
        }
        if {$index >= $count - 1} {
            error "density: time $time lies past the last sample"
        }
        set t0 [lindex $points [expr {2 * $index}]]
        set v0 [lindex $points [expr {2 * $index + 1}]]
        set t1 [lindex $points [expr {2 * $index + 2}]]
        set v1 [lindex $points [expr {2 * $index + 3}]]
        if {$t1 == $t0} {
            lappend values $v1
        } else {
            lappend values [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
        }
    }
    return $values
}

# Bits of the latched decision at the given levels, 1 or 0
#
# A level between the logic shares of the supply is undecided and fails.
proc ::sweda::density::bits {levels vdd} {
    variable logic_share
    if {![finite $vdd] || $vdd <= 0} {
        error "density: the supply '$vdd' is not a positive number"
    }
    set result {}
    set cycle 0
    foreach level $levels {
        if {![finite $level]} {
            error "density: the bit level '$level' is not a number"
        }
        if {$level < $logic_share * $vdd} {
            lappend result 0
        } elseif {$level > (1.0 - $logic_share) * $vdd} {
            lappend result 1
        } else {
            error "density: the bit of counted cycle $cycle sits at $level V, neither 0 nor 1"
        }
        incr cycle
    }
    return $result
}

# Figures of a counted window
#
# bits: the latched decisions of the counted cycles, 1 or 0; u1_first and
# u1_last: the first integrator's differential state before the first
# counted transfer and after the last, in V; input: x, the DC input in
# full-scale units. The count of ones n sets the mean of the +-1 stream,
# (2 n - N) / N, whose relative error against x is error_pct. Over the
# window the first integrator adds up a1 (x + delta - y) VREF in each
# cycle, so n = N (1 + x) / 2 + (N / 2) delta - delta_u1 / (2 a1 VREF),
# and the implied input error is delta = (n - N (1 + x) / 2 + delta_u1 /
# (2 a1 VREF)) / (N / 2), in full-scale units; for N = 512 and x = 3/8
# that is the plan's (n - 352 + delta_u1 / (2 a1 VREF)) / 256 (its
# section "Transistor level").
proc ::sweda::density::figures {bits u1_first u1_last vref a1 input} {
    set counted [llength $bits]
    if {$counted < 2} {
        error "density: $counted counted bits are too few"
    }
    foreach {name value} [list u1_first $u1_first u1_last $u1_last] {
        if {![finite $value]} {
            error "density: the first integrator's $name '$value' is not a number"
        }
    }
    foreach {name value} [list VREF $vref a1 $a1] {
        if {![finite $value] || $value <= 0} {
            error "density: $name '$value' is not a positive number"
        }
    }
    if {![finite $input] || $input == 0 || abs($input) >= 1} {
        error "density: the input '$input' is not a fraction of full scale between -1 and 1, other than 0"
    }
    set ones 0
    foreach bit $bits {
        if {$bit ni {0 1}} {
            error "density: '$bit' is not a bit"
        }
        incr ones $bit
    }
    set mean [expr {(2.0 * $ones - $counted) / $counted}]
    set ideal [expr {$counted * (1.0 + $input) / 2.0}]
    set change [expr {$u1_last - $u1_first}]
    set delta [expr {($ones - $ideal + $change / (2.0 * $a1 * $vref)) / ($counted / 2.0)}]
    return [dict create \
        ones $ones counted $counted expected_ones $ideal mean $mean \
        error_pct [expr {abs($mean - $input) / abs($input) * 100.0}] \
        u1_first_v $u1_first u1_last_v $u1_last delta_u1_v $change \
        delta $delta]
}

# Record of a run for the numpy check: figures, then the bits
proc ::sweda::density::record {path figures bits extra} {
    set channel [open $path w]
    puts $channel "# density record, written by benches/density.tcl (lib/sweda/density.tcl)"
    dict for {name value} [dict merge $extra $figures] {
        puts $channel "$name $value"
    }
    puts $channel "bits [join $bits {}]"
    close $channel
}

package provide sweda::density 0.1
