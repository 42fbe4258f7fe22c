# Bench helpers for sign-off commands

namespace eval ::sweda::bench {
    namespace export finite variant setting spec sizes slow_ramp dut sources period clocks supplied_clocks phases cmfb_law ideal_cmfb servo offset_of transient settling_run precise deck run samples at phase_mean settled_cm cycles_run step_settling biased figure devices operating coarse_walk swing_walk swing_edge swing_of slew_stage slew_edge slew_of

    # Largest change between the last two 16-cycle means of a clocked level
    # that counts as settled, in V, and the cycles between two checks of a
    # settling run
    variable settle_band 0.5e-3
    variable settle_step 4

    # Time points of a clean clocked transient per ns at a 10 ns maximum
    # step: 82 to 83 a cycle of 390.625 ns, at every corner, in the settle
    # and supply decks of main 7fb3c14. A KLU transient stops at klu_bound
    # times that count and runs again on Sparse.
    variable clean_points_per_ns 0.212
    variable klu_bound 3

    # Sparse form of each KLU transient that this process wrote
    variable sparse_forms {}
}

# Sign-off setting from the environment
proc ::sweda::bench::setting {name} {
    set key SIGNOFF_$name
    if {![info exists ::env($key)] || $::env($key) eq ""} {
        error "bench: $key is not set"
    }
    return $::env($key)
}

# A finite number, not nan or inf
proc ::sweda::bench::finite {value} {
    if {![string is double -strict $value]} {
        return 0
    }
    return [expr {$value == $value && abs($value) != Inf}]
}

# Variant named on a bench's command line
proc ::sweda::bench::variant {bench arguments} {
    if {[llength $arguments] != 1} {
        error "usage: tclsh benches/$bench.tcl VARIANT"
    }
    return [lindex $arguments 0]
}

