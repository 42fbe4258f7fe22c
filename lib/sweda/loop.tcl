# Behavioural loop of the second-order modulator

package require math::fourier

namespace eval ::sweda::loop {
    namespace export ktc_hand ktc_ratio ktc_check leak fold noise_v2 white_floor band_power residual \
        flicker_amplitude candidate_levels candidate_records plateau_edge peak tone figures deck bitstreams \
        spectrum analyse write_record read_record plot printed repeat_stats

    variable boltzmann 1.380649e-23
    variable pi [expr {acos(-1.0)}]

    # Largest share by which the kT/C figure may leave 4kT/C1
    variable ktc_band 0.10

    # The highest level of the budget's plateau (make budget prints -5
    # dBFS: the ideal loop's plateau edge, where the budget sets VREF and
    # the OTA's swing), and the fixed candidate levels of the peak under
    # it. With the corner's circuit noise the loop's SNDR is flat around
    # 1 dB under the edge at all nine corners (the numpy loop's curve in
    # doc/loop.md), so that one level reads the peak.
    variable edge -5
    variable candidates {-6}

    # Records a candidate is read over, and the fewest that a reading of
    # the peak may have: in half-overlapping records, 32 records read one
    # level at tt with a sigma of 0.29 dB and 64 with 0.25 dB (the numpy
    # loop, 24 seeds; doc/loop.md)
    variable records 64
    variable least_records 32

    # Bars of the repeat runs (make loop-repeat): the sigma of sndr_db and
    # the farthest run under their mean in dB, the share by which noise_v2
    # may spread, and the factor by which the sigma may leave the numpy
    # loop's
    variable repeat_bars {sigma_db 0.3 under_db 1.0 noise 1e-3 model_factor 1.5}

    # Keys of the measured figures that the loop reads
    variable keys {
        fs_hz vref_v p1 g1 p2 g2 settle_s tau1_s tau2_s slew1_vps slew2_vps kick clip_v
        white_rms_v flicker_amp_v dither_rms_v
    }
}

# Hand value of the sampled kT/C noise: 4kT/C1, differential, both phases
proc ::sweda::loop::ktc_hand {c1_f temp_c} {
    variable boltzmann
    Positive C1 $c1_f
    if {![Finite $temp_c] || $temp_c < -273.15} {
        error "loop: temperature '$temp_c' C is not a number above absolute zero"
    }
    return [expr {4.0 * $boltzmann * ($temp_c + 273.15) / $c1_f}]
}

# Measured kT/C noise over the hand value
proc ::sweda::loop::ktc_ratio {measured_v2 c1_f temp_c} {
    if {![Finite $measured_v2] || $measured_v2 <= 0} {
        error "loop: the kT/C noise '$measured_v2' V2 is not a positive number"
    }
    return [expr {$measured_v2 / [ktc_hand $c1_f $temp_c]}]
}

# The ratio must lie within 10% of one
proc ::sweda::loop::ktc_check {ratio} {
    variable ktc_band
    if {![Finite $ratio]} {
        error "loop: the kT/C ratio '$ratio' is not a number"
    }
    if {abs($ratio - 1.0) > $ktc_band} {
        error "loop: the kT/C noise is [format %.3f $ratio] of 4kT/C1, outside 1 +- $ktc_band"
    }
    return $ratio
}

# Leaky integrator from the OTA's DC gain: u' = p u + g (v - y VREF)
#
# Charge on the summing node is kept from the end of phase 1 to the end
# of phase 2, with the node at -u/A: K = C2 (1 + 1/A) + Cp/A before the
# transfer, K + C1/A after it; p = K / (K + C1/A), g = C1 / (K + C1/A).
proc ::sweda::loop::leak {gain c1 c2 cp} {
    Positive "DC gain" $gain
    Positive C1 $c1
    Positive C2 $c2
    if {![Finite $cp] || $cp < 0} {
        error "loop: Cp '$cp' is not a number at or above 0"
    }
    set before [expr {$c2 * (1.0 + 1.0 / $gain) + $cp / $gain}]
    set after [expr {$before + $c1 / $gain}]
    return [list [expr {$before / $after}] [expr {$c1 / $after}]]
}

