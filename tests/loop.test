# Behavioural loop: its procedures, its ngspice deck and the numpy check

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests benchenv.tcl]
source [file join $root lib sweda bench.tcl]
source [file join $root lib sweda budget.tcl]
source [file join $root lib sweda loop.tcl]
set cases [file join $root tests cases loop]
set checker [file join $root tests check loop.py]
set scratch [file join $root build tests loop]
file delete -force $scratch
file mkdir $scratch
set modulator [source [file join $root specs modulator.tcl]]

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

# Run a command, giving its exit status and its last line
proc Run {args} {
    set status [catch {exec {*}$args 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $status [lindex [split [string trim $output] \n] end]]
}

# Loop figures of an ideal loop: no leak, settled, no clip, no noise
proc Ideal {} {
    return [dict create fs_hz 2.56e6 vref_v 1.0 p1 1.0 g1 0.5 p2 1.0 g2 0.5 \
        settle_s 190.3e-9 tau1_s 1e-12 tau2_s 1e-12 slew1_vps 1e15 slew2_vps 1e15 \
        kick 0.5 clip_v 1e3 white_rms_v 0 flicker_amp_v 0 dither_rms_v 0]
}

# The deck run by ngspice in a folder of its own, under the kit's mode;
# returns the bits of each loop, one dict per loop
proc Loop {name values loops records {tools {}}} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    file mkdir $folder
    set ::env(SIGNOFF_DIR) $folder
    set ::env(SPICE_USERINIT_DIR) [file join $::scratch init]
    set count [expr {1024 + $records * 4096}]
    if {$tools eq {}} {
        set text [::sweda::loop::deck "loop.test: $name" $values $loops $count 1024 4096 5 1]
    } else {
        set text [$tools eval [list ::sweda::loop::deck "loop.test: $name" $values $loops $count 1024 4096 5 1]]
    }
    set figures [::sweda::bench::run $name $text {cycles_run}]
    if {[dict get $figures cycles_run] != $count + 1} {
        error "loop.test: $name ran [dict get $figures cycles_run] cycles"
    }
    set names {}
    foreach {loop dbfs dc} $loops {
        lappend names $loop
    }
    return [::sweda::loop::bitstreams [file join $folder loop.txt] $names $count]
}

# SNDR of the counted records of a bitstream
proc Sndr {bits records {tools {}}} {
    if {$tools eq {}} {
        return [dict get [::sweda::loop::analyse $bits 1024 4096 $records 5 16] sndr_db]
    }
    return [dict get [$tools eval [list ::sweda::loop::analyse $bits 1024 4096 $records 5 16]] sndr_db]
}

# Record for the numpy check
proc Record {path values dbfs bits noise sndr {records 8}} {
    set fields [dict merge $values [dict create record 4096 records $records \
        startup 1024 tone_bin 5 band_bin 16 dbfs $dbfs dc 0 sndr_db $sndr bits $bits noise $noise]]
    return [::sweda::loop::write_record $path [list "written by tests/loop.test"] $fields]
}

Write [file join $scratch init .spiceinit] "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"

# kT/C check

test ktc-hand {4kT/C1 at 27 C and 1 pF is 16.57e-9 V2} -body {
    format %.4g [::sweda::loop::ktc_hand 1e-12 27]
} -result 1.658e-08

foreach {ratio outcome} {0.899 1 1.101 1 0.901 0 1.099 0 1.0 0} {
    test ktc-limit-$ratio "a kT/C ratio of $ratio [expr {$outcome ? {fails} : {passes}}]" -body {
        catch {::sweda::loop::ktc_check $ratio}
    } -result $outcome
}

test ktc-ratio-garbled {a kT/C figure that is not a number fails} -body {
    list [catch {::sweda::loop::ktc_ratio {} 1e-12 27}] [catch {::sweda::loop::ktc_ratio nan 1e-12 27}] \
        [catch {::sweda::loop::ktc_ratio 4e-9 0 27}]
} -result {1 1 1}

# A plain resistor and capacitor network in ngspice: 1 kOhm on each side
# of 1 pF reads kT/C, 64.4 uV at 27 C; a doubled C against the hand value
# of 1 pF fails the check
proc NetworkNoise {name farads} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    set ::env(SIGNOFF_DIR) $folder
    set ::env(SPICE_USERINIT_DIR) [file join $::scratch init]
    set text "* RC network\nVs a 0 dc 0 ac 1\nR1 a b 1k\nC1 b c $farads\nR2 c 0 1k\n.options temp=27\n.control\nnoise v(b, c) vs dec 20 1 1e12\nlet sampled = onoise_total * onoise_total\nprint sampled\n.endc\n.end\n"
    return [dict get [::sweda::bench::run $name $text {sampled}] sampled]
}

