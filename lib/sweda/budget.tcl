# Loop budget of the second-order modulator

package require math::fourier

namespace eval ::sweda::budget {
    namespace export transfer ntf stf stf_loop loop_transfer sqnr_formula osr_for rate_for \
        example_96db osr settle_target modulate window spectrum sqnr simulate sweep peak plateau \
        leak_loss_db settle_error slew_time kt_c_v2 limits check report write_limits read_spec

    variable boltzmann 1.380649e-23
    variable pi [expr {acos(-1.0)}]

    # Orders that the peak-SQNR formula covers
    variable orders {0 1 2}

    # Keys of the modulator spec dict
    variable numbers {
        fs_hz band_hz c1_pf c2_pf nonoverlap_ns temp_max_c cap_low_ratio cap_high_ratio
        cin_pf cout_pf c_next_pf sndr_db noise_share leak_loss_db slew_share switch_share
        plateau_db
    }
    variable integers {order bits record records startup tone_bin}
    variable lists {gains amplitudes_dbfs}
    variable fractions {noise_share slew_share switch_share}

    # Keys of the OTA spec dict that the budget reads
    variable ota_keys {swing_vpp cl_pf ugf_mhz}

    # Quoted rates of the lecture's example, in Hz
    variable example_quoted {0 54e6 1 75e6 2 5.8e6}
}

# Response of sum(c_k z^-k) at f: magnitude and phase in degrees
proc ::sweda::budget::transfer {coefficients f fs} {
    variable pi
    Positive "sample rate" $fs
    if {![string is double -strict $f] || $f < 0} {
        error "budget: frequency '$f' is not a number at or above 0"
    }
    set theta [expr {2.0 * $pi * $f / $fs}]
    set real 0.0
    set imaginary 0.0
    set k 0
    foreach c $coefficients {
        set real [expr {$real + $c * cos($k * $theta)}]
        set imaginary [expr {$imaginary - $c * sin($k * $theta)}]
        incr k
    }
    return [Polar [list $real $imaginary]]
}

# NTF (1 - z^-1)^order
proc ::sweda::budget::ntf {f fs {order 2}} {
    switch -- $order {
        1 {set coefficients {1 -1}}
        2 {set coefficients {1 -2 1}}
        default {error "budget: no NTF of order '$order' (orders 1 and 2)"}
    }
    return [transfer $coefficients $f $fs]
}

# STF of the textbook loop, z^-1
proc ::sweda::budget::stf {f fs} {
    return [transfer {0 1} $f $fs]
}

# STF of the Boser-Wooley loop with two delaying integrators, z^-2
proc ::sweda::budget::stf_loop {f fs} {
    return [transfer {0 0 1} $f $fs]
}

# NTF and STF of the loop from its gains, with a linear quantizer of gain k
proc ::sweda::budget::loop_transfer {f fs gains {k ""}} {
    variable pi
    lassign [Gains $gains] a1 a2
    if {$k eq ""} {
        set k [expr {1.0 / ($a1 * $a2)}]
    }
    Positive "sample rate" $fs
    set theta [expr {2.0 * $pi * $f / $fs}]

    # z^-1 and (1 - z^-1) as complex pairs
    set delay [list [expr {cos($theta)}] [expr {-sin($theta)}]]
    set difference [list [expr {1.0 - cos($theta)}] [expr {sin($theta)}]]

    # D = (1 - z^-1)^2 + k a2 z^-1 (1 - z^-1) + k a1 a2 z^-2
    set d2 [Multiply $difference $difference]
    set mixed [Scale [Multiply $delay $difference] [expr {$k * $a2}]]
    set delay2 [Multiply $delay $delay]
    set denominator [Add [Add $d2 $mixed] [Scale $delay2 [expr {$k * $a1 * $a2}]]]

    set ntf [Divide $d2 $denominator]
    set stf [Divide [Scale $delay2 [expr {$k * $a1 * $a2}]] $denominator]
    return [dict create ntf [Polar $ntf] stf [Polar $stf]]
}

proc ::sweda::budget::Multiply {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc ::sweda::budget::Add {a b} {
    return [list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]]
}

