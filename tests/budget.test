# Loop budget tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib sweda budget.tcl]
set cases [file join $root tests cases budget]
set checker [file join $root tests check sqnr.py]
set scratch [file join $root build tests budget]
file delete -force $scratch
file mkdir $scratch

set spec [source [file join $root specs modulator.tcl]]
set small [source [file join $cases modulator_small.tcl]]
set ota [source [file join $root specs ota_c2p.tcl]]

if {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne ""} {
    set python $::env(PYTHON_EXE)
} else {
    set python python3
}

proc Near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

proc Write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc Read {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Run a command, giving its exit status and output
proc Run {args} {
    set status [catch {exec {*}$args 2>@1} output options]
    regsub {\nchild process exited abnormally$} $output {} output
    if {$status} {
        set code [lindex [dict get $options -errorcode] end]
        if {![string is integer -strict $code]} {
            set code 1
        }
        return [list $code $output]
    }
    return [list 0 $output]
}

# Budget procedures of a patched copy, in a child interpreter
proc Patched {patch} {
    set copy [file join $::scratch [file rootname [file tail $patch]]]
    file delete -force $copy
    file mkdir $copy
    file copy [file join $::root lib sweda budget.tcl] [file join $copy budget.tcl]
    exec patch -s -d $copy -p3 -i $patch
    set child [interp create]
    $child eval [list source [file join $copy budget.tcl]]
    return $child
}

# Case file for the checker: the grid, and the bits and spectrum of one amplitude
proc CaseFile {path spec rows run} {
    set sweep {}
    foreach row $rows {
        lappend sweep [dict get $row dbfs] [format %.6f [dict get $row sqnr_db]]
    }
    set lines [list "# SQNR case written by tests/budget.test"]
    foreach key {record records startup tone_bin} {
        lappend lines "$key [dict get $spec $key]"
    }
    lappend lines "band_bin [dict get $run band_bin]"
    lappend lines "gains [dict get $spec gains]"
    lappend lines "dbfs [dict get $run dbfs]"
    lappend lines "sweep $sweep"
    lappend lines "bits [dict get $run bits]"
    lappend lines "power [lmap p [lrange [dict get $run power] 0 [dict get $run band_bin]] {format %.17g $p}]"
    return [Write $path "[join $lines \n]\n"]
}

# One case file of the real grid, made once
proc RealCase {} {
    if {![info exists ::real]} {
        puts "budget.test: simulating the loop at [llength [dict get $::spec amplitudes_dbfs]] amplitudes"
        set rows [::sweda::budget::sweep $::spec]
        set peak [::sweda::budget::peak $rows]
        set run [::sweda::budget::simulate $::spec [dict get $peak dbfs]]
        set ::real [dict create rows $rows run $run \
            path [CaseFile [file join $::scratch real.case] $::spec $rows $run]]
    }
    return $::real
}

proc Check {path} {
    return [Run $::python $::checker $path]
}

# Case file with one line replaced
proc Edited {name key value} {
    set text [Read [dict get [RealCase] path]]
    set lines {}
    foreach line [split $text \n] {
        if {[lindex [split $line] 0] eq $key} {
            if {$value eq "-"} {
                continue
            }
            set line "$key $value"
        }
        lappend lines $line
    }
    return [Write [file join $::scratch $name.case] [join $lines \n]]
}

# Transfer functions against hand values

test transfer-ntf-quarter {NTF at fs/4 is (1 + j)^2 = 2j} -body {
    lassign [::sweda::budget::ntf 1.0 4.0] magnitude phase
    list [Near $magnitude 2.0 1e-12] [Near $phase 90.0 1e-9]
} -result {1 1}

test transfer-ntf-first-order {first-order NTF at fs/6: 2 sin(pi/6) = 1 at 60 deg} -body {
    lassign [::sweda::budget::ntf 1.0 6.0 1] magnitude phase
    list [Near $magnitude 1.0 1e-12] [Near $phase 60.0 1e-9]
} -result {1 1}

test transfer-ntf-band-edge {NTF at 10 kHz of 2.56 MHz: (2 sin(pi f/fs))^2} -body {
    lassign [::sweda::budget::ntf 10e3 2.56e6] magnitude phase
    # 2 sin(0.01227185) = 0.02454308, squared 6.02363e-4, phase 180 - 1.40625
    list [Near $magnitude 6.02363e-4 1e-8] [Near $phase 178.59375 1e-6]
} -result {1 1}

test transfer-stf {textbook STF z^-1 and the loop's z^-2 at fs/8} -body {
    list {*}[lmap v [::sweda::budget::stf 1.0 8.0] {format %.6f $v}] \
        {*}[lmap v [::sweda::budget::stf_loop 1.0 8.0] {format %.6f $v}]
} -result {1.000000 -45.000000 1.000000 -90.000000}

test transfer-gains {the loop's own transfer from gains 1/2 and 1/2 is NTF (1-z^-1)^2 and STF z^-2} -body {
    set bad {}
    foreach f {1e3 10e3 100e3 640e3 1.1e6} {
        set loop [::sweda::budget::loop_transfer $f 2.56e6 {0.5 0.5}]
        foreach {name reference} [list ntf [::sweda::budget::ntf $f 2.56e6] stf [::sweda::budget::stf_loop $f 2.56e6]] {
            lassign [dict get $loop $name] m p
            lassign $reference mr pr
            if {![Near $m $mr 1e-9] || ![Near $p $pr 1e-6]} {
                lappend bad "$name at $f: $m $p against $mr $pr"
            }
        }
    }
    set bad
} -result {}

test transfer-gains-other {gains 1 and 1 give NTF 4/3 at fs/2, not 4} -body {
    # D(-1) = 4 - 2 k a2 + k a1 a2 = 3 with k = 1
    lassign [dict get [::sweda::budget::loop_transfer 1.28e6 2.56e6 {1 1}] ntf] m
    lassign [dict get [::sweda::budget::loop_transfer 1.28e6 2.56e6 {0.5 0.5}] ntf] m_half
    list [Near $m [expr {4.0 / 3}] 1e-9] [Near $m_half 4.0 1e-9]
} -result {1 1}

test transfer-garbled {a negative frequency and a zero sample rate fail} -body {
    list [catch {::sweda::budget::ntf -1 2.56e6} a] $a [catch {::sweda::budget::stf 1e3 0} b] $b
} -result {1 {budget: frequency '-1' is not a number at or above 0} 1 {budget: sample rate '0' is not a number above 0}}

test transfer-order {an NTF of order 3 fails} -body {
    list [catch {::sweda::budget::ntf 1e3 2.56e6 3} message] $message
} -result {1 {budget: no NTF of order '3' (orders 1 and 2)}}

# Peak-SQNR formula against hand values

test formula-second-order {second order at OSR 128: 7.78 - 12.9 + 50 log 128 = 100.24 dB} -body {
    Near [::sweda::budget::sqnr_formula 2 128 1] 100.24 0.02
} -result 1

test formula-first-order {first order at OSR 128: 7.78 - 5.17 + 30 log 128 = 65.83 dB} -body {
    Near [::sweda::budget::sqnr_formula 1 128 1] 65.83 0.02
} -result 1

test formula-plain {plain oversampling at OSR 128: 7.78 + 10 log 128 = 28.85 dB} -body {
    Near [::sweda::budget::sqnr_formula 0 128 1] 28.85 0.02
} -result 1

test formula-terms {shaping terms -5.17 and -12.9 dB} -body {
    list [Near [::sweda::budget::ShapingTerm 1] -5.17 0.005] [Near [::sweda::budget::ShapingTerm 2] -12.9 0.005]
} -result {1 1}

test formula-bits {each bit adds 6.02 dB} -body {
    Near [expr {[::sweda::budget::sqnr_formula 2 128 4] - [::sweda::budget::sqnr_formula 2 128 1]}] 18.06 0.01
} -result 1

test formula-inverse {osr_for gives back the target through the formula} -body {
    set bad {}
    foreach order {0 1 2} {
        set osr [::sweda::budget::osr_for 96 $order 7.78]
        set back [::sweda::budget::sqnr_formula $order $osr 1]
        if {![Near $back 96.0 0.01]} {
            lappend bad "$order: $back"
        }
    }
    set bad
} -result {}

test formula-order-unsupported {order 3 fails with a clear message} -body {
    list [catch {::sweda::budget::sqnr_formula 3 128} message] $message
} -result {1 {budget: order '3' is not supported (orders 0, 1, 2)}}

test formula-negative-osr {a negative OSR fails} -body {
    list [catch {::sweda::budget::sqnr_formula 2 -128} message] $message
} -result {1 {budget: OSR '-128' is not a number above 0}}

test formula-bits-garbled {zero bits and a word fail} -body {
    list [catch {::sweda::budget::sqnr_formula 2 128 0} a] $a [catch {::sweda::budget::sqnr_formula 2 128 one} b] $b
} -result {1 {budget: bits '0' is not a whole number of at least 1} 1 {budget: bits 'one' is not a whole number of at least 1}}

# Lecture example

test example-rates {Ex. 14.5 from 6 dB: 1e9, 1487 and 114.3 times 50 kHz} -body {
    set rates [lmap row [::sweda::budget::example_96db] {dict get $row six_db_hz}]
    # 10^9; 10^((96 - 6 + 5.17)/30) = 1487; 10^((96 - 6 + 12.9)/50) = 114.3
    list [Near [lindex $rates 0] 5e13 5e11] [Near [lindex $rates 1] 74.36e6 0.1e6] [Near [lindex $rates 2] 5.715e6 0.01e6]
} -result {1 1 1}

test example-formula {Ex. 14.5 from 6.02N + 1.76: second order needs 5.26 MHz} -body {
    set row [lindex [::sweda::budget::example_96db] 2]
    list [Near [dict get $row formula_hz] 5.263e6 0.01e6] [dict get $row quoted_hz]
} -result {1 5.8e6}

# Other hand values

test settle-target {half an LSB at 80 dB: 2^-(12.996 + 1) = 6.11e-5} -body {
    Near [::sweda::budget::settle_target 80] 6.11e-5 0.01e-5
} -result 1

test kt-c {4kT/(C OSR) at 300 K, 1 pF, OSR 128 = 1.294e-10 V2} -body {
    Near [::sweda::budget::kt_c_v2 26.85 1e-12 128] 1.2942e-10 0.0005e-10
} -result 1

test kt-c-doubled {a doubled capacitor halves the noise} -body {
    set one [::sweda::budget::kt_c_v2 27 1e-12 128]
    set two [::sweda::budget::kt_c_v2 27 2e-12 128]
    Near [expr {$one / $two}] 2.0 1e-12
} -result 1

test leak-loss {40 dB, C1/C2 1/2, OSR 128: x = 0.2037, 10 log(1.1470) = 0.596 dB} -body {
    Near [::sweda::budget::leak_loss_db 40 0.5 128] 0.596 0.002
} -result 1

test leak-loss-order {more gain loses less} -body {
    expr {[::sweda::budget::leak_loss_db 60 0.5 128] < [::sweda::budget::leak_loss_db 40 0.5 128]}
} -result 1

# Loop simulation

test modulate-trace {first decisions at zero input: u1 -0.5 0 0.5, u2 -0.5 -0.25 0.25} -body {
    set run [::sweda::budget::modulate 0.0 1 4 0 1 {0.5 0.5}]
    list [dict get $run bits] [dict get $run u1_max] [dict get $run u2_max]
} -result {{1 -1 -1 1} 0.5 0.5}

test modulate-mean {a full-scale tone keeps the states bounded and the bits at +1 and -1} -body {
    set run [::sweda::budget::modulate 0.5 5 4096 1024 1 {0.5 0.5}]
    set values [lsort -unique [dict get $run bits]]
    list $values [expr {[dict get $run u1_max] < 2.0}] [llength [dict get $run bits]]
} -result {{-1 1} 1 4096}

test window-periodic {periodic Hann: w[0] = 0, w[N/2] = 1, w[N-1] = w[1]} -body {
    set w [::sweda::budget::window 8]
    list [lindex $w 0] [lindex $w 4] [Near [lindex $w 7] [lindex $w 1] 1e-15]
} -result {0.0 1.0 1}

test spectrum-tone {a coherent tone of amplitude 1 on bin 5: bins 4 to 6 hold N^2/16, N^2/4, N^2/16} -body {
    set n 64
    set samples {}
    for {set i 0} {$i < 2 * $n} {incr i} {
        lappend samples [expr {sin(2 * acos(-1) * 5 * $i / $n)}]
    }
    set power [::sweda::budget::spectrum $samples $n]
    list [Near [lindex $power 5] [expr {$n * $n / 16.0}] 1e-9] \
        [Near [lindex $power 4] [expr {$n * $n / 64.0}] 1e-9] \
        [Near [lindex $power 6] [expr {$n * $n / 64.0}] 1e-9] \
        [expr {[lindex $power 8] < 1e-20}]
} -result {1 1 1 1}

test spectrum-garbled {records that are not a power of two or not whole fail} -body {
    list [catch {::sweda::budget::spectrum {1 2 3 4 5 6} 6} a] $a [catch {::sweda::budget::spectrum {1 2 3 4 5 6} 4} b] $b
} -result {1 {budget: record '6' is not a power of two} 1 {budget: 6 samples do not fill whole records of 4}}

test sqnr-bins {signal in bins k-2 to k+2, noise elsewhere in band outside bins 0 and 1} -body {
    # bins 0..10: DC 100, 1 50, tone at 5 with 1 in each of 3..7, 0.01 at 2, 8, 9, 10
    set power {100 50 0.01 1 1 1 1 1 0.01 0.01 0.01}
    Near [::sweda::budget::sqnr $power 5 10] [expr {10 * log10(5 / 0.04)}] 1e-9
} -result 1

test sqnr-fit {a tone too near DC or the band edge fails} -body {
    list [catch {::sweda::budget::sqnr [lrepeat 20 1.0] 3 16} a] $a [catch {::sweda::budget::sqnr [lrepeat 20 1.0] 15 16} b] $b
} -result {1 {budget: tone bin 3 and band bin 16 do not fit the spectrum} 1 {budget: tone bin 15 and band bin 16 do not fit the spectrum}}

# Picks of the peak and the plateau edge

test peak-orders {the higher SQNR wins in both orders} -body {
    set a {dbfs -7 sqnr_db 83.5}
    set b {dbfs -5 sqnr_db 83.2}
    list [dict get [::sweda::budget::peak [list $a $b]] dbfs] [dict get [::sweda::budget::peak [list $b $a]] dbfs]
} -result {-7 -7}

test peak-tie {a tie goes to the lower amplitude in both orders} -body {
    set a {dbfs -7 sqnr_db 83.5}
    set b {dbfs -5 sqnr_db 83.5}
    list [dict get [::sweda::budget::peak [list $a $b]] dbfs] [dict get [::sweda::budget::peak [list $b $a]] dbfs]
} -result {-7 -7}

test peak-empty {no rows fail} -body {
    list [catch {::sweda::budget::peak {}} message] $message
} -result {1 {budget: no amplitudes to pick a peak from}}

test plateau-edge {the largest amplitude within the width, in both orders} -body {
    set rows {{dbfs -8 sqnr_db 83.0} {dbfs -7 sqnr_db 83.5} {dbfs -5 sqnr_db 82.6} {dbfs -4 sqnr_db 82.4}}
    list [dict get [::sweda::budget::plateau $rows 1.0] dbfs] [dict get [::sweda::budget::plateau [lreverse $rows] 1.0] dbfs]
} -result {-5 -5}

test plateau-just-past {a row 1.01 dB under the peak is off the plateau, 0.99 dB is on it} -body {
    set off {{dbfs -7 sqnr_db 83.5} {dbfs -5 sqnr_db 82.49}}
    set on {{dbfs -7 sqnr_db 83.5} {dbfs -5 sqnr_db 82.51}}
    list [dict get [::sweda::budget::plateau $off 1.0] dbfs] [dict get [::sweda::budget::plateau $on 1.0] dbfs]
} -result {-7 -5}

# Spec dict checks

proc SpecError {change} {
    set bad $::spec
    foreach {key value} $change {
        if {$value eq "-"} {
            dict unset bad $key
        } else {
            dict set bad $key $value
        }
    }
    catch {::sweda::budget::read_spec $bad} message
    return $message
}

test spec-good {the committed spec reads} -body {
    dict get [::sweda::budget::read_spec $spec] order
} -result 2

test spec-missing {a missing key is named} -body {
    SpecError {c1_pf -}
} -result {budget: the modulator spec has no key c1_pf}

test spec-negative-osr {a negative band fails as a spec key and as an OSR} -body {
    list [SpecError {band_hz -10e3}] [catch {::sweda::budget::osr [dict replace $spec band_hz -10e3]} message] $message
} -result {{budget: band_hz '-10e3' is not above 0} 1 {budget: OSR -128.0 from fs_hz 2.56e6 and band_hz -10e3 is not above 0}}

test spec-zero-band {a band of 0 gives no OSR, with a message} -body {
    list [catch {::sweda::budget::osr [dict replace $spec band_hz 0]} message] $message
} -result {1 {budget: band_hz is 0, which gives no OSR}}

test spec-order {the loop is second order only} -body {
    list [SpecError {order 3}] [SpecError {order 1}]
} -result {{budget: order '3' is not supported (orders 0, 1, 2)} {budget: the loop is second order, not order 1}}

test spec-bits {the loop is 1-bit only} -body {
    SpecError {bits 2}
} -result {budget: the loop has a 1-bit quantizer, not 2 bits}

test spec-garbled {a word where a number belongs} -body {
    list [SpecError {c2_pf two}] [SpecError {record 4096.5}] [SpecError {gains 0.5}]
} -result {{budget: c2_pf 'two' is not a number} {budget: record '4096.5' is not a whole number} {budget: gains '0.5' must be two numbers}}

test spec-fraction {shares must lie between 0 and 1} -body {
    list [SpecError {noise_share 1.0}] [SpecError {slew_share 0}]
} -result {{budget: noise_share '1.0' is not between 0 and 1} {budget: slew_share '0' is not between 0 and 1}}

test spec-nonoverlap {a non-overlap of half a period leaves no settling time} -body {
    SpecError {nonoverlap_ns 195.3125}
} -result {budget: nonoverlap_ns 195.3125 leaves no settling time in a half period of 195.3 ns}

test spec-amplitudes {an empty grid and a positive amplitude fail} -body {
    list [SpecError {amplitudes_dbfs {}}] [SpecError {amplitudes_dbfs {-6 1}}]
} -result {{budget: amplitudes_dbfs is empty} {budget: amplitude '1' dBFS is not a number below 0}}

test spec-not-dict {a list of odd length is not a spec} -body {
    list [catch {::sweda::budget::read_spec {a b c}} message] $message
} -result {1 {budget: the modulator spec is not a dict}}

test spec-ota-missing {the OTA spec must give its swing} -body {
    list [catch {::sweda::budget::limits $small [dict remove $ota swing_vpp]} message] $message
} -result {1 {budget: the OTA spec has no key swing_vpp}}

test spec-vref {a given VREF of zero fails} -body {
    SpecError {vref_v 0}
} -result {budget: vref_v '0' is not a number above 0}

# Limits: each one just past, through the forward models

proc SmallBudget {} {
    if {![info exists ::small_budget]} {
        set ::small_budget [::sweda::budget::limits $::small $::ota]
    }
    return $::small_budget
}

proc Limit {name} {
    return [lindex [dict get [SmallBudget] limits $name] 0]
}

proc Figure {name} {
    return [dict get [SmallBudget] figures $name]
}

test limit-gain {at gain_db_min the leakage loses exactly leak_loss_db; 0.1 dB less gain loses more} -body {
    set at [::sweda::budget::leak_loss_db [Limit gain_db_min] 0.5 128]
    set under [::sweda::budget::leak_loss_db [expr {[Limit gain_db_min] - 0.1}] 0.5 128]
    list [Near $at 0.1 1e-9] [expr {$under > 0.1}]
} -result {1 1}

test limit-gain-hand {gain for a 0.1 dB loss: x = 0.0832, e = 2.04e-3, A = 0.5/e = 47.8 dB} -body {
    Near [Limit gain_db_min] 47.78 0.02
} -result 1

# Settling error after the linear time at a UGF, worse of the two phases
proc SettleAt {ugf_mhz} {
    set f [dict get [SmallBudget] figures]
    set gm [expr {2 * acos(-1) * $ugf_mhz * 1e6 * ([dict get $::ota cl_pf] + [dict get $::small cout_pf]) * 1e-12}]
    set tau2 [expr {[dict get $f load2_pf] * 1e-12 / ([dict get $f beta2] * $gm)}]
    set tau1 [expr {[dict get $f load1_pf] * 1e-12 / ([dict get $f beta1] * $gm)}]
    set linear [expr {(1 - [dict get $::small slew_share]) * [dict get $f settle_ns] * 1e-9}]
    set ota_time [expr {(1 - [dict get $::small switch_share]) * $linear}]
    return [::sweda::budget::settle_error [expr {max($tau1, $tau2)}] $ota_time]
}

test limit-ugf {at ugf_mhz_min the error is the target; at 1% less it is over} -body {
    set target [Figure settle_error]
    set at [SettleAt [Limit ugf_mhz_min]]
    set under [SettleAt [expr {0.99 * [Limit ugf_mhz_min]}]]
    list [Near [expr {$at / $target}] 1.0 1e-9] [expr {$under > $target}]
} -result {1 1}

test limit-ugf-hand {hand UGF: tau 11.77 ns, phase 2 gm 159.9 uS, 11.06 MHz into 2.3 pF} -body {
    # T/2 - t_no = 195.3125 - 5 ns; ln(1/e) = 9.701; tau = 0.8 x 0.75 x 190.3125 / 9.701
    set tau [expr {0.8 * 0.75 * 190.3125e-9 / 9.701}]
    # phase 2: beta 2/3.2, load 1.12 x (2 x 1.2/3.2 + 0.3) pF
    set gm [expr {1.12 * (2 * 1.2 / 3.2 + 0.3) * 1e-12 / (2 / 3.2 * $tau)}]
    set ugf [expr {$gm / (2 * acos(-1) * 2.3e-12) / 1e6}]
    list [Near [Limit ugf_mhz_min] $ugf 0.01] [Near $gm 159.9e-6 0.1e-6]
} -result {1 1}

test limit-slew {at slew_vus_min the largest charge slews in the slew share; at 1% less it takes longer} -body {
    set f [dict get [SmallBudget] figures]
    set share [expr {[dict get $::small slew_share] * [dict get $f settle_ns] * 1e-9}]
    set load [expr {([dict get $::ota cl_pf] + [dict get $::small cout_pf]) * 1e-12}]
    set q [expr {[dict get $f charge_pc] * 1e-12}]
    set at [::sweda::budget::slew_time $q [expr {[Limit slew_vus_min] * 1e6 * $load}]]
    set under [::sweda::budget::slew_time $q [expr {0.99 * [Limit slew_vus_min] * 1e6 * $load}]]
    list [Near [expr {$at / $share}] 1.0 1e-9] [expr {$under > $share}]
} -result {1 1}

test limit-slew-hand {hand charge: phase 1 drives the next C1 to |u1| VREF at the high cap corner} -body {
    set f [dict get [SmallBudget] figures]
    set q1 [expr {[dict get $f u1_max] * [dict get $f vref_v] * 1.12 * 1e-12}]
    set q2 [expr {max([dict get $f step1_max], [dict get $f step2_max]) * [dict get $f vref_v] * [dict get $f load2_pf] * 1e-12}]
    Near [dict get $f charge_pc] [expr {max($q1, $q2) * 1e12}] 1e-9
} -result 1

test limit-swing {the swing limit is the state span at VREF; 50 mV more VREF passes the OTA swing} -body {
    set f [dict get [SmallBudget] figures]
    set state [expr {max([dict get $f u1_max], [dict get $f u2_max])}]
    set at [expr {2 * $state * [dict get $f vref_v]}]
    set over [expr {2 * $state * ([dict get $f vref_v] + 0.05)}]
    list [Near [Limit swing_vpp_min] $at 1e-9] [expr {$at <= [dict get $::ota swing_vpp]}] [expr {$over > [dict get $::ota swing_vpp]}]
} -result {1 1 1}

test limit-ron {at ron_ohm_max the switch RC takes its share of the time constant; 1% more is over} -body {
    set f [dict get [SmallBudget] figures]
    set linear [expr {(1 - [dict get $::small slew_share]) * [dict get $f settle_ns] * 1e-9}]
    set share [expr {[dict get $::small switch_share] * $linear / [dict get $f time_constants]}]
    set c1 [expr {1.12 * 1e-12}]
    set at [expr {2 * [Limit ron_ohm_max] * $c1}]
    set over [expr {2 * 1.01 * [Limit ron_ohm_max] * $c1}]
    list [Near [expr {$at / $share}] 1.0 1e-9] [expr {$over > $share}]
} -result {1 1}

test limit-ron-hand {hand Ron: 0.2 x 0.75 x 190.3125 ns / 9.701 / (2 x 1.12 pF) = 1314 Ohm} -body {
    Near [Limit ron_ohm_max] [expr {0.2 * 0.75 * 190.3125e-9 / 9.701 / (2 * 1.12e-12)}] 1.0
} -result 1

test limit-noise {kT/C plus the OTA limit fill the circuit share; 1% more OTA noise is over} -body {
    set f [dict get [SmallBudget] figures]
    set share [dict get $f circuit_v2]
    set at [expr {[dict get $f ktc_v2] + [Limit noise_v2_max]}]
    set over [expr {[dict get $f ktc_v2] + 1.01 * [Limit noise_v2_max]}]
    list [Near [expr {$at / $share}] 1.0 1e-9] [expr {$over > $share}]
} -result {1 1}

test limit-ktc-hand {kT/C at 70 C on 0.88 pF, OSR 128: 4 x 1.3806e-23 x 343.15 / (0.88e-12 x 128) = 1.682e-10} -body {
    Near [Figure ktc_v2] 1.682e-10 0.001e-10
} -result 1

test limit-noise-density {noise_nv_max is the flat density over 10 kHz} -body {
    Near [Limit noise_nv_max] [expr {sqrt([Limit noise_v2_max] / 10e3) * 1e9}] 1e-9
} -result 1

test limit-ktc-too-large {a 0.1 pF C1 leaves no OTA noise} -body {
    set tiny [dict replace $small c1_pf 0.1]
    list [catch {::sweda::budget::limits $tiny $ota [Figure sweep]} message] [string match {budget: kT/C in band*leaves no OTA noise*} $message]
} -result {1 1}

test limit-vref-given {a given VREF is kept and scales the swing limit} -body {
    set given [dict replace $small vref_v 0.9]
    set budget [::sweda::budget::limits $given $ota [Figure sweep]]
    set state [expr {max([Figure u1_max], [Figure u2_max])}]
    list [dict get $budget figures vref_v] [Near [lindex [dict get $budget limits swing_vpp_min] 0] [expr {1.8 * $state}] 1e-9]
} -result {0.9 1}

# Check of OTA figures against the limits

proc Figures {} {
    set figures {}
    dict for {name limit} [dict get [SmallBudget] limits] {
        regexp {^(.*)_(min|max)$} $name -> figure
        dict set figures $figure [lindex $limit 0]
    }
    return $figures
}

test check-at {figures exactly at every limit pass} -body {
    ::sweda::budget::check [dict get [SmallBudget] limits] [Figures]
} -result {}

test check-just-past {each figure 0.1% past its limit fails, alone} -body {
    set seen {}
    dict for {name limit} [dict get [SmallBudget] limits] {
        regexp {^(.*)_(min|max)$} $name -> figure sense
        set factor [expr {$sense eq "min" ? 0.999 : 1.001}]
        set figures [dict replace [Figures] $figure [expr {[lindex $limit 0] * $factor}]]
        lappend seen [llength [::sweda::budget::check [dict get [SmallBudget] limits] $figures]]
    }
    set seen
} -result {1 1 1 1 1 1 1 1}

test check-missing {a missing figure fails} -body {
    list [catch {::sweda::budget::check [dict get [SmallBudget] limits] [dict remove [Figures] slew_vus]} message] $message
} -result {1 {budget: no figure slew_vus for the limit slew_vus_min}}

test check-garbled {a word as a figure and a limit without a sense fail} -body {
    list [catch {::sweda::budget::check [dict get [SmallBudget] limits] [dict replace [Figures] gain_db high]} a] $a \
        [catch {::sweda::budget::check {gain {60 dB x}} {gain 70}} b] $b
} -result {1 {budget: figure gain_db 'high' is not a number} 1 {budget: limit name 'gain' does not end in _min or _max}}

# Limits file

test write-limits {the fragment sources to a dict with VREF and every limit} -body {
    set path [::sweda::budget::write_limits [SmallBudget] [file join $scratch ota_limits.tcl] {"header line"}]
    set fragment [source $path]
    list [string match "# header line\n*" [Read $path]] [lsort [dict keys $fragment]] \
        [Near [dict get $fragment gain_db_min] [Limit gain_db_min] 0.01]
} -result {1 {band_hz gain_db_min noise_low_hz noise_nv_max noise_v2_max ron_ohm_max slew_vus_min swing_vpp_min ugf_mhz_min vref_v white_nv_max} 1}

# Command line

test command-run {sweda budget prints the budget and writes the limits} -body {
    set folder [file join $scratch command]
    lassign [Run tclsh [file join $root bin sweda] budget -modulator [file join $cases modulator_small.tcl] $folder] status output
    set fragment [source [file join $folder ota_limits.tcl]]
    list $status [regexp {gain_db_min +[0-9.]+ dB} $output] [regexp {Ex. 14.5} $output] \
        [string match "# OTA limits from the loop budget. Generated by sweda budget*" [Read [file join $folder ota_limits.tcl]]] \
        [dict exists $fragment ugf_mhz_min]
} -result {0 1 1 1 1}

test command-vref {-vref sets VREF} -body {
    set folder [file join $scratch vref]
    Run tclsh [file join $root bin sweda] budget -modulator [file join $cases modulator_small.tcl] -vref 0.8 $folder
    dict get [source [file join $folder ota_limits.tcl]] vref_v
} -result 0.8

test command-missing {a missing spec file fails and writes nothing} -body {
    set folder [file join $scratch missing]
    lassign [Run tclsh [file join $root bin sweda] budget -modulator [file join $cases nothing.tcl] $folder] status output
    list $status $output [file exists [file join $folder ota_limits.tcl]]
} -result {1 {sweda: no spec file */nothing.tcl} 0} -match glob

test command-bad-vref {a VREF that is a word fails and writes nothing} -body {
    set folder [file join $scratch badvref]
    lassign [Run tclsh [file join $root bin sweda] budget -modulator [file join $cases modulator_small.tcl] -vref high $folder] status output
    list $status $output [file exists [file join $folder ota_limits.tcl]]
} -result {1 {sweda: budget: vref_v 'high' is not a number above 0} 0}

# Numpy checker on the real grid

test checker-peak {the simulated loop's peak SQNR matches the numpy checker within 1 dB} -body {
    lassign [Check [dict get [RealCase] path]] status output
    puts $output
    list $status [lindex [split $output \n] end]
} -result {0 {check: PASS}}

test checker-symmetric {the checker rejects a budget patched to a symmetric window} -body {
    set child [Patched [file join $cases symmetric_window.patch]]
    set run [$child eval [list ::sweda::budget::simulate $spec [dict get [RealCase] run dbfs]]]
    interp delete $child
    set path [CaseFile [file join $scratch symmetric.case] $spec [dict get [RealCase] rows] $run]
    lassign [Check $path] status output
    list $status [lindex [split $output \n] end]
} -result {1 {check: FAIL the spectrum was taken with a symmetric Hann window, not a periodic one}}

test checker-new-state {the checker rejects a loop patched to feed u2 from the new u1} -body {
    set child [Patched [file join $cases new_state.patch]]
    set run [$child eval [list ::sweda::budget::simulate $spec [dict get [RealCase] run dbfs]]]
    interp delete $child
    set path [CaseFile [file join $scratch new_state.case] $spec [dict get [RealCase] rows] $run]
    lassign [Check $path] status output
    list $status [string match {check: FAIL bitstream differs from the ideal loop at *} [lindex [split $output \n] end]]
} -result {1 1}

test checker-flipped-bit {one flipped bit fails the anchor} -body {
    set bits [lrange [split [lindex [regexp -inline -line {^bits .*$} [Read [dict get [RealCase] path]]] 0]] 1 end]
    lset bits 100 [expr {-[lindex $bits 100]}]
    lassign [Check [Edited flipped bits $bits]] status output
    list $status [lindex [split $output \n] end]
} -result {1 {check: FAIL bitstream differs from the ideal loop at 1 samples, first at 100}}

# Peak of the case's sweep raised by an amount
proc RaisedPeak {name amount} {
    set rows [dict get [RealCase] rows]
    set best [dict get [::sweda::budget::peak $rows] dbfs]
    set sweep {}
    foreach row $rows {
        set value [dict get $row sqnr_db]
        if {[dict get $row dbfs] == $best} {
            set value [expr {$value + $amount}]
        }
        lappend sweep [dict get $row dbfs] $value
    }
    return [Edited $name sweep $sweep]
}

test checker-gap-past {a peak 1.01 dB off fails} -body {
    lassign [Check [RaisedPeak raised_past 1.01]] status output
    list $status [lindex [split $output \n] end]
} -result {1 {check: FAIL peak SQNR differs by 1.01 dB, more than 1.0 dB}}

test checker-gap-within {a peak 0.99 dB off passes} -body {
    lassign [Check [RaisedPeak raised_within 0.99]] status output
    list $status [lindex [split $output \n] end]
} -result {0 {check: PASS}}

test checker-missing-key {a case without its power line fails} -body {
    lassign [Check [Edited nopower power -]] status output
    list $status $output
} -result {1 {check: FAIL missing power}}

test checker-garbled {a word in the sweep fails} -body {
    lassign [Check [Edited garbled sweep "-6 eighty"]] status output
    list $status $output
} -result {1 {check: FAIL line 9: 'sweep' holds a value that is not a number}}

test checker-short-bits {too few bits fail} -body {
    lassign [Check [Edited short bits "1 -1 1"]] status output
    list $status $output
} -result {1 {check: FAIL 3 bits, not 8 records of 4096}}

test checker-no-file {a missing case file fails} -body {
    lassign [Check [file join $scratch none.case]] status output
    list $status $output
} -result {1 {check: FAIL cannot read */none.case: No such file or directory}} -match glob

test checker-usage {the checker without a case fails} -body {
    lindex [Run $python $checker] 0
} -result 2

cleanupTests