test ktc-network {1 kOhm, 1 pF, 1 kOhm reads 64.4 uV, so both phases and sides pass} -body {
    set sampled [NetworkNoise network 1p]
    set ratio [::sweda::loop::ktc_check [::sweda::loop::ktc_ratio [expr {4.0 * $sampled}] 1e-12 27]]
    list [format %.1f [expr {sqrt($sampled) * 1e6}]] [Near $ratio 1.0 0.01]
} -result {64.4 1}

test ktc-network-doubled {2 pF against the hand value of 1 pF fails} -body {
    set sampled [NetworkNoise doubled 2p]
    catch {::sweda::loop::ktc_check [::sweda::loop::ktc_ratio [expr {4.0 * $sampled}] 1e-12 27]} message
    set message
} -match glob -result {loop: the kT/C noise is 0.50* of 4kT/C1, outside 1 +- 0.1*}

test ktc-network-silent {a .noise run that printed nothing fails} -body {
    set folder [file join $scratch silent]
    file mkdir $folder
    set ::env(SIGNOFF_DIR) $folder
    set text "* RC network\nVs a 0 dc 0 ac 1\nR1 a b 1k\nC1 b c 1p\nR2 c 0 1k\n.control\nnoise v(b, c) vs dec 20 1 1e12\n.endc\n.end\n"
    catch {::sweda::bench::run silent $text {sampled}} message
    string match "bench: silent printed no sampled*" $message
} -result 1

# Leak, fold, noise sum

test leak-hand {A = 1000, C1 1 pF, C2 2 pF, Cp 0.2 pF: p 0.99950, g 0.49920} -body {
    lassign [::sweda::loop::leak 1000 1e-12 2e-12 0.2e-12] p g
    list [format %.5f $p] [format %.5f $g]
} -result {0.99950 0.49920}

test leak-ideal {a very large gain gives p 1 and g C1/C2} -body {
    lassign [::sweda::loop::leak 1e12 1e-12 2e-12 0.2e-12] p g
    list [Near $p 1.0 1e-9] [Near $g 0.5 1e-9]
} -result {1 1}

test leak-garbled {a gain or capacitor that is not a positive number fails} -body {
    list [catch {::sweda::loop::leak 0 1e-12 2e-12 0}] [catch {::sweda::loop::leak 1000 x 2e-12 0}] \
        [catch {::sweda::loop::leak 1000 1e-12 2e-12 -1}]
} -result {1 1 1}

test fold-hand {f_c 30 MHz, C1 1 pF, Cp 0.2 pF, fs 2.56 MHz: fold 53.01} -body {
    format %.2f [::sweda::loop::fold 30e6 1e-12 0.2e-12 2.56e6]
} -result 53.01

test noise-sum {kT/C over the OSR, white times fold and band, and flicker add up} -body {
    set noise [::sweda::loop::noise_v2 1.6e-8 128 1e-16 50 1e4 2e-11]
    list [format %.4g [dict get $noise ktc_v2]] [format %.4g [dict get $noise white_v2]] \
        [format %.4g [dict get $noise total_v2]]
} -result {1.25e-10 5e-11 1.95e-10}

test noise-garbled {a missing share fails} -body {
    list [catch {::sweda::loop::noise_v2 {} 128 1e-16 50 1e4 0}] [catch {::sweda::loop::noise_v2 1e-8 128 1e-16 50 1e4 -1}]
} -result {1 1}

# White floor and band power of a spectrum

test floor-least {the least density in the range wins, in both orders} -body {
    list [format %.4g [::sweda::loop::white_floor {1e5 2e-8 1e6 1e-8 1e7 3e-8} 1e5 1e7]] \
        [format %.4g [::sweda::loop::white_floor {1e5 1e-8 1e6 2e-8 1e7 3e-8} 1e5 1e7]]
} -result {1e-16 1e-16}

test floor-range {points outside the range are not taken} -body {
    format %.4g [::sweda::loop::white_floor {1e3 1e-9 1e5 2e-8 1e8 1e-10} 1e4 1e7]
} -result 4e-16

test floor-empty {no point in the range fails} -body {
    catch {::sweda::loop::white_floor {1e3 1e-9} 1e4 1e7} message
    set message
} -result {loop: no noise point between 10000 and 1e+07 Hz}