proc ::sweda::budget::Scale {a s} {
    return [list [expr {[lindex $a 0] * $s}] [expr {[lindex $a 1] * $s}]]
}

proc ::sweda::budget::Divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    return [list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]]
}

proc ::sweda::budget::Polar {a} {
    variable pi
    lassign $a real imaginary
    return [list [expr {hypot($real, $imaginary)}] [expr {atan2($imaginary, $real) * 180.0 / $pi}]]
}

proc ::sweda::budget::Positive {what value} {
    if {![string is double -strict $value] || !($value > 0) || $value == Inf} {
        error "budget: $what '$value' is not a number above 0"
    }
}

proc ::sweda::budget::Order {order} {
    variable orders
    if {$order ni $orders} {
        error "budget: order '$order' is not supported (orders [join $orders {, }])"
    }
}

proc ::sweda::budget::Bits {bits} {
    if {![string is integer -strict $bits] || $bits < 1} {
        error "budget: bits '$bits' is not a whole number of at least 1"
    }
}

proc ::sweda::budget::Gains {gains} {
    if {[llength $gains] != 2} {
        error "budget: gains '$gains' must be two numbers"
    }
    foreach gain $gains {
        Positive gain $gain
    }
    return $gains
}

# Quantizer SNR at the Nyquist rate, 6.02 N + 1.76 dB
proc ::sweda::budget::Nyquist {bits} {
    Bits $bits
    return [expr {10.0 * log10(1.5 * pow(2.0, 2 * $bits))}]
}

# Shaping term of the peak-SQNR formula: 0, -5.17 and -12.9 dB
proc ::sweda::budget::ShapingTerm {order} {
    variable pi
    Order $order
    return [expr {10.0 * log10((2 * $order + 1) / pow($pi, 2 * $order))}]
}

# Peak SQNR of the linear model: plain oversampling, first and second order
proc ::sweda::budget::sqnr_formula {order osr {bits 1}} {
    Order $order
    Positive OSR $osr
    return [expr {[Nyquist $bits] + [ShapingTerm $order] + (2 * $order + 1) * 10.0 * log10($osr)}]
}

# OSR that the formula needs for a target, from a quantizer SNR
proc ::sweda::budget::osr_for {target_db order start_db} {
    Order $order
    foreach {what value} [list target $target_db "quantizer SNR" $start_db] {
        if {![string is double -strict $value]} {
            error "budget: $what '$value' is not a number"
        }
    }
    set exponent [expr {($target_db - $start_db - [ShapingTerm $order]) / ((2 * $order + 1) * 10.0)}]
    return [expr {pow(10.0, $exponent)}]
}

# Sample rate that the formula needs for a target in a band
proc ::sweda::budget::rate_for {target_db order start_db band_hz} {
    Positive band $band_hz
    return [expr {2.0 * $band_hz * [osr_for $target_db $order $start_db]}]
}

# Oversampling Converters and PLLs, 14.2, Ex. 14.5: 96 dB in 25 kHz, 1 bit
proc ::sweda::budget::example_96db {} {
    variable example_quoted
    set rows {}
    foreach order {0 1 2} {
        set formula [rate_for 96 $order [Nyquist 1] 25e3]
        set example [rate_for 96 $order 6.0 25e3]
        lappend rows [dict create order $order formula_hz $formula six_db_hz $example \
            quoted_hz [dict get $example_quoted $order]]
    }
    return $rows
}

# Oversampling ratio of a spec dict
proc ::sweda::budget::osr {spec} {
    set fs [dict get $spec fs_hz]
    set band [dict get $spec band_hz]
    if {$band == 0} {
        error "budget: band_hz is 0, which gives no OSR"
    }
    if {$fs / (2.0 * $band) <= 0} {
        error "budget: OSR [expr {$fs / (2.0 * $band)}] from fs_hz $fs and band_hz $band is not above 0"
    }
    return [expr {$fs / (2.0 * $band)}]
}

# Settling error of half an LSB at the resolution of the SNDR row
proc ::sweda::budget::settle_target {sndr_db} {
    set bits [expr {($sndr_db - 1.76) / 6.02}]
    return [expr {pow(2.0, -($bits + 1.0))}]
}