# Spec dict of a variant
proc ::sweda::bench::spec {variant} {
    set path [file join specs ota_$variant.tcl]
    if {![file exists $path]} {
        error "bench: no spec dict $path"
    }
    set spec [uplevel #0 [list source $path]]
    foreach key {cl_pf vcm vicm ibias_ua fs_mhz} {
        if {![dict exists $spec $key] || ![finite [dict get $spec $key]]} {
            error "bench: $path has no number $key"
        }
    }
    return $spec
}

# Sizes dict of a variant, as the sizer wrote it
proc ::sweda::bench::sizes {variant} {
    set path [file join build ota $variant sizes.tcl]
    if {![file exists $path]} {
        error "bench: no sizes $path; make size writes it"
    }
    return [uplevel #0 [list source $path]]
}

# Slow power-up ramp in ns, ten time constants of the slowest node
#
# The slowest node is the output common mode. The switched-capacitor CMFB
# moves it by Cs / (Cs + Cc) of its error once a cycle, so its time
# constant is -1 / ln(Cc / (Cc + Cs)) cycles, with the MIM areas in the
# ratio. A node that follows a ramp lags it by its time constant times the
# slope, a tenth of the step over ten time constants, so a longer ramp
# passes through the same states. The ramp is rounded up to whole cycles.
proc ::sweda::bench::slow_ramp {sizes period} {
    if {![finite $period] || $period <= 0} {
        error "bench: the clock period is not a positive number: '$period'"
    }
    foreach key {c_sense c_switch} {
        if {![dict exists $sizes $key]} {
            error "bench: the sizes have no $key"
        }
        set area 1.0
        foreach side {w l} {
            if {![dict exists $sizes $key $side] || ![finite [dict get $sizes $key $side]]
                    || [dict get $sizes $key $side] <= 0} {
                error "bench: $key has no positive $side"
            }
            set area [expr {$area * [dict get $sizes $key $side]}]
        }
        set areas($key) $area
    }
    set kept [expr {$areas(c_sense) / ($areas(c_sense) + $areas(c_switch))}]
    set cycles [expr {-1.0 / log($kept)}]
    return [expr {ceil(10.0 * $cycles) * $period}]
}

proc ::sweda::bench::dut {variant} {
    return "Xdut vdd 0 inp inn outp outn ibias vcm phi1 phi1b phi2 phi2b cmfb sweda_ota_$variant"
}

# Supply, bias, references and loads
#
# The load on each output is the spec's CL unless given in pF; 0 leaves
# the outputs to what the bench hangs on them.
proc ::sweda::bench::sources {spec {vcm_ac 0} {load_pf ""}} {
    if {$load_pf eq ""} {
        set load_pf [dict get $spec cl_pf]
    }
    if {![finite $load_pf] || $load_pf < 0} {
        error "bench: the load '$load_pf' pF is not a number at or above 0"
    }
    set lines {}
    lappend lines "Vdd vdd 0 {vdd}"
    lappend lines "Ib vdd ibias [dict get $spec ibias_ua]u"

    # Gmin stepping can settle on a starved bias with the extracted block
    # at ff and 0 C, though a power-up transient starts it, so the DC
    # point is given a hint near the IBIAS diode's voltage.
    lappend lines ".nodeset v(ibias)=1.0"
    lappend lines "Vcm vcm 0 dc [dict get $spec vcm] ac $vcm_ac"
    if {$load_pf > 0} {
        lappend lines "Cloadp outp 0 [format %.6g $load_pf]p"
        lappend lines "Cloadn outn 0 [format %.6g $load_pf]p"
    }
    return [join $lines \n]
}

# Clock period in ns
proc ::sweda::bench::period {spec} {
    return [expr {1000.0 / [dict get $spec fs_mhz]}]
}

# Pulse timing of each phase of the non-overlapping two-phase clock
proc ::sweda::bench::ClockTiming {spec} {
    set period [period $spec]
    set edge 1.0
    set gap 10.0
    set width [expr {$period / 2.0 - 2.0 * $gap - $edge}]
    set second [expr {$period / 2.0 + $gap}]
    set timing {}
    foreach {name delay} [list phi1 $gap phi2 $second] {
        dict set timing $name "${delay}n ${edge}n ${edge}n ${width}n ${period}n"
    }
    return $timing
}

# Non-overlapping two-phase clock and complements
proc ::sweda::bench::clocks {spec} {
    set lines {}
    dict for {name timing} [ClockTiming $spec] {
        lappend lines "V$name $name 0 pulse(0 {vdd} $timing)"
        lappend lines "V${name}b ${name}b 0 pulse({vdd} 0 $timing)"
    }
    return [join $lines \n]
}

# The same clock swinging from 0 to a supply node, for a ramped supply
#
# Each phase is the product of the supply and a unit pulse. B sources made
# the output common mode jump by up to 0.1 V within a phase at 20 ns steps,
# and ran fifty times slower, so the product is a two-input polynomial source.
proc ::sweda::bench::supplied_clocks {spec supply} {
    set lines {}
    dict for {name timing} [ClockTiming $spec] {
        lappend lines "Vunit_$name unit_$name 0 pulse(0 1 $timing)"
        lappend lines "E$name $name 0 poly(2) $supply 0 unit_$name 0 0 0 0 0 1"
        lappend lines "E${name}b ${name}b 0 poly(2) $supply 0 unit_$name 0 0 1 0 0 -1"
    }
    return [join $lines \n]
}

# Static phases: the named phase closed, the other open; none opens both
proc ::sweda::bench::phases {closed} {
    if {$closed ni {phi1 phi2 none}} {
        error "bench: no phase '$closed' (phi1, phi2 or none)"
    }
    set lines {}
    foreach phase {phi1 phi2} {
        if {$phase eq $closed} {
            lappend lines "V$phase $phase 0 {vdd}" "V${phase}b ${phase}b 0 0"
        } else {
            lappend lines "V$phase $phase 0 0" "V${phase}b ${phase}b 0 {vdd}"
        }
    }
    return [join $lines \n]
}

# Control law of the ideal CMFB: the bias node's voltage plus 100 times
# the output common mode's distance from its target, as the expression of
# a controlled source, for the OTA's benches and for each OTA of the
# modulator
proc ::sweda::bench::cmfb_law {ibias outp outn target} {
    return "v($ibias) + 100 * ((v($outp) + v($outn)) / 2 - $target)"
}

# Ideal continuous-time CMFB for the DC operating point
#
# The controlled source holds the output common mode at the target. With
# path "inductor" it reaches the CMFB port through 1 MH, open at every
# frequency of interest; with path "release" a switch opens it at 1 ns, so
# a transient starts from that point and the clocked CMFB takes over. Path
# "both" has the release switch and, through a second switch that the
# source Vhold closes when set to 1, the 1 MH path, for a deck that runs a
# clocked transient and then small-signal analyses. The target may be a
# node voltage, such as v(target).
proc ::sweda::bench::ideal_cmfb {target path} {
    set lines {}
    lappend lines "Ecmfb cmfb_ideal 0 vol={[cmfb_law ibias outp outn $target]}"
    switch -- $path {
        inductor {
            lappend lines "Lcmfb cmfb_ideal cmfb 1e6"
        }
        release {
            lappend lines "Vrelease release 0 pwl(0 1 1n 1 2n 0)"
            lappend lines "Srelease cmfb_ideal cmfb release 0 release_switch"
            lappend lines ".model release_switch sw(vt=0.5 vh=0.1 ron=1 roff=1e14)"
        }
        both {
            lappend lines "Vrelease release 0 pwl(0 1 1n 1 2n 0)"
            lappend lines "Srelease cmfb_ideal cmfb release 0 release_switch"
            lappend lines "Lcmfb cmfb_ideal held 1e6"
            lappend lines "Vhold hold 0 dc 0"
            lappend lines "Shold held cmfb hold 0 release_switch"
            lappend lines ".model release_switch sw(vt=0.5 vh=0.1 ron=1 roff=1e14)"
        }
        default {
            error "bench: unknown CMFB path $path"
        }
    }
    return [join $lines \n]
}

# Inputs driven by a servo that nulls the differential output
#
# A linear controlled source sets the input difference VID to minus the
# gain times the output difference, so at the DC point the output sits
# within offset / gain of zero and VID is minus the input offset.
proc ::sweda::bench::servo {vicm gain} {
    foreach {name value} [list vicm $vicm gain $gain] {
        if {![finite $value]} {
            error "bench: servo $name is not a number: '$value'"
        }
    }
    if {$gain <= 0} {
        error "bench: servo gain must be positive, not $gain"
    }
    set lines {}
    lappend lines "Vicm icm 0 dc $vicm"
    lappend lines "Eservo vid 0 outn outp $gain"
    lappend lines "Einp inp icm vid 0 0.5"
    lappend lines "Einn inn icm vid 0 -0.5"
    return [join $lines \n]
}

# Input-referred offset in mV from a servoed DC point
#
# The input that nulls the output is minus the offset. The output must sit
# within 1 mV of zero, or the servo did not hold it, and the offset within
# the bound given, or the DC point is not the block's.
proc ::sweda::bench::offset_of {point bound_mv} {
    if {![finite $bound_mv] || $bound_mv <= 0} {
        error "bench: the offset bound is not a positive number: '$bound_mv'"
    }
    foreach key {vin_v vout_v} {
        if {![dict exists $point $key] || ![finite [dict get $point $key]]} {
            error "bench: the servoed point has no number $key"
        }
    }
    set vout [dict get $point vout_v]
    if {abs($vout) > 1e-3} {
        error "bench: the servo left the output at [format %.4g [expr {$vout * 1e3}]] mV, not at zero"
    }
    set offset [expr {-[dict get $point vin_v] * 1e3}]
    if {abs($offset) >= $bound_mv} {
        error "bench: the offset [format %.4g $offset] mV reaches the bound of $bound_mv mV"
    }
    return $offset
}

# Transient lines of a clocked run, stop time and maximum step in ns
#
# The pulse corners set breakpoints, so the clock edges are resolved at any
# maximum step. A 10 ns step takes under a third of the time points of a
# 1 ns one. At 20 ns the trapezoidal rule rang by 0.3 mV on the settled
# output common mode of the C-only extraction at sf and 0 C.
#
# KLU runs the extracted transients about 1.7 times faster than Sparse,
# but on one extraction it took 6,767 time points where Sparse took about
# 1,260, so a KLU run stops at a few times a clean run's time points and
# run takes the Sparse form instead. The solver is sparse for a deck where
# KLU has stalled before.
proc ::sweda::bench::transient {stop {extra ""} {step 10} {solver klu}} {
    variable sparse_forms
    foreach {name value} [list "stop time" $stop "maximum step" $step] {
        if {![finite $value] || $value <= 0} {
            error "bench: transient $name is not a positive number: '$value'"
        }
    }
    set line [string trimright "tran 1n ${stop}n 0 ${step}n $extra"]
    set sparse "option sparse\n$line"
    switch -- $solver {
        sparse {
            return $sparse
        }
        klu {
            set limit [PointLimit $stop]
            set klu [join [list "option klu" "stop after $limit" $line \
                "if length(time) >= $limit" [Stalled $limit] "end" "delete all"] \n]
            dict set sparse_forms $klu $sparse
            return $klu
        }
        default {
            error "bench: no solver '$solver' (klu or sparse)"
        }
    }
}

# Time points at which a KLU transient of this length is stopped
proc ::sweda::bench::PointLimit {stop} {
    variable clean_points_per_ns
    variable klu_bound
    return [expr {int(ceil($klu_bound * $clean_points_per_ns * $stop))}]
}

# Note that run looks for in the output of a stopped KLU transient
proc ::sweda::bench::Stalled {limit} {
    return "echo \"transient: KLU stopped at $limit time points\""
}

# Clocked transient that ends once an expression has settled
#
# The run goes up to the ceiling in cycles and pauses at 32 cycles and at
# every settle_step after. At each pause the last two 16-cycle means of the
# expression, sampled half a period into each cycle as settled_cm samples
# them, are compared, and the run ends at the first pause where they agree
# within the settle band. A step of 4 cycles, not 16, stops the c2p block
# at 44 cycles, not 48, where the two means differ by 0.29 to 0.42 mV. The
# vector settled_level holds the later mean of the last check, the
# ceiling's where no pause passed. The caller reads the cycles run from the
# data (cycles_run) and judges the settling again with settled_cm.
# Breakpoints are numbered from 1 in the order they are set, and each pause
# deletes its own before it sets the next. Where the operating point took
# gmin stepping, ngspice reports the first pause as too many iterations
# without convergence; the run goes on from it as from any pause.
proc ::sweda::bench::settling_run {period ceiling expression {step 10}} {
    variable sparse_forms
    if {![finite $period] || $period <= 0} {
        error "bench: the clock period is not a positive number: '$period'"
    }
    if {![string is integer -strict $ceiling] || $ceiling < 32} {
        error "bench: a clocked level cannot be judged settled in '$ceiling' cycles, 32 at least"
    }
    if {![finite $step] || $step <= 0} {
        error "bench: transient maximum step is not a positive number: '$step'"
    }
    set klu [SettlingLines $period $ceiling $expression $step klu]
    dict set sparse_forms $klu [SettlingLines $period $ceiling $expression $step sparse]
    return $klu
}

proc ::sweda::bench::SettlingLines {period ceiling expression step solver} {
    variable settle_band
    variable settle_step
    set stop [expr {$ceiling * $period}]
    set pauses {}
    for {set cycles 32} {$cycles < $ceiling} {incr cycles $settle_step} {
        lappend pauses $cycles
    }
    set lines [list "option $solver" "let going = 1"]
    set breakpoint 1
    set limit {}
    if {$solver eq "klu"} {
        set limit [PointLimit $stop]
        lappend lines "stop after $limit"
        incr breakpoint
    }
    if {[llength $pauses]} {
        lappend lines "stop when time > [expr {[lindex $pauses 0] * $period}]n"
    }
    lappend lines "tran 1n ${stop}n 0 ${step}n"

    # Each pause: stalled, settled, or on to the next
    foreach cycles $pauses next [lrange $pauses 1 end] {
        lappend lines "if going = 1"
        if {$limit ne ""} {
            lappend lines "if length(time) >= $limit" "let going = 0" [Stalled $limit] "else"
        }
        lappend lines {*}[SettlingCheck $period $cycles $expression] \
            "if drift <= $settle_band" "let going = 0" "else" "delete $breakpoint"
        incr breakpoint
        if {$next ne ""} {
            lappend lines "stop when time > [expr {$next * $period}]n"
        }
        lappend lines "resume" "end"
        if {$limit ne ""} {
            lappend lines "end"
        }
        lappend lines "end"
    }

    # The last stretch runs to the ceiling. Breakpoints left set would be
    # tested at every point of any later analysis of the deck.
    lappend lines "if going = 1"
    if {$limit ne ""} {
        lappend lines "if length(time) >= $limit" [Stalled $limit] "end"
    }
    lappend lines {*}[SettlingCheck $period $ceiling $expression] "end" "delete all"
    return [join $lines \n]
}

# Lines of one check of a settling run after the given cycles: the drift
# between the last two 16-cycle means, and the later mean
proc ::sweda::bench::SettlingCheck {period cycles expression} {
    set lines [list "let settling = $expression"]
    set early {}
    set late {}
    for {set cycle [expr {$cycles - 32}]} {$cycle < $cycles} {incr cycle} {
        lappend lines "meas tran sample_$cycle find settling at=[expr {($cycle + 0.5) * $period}]n"
        if {$cycle < $cycles - 16} {
            lappend early sample_$cycle
        } else {
            lappend late sample_$cycle
        }
    }
    lappend lines "let settled_level = ([join $late { + }]) / 16" \
        "let drift = abs(settled_level - ([join $early { + }]) / 16)"
    return $lines
}

# Control line ahead of an operating point and its small-signal runs
#
# At the default reltol of 1e-3 the operating point of the RC netlist
# stopped 1.25 mV off on TAIL, which moved the UGF by 1.4% and the gain by
# 0.1 dB. At 1e-4 it agrees with 1e-5. Transients keep the default, which
# the tighter value made 60% slower for 0.2 mV on the settled common mode.
proc ::sweda::bench::precise {} {
    return "option reltol=1e-4"
}

# Deck text around a body and a control block
proc ::sweda::bench::deck {title body control} {
    set header [file normalize [setting HEADER]]
    set netlist [file normalize [setting NETLIST]]

    # KLU for the DC and AC analyses: on the own extraction Sparse found
    # no DC point for one offset sample, where KLU converged at every
    # point of two whole runs. Transients switch to Sparse (transient).
    # The RC netlist holds nodes that only capacitors reach, and 1 TOhm
    # from every node to ground keeps its matrix regular: without it,
    # Newton, gmin and source stepping all failed on DC points at fs_cold
    # and fs_hot, and the transient start found another point.
    return "* $title\n.include $header\n.include $netlist\n.options klu rshunt=1e12\n$body\n.control\nset num_threads=1\n$control\n.endc\n.end\n"
}

# Lines of an ngspice log that void its run
proc ::sweda::bench::errors {output} {
    set found {}
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*(error|fatal)\y} $line]
                || [regexp -nocase {timestep too small|simulation\(s\) aborted|no such vector|meas.*failed} $line]
                || [regexp -nocase {could not find|unknown subckt|ignored!|not a valid .* line} $line]
                || [regexp -nocase {mif-error|model issue|unrecognized parameter} $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}

# Run one deck in the run folder; returns the printed figures
proc ::sweda::bench::run {name text expected} {
    set folder [file normalize [setting DIR]]
    set path [file join $folder $name.sp]
    set log [file join $folder $name.out]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel

    # Notes go to stderr unbuffered and cut into printed lines when both
    # streams share a file, so each has its own and figures come from stdout
    set notes [file join $folder $name.err]
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b $path > $log 2> $notes} message]
    cd $here
    set output {}
    foreach file [list $log $notes] {
        set channel [open $file r]
        lappend output [read $channel]
        close $channel
    }
    lassign $output output stderr

    # A KLU transient that reached its time-point limit runs again on
    # Sparse; its own files are kept beside, as NAME.klu.*
    if {[regexp -line {^transient: KLU stopped at (\d+) time points} $output -> limit]} {
        variable sparse_forms
        variable klu_bound
        set sparse [string map $sparse_forms $text]
        if {$sparse eq $text} {
            error "bench: $name: KLU stopped at $limit time points, and the deck has no Sparse form"
        }
        foreach file [list $path $log $notes] {
            file rename -force $file [file rootname $file].klu[file extension $file]
        }
        puts "bench: $name: KLU stopped at $limit time points, $klu_bound times a clean run's; running it again on Sparse"
        return [run $name $sparse $expected]
    }
    if {$failed} {
        error "bench: ngspice failed on $name: [string range $message 0 400]"
    }
    set errors [errors "$output\n$stderr"]
    if {[llength $errors]} {
        error "bench: $name: [lindex $errors 0]"
    }

    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)} $line -> key value]
                && [string is double -strict $value]} {
            dict set figures [string tolower $key] $value
        }
    }
    foreach key $expected {
        if {![dict exists $figures $key]} {
            error "bench: $name printed no $key (see $log)"
        }
    }
    return $figures
}