test floor-garbled {a garbled point fails} -body {
    list [catch {::sweda::loop::white_floor {1e5 x} 1e4 1e7}] [catch {::sweda::loop::white_floor {1e5} 1e4 1e7}]
} -result {1 1}

test band-white {a flat 10 nV/rtHz from 937.5 Hz to 10 kHz holds 9.0625e-13 V2} -body {
    format %.5g [::sweda::loop::band_power {100 1e-8 1000 1e-8 1e4 1e-8 1e5 1e-8} 937.5 1e4]
} -result 9.0625e-13

test band-flicker {1/f of 1e-12 V2 at 1 Hz holds 1e-12 ln(10000/937.5)} -body {
    set spectrum {}
    foreach f {100 1000 10000 100000} {
        lappend spectrum $f [expr {sqrt(1e-12 / $f)}]
    }
    format %.5g [::sweda::loop::band_power $spectrum 937.5 1e4]
} -result [format %.5g [expr {1e-12 * log(1e4 / 937.5)}]]

test band-cover {a spectrum that does not reach the band edge fails} -body {
    catch {::sweda::loop::band_power {1000 1e-8 5000 1e-8} 937.5 1e4} message
    set message
} -result {loop: the noise spectrum from 1000 to 5000 Hz does not cover 937.5 to 1e4 Hz}

test band-garbled {falling frequencies or a garbled density fail} -body {
    list [catch {::sweda::loop::band_power {1e4 1e-8 100 1e-8} 937.5 1e4}] \
        [catch {::sweda::loop::band_power {100 x 1e5 1e-8} 937.5 1e4}]
} -result {1 1}

test flicker-amplitude {NAMP^2 ln(band/low)/pi gives back the power} -body {
    set amplitude [::sweda::loop::flicker_amplitude 2e-11 937.5 1e4]
    format %.4g [expr {$amplitude * $amplitude * log(1e4 / 937.5) / acos(-1.0)}]
} -result 2e-11

# Settling residual

test residual-linear {a step under sr tau settles from the start: 0.1 exp(-5)} -body {
    format %.5g [::sweda::loop::residual 0.1 1e8 1e-8 5e-8]
} -result [format %.5g [expr {0.1 * exp(-5)}]]

test residual-slewing {a step of 2 V at 100 V/us, tau 10 ns: slews 10 ns, then 1 V exp(-4)} -body {
    format %.5g [::sweda::loop::residual 2.0 1e8 1e-8 5e-8]
} -result [format %.5g [expr {exp(-4)}]]

test residual-slew-only {a step that slews the whole time keeps a - sr t} -body {
    format %.5g [::sweda::loop::residual 10.0 1e8 1e-8 5e-8]
} -result 5

test residual-garbled {a time constant of 0 or a step that is not a number fails} -body {
    list [catch {::sweda::loop::residual 1 1e8 0 5e-8}] [catch {::sweda::loop::residual x 1e8 1e-8 5e-8}]
} -result {1 1}

# Picks: the peak amplitude and the largest tone

test peak-orders {the higher SNDR wins in both orders} -body {
    set a {dbfs -7 sndr_db 82.0 records 64}
    set b {dbfs -5.5 sndr_db 82.5 records 64}
    list [dict get [::sweda::loop::peak [list $a $b]] dbfs] [dict get [::sweda::loop::peak [list $b $a]] dbfs]
} -result {-5.5 -5.5}

test peak-orders-low {the higher SNDR wins in both orders when it is the lower level} -body {
    set a {dbfs -7 sndr_db 82.5 records 64}
    set b {dbfs -5.5 sndr_db 82.0 records 64}
    list [dict get [::sweda::loop::peak [list $a $b]] dbfs] [dict get [::sweda::loop::peak [list $b $a]] dbfs]
} -result {-7 -7}

test peak-tie {a tie goes to the lower amplitude in both orders} -body {
    set a {dbfs -7 sndr_db 82.0 records 64}
    set b {dbfs -5.5 sndr_db 82.0 records 64}
    list [dict get [::sweda::loop::peak [list $a $b]] dbfs] [dict get [::sweda::loop::peak [list $b $a]] dbfs]
} -result {-7 -7}

test peak-garbled {no rows, or a row without an SNDR or a record count, fail} -body {
    list [catch {::sweda::loop::peak {}}] [catch {::sweda::loop::peak {{dbfs -7 records 64}}}] \
        [catch {::sweda::loop::peak {{dbfs -7 sndr_db 82}}}]
} -result {1 1 1}