# Boser-Wooley loop, normalised to VREF: y = sign(u2),
# u1 += a1 (x - y), u2 += a2 (u1 - y), both from the previous state
proc ::sweda::budget::modulate {amplitude tone_bin record startup records gains} {
    variable pi
    lassign [Gains $gains] a1 a2
    set count [expr {$startup + $records * $record}]
    set omega [expr {2.0 * $pi * $tone_bin / $record}]
    set u1 0.0
    set u2 0.0
    set u1_max 0.0
    set u2_max 0.0
    set step1_max 0.0
    set step2_max 0.0
    set bits {}
    for {set n 0} {$n < $count} {incr n} {
        set x [expr {$amplitude * sin($omega * ($n - $startup))}]
        set y [expr {$u2 >= 0.0 ? 1.0 : -1.0}]
        set step1 [expr {$a1 * ($x - $y)}]
        set step2 [expr {$a2 * ($u1 - $y)}]
        set u1 [expr {$u1 + $step1}]
        set u2 [expr {$u2 + $step2}]
        if {$n >= $startup} {
            lappend bits [expr {int($y)}]
            set u1_max [expr {max($u1_max, abs($u1))}]
            set u2_max [expr {max($u2_max, abs($u2))}]
            set step1_max [expr {max($step1_max, abs($step1))}]
            set step2_max [expr {max($step2_max, abs($step2))}]
        }
    }
    return [dict create bits $bits u1_max $u1_max u2_max $u2_max \
        step1_max $step1_max step2_max $step2_max]
}

# Periodic Hann window
proc ::sweda::budget::window {length} {
    variable pi
    set values {}
    for {set n 0} {$n < $length} {incr n} {
        lappend values [expr {0.5 - 0.5 * cos(2.0 * $pi * $n / $length)}]
    }
    return $values
}

# Power spectrum averaged over consecutive records, bins 0 to record/2
proc ::sweda::budget::spectrum {samples record} {
    if {![string is integer -strict $record] || $record < 4 || ($record & ($record - 1))} {
        error "budget: record '$record' is not a power of two"
    }
    set count [llength $samples]
    if {$count == 0 || $count % $record} {
        error "budget: $count samples do not fill whole records of $record"
    }
    set records [expr {$count / $record}]
    set weights [window $record]
    set half [expr {$record / 2}]
    set power [lrepeat [expr {$half + 1}] 0.0]
    for {set r 0} {$r < $records} {incr r} {
        set chunk [lrange $samples [expr {$r * $record}] [expr {($r + 1) * $record - 1}]]
        set windowed [lmap value $chunk weight $weights {expr {$value * $weight}}]
        set bins [::math::fourier::dft $windowed]
        for {set k 0} {$k <= $half} {incr k} {
            lassign [lindex $bins $k] real imaginary
            lset power $k [expr {[lindex $power $k] + ($real * $real + $imaginary * $imaginary) / $records}]
        }
    }
    return $power
}

# SQNR: signal in bins k-2 to k+2, noise over the band outside DC (bins 0, 1)
proc ::sweda::budget::sqnr {power tone_bin band_bin} {
    if {$tone_bin < 4 || $tone_bin + 2 > $band_bin || $band_bin >= [llength $power]} {
        error "budget: tone bin $tone_bin and band bin $band_bin do not fit the spectrum"
    }
    set signal 0.0
    set noise 0.0
    for {set k 2} {$k <= $band_bin} {incr k} {
        set value [lindex $power $k]
        if {abs($k - $tone_bin) <= 2} {
            set signal [expr {$signal + $value}]
        } else {
            set noise [expr {$noise + $value}]
        }
    }
    if {!($noise > 0)} {
        error "budget: no noise in band"
    }
    return [expr {10.0 * log10($signal / $noise)}]
}

# One amplitude of the simulated loop
proc ::sweda::budget::simulate {spec dbfs} {
    set spec [read_spec $spec]
    set record [dict get $spec record]
    set amplitude [expr {pow(10.0, $dbfs / 20.0)}]
    set run [modulate $amplitude [dict get $spec tone_bin] $record [dict get $spec startup] \
        [dict get $spec records] [dict get $spec gains]]
    set power [spectrum [dict get $run bits] $record]
    set band_bin [expr {int(floor([dict get $spec band_hz] * $record / [dict get $spec fs_hz] + 1e-9))}]
    dict set run dbfs $dbfs
    dict set run power $power
    dict set run band_bin $band_bin
    dict set run sqnr_db [sqnr $power [dict get $spec tone_bin] $band_bin]
    return $run
}