# Samples of a wrdata file: {time value ...} pairs
proc ::sweda::bench::samples {path} {
    if {![file exists $path]} {
        error "bench: no data file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set points {}
    foreach line [split [string trim $text] \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] < 2} {
            error "bench: garbled line in $path: $line"
        }
        lassign $fields time value
        if {![finite $time] || ![finite $value]} {
            error "bench: garbled line in $path: $line"
        }
        lappend points $time $value
    }
    if {[llength $points] == 0} {
        error "bench: $path is empty"
    }
    return $points
}

# Value of sampled points at a time, by linear interpolation
proc ::sweda::bench::at {points time} {
    if {![finite $time]} {
        error "bench: time is not a number: '$time'"
    }
    set previous {}
    foreach {t v} $points {
        if {$t >= $time} {
            if {$previous eq {}} {
                return $v
            }
            lassign $previous t0 v0
            if {$t == $t0} {
                return $v
            }
            return [expr {$v0 + ($v - $v0) * ($time - $t0) / ($t - $t0)}]
        }
        set previous [list $t $v]
    }
    error "bench: time $time lies past the last sample"
}

# Mean over cycles first to last - 1, each sampled half a period in, in
# the gap after phase 1 opens
proc ::sweda::bench::phase_mean {points period_ns first last} {
    if {$last <= $first} {
        error "bench: empty cycle range $first to $last"
    }
    set sum 0.0
    for {set cycle $first} {$cycle < $last} {incr cycle} {
        set sum [expr {$sum + [at $points [expr {($cycle + 0.5) * $period_ns * 1e-9}]]}]
    }
    return [expr {$sum / ($last - $first)}]
}