test peak-short {a reading over 31 records never enters the peak, in either order; 32 do} -body {
    set lucky {dbfs -8 sndr_db 82.84 records 31}
    set long {dbfs -6 sndr_db 82.18 records 64}
    list [catch {::sweda::loop::peak [list $lucky $long]} message] $message \
        [catch {::sweda::loop::peak [list $long $lucky]}] \
        [dict get [::sweda::loop::peak [list [dict replace $lucky records 32] $long]] dbfs]
} -result {1 {loop: the reading at -8 dBFS is over 31 records, fewer than 32} 1 -8}

test candidates-plateau {each candidate lies on the budget's plateau, at or under its edge} -body {
    set rows [::sweda::budget::sweep $modulator]
    set best [dict get [::sweda::budget::peak $rows] sqnr_db]
    set edge [dict get [::sweda::budget::plateau $rows [dict get $modulator plateau_db]] dbfs]
    set out [list [::sweda::loop::plateau_edge] $edge]
    foreach level [::sweda::loop::candidate_levels] {
        set on 0
        foreach row $rows {
            if {[dict get $row dbfs] == $level && [dict get $row sqnr_db] >= $best - [dict get $modulator plateau_db]} {
                set on 1
            }
        }
        lappend out [expr {$on && $level <= $edge}]
    }
    lappend out [expr {[::sweda::loop::candidate_records] >= $::sweda::loop::least_records}]
} -result {-5 -5 1 1}

proc Power {values} {
    # bins 0 and 1, then the band from bin 2
    return [concat {1e9 1e9} $values]
}

test tone-orders {the larger bin wins in both orders; full scale is (N/4)^2} -body {
    set full [expr {pow(4096 / 4.0, 2)}]
    set low [expr {$full * 1e-10}]
    set high [expr {$full * 1e-9}]
    lassign [::sweda::loop::tone [Power [list $low $high $low]] 4096 4] bin1 level1
    lassign [::sweda::loop::tone [Power [list $low $low $high]] 4096 4] bin2 level2
    list $bin1 [format %.2f $level1] $bin2 [format %.2f $level2]
} -result {3 -90.00 4 -90.00}

test tone-tie {a tie goes to the lower bin} -body {
    lindex [::sweda::loop::tone [Power {1.0 2.0 2.0}] 4096 4] 0
} -result 3

test tone-dc {bins 0 and 1 are not searched} -body {
    lindex [::sweda::loop::tone {1e12 1e12 1.0 2.0 1.0} 4096 4] 0
} -result 3

test tone-garbled {a band past the spectrum or a garbled bin fails} -body {
    list [catch {::sweda::loop::tone {1 1 1} 4096 4}] [catch {::sweda::loop::tone {1 1 x 1 1} 4096 4}]
} -result {1 1}

# Repeat runs

proc Runs {sndr noise {level -6}} {
    return [lmap a $sndr b $noise {dict create sndr_db $a peak_dbfs $level noise_v2 $b}]
}

# Misses of repeat runs, first words only
proc Misses {runs {model {}}} {
    return [lmap miss [dict get [::sweda::loop::repeat_stats $runs $model] misses] {lindex $miss 0}]
}

test repeat-stats {mean, spread and n-1 sigma of three runs} -body {
    set stats [::sweda::loop::repeat_stats [Runs {82.0 82.3 82.6} {2e-10 2e-10 2e-10}] {}]
    lassign [dict get $stats figures sndr_db] mean spread sigma
    list [format %.3f $mean] [format %.3f $spread] [format %.3f $sigma] [format %.3f [dict get $stats under_db]]
} -result {82.300 0.600 0.300 0.300}

test repeat-sigma {a sigma of 0.303 dB misses, 0.297 dB passes, in either order} -body {
    list [Misses [Runs {82.0 82.303 82.606} {2e-10 2e-10 2e-10}]] \
        [Misses [Runs {82.606 82.303 82.0} {2e-10 2e-10 2e-10}]] \
        [Misses [Runs {82.0 82.297 82.594} {2e-10 2e-10 2e-10}]]
} -result {sndr_db sndr_db {}}

test repeat-under {a run 1.01 dB under the mean misses, 0.99 dB passes, in either order} -body {
    # nine runs at 82.0 and one low: the low one lies 0.9 of its drop under the mean
    set high [lrepeat 9 82.0]
    set noise [lrepeat 10 2e-10]
    set far [expr {82.0 - 1.01 / 0.9}]
    set near [expr {82.0 - 0.99 / 0.9}]
    set low [Misses [Runs [concat [list $far] $high] $noise]]
    set last [Misses [Runs [concat $high [list $far]] $noise]]
    set within [Misses [Runs [concat $high [list $near]] $noise]]
    list [lsearch -inline $low a] [lsearch -inline $last a] [lsearch -inline $within a]
} -result {a a {}}