# The amplitude grid, without bitstreams and spectra
proc ::sweda::budget::sweep {spec} {
    set spec [read_spec $spec]
    set rows {}
    foreach dbfs [dict get $spec amplitudes_dbfs] {
        set run [simulate $spec $dbfs]
        lappend rows [dict remove $run bits power]
    }
    return $rows
}

# Row of the highest SQNR; the lower amplitude wins a tie
proc ::sweda::budget::peak {rows} {
    if {![llength $rows]} {
        error "budget: no amplitudes to pick a peak from"
    }
    set best [lindex $rows 0]
    foreach row [lrange $rows 1 end] {
        set better [expr {[dict get $row sqnr_db] > [dict get $best sqnr_db]}]
        set tie [expr {[dict get $row sqnr_db] == [dict get $best sqnr_db]}]
        if {$better || ($tie && [dict get $row dbfs] < [dict get $best dbfs])} {
            set best $row
        }
    }
    return $best
}

# Largest amplitude whose SQNR is within width_db of the peak; the plateau
# of a 1-bit loop is flat to within the spread of an averaged spectrum, so
# the OTA must not clip anywhere on it
proc ::sweda::budget::plateau {rows width_db} {
    set best [peak $rows]
    set edge $best
    foreach row $rows {
        set near [expr {[dict get $row sqnr_db] >= [dict get $best sqnr_db] - $width_db}]
        if {$near && [dict get $row dbfs] > [dict get $edge dbfs]} {
            set edge $row
        }
    }
    return $edge
}

# In-band loss of the linear model when both integrators leak by
# (C1/C2)/A: |NTF|^2 ~ (w^2 + e^2)^2 integrated to pi/OSR
proc ::sweda::budget::leak_loss_db {gain_db ratio osr} {
    variable pi
    Positive "integrator gain" $ratio
    Positive OSR $osr
    set leak [expr {$ratio / pow(10.0, $gain_db / 20.0)}]
    set x [expr {$leak * $osr / $pi}]
    return [expr {10.0 * log10(1.0 + 10.0 / 3.0 * $x * $x + 5.0 * pow($x, 4))}]
}

# Gain at which the leakage loss equals a share in dB
proc ::sweda::budget::LeakGain {loss_db ratio osr} {
    variable pi
    set excess [expr {pow(10.0, $loss_db / 10.0) - 1.0}]
    set x2 [expr {(-10.0 / 3.0 + sqrt(100.0 / 9.0 + 20.0 * $excess)) / 10.0}]
    set leak [expr {sqrt($x2) * $pi / $osr}]
    return [expr {20.0 * log10($ratio / $leak)}]
}

# Linear settling error after a time t of a loop of time constant tau
proc ::sweda::budget::settle_error {tau t} {
    return [expr {exp(-$t / $tau)}]
}

# Time to slew a charge q at a current i
proc ::sweda::budget::slew_time {q i} {
    return [expr {$q / $i}]
}

# In-band kT/C noise at the input, both phases and both sides: 4kT/(C OSR)
proc ::sweda::budget::kt_c_v2 {temp_c c_f osr} {
    variable boltzmann
    Positive capacitance $c_f
    Positive OSR $osr
    return [expr {4.0 * $boltzmann * ($temp_c + 273.15) / ($c_f * $osr)}]
}