# Fold of the OTA's white noise into the band, as the budget folds it:
# (pi/2) f_c ((C1 + Cp)/C1)^2 / (fs/2), f_c the loop's crossover in phase 2
proc ::sweda::loop::fold {crossover_hz c1 cp fs_hz} {
    variable pi
    Positive crossover $crossover_hz
    Positive C1 $c1
    Positive fs $fs_hz
    return [expr {$pi / 2.0 * $crossover_hz * pow(($c1 + $cp) / $c1, 2) / ($fs_hz / 2.0)}]
}

# In-band circuit noise at the input, V2: kT/C of both phases over the
# OSR, the OTA's white floor folded, and its flicker excess in band
proc ::sweda::loop::noise_v2 {ktc_v2 osr white_v2hz fold band_hz flicker_v2} {
    Positive "kT/C noise" $ktc_v2
    Positive OSR $osr
    Positive "white floor" $white_v2hz
    Positive fold $fold
    Positive band $band_hz
    if {![Finite $flicker_v2] || $flicker_v2 < 0} {
        error "loop: the flicker noise '$flicker_v2' V2 is not a number at or above 0"
    }
    set ktc [expr {$ktc_v2 / $osr}]
    set white [expr {$white_v2hz * $fold * $band_hz}]
    return [dict create ktc_v2 $ktc white_v2 $white flicker_v2 $flicker_v2 \
        total_v2 [expr {$ktc + $white + $flicker_v2}]]
}

# White floor of an input-referred spectrum {f density ...} in V/rtHz:
# the least density from low to high, returned as V2/Hz
proc ::sweda::loop::white_floor {spectrum low high} {
    if {![llength $spectrum] || [llength $spectrum] % 2} {
        error "loop: the noise spectrum must be frequency and density pairs"
    }
    set least {}
    foreach {f density} $spectrum {
        if {![Finite $f] || ![Finite $density] || $density <= 0} {
            error "loop: garbled noise point '$f' '$density'"
        }
        if {$f < $low || $f > $high} {
            continue
        }
        if {$least eq {} || $density < $least} {
            set least $density
        }
    }
    if {$least eq {}} {
        error "loop: no noise point between [format %g $low] and [format %g $high] Hz"
    }
    return [expr {$least * $least}]
}

# Power in V2 of a spectrum {f density ...} in V/rtHz from low to high,
# each segment taken as a power law between its points
proc ::sweda::loop::band_power {spectrum low high} {
    if {![llength $spectrum] || [llength $spectrum] % 2} {
        error "loop: the noise spectrum must be frequency and density pairs"
    }
    Positive low $low
    if {![Finite $high] || $high <= $low} {
        error "loop: the band edge '$high' is not above '$low'"
    }
    set points {}
    foreach {f density} $spectrum {
        if {![Finite $f] || ![Finite $density] || $f <= 0 || $density <= 0} {
            error "loop: garbled noise point '$f' '$density'"
        }
        if {[llength $points] && $f <= [lindex $points end-1]} {
            error "loop: noise frequencies must rise, '$f' does not"
        }
        lappend points $f [expr {$density * $density}]
    }
    if {[lindex $points 0] > $low || [lindex $points end-1] < $high} {
        error "loop: the noise spectrum from [lindex $points 0] to [lindex $points end-1] Hz does not cover $low to $high Hz"
    }
    set total 0.0
    foreach {f1 s1} [lrange $points 0 end-2] {f2 s2} [lrange $points 2 end] {
        if {$f2 eq {} || $f2 <= $low || $f1 >= $high} {
            continue
        }
        set k [expr {log($s2 / $s1) / log($f2 / $f1)}]
        set a [expr {max($f1, $low)}]
        set b [expr {min($f2, $high)}]
        set at [expr {$s1 / pow($f1, $k)}]
        if {abs($k + 1.0) < 1e-9} {
            set total [expr {$total + $at * log($b / $a)}]
        } else {
            set total [expr {$total + $at * (pow($b, $k + 1.0) - pow($a, $k + 1.0)) / ($k + 1.0)}]
        }
    }
    return $total
}

# Amplitude of ngspice's 1/f transient noise for an in-band power
#
# trnoise(0 NT 1 NAMP) sampled every NT has the one-sided density
# NAMP^2/(pi f), checked at 1.25 to 640 kHz over 30 records of 4096; its
# power from low to band is NAMP^2 ln(band/low) / pi.
proc ::sweda::loop::flicker_amplitude {flicker_v2 low band} {
    variable pi
    Positive low $low
    if {!($band > $low)} {
        error "loop: the band edge '$band' is not above '$low'"
    }
    if {![Finite $flicker_v2] || $flicker_v2 < 0} {
        error "loop: the flicker noise '$flicker_v2' V2 is not a number at or above 0"
    }
    return [expr {sqrt($pi * $flicker_v2 / log($band / $low))}]
}