test repeat-noise {0.101% of noise_v2 spread misses, 0.099% passes, in either order} -body {
    list [Misses [Runs {82.0 82.0 82.0} {2.00202e-10 2e-10 2e-10}]] \
        [Misses [Runs {82.0 82.0 82.0} {2e-10 2e-10 2.00202e-10}]] \
        [Misses [Runs {82.0 82.0 82.0} {2e-10 2.00198e-10 2.00198e-10}]]
} -result {noise_v2 noise_v2 {}}

test repeat-model {a sigma 1.51 times the model's or under 1/1.51 of it misses; 1.49 and 1/1.49 pass} -body {
    # three runs of sigma 0.2 dB
    set runs [Runs {82.0 82.2 82.4} {2e-10 2e-10 2e-10}]
    list [Misses $runs [expr {0.2 / 1.51}]] [Misses $runs [expr {0.2 * 1.51}]] \
        [Misses $runs [expr {0.2 / 1.49}]] [Misses $runs [expr {0.2 * 1.49}]]
} -result {the the {} {}}

test repeat-garbled {two runs, a run without noise_v2 or a level, or a garbled model sigma, fail} -body {
    list [catch {::sweda::loop::repeat_stats [Runs {82 82} {2e-10 2e-10}] {}}] \
        [catch {::sweda::loop::repeat_stats [list {sndr_db 82 peak_dbfs -6} {sndr_db 82 peak_dbfs -6 noise_v2 2e-10} {sndr_db 82 peak_dbfs -6 noise_v2 2e-10}] {}}] \
        [catch {::sweda::loop::repeat_stats [list {sndr_db 82 noise_v2 2e-10} {sndr_db 82 peak_dbfs -6 noise_v2 2e-10} {sndr_db 82 peak_dbfs -6 noise_v2 2e-10}] {}}] \
        [catch {::sweda::loop::repeat_stats [Runs {82 82.1 82.2} {2e-10 2e-10 2e-10}] 0}] \
        [catch {::sweda::loop::repeat_stats [Runs {82 82.1 82.2} {2e-10 2e-10 2e-10}] x}]
} -result {1 1 1 1 1}

test printed-log {figures come from name = value lines; a garbled value fails} -body {
    set path [Write [file join $scratch command.log] "loop: coarse\nsndr_db = 82.1\nnoise_v2 = 2.4e-10\n"]
    set good [::sweda::loop::printed $path]
    Write $path "sndr_db = eighty\n"
    list $good [catch {::sweda::loop::printed $path}] [catch {::sweda::loop::printed [file join $scratch none.log]}]
} -result {{sndr_db 82.1 noise_v2 2.4e-10} 1 1}

# Figures and the data file

test figures-missing {a loop figure that is missing or not a number fails} -body {
    list [catch {::sweda::loop::figures [dict remove [Ideal] kick]} message] $message \
        [catch {::sweda::loop::figures [dict replace [Ideal] tau2_s x]}] \
        [catch {::sweda::loop::figures [dict replace [Ideal] clip_v 0]}]
} -result {1 {loop: the loop figures have no number kick} 1 1}

test bitstreams-garbled {a short file, a garbled line and a bit that is not +-1 fail} -body {
    set path [file join $scratch data.txt]
    Write $path " 0 0.1 1\n 1 0.2 -1\n"
    set short [catch {::sweda::loop::bitstreams $path {a} 3}]
    Write $path " 0 0.1 1\n 1 x -1\n"
    set garbled [catch {::sweda::loop::bitstreams $path {a} 2}]
    Write $path " 0 0.1 1\n 1 0.2 0.5\n"
    set bit [catch {::sweda::loop::bitstreams $path {a} 2}]
    set missing [catch {::sweda::loop::bitstreams [file join $scratch none.txt] {a} 2}]
    list $short $garbled $bit $missing
} -result {1 1 1 1}

test bitstreams-garbled-fields {a brace, nan, inf, an extra or a missing field on a line fails} -body {
    set path [file join $scratch data.txt]
    set outcomes {}
    foreach second [list "1 \{0.2 -1" "1 nan -1" "1 0.2 inf" "1 0.2 -1 1" "1 0.2"] {
        Write $path " 0 0.1 1\n $second\n"
        set failed [catch {::sweda::loop::bitstreams $path {a} 2} message]
        lappend outcomes [expr {$failed && [string match "*garbled line*" $message]}]
    }
    set outcomes
} -result {1 1 1 1 1}