# Spec dict checked: every key a number or list of numbers
proc ::sweda::budget::read_spec {spec} {
    variable numbers
    variable integers
    variable lists
    variable fractions
    if {[catch {dict size $spec}]} {
        error "budget: the modulator spec is not a dict"
    }
    foreach key [concat $numbers $integers $lists] {
        if {![dict exists $spec $key]} {
            error "budget: the modulator spec has no key $key"
        }
    }
    foreach key $numbers {
        set value [dict get $spec $key]
        if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
            error "budget: $key '$value' is not a number"
        }
    }
    foreach key $integers {
        if {![string is integer -strict [dict get $spec $key]]} {
            error "budget: $key '[dict get $spec $key]' is not a whole number"
        }
    }
    foreach key {fs_hz band_hz c1_pf c2_pf cap_low_ratio cap_high_ratio c_next_pf sndr_db record records tone_bin} {
        if {!([dict get $spec $key] > 0)} {
            error "budget: $key '[dict get $spec $key]' is not above 0"
        }
    }
    foreach key {nonoverlap_ns cin_pf cout_pf leak_loss_db plateau_db startup} {
        if {[dict get $spec $key] < 0} {
            error "budget: $key '[dict get $spec $key]' is below 0"
        }
    }
    foreach key $fractions {
        set value [dict get $spec $key]
        if {!($value > 0 && $value < 1)} {
            error "budget: $key '$value' is not between 0 and 1"
        }
    }
    osr $spec
    Order [dict get $spec order]
    if {[dict get $spec order] != 2} {
        error "budget: the loop is second order, not order [dict get $spec order]"
    }
    Bits [dict get $spec bits]
    if {[dict get $spec bits] != 1} {
        error "budget: the loop has a 1-bit quantizer, not [dict get $spec bits] bits"
    }
    Gains [dict get $spec gains]
    if {![llength [dict get $spec amplitudes_dbfs]]} {
        error "budget: amplitudes_dbfs is empty"
    }
    foreach dbfs [dict get $spec amplitudes_dbfs] {
        if {![string is double -strict $dbfs] || !($dbfs < 0)} {
            error "budget: amplitude '$dbfs' dBFS is not a number below 0"
        }
    }
    if {[dict exists $spec vref_v]} {
        Positive vref_v [dict get $spec vref_v]
    }
    set period_ns [expr {1e9 / [dict get $spec fs_hz]}]
    if {!([dict get $spec nonoverlap_ns] < $period_ns / 2)} {
        error "budget: nonoverlap_ns [dict get $spec nonoverlap_ns] leaves no settling time in a half period of [format %.1f [expr {$period_ns / 2}]] ns"
    }
    return $spec
}

proc ::sweda::budget::ReadOta {ota} {
    variable ota_keys
    if {[catch {dict size $ota}]} {
        error "budget: the OTA spec is not a dict"
    }
    foreach key $ota_keys {
        if {![dict exists $ota $key]} {
            error "budget: the OTA spec has no key $key"
        }
        Positive $key [dict get $ota $key]
    }
    return $ota
}