# Candidate levels of the peak, dBFS, and the records each is read over
proc ::sweda::loop::candidate_levels {} {
    variable candidates
    return $candidates
}

proc ::sweda::loop::candidate_records {} {
    variable records
    return $records
}

# Highest level of the plateau, dBFS
proc ::sweda::loop::plateau_edge {} {
    variable edge
    return $edge
}

# Row of the highest SNDR; the lower amplitude wins a tie
#
# Each row is a level read over its records {dbfs sndr_db records}; a
# reading over fewer than least_records never enters the peak, so that
# a short reading that is high by chance cannot be taken for it.
proc ::sweda::loop::peak {rows} {
    variable least_records
    if {![llength $rows]} {
        error "loop: no amplitudes to pick a peak from"
    }
    set best {}
    foreach row $rows {
        foreach key {dbfs sndr_db records} {
            if {![dict exists $row $key] || ![Finite [dict get $row $key]]} {
                error "loop: an amplitude row has no number $key"
            }
        }
        if {[dict get $row records] < $least_records} {
            error "loop: the reading at [dict get $row dbfs] dBFS is over [dict get $row records] records, fewer than $least_records"
        }
        if {$best eq {}} {
            set best $row
            continue
        }
        set better [expr {[dict get $row sndr_db] > [dict get $best sndr_db]}]
        set tie [expr {[dict get $row sndr_db] == [dict get $best sndr_db]}]
        if {$better || ($tie && [dict get $row dbfs] < [dict get $best dbfs])} {
            set best $row
        }
    }
    return $best
}

# Largest in-band tone of a power spectrum against full scale
#
# Bins 2 to the band edge are searched, as the SNDR counts them; a full
# scale sine on a bin of a periodic Hann record of N points has a peak bin
# power of (N/4)^2. Returns {bin dbfs}; the lower bin wins a tie.
proc ::sweda::loop::tone {power record band_bin} {
    if {$band_bin < 2 || $band_bin >= [llength $power]} {
        error "loop: band bin $band_bin does not fit a spectrum of [llength $power] bins"
    }
    set best {}
    for {set k 2} {$k <= $band_bin} {incr k} {
        set value [lindex $power $k]
        if {![Finite $value] || $value < 0} {
            error "loop: power bin $k is not a number at or above 0: '$value'"
        }
        if {$best eq {} || $value > [lindex $best 1]} {
            set best [list $k $value]
        }
    }
    lassign $best bin value
    if {$value <= 0} {
        error "loop: no power in band"
    }
    return [list $bin [expr {10.0 * log10($value / pow($record / 4.0, 2))}]]
}

# Figures of the loop, checked: every key a finite number, rates positive
proc ::sweda::loop::figures {values} {
    variable keys
    if {[catch {dict size $values}]} {
        error "loop: the loop figures are not a dict"
    }
    foreach key $keys {
        if {![dict exists $values $key] || ![Finite [dict get $values $key]]} {
            error "loop: the loop figures have no number $key"
        }
    }
    foreach key {fs_hz vref_v p1 g1 p2 g2 settle_s tau1_s tau2_s slew1_vps slew2_vps clip_v} {
        Positive $key [dict get $values $key]
    }
    foreach key {kick white_rms_v flicker_amp_v dither_rms_v} {
        if {[dict get $values $key] < 0} {
            error "loop: $key '[dict get $values $key]' is below 0"
        }
    }
    return $values
}