test bitstreams-read {bits and noise come back per cycle} -body {
    set path [file join $scratch data.txt]
    Write $path " 0 0.1 1 -1\n 1 0.2 -0.9999999999 1\n 2 0.3 1 1\n"
    ::sweda::loop::bitstreams $path {a b} 2
} -result {noise {0.1 0.2} a {1 -1} b {-1 1}}

# The deck in ngspice

test ideal-budget {with gain 1e6, no noise, settled and unclipped, the deck reads the budget's 83.5 dB at -7 dBFS} -body {
    lassign [::sweda::loop::leak 1e6 1e-12 2e-12 0.2e-12] p g
    set values [dict replace [Ideal] p1 $p g1 $g p2 $p g2 $g]
    set columns [Loop ideal $values {a -7 0} 8]
    set ::ideal [dict create values $values bits [dict get $columns a] noise [dict get $columns noise] \
        sndr [Sndr [dict get $columns a] 8]]
    list [Near [dict get $::ideal sndr] 83.5 0.5] [format %.1f [dict get $::ideal sndr]]
} -result {1 83.5}

test ideal-leaves-settled {the settled deck leaves the residual out; a slow one keeps it} -body {
    set count [expr {1024 + 4096}]
    set fast [::sweda::loop::deck t [Ideal] {a -7 0} $count 1024 4096 5 1]
    set slow [::sweda::loop::deck t [dict replace [Ideal] tau2_s 50e-9] {a -7 0} $count 1024 4096 5 1]
    list [string match *late2* $fast] [string match *late2* $slow] [string match *late1* $slow]
} -result {0 1 0}

test slow-settling {a loop that slews at 2 V/us in phase 2 and settles to 1% in phase 1 loses SNDR, as the numpy model does} -body {
    set values [dict replace [Ideal] slew2_vps 2e6 tau1_s 40e-9 slew1_vps 1e9]
    set columns [Loop slow $values {a -7 0} 8]
    set ::slow [dict get $columns a]
    set sndr [Sndr [dict get $columns a] 8]
    set path [Record [file join $scratch slow.record] $values -7 [dict get $columns a] \
        [dict get $columns noise] [format %.6f $sndr]]
    puts "loop.test: slewing at 2 V/us reads [format %.2f $sndr] dB"
    list [expr {$sndr < [dict get $::ideal sndr] - 3}] [Run $python $checker $path --model]
} -result {1 {0 PASS}}

test lucky-short {a level whose first eight records read high and all 32 low is taken at its 32-record reading} -body {
    # eight records of the ideal loop, then the slow loop's eight three times
    set slow [lrange $::slow 1024 end]
    set bits [concat [lrange [dict get $::ideal bits] 0 end] $slow $slow $slow]
    set short [Sndr $bits 8]
    set long [dict get [::sweda::loop::analyse $bits 1024 4096 32 5 16 2048] sndr_db]
    set peak [::sweda::loop::peak [list [dict create dbfs -7 sndr_db $long records 32]]]
    list [expr {$short > $long + 3}] [expr {[dict get $peak sndr_db] == $long}]
} -result {1 1}

proc Relative {a b} {
    set worst 0.0
    foreach x $a y $b {
        set worst [expr {max($worst, abs($x - $y) / max(abs($x), 1e-9))}]
    }
    return $worst
}

test spectrum-whole {records that do not overlap read as the budget's spectrum, for odd and even counts} -body {
    set counted [lrange [dict get $::ideal bits] 1024 end]
    set seven [lrange $counted 0 end-4096]
    list [expr {[Relative [::sweda::loop::spectrum $counted 4096 4096] [::sweda::budget::spectrum $counted 4096]] < 1e-9}] \
        [expr {[Relative [::sweda::loop::spectrum $seven 4096 4096] [::sweda::budget::spectrum $seven 4096]] < 1e-9}]
} -result {1 1}

test spectrum-half {three records at half a record's hop are the mean of five records' spectra} -body {
    set counted [lrange [dict get $::ideal bits] 1024 [expr {1024 + 3 * 4096 - 1}]]
    set sum {}
    foreach start {0 2048 4096 6144 8192} {
        set one [::sweda::budget::spectrum [lrange $counted $start [expr {$start + 4095}]] 4096]
        set sum [expr {$sum eq {} ? $one : [lmap a $sum b $one {expr {$a + $b}}]}]
    }
    set mean [lmap a $sum {expr {$a / 5.0}}]
    expr {[Relative [::sweda::loop::spectrum $counted 4096 2048] $mean] < 1e-9}
} -result 1