# Limits on the OTA: each {value unit equation}, with the loop figures
proc ::sweda::budget::limits {spec ota {rows ""}} {
    variable pi
    set spec [read_spec $spec]
    set ota [ReadOta $ota]
    set osr [osr $spec]
    if {$rows eq ""} {
        set rows [sweep $spec]
    }
    set best [peak $rows]
    set edge [plateau $rows [dict get $spec plateau_db]]

    # Capacitances in F, worst cap corner for settling and for kT/C
    set high [dict get $spec cap_high_ratio]
    set low [dict get $spec cap_low_ratio]
    set c1 [expr {[dict get $spec c1_pf] * 1e-12}]
    set c2 [expr {[dict get $spec c2_pf] * 1e-12}]
    set cp [expr {[dict get $spec cin_pf] * 1e-12}]
    set cout [expr {[dict get $spec cout_pf] * 1e-12}]
    set cnext [expr {[dict get $spec c_next_pf] * 1e-12}]
    set cspec [expr {[dict get $ota cl_pf] * 1e-12 + $cout}]
    set ratio [expr {$c1 / $c2}]

    # Swing and VREF from the larger integrator state on the plateau
    set state [expr {max([dict get $edge u1_max], [dict get $edge u2_max])}]
    if {[dict exists $spec vref_v]} {
        set vref [dict get $spec vref_v]
        set vref_from given
    } else {
        set vref [expr {floor([dict get $ota swing_vpp] / (2.0 * $state) * 20.0 + 1e-9) / 20.0}]
        set vref_from "swing_vpp [dict get $ota swing_vpp] / (2 x [format %.3f $state]), down to 50 mV"
        Positive "VREF from the OTA swing" $vref
    }
    set swing [expr {2.0 * $state * $vref}]

    # Gain from the leakage of both integrators
    set gain [LeakGain [dict get $spec leak_loss_db] $ratio $osr]

    # Times in one half period
    set half [expr {0.5 / [dict get $spec fs_hz]}]
    set settle [expr {$half - [dict get $spec nonoverlap_ns] * 1e-9}]
    set error_target [settle_target [dict get $spec sndr_db]]
    set constants [expr {log(1.0 / $error_target)}]
    set slewing [expr {[dict get $spec slew_share] * $settle}]
    set linear [expr {$settle - $slewing}]
    set tau_total [expr {$linear / $constants}]
    set tau_ota [expr {(1.0 - [dict get $spec switch_share]) * $tau_total}]
    set tau_switch [expr {[dict get $spec switch_share] * $tau_total}]

    # Feedback factor and load in phase 2 (integrating) and phase 1
    # (the next integrator sampling this output)
    set beta2 [expr {$c2 / ($c1 + $c2 + $cp)}]
    set load2 [expr {$high * ($c2 * ($c1 + $cp) / ($c1 + $c2 + $cp) + $cout)}]
    set beta1 [expr {$c2 / ($c2 + $cp)}]
    set load1 [expr {$high * ($cnext + $c2 * $cp / ($c2 + $cp) + $cout)}]
    set gm2 [expr {$load2 / ($beta2 * $tau_ota)}]
    set gm1 [expr {$load1 / ($beta1 * $tau_ota)}]
    set gm [expr {max($gm1, $gm2)}]
    set ugf [expr {$gm / (2.0 * $pi * $cspec)}]

    # Slew from the largest charge per phase, differential
    set q2 [expr {max([dict get $edge step1_max], [dict get $edge step2_max]) * $vref * $load2}]
    set q1 [expr {[dict get $edge u1_max] * $vref * $high * $cnext}]
    set charge [expr {max($q1, $q2)}]
    set current [expr {$charge / $slewing}]
    set slew [expr {$current / $cspec}]

    # Two switches in series with C1
    set ron [expr {$tau_switch / (2.0 * $high * $c1)}]

    # Noise at the input, differential, in band
    set signal [expr {pow(pow(10.0, [dict get $best dbfs] / 20.0) * $vref, 2) / 2.0}]
    set quantization [expr {$signal / pow(10.0, [dict get $best sqnr_db] / 10.0)}]
    set circuit [expr {[dict get $spec noise_share] * $quantization}]
    set ktc [kt_c_v2 [dict get $spec temp_max_c] [expr {$low * $c1}] $osr]
    set ota_noise [expr {$circuit - $ktc}]
    if {!($ota_noise > 0)} {
        error "budget: kT/C in band ([format %.3g $ktc] V2) leaves no OTA noise within [dict get $spec noise_share] of the quantization noise ([format %.3g $quantization] V2)"
    }
    set density [expr {sqrt($ota_noise / [dict get $spec band_hz]) * 1e9}]

    # White OTA noise folds from the closed-loop band at the row's UGF
    set gm_row [expr {2.0 * $pi * [dict get $ota ugf_mhz] * 1e6 * $cspec}]
    set folded [expr {$pi / 2.0 * $beta2 * $gm_row / (2.0 * $pi * $load2) * pow(($c1 + $cp) / $c1, 2) / ([dict get $spec fs_hz] / 2.0)}]
    set white [expr {$density / sqrt($folded)}]

    # Transfer functions at the band edge
    set edge_hz [dict get $spec band_hz]
    set fs [dict get $spec fs_hz]
    set derived [loop_transfer $edge_hz $fs [dict get $spec gains]]
    set transfers [dict create \
        ntf [ntf $edge_hz $fs 2] stf [stf $edge_hz $fs] stf_loop [stf_loop $edge_hz $fs] \
        ntf_gains [dict get $derived ntf] stf_gains [dict get $derived stf]]

    set total [expr {[dict get $best sqnr_db] - [dict get $spec leak_loss_db] - 10.0 * log10(1.0 + [dict get $spec noise_share])}]

    set figures [dict create \
        osr $osr \
        sqnr_db [dict get $best sqnr_db] \
        peak_dbfs [dict get $best dbfs] \
        edge_dbfs [dict get $edge dbfs] \
        edge_sqnr_db [dict get $edge sqnr_db] \
        plateau_db [dict get $spec plateau_db] \
        u1_max [dict get $edge u1_max] \
        u2_max [dict get $edge u2_max] \
        step1_max [dict get $edge step1_max] \
        step2_max [dict get $edge step2_max] \
        formula_db [sqnr_formula 2 $osr 1] \
        sweep $rows \
        band_hz $edge_hz \
        noise_low_hz [expr {1.5 * $fs / [dict get $spec record]}] \
        transfers $transfers \
        sndr_row_db [dict get $spec sndr_db] \
        vref_v $vref \
        vref_from $vref_from \
        settle_ns [expr {$settle * 1e9}] \
        settle_error $error_target \
        time_constants $constants \
        beta2 $beta2 load2_pf [expr {$load2 * 1e12}] \
        beta1 $beta1 load1_pf [expr {$load1 * 1e12}] \
        gm1_us [expr {$gm1 * 1e6}] gm2_us [expr {$gm2 * 1e6}] \
        charge_pc [expr {$charge * 1e12}] current_ua [expr {$current * 1e6}] \
        quantization_v2 $quantization \
        circuit_v2 $circuit \
        ktc_v2 $ktc \
        folded $folded \
        total_db $total]

    set limits [dict create \
        gain_db_min [list $gain dB "(C1/C2)/A leaks both integrators; |NTF|^2 ~ (w^2 + e^2)^2 to pi/OSR loses [dict get $spec leak_loss_db] dB"] \
        ugf_mhz_min [list [expr {$ugf * 1e-6}] MHz "gm = C_L/(beta tau), tau = (1 - switch_share)(1 - slew_share)(T/2 - t_no)/ln(1/e), f_u = gm/(2 pi (CL + Cout))"] \
        slew_vus_min [list [expr {$slew * 1e-6}] V/us "SR = q_max/(slew_share (T/2 - t_no))/(CL + Cout), q_max the largest charge of a phase"] \
        swing_vpp_min [list $swing Vpp "2 max(|u1|, |u2|) VREF at the plateau edge"] \
        ron_ohm_max [list $ron Ohm "2 Ron C1 = switch_share (1 - slew_share)(T/2 - t_no)/ln(1/e)"] \
        noise_v2_max [list $ota_noise V2 "noise_share P_q - 4kT/(C1 OSR), at the input in band"] \
        noise_nv_max [list $density nV/rtHz "sqrt(noise_v2_max / f_B)"] \
        white_nv_max [list $white nV/rtHz "noise_nv_max / sqrt(fold), fold = (pi/2) beta f_u ((C1 + Cp)/C1)^2 / (fs/2) at the UGF row"]]

    return [dict create figures $figures limits $limits]
}