# Settled output common mode of a clocked run, or an error if still moving
proc ::sweda::bench::settled_cm {points period_ns cycles} {
    variable settle_band
    if {$cycles < 32} {
        error "bench: $cycles cycles are too few to judge settling, 32 at least"
    }
    set early [phase_mean $points $period_ns [expr {$cycles - 32}] [expr {$cycles - 16}]]
    set late [phase_mean $points $period_ns [expr {$cycles - 16}] $cycles]
    if {abs($late - $early) > $settle_band} {
        error "bench: the clocked output common mode has not settled in $cycles cycles:\
            [format %.4f $early] V, then [format %.4f $late] V"
    }
    return $late
}

# Whole cycles that a clocked run's data span
#
# A run that paused at a cycle's end holds one time point past it.
proc ::sweda::bench::cycles_run {points period_ns} {
    if {![llength $points]} {
        error "bench: no data to count cycles in"
    }
    if {![finite $period_ns] || $period_ns <= 0} {
        error "bench: the clock period is not a positive number: '$period_ns'"
    }
    return [expr {int(floor([lindex $points end-1] / ($period_ns * 1e-9) + 1e-6))}]
}

# Settling of a stepped level to within a band of its final level
#
# Each cycle is sampled half a period in, as phase_mean samples it, from
# the step's cycle to the last. Returns {cycles crossing}: the cycles from
# the step to the end of the last cycle whose sample lies outside the band,
# and the time in cycles from the step to where the distance from the
# final level, interpolated between that sample and the next, enters the
# band. A level still outside in the last cycle gives the run's end for
# both. A level never outside the band fails.
proc ::sweda::bench::step_settling {points period_ns step last final band} {
    if {![finite $band] || $band <= 0} {
        error "bench: the settling band is not a positive number: '$band'"
    }
    if {$last <= $step} {
        error "bench: cycles $step to $last hold no settling"
    }
    set inside {}
    for {set cycle [expr {$last - 1}]} {$cycle >= $step} {incr cycle -1} {
        set distance [expr {abs([at $points [expr {($cycle + 0.5) * $period_ns * 1e-9}]] - $final)}]
        if {$distance > $band} {
            set cycles [expr {$cycle + 1 - $step}]
            if {$inside eq {}} {
                return [list $cycles $cycles]
            }
            set fraction [expr {($distance - $band) / ($distance - $inside)}]
            return [list $cycles [expr {$cycle + 0.5 + $fraction - $step}]]
        }
        set inside $distance
    }
    error "bench: no cycle after the step lay outside the band, so the step was not seen"
}