test spectrum-garbled {a hop that does not divide the record, a hop of 0 or past the record, and a short sample list fail} -body {
    set counted [lrange [dict get $::ideal bits] 1024 [expr {1024 + 2 * 4096 - 1}]]
    list [catch {::sweda::loop::spectrum $counted 4096 3}] [catch {::sweda::loop::spectrum $counted 4096 0}] \
        [catch {::sweda::loop::spectrum $counted 4096 8192}] [catch {::sweda::loop::spectrum $counted 4096 x}] \
        [catch {::sweda::loop::spectrum [lrange $counted 0 end-1] 4096 2048}]
} -result {1 1 1 1 1}

test deck-registers {a settled phase 1 holds u1 once; a slow one adds the kick, its sample and the previous bit} -body {
    set count [expr {1024 + 4096}]
    set fast [::sweda::loop::deck t [Ideal] {a -7 0} $count 1024 4096 5 1]
    set slow [::sweda::loop::deck t [dict replace [Ideal] tau1_s 40e-9 slew1_vps 1e9] {a -7 0} $count 1024 4096 5 1]
    list [regexp -all -line {^B} $fast] [regexp -all -line {^B} $slow] [string match {*v(s_a)*} $slow] [string match {*v(yp_a)*} $fast]
} -result {8 11 1 0}

test clipped {states clipped at 0.5 VREF ruin the loop at -7 dBFS} -body {
    set columns [Loop clipped [dict replace [Ideal] clip_v 0.5] {a -7 0} 8]
    expr {[Sndr [dict get $columns a] 8] < 60}
} -result 1

# trnoise does not repeat from run to run, whatever the seed, so this
# reading is a draw. The 15 bins of the band alone, averaged over 8
# records, scatter with a sigma of 12.6%, and a 25% bar on them missed in
# about 4.4% of 20,000 numpy draws (one miss on record in CI). The density
# is therefore read over bins 2 to 2047, a sigma of 1.1% in 5,000 draws,
# where a 5% bar misses about once in 200,000 runs and a factor of two
# in power, or of the square root of two in amplitude, still fails it.
test noise-injected {white noise of 1 mV rms per sample reads 1e-6 V2 spread evenly, 15/2048 of it in the band} -body {
    set columns [Loop noisy [dict replace [Ideal] white_rms_v 1e-3] {a -7 0} 8]
    set noise [lrange [dict get $columns noise] 1024 end]
    set power [::sweda::budget::spectrum $noise 4096]
    set weights [::sweda::budget::window 4096]
    set norm 0.0
    foreach w $weights {
        set norm [expr {$norm + $w * $w}]
    }
    set band 0.0
    for {set k 2} {$k <= 16} {incr k} {
        set band [expr {$band + [lindex $power $k]}]
    }
    set whole 0.0
    for {set k 2} {$k < 2048} {incr k} {
        set whole [expr {$whole + [lindex $power $k]}]
    }
    set density [expr {2.0 * $whole / (4096 * $norm) / 2046.0}]
    set inband [expr {2.0 * $band / (4096 * $norm)}]
    puts "loop.test: injected noise [format %.4g [expr {$density * 2048}]] V2 over the spectrum,\
        [format %.4g $inband] V2 in the band against [format %.4g [expr {1e-6 * 15 / 2048.0}]]"
    Near [expr {$density / (1e-6 / 2048.0)}] 1.0 0.05
} -result 1

# The numpy check

test check-ideal {the numpy check passes the ideal loop's record and its own model agrees} -body {
    set path [Record [file join $scratch ideal.record] [dict get $::ideal values] -7 \
        [dict get $::ideal bits] [dict get $::ideal noise] [format %.6f [dict get $::ideal sndr]]]
    Run $python $checker $path --model
} -result {0 PASS}

test check-missing {a missing record fails} -body {
    Run $python $checker [file join $scratch none.record]
} -match glob -result {1 {FAIL: cannot read *}}

test check-short {a record with bits missing fails} -body {
    set path [Record [file join $scratch short.record] [dict get $::ideal values] -7 \
        [lrange [dict get $::ideal bits] 0 end-1] [dict get $::ideal noise] 83.47]
    Run $python $checker $path
} -match glob -result {1 {FAIL: 33791 values of bits, not 33792 *}}