# OTA figures against the limits: the list of misses, empty when all hold
proc ::sweda::budget::check {limits figures} {
    set misses {}
    dict for {name limit} $limits {
        set value [lindex $limit 0]
        if {![regexp {^(.*)_(min|max)$} $name -> figure sense]} {
            error "budget: limit name '$name' does not end in _min or _max"
        }
        if {![dict exists $figures $figure]} {
            error "budget: no figure $figure for the limit $name"
        }
        set seen [dict get $figures $figure]
        if {![string is double -strict $seen] || $seen != $seen} {
            error "budget: figure $figure '$seen' is not a number"
        }
        if {($sense eq "min" && $seen < $value) || ($sense eq "max" && $seen > $value)} {
            lappend misses "$figure [format %.4g $seen] against $sense [format %.4g $value]"
        }
    }
    return $misses
}

# Printed budget, one line per figure
proc ::sweda::budget::report {budget} {
    set f [dict get $budget figures]
    set lines {}
    lappend lines "loop: Boser-Wooley, 1 bit, gains 1/2 and 1/2, OSR [format %g [dict get $f osr]]"
    lappend lines "  NTF (1-z^-1)^2, STF z^-1 (textbook), STF z^-2 (this loop, two delaying integrators)"
    set t [dict get $f transfers]
    lappend lines [format "  at %g kHz: NTF %.1f dB at %.2f deg; STF z^-1 at %.2f deg; STF z^-2 at %.2f deg" \
        [expr {[dict get $f band_hz] / 1e3}] [Decibels [lindex [dict get $t ntf] 0]] [lindex [dict get $t ntf] 1] \
        [lindex [dict get $t stf] 1] [lindex [dict get $t stf_loop] 1]]
    lappend lines [format "  from the gains, quantizer gain 1/(a1 a2): NTF %.1f dB at %.2f deg; STF %.3f at %.2f deg" \
        [Decibels [lindex [dict get $t ntf_gains] 0]] [lindex [dict get $t ntf_gains] 1] \
        [lindex [dict get $t stf_gains] 0] [lindex [dict get $t stf_gains] 1]]
    lappend lines [format "  peak SQNR, formula -12.9 + 50 log(OSR) + 7.78:  %.1f dB" [dict get $f formula_db]]
    lappend lines [format "  peak SQNR, simulated loop:                      %.1f dB at %g dBFS" \
        [dict get $f sqnr_db] [dict get $f peak_dbfs]]
    lappend lines [format "  plateau edge (within %g dB of the peak): %g dBFS, %.1f dB" \
        [dict get $f plateau_db] [dict get $f edge_dbfs] [dict get $f edge_sqnr_db]]
    lappend lines [format "  integrator states at the edge: |u1| %.3f, |u2| %.3f VREF; steps %.3f, %.3f VREF" \
        [dict get $f u1_max] [dict get $f u2_max] [dict get $f step1_max] [dict get $f step2_max]]
    lappend lines [format "  VREF %.2f V differential (%s)" [dict get $f vref_v] [dict get $f vref_from]]
    lappend lines [format "  settling: %.1f ns, error %.2g (%.2f time constants)" \
        [dict get $f settle_ns] [dict get $f settle_error] [dict get $f time_constants]]
    lappend lines [format "  phase 2: beta %.3f, load %.2f pF, gm %.0f uS; phase 1: beta %.3f, load %.2f pF, gm %.0f uS" \
        [dict get $f beta2] [dict get $f load2_pf] [dict get $f gm2_us] \
        [dict get $f beta1] [dict get $f load1_pf] [dict get $f gm1_us]]
    lappend lines [format "  slew: largest charge %.2f pC, current %.1f uA" [dict get $f charge_pc] [dict get $f current_ua]]
    lappend lines [format "  noise in band: quantization %.3g V2, circuit share %.3g V2, kT/C %.3g V2, white fold %.1f" \
        [dict get $f quantization_v2] [dict get $f circuit_v2] [dict get $f ktc_v2] [dict get $f folded]]
    lappend lines [format "  SNDR with the budget spent: %.1f dB, %.1f dB over the %g dB row" \
        [dict get $f total_db] [expr {[dict get $f total_db] - [dict get $f sndr_row_db]}] [dict get $f sndr_row_db]]
    lappend lines "OTA limits:"
    dict for {name limit} [dict get $budget limits] {
        lassign $limit value unit equation
        lappend lines [format "  %-14s %10.4g %-8s %s" $name $value $unit $equation]
    }
    return $lines
}

proc ::sweda::budget::Decibels {magnitude} {
    return [expr {20.0 * log10($magnitude)}]
}

# Spec-dict fragment of the limits, for the sizer
proc ::sweda::budget::write_limits {budget path header} {
    file mkdir [file dirname $path]
    set lines {}
    foreach line $header {
        lappend lines "# $line"
    }
    lappend lines "dict create \\"
    lappend lines "    vref_v [format %.4g [dict get $budget figures vref_v]] \\"
    lappend lines "    band_hz [format %.6g [dict get $budget figures band_hz]] \\"
    lappend lines "    noise_low_hz [format %.6g [dict get $budget figures noise_low_hz]] \\"
    dict for {name limit} [dict get $budget limits] {
        lappend lines "    $name [format %.4g [lindex $limit 0]] \\"
    }
    lset lines end [string range [lindex $lines end] 0 end-2]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}