# ngspice deck of the sampled-data loop
#
# Every state is a register: a capacitor of 1 aF that a B source charges
# through 1 S toward its next value while its phase window is open and
# leaves alone otherwise. Backward Euler (gear, order 1) takes it there in
# one step within 1e-11; the trapezoidal rule would ring. The windows are
# functions of time, not nodes, so that Newton meets each step exactly in
# its first iteration. Phase 1 is the time point at nT, where the white
# noise source puts a breakpoint: the comparator decides on u2, the noise
# is sampled, and the first integrator's state is held, for the second
# integrator to sample against the kick of its sampling capacitor, which
# left the previous reference. Phase 2 is every time point from
# (n + 0.05)T to (n + 0.95)T; ngspice puts three or four there, since it
# cuts the first step after a breakpoint to a tenth and at most doubles
# it. Each integrator moves toward p u + g (v - y VREF), with v the input
# or the held first state, slews and settles for the phase's time, and
# clips at the swing. Every value a register takes depends only on n and
# on registers that its window leaves unchanged, so a second time point in
# a window gives the same value. A counter register checks that every cycle had both phases.
#
# loops: {name dbfs dc ...}, the tone amplitude in dBFS and a DC input as
# a fraction of VREF; the tone sits on tone_bin of a record.
proc ::sweda::loop::deck {title values loops count startup record tone_bin seed} {
    variable pi
    set v [figures $values]
    set period [expr {1.0 / [dict get $v fs_hz]}]
    if {![llength $loops] || [llength $loops] % 3} {
        error "loop: loops must be name, dBFS and DC triples"
    }
    foreach {name value} [list count $count startup $startup record $record "tone bin" $tone_bin seed $seed] {
        if {![string is integer -strict $value] || $value < 0} {
            error "loop: $name '$value' is not a whole number"
        }
    }
    if {$count <= $startup} {
        error "loop: $count cycles do not pass the $startup of start-up"
    }
    set vref [dict get $v vref_v]
    set lines [list "* $title"]
    lappend lines [format ".param T=%.12g vref=%.12g clip=%.12g g=1 creg=1e-18" \
        $period $vref [dict get $v clip_v]]
    lappend lines [format ".param p1=%.12g g1=%.12g p2=%.12g g2=%.12g kick=%.12g" \
        [dict get $v p1] [dict get $v g1] [dict get $v p2] [dict get $v g2] [dict get $v kick]]
    lappend lines ".func window1() {cos(2 * pi * time / T) > cos(2 * pi * 0.02) ? 1 : 0}"
    lappend lines ".func window2() {cos(2 * pi * time / T) < cos(2 * pi * 0.05) ? 1 : 0}"
    lappend lines ".func limit(u) {max(-clip, min(clip, u))}"

    # Residual of a step of size a after slewing and settling for the
    # phase's time, in each phase; where it stays under 1e-12 V for the
    # largest step the clip allows, the deck leaves it out
    set t [dict get $v settle_s]
    set clip [dict get $v clip_v]
    set largest [dict create 1 [expr {[dict get $v kick] * ($clip + $vref)}] 2 [expr {2.0 * $clip + 2.0 * $vref}]]
    set settled {}
    foreach phase {1 2} {
        set sr [dict get $v slew${phase}_vps]
        set tau [dict get $v tau${phase}_s]
        set linear [expr {$sr * $tau}]
        if {[residual [dict get $largest $phase] $sr $tau $t] < 1e-12} {
            dict set settled $phase 1
            continue
        }
        dict set settled $phase 0
        lappend lines [format ".func late$phase\(a) {a <= %.12g ? a * %.12g : (a - %.12g >= %.12g ? a - %.12g : %.12g * exp((a - %.12g) / %.12g))}" \
            $linear [expr {exp(-$t / $tau)}] $linear [expr {$sr * $t}] [expr {$sr * $t}] \
            [expr {$linear * exp(-$t / $tau)}] $linear $linear]
    }

    # Noise at the input (white and 1/f) and dither at the comparator
    lappend lines [format "Vwhite white 0 dc 0 trnoise(%.6g %.12g 0 0)" [dict get $v white_rms_v] $period]
    if {[dict get $v flicker_amp_v] > 0} {
        lappend lines [format "Vflicker flicker 0 dc 0 trnoise(0 %.12g 1 %.6g)" $period [dict get $v flicker_amp_v]]
    } else {
        lappend lines "Vflicker flicker 0 dc 0"
    }
    if {[dict get $v dither_rms_v] > 0} {
        lappend lines [format "Vdither dither 0 dc 0 trnoise(%.6g %.12g 0 0)" [dict get $v dither_rms_v] $period]
    } else {
        lappend lines "Vdither dither 0 dc 0"
    }
    lappend lines "Rwhite white 0 1" "Rflicker flicker 0 1" "Rdither dither 0 1"
    lappend lines {*}[Register ns 1 "v(white) + v(flicker)"]
    lappend lines {*}[Register cycles 1 "v(counted) + 1"]
    lappend lines {*}[Register counted 2 "v(cycles)"]

    set omega [expr {2.0 * $pi * $tone_bin / $record}]
    set names {}
    foreach {name dbfs dc} $loops {
        if {![regexp {^[a-z][a-z0-9]*$} $name] || $name in $names} {
            error "loop: loop name '$name' is not a fresh lower-case word"
        }
        if {![Finite $dbfs] || ![Finite $dc]} {
            error "loop: loop $name has an amplitude or DC input that is not a number"
        }
        lappend names $name
        set amplitude [expr {$dbfs <= -300 ? 0.0 : pow(10.0, $dbfs / 20.0) * $vref}]

        # Input of cycle n with its noise, read in phase 2, where
        # floor(time / T) is n
        set x [format "%.12g + %.12g * sin(%.15g * (floor(time / T) - %d)) + v(ns)" \
            [expr {$dc * $vref}] $amplitude $omega $startup]

        # Phase 1: the held states, the bit, and the second integrator's
        # sample of u1, which is the held u1 when phase 1 settles
        lappend lines {*}[Register h1_$name 1 "v(u1_$name)"]
        lappend lines {*}[Register h2_$name 1 "v(u2_$name)"]
        lappend lines {*}[Register y_$name 1 "v(u2_$name) + v(dither) >= 0 ? 1 : -1"]
        if {[dict get $settled 1]} {
            set sample "v(h1_$name)"
        } else {
            lappend lines "Bk_$name k_$name 0 v={-kick * (v(u1_$name) - vref * v(yp_$name))}"
            lappend lines {*}[Register s_$name 1 "v(u1_$name) + sgn(v(k_$name)) * late1(abs(v(k_$name)))"]
            set sample "v(s_$name)"
        }

        # Phase 2
        foreach {i input} [list 1 $x 2 $sample] {
            set target "p$i * v(h${i}_$name) + g$i * ($input - vref * v(y_$name))"
            if {[dict get $settled 2]} {
                lappend lines {*}[Register u${i}_$name 2 "limit($target)"]
                continue
            }
            lappend lines "Bd${i}_$name d${i}_$name 0 v={(p$i - 1) * v(h${i}_$name) + g$i * ($input - vref * v(y_$name))}"
            lappend lines {*}[Register u${i}_$name 2 "limit(v(h${i}_$name) + v(d${i}_$name) - sgn(v(d${i}_$name)) * late2(abs(v(d${i}_$name))))"]
        }
        if {![dict get $settled 1]} {
            lappend lines {*}[Register yp_$name 2 "v(y_$name)"]
        }
    }

    # linearize reads each register at nT, where phase 1 has just set it;
    # a grid point a hair before the breakpoint reads it within 1e-9
    set stop [expr {$count * $period}]
    set columns {}
    foreach name $names {
        lappend columns v(y_$name)
    }
    lappend lines ".options method=gear maxord=1 trtol=1e9 seed=$seed"
    lappend lines ".control"
    lappend lines "set num_threads=1"
    lappend lines "save v(ns) v(cycles) [join $columns { }]"
    lappend lines [format "tran %.12g %.12g 0 %.12g uic" $period $stop [expr {0.95 * $period}]]
    lappend lines "let cycles_run = v(cycles)\[length(v(cycles)) - 1\]"
    lappend lines "print cycles_run"
    lappend lines "linearize v(ns) [join $columns { }]"
    lappend lines "set wr_singlescale"
    lappend lines "option numdgt=10"
    lappend lines "wrdata loop.txt v(ns) [join $columns { }]"
    lappend lines ".endc"
    lappend lines ".end"
    return [join $lines \n]\n
}