# Guard against a starved bias
#
# A DC point with IBIAS far under its diode voltage leaves the block dead,
# and a dead block reads as a low supply current or a quiet output.
proc ::sweda::bench::biased {bench figures} {
    set level [dict get $figures bias_v]
    if {$level < 0.7} {
        error "$bench: the bias did not start, IBIAS sits at $level V"
    }
}

# Kit devices of a cell in a netlist with the gate on one net and the
# channel between two others, as instance names for probes. Extracted net
# pieces (tail__label0xt41) count as their net.
proc ::sweda::bench::devices {path cell kind gate terminals} {
    if {![file exists $path]} {
        error "bench: no netlist $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set model [dict get {nfet sky130_fd_pr__nfet_g5v0d10v5 pfet sky130_fd_pr__pfet_g5v0d10v5} $kind]
    set wanted [lsort [string tolower $terminals]]

    # Join continuation lines
    set text [regsub -all {\n\+} $text " "]
    set inside 0
    set seen 0
    set found {}
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $fields 0]]
        if {$first eq ".subckt" && [string equal -nocase [lindex $fields 1] $cell]} {
            set inside 1
            set seen 1
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside || [string index $first 0] ne "x" || [llength $fields] < 6} {
            continue
        }
        if {[lindex $fields 5] ne $model} {
            continue
        }
        set nets {}
        foreach pin [lrange $fields 1 4] {
            lappend nets [string tolower [regsub {__.*$} $pin {}]]
        }
        lassign $nets drain device_gate source
        if {$device_gate eq [string tolower $gate] && [lsort [list $drain $source]] eq $wanted} {
            lappend found $first
        }
    }
    if {!$seen} {
        error "bench: no subcircuit $cell in $path"
    }
    if {![llength $found]} {
        error "bench: no $kind in $cell with its gate on $gate between [join $terminals { and }]"
    }
    return $found
}

# Operating point of the OTA with its CMFB clocked, and its open loop
#
# One deck does all that the ac, swing and loop benches need before their
# own runs, so that the extracted block is read once:
# - a clocked run from the ideal CMFB's point, released at 1 ns, that
#   ends once the output common mode has settled (settling_run), within
#   the ceiling in cycles given;
# - the switched-capacitor load on each output: with the phase-1 switches
#   closed, the VCM source charges the left plates of both switched
#   capacitors, and their capacitance less what VCM sees in phase 2 is the
#   charge moved to an output each cycle, which loads it with 1/(fs C);
# - for each response {name phase beta load_pf}, the open loop with the
#   CMFB switches of that phase closed, load_pf and 1/(fs C) on each
#   output: the DC gain, the frequency where the gain times beta crosses
#   0 dB, and the phase margin there.
# - with walk set, the swing's coarse walk (coarse_walk), phase 2 closed
#   and CL on each output, as swing_walk runs it.
# For the load and the responses the ideal CMFB holds the clocked level
# through 1 MH, open at every frequency of interest, and the phases are
# static. Each 1/(fs C) is 1e15 Ohm until the load is known. Returns a dict
# of level and cycles of the clocked common mode, switched (F), resistance
# (Ohm), responses, a dict by name of {bias_v gain_db crossover pm_deg},
# and coarse, the walk's {vid vd gain ...}.
proc ::sweda::bench::operating {bench variant spec ceiling responses {walk 0}} {
    if {[llength $responses] % 4} {
        error "bench: responses must be name, phase, feedback factor and load quadruples"
    }
    foreach {name phase beta load_pf} $responses {
        if {![regexp {^[a-z][a-z0-9]*$} $name]} {
            error "bench: response name '$name' is not a lower-case word"
        }
        if {$phase ni {phi1 phi2}} {
            error "bench: response $name has no phase '$phase' (phi1 or phi2)"
        }
        if {![finite $beta] || $beta <= 0 || $beta > 1} {
            error "bench: feedback factor '$beta' is not in (0, 1]"
        }
        if {![finite $load_pf] || $load_pf <= 0} {
            error "bench: response $name has a load '$load_pf' pF that is not a positive number"
        }
    }
    set period [period $spec]
    set vdd [setting VDD]
    set vicm [dict get $spec vicm]
    set fs [expr {[dict get $spec fs_mhz] * 1e6}]
    set body [join [list [dut $variant] [sources $spec] [clocks $spec] \
        "Vinp inp 0 dc $vicm ac 0\nVinn inn 0 dc $vicm ac 0" \
        [ideal_cmfb v(target) both] \
        "Vtarget target 0 dc [dict get $spec vcm]" \
        "Rscp outp vcm 1e15" "Rscn outn vcm 1e15" \
        {*}[expr {$walk ? [list [WalkProbes]] : {}}]] \n]

    # Clocked run, then static phases with the ideal CMFB through 1 MH at
    # the clocked level; vectors of earlier runs are read from their plots
    set control [list \
        [settling_run $period $ceiling "(v(outp) + v(outn)) / 2"] \
        "let settle_bias_v = v(ibias)\[length(time) - 1\]" \
        "print settle_bias_v" \
        "let vocm = (v(outp) + v(outn)) / 2" \
        "wrdata cm.txt vocm" \
        "option klu" \
        [precise] \
        "alter vrelease dc = 0" \
        "alter vhold dc = 1" \
        "alter vtarget dc = tran1.settled_level" \
        "alter vcm acmag = 1" \
        {*}[StaticPhases phi1 $vdd] \
        "ac lin 1 1e6 1e6" \
        "let c1 = -imag(i(vcm)) / (2 * pi * 1e6)" \
        "print c1" \
        {*}[StaticPhases phi2 $vdd] \
        "ac lin 1 1e6 1e6" \
        "let c2 = -imag(i(vcm)) / (2 * pi * 1e6)" \
        "print c2" \
        "let resistance = 2 / ($fs * (ac1.c1 - c2))" \
        "alter rscp = resistance" \
        "alter rscn = resistance" \
        "alter vcm acmag = 0" \
        "alter vinp acmag = 0.5" \
        "alter vinn acmag = -0.5"]
    set expected {settle_bias_v c1 c2}
    foreach {name phase beta load_pf} $responses {
        lappend control {*}[StaticPhases $phase $vdd] \
            "alter cloadp = [format %.6g $load_pf]e-12" \
            "alter cloadn = [format %.6g $load_pf]e-12" \
            "op" \
            "let bias_v_$name = v(ibias)" \
            "print bias_v_$name" \
            "ac dec 20 0.1 1e9" \
            "let gain = db(v(outp) - v(outn))" \
            "let looped = gain + [format %.10g [expr {20.0 * log10($beta)}]]" \
            "let phase = 180 / pi * cph(v(outp) - v(outn))" \
            "meas ac gain_db_$name find gain at=0.1" \
            "meas ac crossover_$name when looped=0" \
            "meas ac phase_at_$name find phase when looped=0" \
            "let pm_deg_$name = 180 + phase_at_$name" \
            "print pm_deg_$name"
        lappend expected bias_v_$name gain_db_$name crossover_$name pm_deg_$name
    }
    if {$walk} {
        set load [format %.6g [dict get $spec cl_pf]]
        lassign [WalkLines $vicm [coarse_walk]] lines walked
        lappend control {*}[StaticPhases phi2 $vdd] "alter cloadp = ${load}e-12" "alter cloadn = ${load}e-12" {*}$lines
        lappend expected {*}$walked
    }
    set figures [run point [deck "$bench: clocked operating point and open loop" $body [join $control \n]] $expected]
    biased $bench [dict create bias_v [dict get $figures settle_bias_v]]

    # Clocked common mode, judged on the run's own data
    set points [samples [file join [setting DIR] cm.txt]]
    set cycles [cycles_run $points $period]
    set level [settled_cm $points $period $cycles]
    puts "$bench: the clocked common mode settled at [format %.5f $level] V in $cycles cycles"

    # Switched capacitance and the responses
    set switched [expr {([dict get $figures c1] - [dict get $figures c2]) / 2.0}]
    if {$switched <= 0} {
        error "$bench: no switched capacitance found ([dict get $figures c1] F in phase 1, [dict get $figures c2] F in phase 2)"
    }
    set result [dict create level $level cycles $cycles switched $switched \
        resistance [expr {1.0 / ($fs * $switched)}] responses {}]
    foreach {name phase beta load_pf} $responses {
        set response {}
        foreach key {bias_v gain_db crossover pm_deg} {
            dict set response $key [dict get $figures ${key}_$name]
        }
        biased $bench $response
        dict set result responses $name $response
    }
    dict set result coarse [expr {$walk ? [WalkTriples $bench [coarse_walk] $figures] : {}}]
    return $result
}