test check-garbled {a garbled line fails} -body {
    set text [Read [file join $scratch ideal.record]]
    set path [Write [file join $scratch garbled.record] [regsub -line {^kick .*$} $text {kick half}]]
    Run $python $checker $path
} -match glob -result {1 {FAIL: line *: 'kick' holds a value that is not a number}}

test check-sndr {an SNDR 0.6 dB off the bits fails; 0.4 dB passes} -body {
    set out {}
    foreach shift {0.6 0.4} {
        set path [Record [file join $scratch shifted.record] [dict get $::ideal values] -7 \
            [dict get $::ideal bits] [dict get $::ideal noise] [expr {[dict get $::ideal sndr] + $shift}]]
        lappend out [lindex [Run $python $checker $path] 0]
    }
    set out
} -result {1 0}

test check-hop {a record read at half a record's hop passes; a hop that does not divide the record fails} -body {
    set sndr [dict get [::sweda::loop::analyse [dict get $::ideal bits] 1024 4096 8 5 16 2048] sndr_db]
    set path [Record [file join $scratch hop.record] [dict merge [dict get $::ideal values] {hop 2048}] -7 \
        [dict get $::ideal bits] [dict get $::ideal noise] [format %.6f $sndr]]
    set good [Run $python $checker $path]
    set text [Read $path]
    set bad [Write [file join $scratch badhop.record] [regsub -line {^hop .*$} $text {hop 3000}]]
    list $good [Run $python $checker $bad]
} -result {{0 PASS} {1 {FAIL: hop 3000 does not divide the record of 4096}}}

test check-scatter {the model's scatter over 24 seeds of a loop without noise is 0 dB; a missing record fails} -body {
    set path [file join $scratch ideal.record]
    set status [catch {exec $python $checker $path --scatter 2>@1} output]
    set figures [::sweda::loop::printed [Write [file join $scratch scatter.log] $output]]
    list $status [dict get $figures seeds] [dict get $figures sigma_db] \
        [Near [dict get $figures mean_db] [dict get $::ideal sndr] 0.5] \
        [lindex [Run $python $checker [file join $scratch none.record] --scatter] 0]
} -result {0 24 0.0000 1 1}

test check-levels {the model's curve over levels; a garbled level or one at or over full scale fails} -body {
    set path [file join $scratch ideal.record]
    set status [catch {exec $python $checker $path --levels -7,-6 2>@1} output]
    set lines [lmap line [split $output \n] {expr {[string match {*dBFS: mean*} $line] ? [lindex $line 0] : [continue]}}]
    list $status $lines [lindex [Run $python $checker $path --levels -6,x] 0] [lindex [Run $python $checker $path --levels 0] 0]
} -result {0 {-7 -6} 1 1}

# Deliberate test bugs: the loop's tools patched in a copy
proc Patched {patch} {
    set copy [file join $::scratch [file rootname [file tail $patch]]]
    file delete -force $copy
    file mkdir $copy
    foreach file {budget loop} {
        file copy [file join $::root lib sweda $file.tcl] [file join $copy $file.tcl]
    }
    exec patch -s -d $copy -p3 -i $patch
    set child [interp create]
    foreach file {budget loop} {
        $child eval [list source [file join $copy $file.tcl]]
    }
    return $child
}

test check-symmetric {the numpy check rejects an SNDR read with a symmetric Hann window} -body {
    set child [Patched [file join $cases symmetric_window.patch]]
    set sndr [Sndr [dict get $::ideal bits] 8 $child]
    interp delete $child
    set path [Record [file join $scratch symmetric.record] [dict get $::ideal values] -7 \
        [dict get $::ideal bits] [dict get $::ideal noise] [format %.6f $sndr]]
    lassign [Run $python $checker $path] status last
    list $status [string match {FAIL: SNDR * dB from the bits against the bench's * dB} $last]
} -result {1 1}

test check-new-state {the numpy model rejects a deck whose second integrator takes u1's new state} -body {
    set child [Patched [file join $cases new_state.patch]]
    set columns [Loop new_state [dict get $::ideal values] {a -7 0} 8 $child]
    interp delete $child
    set sndr [Sndr [dict get $columns a] 8]
    set path [Record [file join $scratch new_state.record] [dict get $::ideal values] -7 \
        [dict get $columns a] [dict get $columns noise] [format %.6f $sndr]]
    lindex [Run $python $checker $path --model] 0
} -result 1

cleanupTests