# Residual in V of a step a after slewing at sr (V/s) and settling with
# tau (s) for a time t: linear from the start when a <= sr tau, else
# slewing first, for (a - sr tau)/sr, and linear for the rest
proc ::sweda::loop::residual {a sr tau t} {
    foreach {name value} [list step $a "slew rate" $sr "time constant" $tau time $t] {
        if {![Finite $value] || $value < 0 || ($name ne "step" && $value == 0)} {
            error "loop: $name '$value' is not a positive number"
        }
    }
    set linear [expr {$sr * $tau}]
    if {$a <= $linear} {
        return [expr {$a * exp(-$t / $tau)}]
    }
    set slewing [expr {($a - $linear) / $sr}]
    if {$slewing >= $t} {
        return [expr {$a - $sr * $t}]
    }
    return [expr {$linear * exp(-($t - $slewing) / $tau)}]
}

# Register lines: its next value while phase 1 or 2 is open
proc ::sweda::loop::Register {node phase value} {
    return [list "B$node 0 $node i={g * window$phase\() * (($value) - v($node))}" "C$node $node 0 {creg}"]
}

# Columns of the loop's data file: {noise {...} name {...} ...}, one value
# per cycle from cycle 0, the bits as +1 and -1. The file holds the run
# put on a uniform grid of one cycle; a point that ngspice placed a hair
# off the grid reads a bit within 1e-3 of +-1.
proc ::sweda::loop::bitstreams {path names count} {
    if {![file exists $path]} {
        error "loop: no loop data file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set width [expr {2 + [llength $names]}]
    set columns [dict create noise {}]
    foreach name $names {
        dict set columns $name {}
    }
    set rows 0

    # Each line is read as a list of numbers: some 260,000 lines a run
    foreach line [split [string trim $text] \n] {
        if {[catch {llength $line} length] || $length != $width} {
            error "loop: garbled line in $path: $line"
        }
        set fields $line
        foreach field $fields {
            if {![string is double -strict $field] || $field != $field || abs($field) == Inf} {
                error "loop: garbled line in $path: $line"
            }
        }
        dict lappend columns noise [lindex $fields 1]
        set index 2
        foreach name $names {
            set value [lindex $fields $index]
            if {abs(abs($value) - 1.0) > 1e-3} {
                error "loop: bit '$value' of $name in $path is not +1 or -1"
            }
            dict lappend columns $name [expr {$value > 0 ? 1 : -1}]
            incr index
        }
        incr rows
    }
    if {$rows < $count} {
        error "loop: $path holds $rows cycles, not $count"
    }
    dict for {name values} $columns {
        dict set columns $name [lrange $values 0 [expr {$count - 1}]]
    }
    return $columns
}

# Power spectrum averaged over records that start every hop samples,
# bins 0 to record/2, periodic Hann window
#
# With hop = record/2 the records overlap by half: n records of samples
# give 2n - 1 of them, and the SNDR read over them scatters 1.3 to 1.8
# times less than over the n whole records (numpy loop at tt, doc/loop.md).
proc ::sweda::loop::spectrum {samples record hop} {
    if {![string is integer -strict $record] || $record < 4 || ($record & ($record - 1))} {
        error "loop: record '$record' is not a power of two"
    }
    if {![string is integer -strict $hop] || $hop < 1 || $hop > $record || $record % $hop} {
        error "loop: hop '$hop' does not divide the record of $record"
    }
    set count [llength $samples]
    if {$count == 0 || $count % $record} {
        error "loop: $count samples do not fill whole records of $record"
    }
    set weights [::sweda::budget::window $record]
    set half [expr {$record / 2}]
    set power [lrepeat [expr {$half + 1}] 0.0]
    set starts {}
    for {set start 0} {$start + $record <= $count} {incr start $hop} {
        lappend starts $start
    }
    set segments [llength $starts]

    # Two real records go into one complex transform, x + i y, and come
    # apart by symmetry: X_k = (Z_k + Z*_(N-k))/2, Y_k = (Z_k - Z*_(N-k))/2i
    foreach {first second} $starts {
        set one [lrange $samples $first [expr {$first + $record - 1}]]
        if {$second eq {}} {
            set packed [lmap value $one weight $weights {list [expr {$value * $weight}] 0.0}]
        } else {
            set two [lrange $samples $second [expr {$second + $record - 1}]]
            set packed [lmap x $one y $two weight $weights {list [expr {$x * $weight}] [expr {$y * $weight}]}]
        }
        set bins [::math::fourier::dft $packed]
        for {set k 0} {$k <= $half} {incr k} {
            lassign [lindex $bins $k] zr zi
            lassign [lindex $bins [expr {($record - $k) % $record}]] nr ni
            set both [expr {(($zr + $nr) ** 2 + ($zi - $ni) ** 2 + ($zi + $ni) ** 2 + ($nr - $zr) ** 2) / 4.0}]
            lset power $k [expr {[lindex $power $k] + $both / $segments}]
        }
    }
    return $power
}

# SNDR and largest tone of the counted records of one bitstream, the
# records starting every hop samples
proc ::sweda::loop::analyse {bits startup record records tone_bin band_bin {hop {}}} {
    if {$hop eq {}} {
        set hop $record
    }
    if {![string is integer -strict $records] || $records < 1} {
        error "loop: records '$records' is not a whole number above 0"
    }
    set counted [lrange $bits $startup [expr {$startup + $record * $records - 1}]]
    if {[llength $counted] != $record * $records} {
        error "loop: [llength $counted] counted bits, not $records records of $record"
    }
    set power [spectrum $counted $record $hop]
    return [dict create \
        sndr_db [::sweda::budget::sqnr $power $tone_bin $band_bin] \
        tone [tone $power $record $band_bin] \
        power [lrange $power 0 $band_bin]]
}

# Run record for the numpy check: key and values per line, bits last
proc ::sweda::loop::write_record {path header fields} {
    set lines {}
    foreach line $header {
        lappend lines "# $line"
    }
    dict for {key value} $fields {
        if {![regexp {^[a-z][a-z0-9_]*$} $key]} {
            error "loop: record key '$key' is not a lower-case word"
        }
        lappend lines "$key [join $value { }]"
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# Fields of a run record: {key values ...}, every value a number
proc ::sweda::loop::read_record {path} {
    if {![file exists $path]} {
        error "loop: no run record $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set fields {}
    foreach line [split $text \n] {
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set key [lindex $words 0]
        if {[dict exists $fields $key]} {
            error "loop: key $key given twice in $path"
        }
        set values [lrange $words 1 end]
        if {![llength $values]} {
            error "loop: key $key has no value in $path"
        }
        foreach value $values {
            if {![Finite $value]} {
                error "loop: garbled value of $key in $path: $value"
            }
        }
        dict set fields $key $values
    }
    foreach key {record records startup band_bin bits} {
        if {![dict exists $fields $key]} {
            error "loop: $path has no $key"
        }
    }
    return $fields
}

# Spectrum of a run record in dBFS per bin, drawn by gnuplot into a PNG;
# a full-scale sine on a bin reads 0 dBFS
proc ::sweda::loop::plot {path png title} {
    if {[auto_execok gnuplot] eq ""} {
        error "loop: gnuplot is not on PATH"
    }
    set fields [read_record $path]
    foreach key {record records startup band_bin} {
        set $key [dict get $fields $key]
    }
    set bits [dict get $fields bits]
    set counted [lrange $bits $startup [expr {$startup + $records * $record - 1}]]
    if {[llength $counted] != $records * $record} {
        error "loop: $path holds [llength $counted] counted bits, not $records records of $record"
    }
    set hop [expr {[dict exists $fields hop] ? [dict get $fields hop] : $record}]
    set power [spectrum $counted $record $hop]
    set full [expr {pow($record / 4.0, 2)}]
    set fs [dict get $fields fs_hz]
    set lines {}
    for {set k 1} {$k < [llength $power]} {incr k} {
        lappend lines [format "%.6g %.4f" [expr {$k * $fs / $record}] \
            [expr {10.0 * log10(max([lindex $power $k], 1e-30) / $full)}]]
    }
    set png [file normalize $png]
    file mkdir [file dirname $png]
    set data [file rootname $png].dat
    set channel [open $data w]
    puts $channel [join $lines \n]
    close $channel
    set edge [expr {($band_bin + 0.5) * $fs / $record}]
    set script [list \
        "set terminal pngcairo size 720,400 font 'sans,10' noenhanced" \
        "set output '$png'" \
        "set title '$title'" \
        "set logscale x" \
        "set grid" \
        "set xlabel 'frequency (Hz)'" \
        "set ylabel 'power per bin (dBFS)'" \
        "set yrange \[-160:0\]" \
        "set xrange \[[expr {$fs / $record}]:[expr {$fs / 2.0}]\]" \
        "set key bottom right" \
        "set arrow from $edge, graph 0 to $edge, graph 1 nohead dashtype 2" \
        "plot '$data' using 1:2 with lines linewidth 1 title '[Averaged $records $record $hop]'"]
    set gp [file rootname $png].gp
    set channel [open $gp w]
    puts $channel [join $script \n]
    close $channel
    if {[catch {exec gnuplot $gp 2>@1} message]} {
        error "loop: gnuplot failed on $gp: $message"
    }
    file delete $data $gp
    if {![file exists $png] || [file size $png] == 0} {
        error "loop: gnuplot wrote no $png"
    }
    return $png
}

# Legend of a spectrum averaged over records that start every hop samples
proc ::sweda::loop::Averaged {records record hop} {
    if {$hop == $record} {
        return "averaged over $records records of $record, periodic Hann"
    }
    set segments [expr {($records - 1) * $record / $hop + 1}]
    return "averaged over $segments records of $record every $hop points, periodic Hann"
}

# Figures printed as "name = value" in a bench's log
proc ::sweda::loop::printed {path} {
    if {![file exists $path]} {
        error "loop: no bench log $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set figures {}
    foreach line [split $text \n] {
        if {[regexp {^([a-z][a-z0-9_]*) = (\S+)$} $line -> name value]} {
            if {![Finite $value]} {
                error "loop: garbled figure in $path: $line"
            }
            dict set figures $name $value
        }
    }
    return $figures
}

# Repeat runs of the loop bench: each figure's mean, spread and n-1 sigma
#
# runs: one dict per run with sndr_db, peak_dbfs and noise_v2; model_sigma:
# the numpy loop's sigma of sndr_db over its seeds, or {} for none. The
# bars: sndr_db within a sigma of 0.3 dB and no run more than 1 dB under
# the mean, noise_v2 within 0.1%, and the sigma within a factor of 1.5 of
# the model's either way. Returns {figures {name {mean spread sigma}
# ...} under_db dB noise_share share ratio ratio misses {text ...}}; a bar
# missed is a miss, not an error, and a missing or garbled figure is an
# error.
proc ::sweda::loop::repeat_stats {runs model_sigma} {
    variable repeat_bars
    if {[llength $runs] < 3} {
        error "loop: [llength $runs] runs to compare, not three or more"
    }
    set figures {}
    foreach key {sndr_db peak_dbfs noise_v2} {
        set values {}
        foreach run $runs {
            if {[catch {dict exists $run $key} present] || !$present || ![Finite [dict get $run $key]]} {
                error "loop: a run has no number $key"
            }
            lappend values [dict get $run $key]
        }
        set mean [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
        set squares 0.0
        foreach value $values {
            set squares [expr {$squares + ($value - $mean) ** 2}]
        }
        set sorted [lsort -real $values]
        dict set figures $key [list $mean [expr {[lindex $sorted end] - [lindex $sorted 0]}] \
            [expr {sqrt($squares / ([llength $values] - 1))}]]
        dict set least $key [lindex $sorted 0]
    }
    lassign [dict get $figures sndr_db] mean spread sigma
    set under [expr {$mean - [dict get $least sndr_db]}]
    lassign [dict get $figures noise_v2] noise_mean noise_spread
    if {!([dict get $least noise_v2] > 0)} {
        error "loop: noise_v2 is not above 0"
    }
    set misses {}
    if {$sigma > [dict get $repeat_bars sigma_db]} {
        lappend misses [format "sndr_db scatters with a sigma of %.3f dB over %d runs, more than %g dB" \
            $sigma [llength $runs] [dict get $repeat_bars sigma_db]]
    }
    if {$under > [dict get $repeat_bars under_db]} {
        lappend misses [format "a run reads sndr_db %.3f dB under the mean of %d runs, more than %g dB" \
            $under [llength $runs] [dict get $repeat_bars under_db]]
    }
    set noise [expr {$noise_spread / [dict get $least noise_v2]}]
    if {$noise > [dict get $repeat_bars noise]} {
        lappend misses [format "noise_v2 spreads %.4f%% over %d runs, more than %g%%" \
            [expr {$noise * 100}] [llength $runs] [expr {[dict get $repeat_bars noise] * 100}]]
    }
    set ratio {}
    if {$model_sigma ne {}} {
        if {![Finite $model_sigma] || $model_sigma <= 0} {
            error "loop: the model's sigma '$model_sigma' is not a number above 0"
        }
        set ratio [expr {$sigma / $model_sigma}]
        set factor [dict get $repeat_bars model_factor]
        if {$ratio > $factor || $ratio < 1.0 / $factor} {
            lappend misses [format "the sigma of sndr_db, %.3f dB, is %.2f times the numpy loop's %.3f dB, outside 1/%g to %g" \
                $sigma $ratio $model_sigma $factor $factor]
        }
    }
    return [dict create figures $figures under_db $under noise_share $noise ratio $ratio misses $misses]
}

proc ::sweda::loop::Finite {value} {
    if {![string is double -strict $value]} {
        return 0
    }
    return [expr {$value == $value && abs($value) != Inf}]
}

proc ::sweda::loop::Positive {what value} {
    if {![Finite $value] || $value <= 0} {
        error "loop: $what '$value' is not a number above 0"
    }
}

package provide sweda::loop 0.1