# Alter lines that set static phases: the one named closed, the other open
proc ::sweda::bench::StaticPhases {closed vdd} {
    set lines {}
    foreach phase {phi1 phi2} {
        set on [expr {$phase eq $closed}]
        lappend lines "alter v$phase dc = [expr {$on ? $vdd : 0}]" "alter v${phase}b dc = [expr {$on ? 0 : $vdd}]"
    }
    return $lines
}

# Swing edge of one polarity from {vd gain_db ...} walked out from zero
#
# Returns {pass fail edge}: the last amplitude whose gain holds the row,
# the first that misses it, and the amplitude where the gain in dB crosses
# the row between them. A gain that misses at the first point gives an
# edge of zero; one that never misses is an error, as the walk stopped
# short of the edge.
proc ::sweda::bench::swing_edge {points row} {
    if {![finite $row]} {
        error "bench: swing row is not a number: '$row'"
    }
    if {![llength $points] || [llength $points] % 2} {
        error "bench: swing points must be amplitude and gain pairs"
    }
    foreach {vd gain} $points {
        if {![finite $vd] || ![finite $gain]} {
            error "bench: swing point is not a number: '$vd' '$gain'"
        }
    }
    set previous {}
    foreach {vd gain} $points {
        set vd [expr {abs($vd)}]
        if {$previous ne {} && $vd <= [lindex $previous 0]} {
            error "bench: swing amplitudes must grow away from zero"
        }
        if {$gain < $row} {
            if {$previous eq {}} {
                return [list 0.0 $vd 0.0]
            }
            lassign $previous v0 g0
            set edge [expr {$v0 + ($vd - $v0) * ($g0 - $row) / ($g0 - $gain)}]
            return [list $v0 $vd $edge]
        }
        set previous [list $vd $gain]
    }
    error "bench: the gain holds $row dB to the last amplitude, [lindex $previous 0] V, so the edge was not reached"
}

# Differential output and incremental gain at each input difference
#
# Each input difference VID is set on the two input sources, and one AC
# run at 10 Hz, under the dominant pole, gives the gain around the DC
# point, with the ideal CMFB holding the common mode at the clocked level.
# The DC point's Vd and IBIAS come out of the same run: a probe source
# multiplies each by the DC-free source Vunit (AC 1), so its AC value is
# the DC value of the other factor. Returns {vid vd gain ...}.
proc ::sweda::bench::SwingPoints {bench name variant spec vocm resistance vids} {
    set vicm [dict get $spec vicm]
    set body [join [list [dut $variant] [sources $spec] [phases phi2] \
        "Vinp inp 0 dc $vicm ac 0.5\nVinn inn 0 dc $vicm ac -0.5" \
        [ideal_cmfb $vocm inductor] \
        "Rscp outp vcm $resistance" "Rscn outn vcm $resistance" \
        [WalkProbes]] \n]
    lassign [WalkLines $vicm $vids] lines expected
    set figures [run $name [deck "$bench: gain against output" $body [join [concat [list [precise]] $lines] \n]] $expected]
    return [WalkTriples $bench $vids $figures]
}

# Probe sources of the swing walk: Vd and IBIAS as AC values
proc ::sweda::bench::WalkProbes {} {
    return [join [list "Vunit unit 0 dc 0 ac 1" \
        "Bvd probe_vd 0 v={(v(outp) - v(outn)) * v(unit)}" \
        "Bbias probe_bias 0 v={v(ibias) * v(unit)}"] \n]
}

# Control lines of the walk's points, and the figures they print
proc ::sweda::bench::WalkLines {vicm vids} {
    set lines {}
    set expected {}
    set index 0
    foreach vid $vids {
        lappend lines \
            "alter vinp dc = [expr {$vicm + $vid / 2.0}]" \
            "alter vinn dc = [expr {$vicm - $vid / 2.0}]" \
            "ac lin 1 10 10" \
            "let gain_$index = db(v(outp) - v(outn))" \
            "let vd_$index = real(v(probe_vd))" \
            "let bias_$index = real(v(probe_bias))" \
            "print gain_$index vd_$index bias_$index"
        lappend expected vd_$index bias_$index gain_$index
        incr index
    }
    return [list $lines $expected]
}

# {vid vd gain ...} of the walk's points from the figures printed
proc ::sweda::bench::WalkTriples {bench vids figures} {
    set triples {}
    set index 0
    foreach vid $vids {
        biased $bench [dict create bias_v [dict get $figures bias_$index]]
        lappend triples $vid [dict get $figures vd_$index] [dict get $figures gain_$index]
        incr index
    }
    return $triples
}

# Input differences of the first walk, -1.25 to +1.25 mV
proc ::sweda::bench::coarse_walk {} {
    return [SwingSteps -5 5]
}

# Points of one polarity, {vd gain ...} from zero outward, and {vid vd ...}
proc ::sweda::bench::SwingPolarity {triples sense} {
    set chosen {}
    foreach {vid vd gain} $triples {
        if {$sense * $vd >= 0} {
            lappend chosen [list $vid $vd $gain]
        }
    }
    set chosen [lsort -real -index 1 [expr {$sense > 0 ? "-increasing" : "-decreasing"}] $chosen]
    set points {}
    set map {}
    foreach item $chosen {
        lassign $item vid vd gain
        lappend points $vd $gain
        lappend map $vid $vd
    }
    return [list $points $map]
}

# Input difference of the point whose |Vd| is the amplitude given
proc ::sweda::bench::SwingInput {map amplitude} {
    foreach {vid vd} $map {
        if {abs($vd) == $amplitude} {
            return $vid
        }
    }
    error "bench: no swing point at [format %.4f $amplitude] V"
}

# Input differences of the walk's steps first to last, 0.25 mV each
proc ::sweda::bench::SwingSteps {first last} {
    set vids {}
    for {set k $first} {$k <= $last} {incr k} {
        lappend vids [expr {$k * 0.25e-3}]
    }
    return $vids
}

# Swing edges {plus minus} in V of Vd, where the gain crosses the row
#
# A coarse walk in 0.25 mV of input reaches 1.25 mV each way, past the
# edge at every corner (near 1 mV), and is extended by 1.25 mV a polarity
# until it misses the row, three times at most. DC points far past the
# edge, with the outputs near the rails, failed to converge at fs_hot and
# ff_hot. A bracket is then cut in pieces (twelve unless given) until it
# spans at most the resolution in V of Vd; three cuts at most. The coarse
# walk's {vid vd gain ...} may be given, as operating runs it.
proc ::sweda::bench::swing_walk {bench variant spec vocm resistance row resolution {pieces 12} {coarse {}}} {
    if {![string is integer -strict $pieces] || $pieces < 2} {
        error "bench: a swing bracket must be cut in 2 or more pieces, not '$pieces'"
    }
    set triples $coarse
    if {![llength $triples]} {
        puts "$bench: coarse walk of the swing"
        set triples [SwingPoints $bench coarse $variant $spec $vocm $resistance [coarse_walk]]
    }
    set reach {plus 5 minus 5}
    foreach extension {1 2 3 4} {
        set short {}
        foreach {sense name} {1 plus -1 minus} {
            lassign [SwingPolarity $triples $sense] points
            if {[catch {swing_edge $points $row} message]} {
                if {![string match "*edge was not reached*" $message]} {
                    error $message
                }
                lappend short $sense $name
            }
        }
        if {![llength $short]} {
            break
        }
        if {$extension == 4} {
            error "$bench: the gain still holds $row dB at the end of the walk, [join [dict values $short] { and }]"
        }
        set vids {}
        foreach {sense name} $short {
            set from [expr {[dict get $reach $name] + 1}]
            dict set reach $name [expr {$from + 4}]
            foreach vid [SwingSteps $from [expr {$from + 4}]] {
                lappend vids [expr {$sense * $vid}]
            }
        }
        puts "$bench: walk extended to [dict get $reach plus] and [dict get $reach minus] steps"
        lappend triples {*}[SwingPoints $bench extend$extension $variant $spec $vocm $resistance $vids]
    }
    set edges {}
    set brackets {}
    foreach {sense name} {1 plus -1 minus} {
        dict set brackets $name [SwingPolarity $triples $sense]
    }
    foreach cut {1 2 3 4} {
        set finer {}
        foreach {sense name} {1 plus -1 minus} {
            lassign [dict get $brackets $name] points map
            lassign [swing_edge $points $row] pass fail edge
            if {$edge == 0 || abs($fail - $pass) <= $resolution} {
                dict set edges $name [expr {abs($edge)}]
                continue
            }
            if {$cut == 4} {
                error "$bench: the $name edge is still bracketed by [format %.3f $pass] and [format %.3f $fail] V after three cuts"
            }
            set low [SwingInput $map $pass]
            set high [SwingInput $map $fail]
            dict set finer $name [list $low $high]
        }
        if {![dict size $finer]} {
            break
        }
        set vids {}
        dict for {name span} $finer {
            lassign $span low high
            for {set k 0} {$k <= $pieces} {incr k} {
                lappend vids [expr {$low + ($high - $low) * $k / double($pieces)}]
            }
        }
        puts "$bench: cut $cut of [join [dict keys $finer] { and }]"
        set triples [SwingPoints $bench cut$cut $variant $spec $vocm $resistance $vids]
        dict for {name span} $finer {
            dict set brackets $name [SwingPolarity $triples [expr {$name eq "plus" ? 1 : -1}]]
        }
    }
    return [list [dict get $edges plus] [dict get $edges minus]]
}

# Swing in Vpp: twice the smaller edge of the two polarities
proc ::sweda::bench::swing_of {plus minus} {
    foreach value [list $plus $minus] {
        if {![finite $value] || $value < 0} {
            error "bench: swing edge is not a non-negative number: '$value'"
        }
    }
    return [expr {2.0 * min($plus, $minus)}]
}

# Slew of a capacitive-feedback stage, as {rising falling} edges
#
# Cin takes the input step to each summing node and Cf feeds each output
# back to the opposite one, so the differential gain is Cin/Cf. The left
# plates step by the drive in V differential, so that the output steps by
# drive Cin/Cf from minus half of that to plus half and back, each output
# staying a quarter of it from the common mode. Each step comes 1 ns after
# phase 2 closes, and each edge is read over the rest of that phase. The
# summing nodes are held at the input common mode until 1 ns, with the
# ideal CMFB; then the clocked CMFB holds the output common mode. Plain
# sources drive the plates: a behavioural source behind Cin stalled the RC
# netlist at its first time step. Each output carries load_pf besides.
# The maximum step is 2 ns unless given. The stage runs on Sparse, because
# KLU stalled it at ff_hot and ff_cold on one own extraction.
proc ::sweda::bench::slew_stage {bench variant spec cin_pf cf_pf drive load_pf {step 2}} {
    foreach {name value} [list Cin $cin_pf Cf $cf_pf drive $drive] {
        if {![finite $value] || $value <= 0} {
            error "bench: the stage's $name '$value' is not a positive number"
        }
    }
    set period [period $spec]
    set vicm [dict get $spec vicm]
    set vcm [dict get $spec vcm]

    # Step times, each 1 ns after phase 2 closes, and the end of that phase
    lassign [string map {n {}} [dict get [ClockTiming $spec] phi2]] delay edge - width
    set closed {}
    foreach cycle {4 6 8} {
        lappend closed [expr {$cycle * $period + $delay + 2 * $edge}]
    }
    lassign $closed preset rise fall
    set stop [expr {10 * $period}]
    set window [expr {$width - 2 * $edge}]

    # Plates at VCM +- s/2, s to -drive/2 at the preset, +drive/2 at the
    # rising step and -drive/2 at the falling step, each in 1 ns
    set plates {}
    foreach {node sense} {leftp 1 leftn -1} {
        set points [list 0 0 $preset 0 [expr {$preset + 1}] [expr {-$drive / 2.0}] \
            $rise [expr {-$drive / 2.0}] [expr {$rise + 1}] [expr {$drive / 2.0}] \
            $fall [expr {$drive / 2.0}] [expr {$fall + 1}] [expr {-$drive / 2.0}]]
        set pwl {}
        foreach {t level} $points {
            lappend pwl ${t}n [expr {$vcm + $sense * $level / 2.0}]
        }
        lappend plates "V$node $node 0 pwl([join $pwl { }])"
    }
    set body [join [list [dut $variant] [sources $spec 0 $load_pf] [clocks $spec] \
        "Vicm icm 0 dc $vicm" {*}$plates \
        "Cinp leftp inp ${cin_pf}p" "Cinn leftn inn ${cin_pf}p" \
        "Cfp outn inp ${cf_pf}p" "Cfn outp inn ${cf_pf}p" \
        "Vreset reset 0 pwl(0 1 1n 1 2n 0)" \
        "Sresetp inp icm reset 0 reset_switch" "Sresetn inn icm reset 0 reset_switch" \
        ".model reset_switch sw(vt=0.5 vh=0.1 ron=1 roff=1e14)" \
        [ideal_cmfb $vcm release]] \n]
    set control [join [list \
        [transient $stop "" $step sparse] \
        "meas tran bias_v find v(ibias) at=${stop}n" \
        "let vd = v(outp) - v(outn)" \
        "wrdata vd.txt vd"] \n]
    biased $bench [run stage [deck "$bench: capacitive-feedback stage" $body $control] {bias_v}]
    set points [samples [file join [setting DIR] vd.txt]]
    return [list \
        [slew_edge $points [expr {$rise * 1e-9}] [expr {($rise + $window) * 1e-9}]] \
        [slew_edge $points [expr {$fall * 1e-9}] [expr {($fall + $window) * 1e-9}]]]
}

# Slew rate of one edge in V/us, 20% to 80% of the step
#
# Points are {time value ...} in s. The step runs from the value at start
# to the value at stop; the crossings of 20% and 80% are the first after
# start, interpolated. Returns {step slew}, the step signed.
proc ::sweda::bench::slew_edge {points start stop} {
    set low [at $points $start]
    set high [at $points $stop]
    set step [expr {$high - $low}]
    if {$step == 0} {
        error "bench: no step between [format %.4g $start] s and [format %.4g $stop] s"
    }
    set crossings {}
    foreach fraction {0.2 0.8} {
        set level [expr {$low + $fraction * $step}]
        set previous {}
        set found {}
        foreach {t v} $points {
            if {$t < $start} {
                continue
            }
            if {$t > $stop} {
                break
            }
            if {$previous ne {}} {
                lassign $previous t0 v0
                if {($v0 - $level) * ($v - $level) <= 0 && $v != $v0} {
                    set found [expr {$t0 + ($t - $t0) * ($level - $v0) / ($v - $v0)}]
                    break
                }
            }
            set previous [list $t $v]
        }
        if {$found eq {}} {
            error "bench: the output never crosses [expr {int($fraction * 100)}]% of its step"
        }
        lappend crossings $found
    }
    lassign $crossings t20 t80
    if {$t80 <= $t20} {
        error "bench: the 80% crossing does not follow the 20% crossing"
    }
    return [list $step [expr {0.6 * abs($step) / ($t80 - $t20) * 1e-6}]]
}

# Slew rate in V/us, the slower of a rising and a falling edge
#
# Each edge is {step slew}; the rising edge must step up and the falling
# one down, by at least the least step in V.
proc ::sweda::bench::slew_of {rising falling least} {
    if {![finite $least] || $least <= 0} {
        error "bench: the least step is not a positive number: '$least'"
    }
    foreach {name edge sense} [list rising $rising 1 falling $falling -1] {
        lassign $edge step slew
        if {![finite $step] || ![finite $slew] || $slew <= 0} {
            error "bench: the $name edge is not a step and a positive slew: '$edge'"
        }
        if {$sense * $step < $least} {
            error "bench: the $name edge steps [format %.3f $step] V, not [expr {$sense > 0 ? {up} : {down}}] by $least V or more"
        }
    }
    return [expr {min([lindex $rising 1], [lindex $falling 1])}]
}

proc ::sweda::bench::figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

package provide sweda::bench 0.1
