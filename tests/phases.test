# Integrator phase study: the modulator's body, the loop-gain injection
# against a hand calculation, settling and the worst pick

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib sweda bench.tcl]
source [file join $root lib sweda phases.tcl]
namespace import ::sweda::phases::*

set scratch [file join $root build tests phases]
file delete -force $scratch
file mkdir $scratch

set cell {* a comment
.subckt top A B VDD VSS
+ OUT
Xota1 VDD VSS X1P X1N OUT A IB VCM P1 P1B P2 P2B CM sweda_ota_c2p
* another comment
Xota2 VDD VSS X2P X2N A OUT IB VCM P1 P1B P2 P2B CM sweda_ota_c2p
.ends top
.subckt other C
R1 C 0 1
.ends other
}

# Body

test body-flat {continuations join, comments go and VSS becomes ground} -body {
    flat_body $cell top
} -result {{Xota1 VDD 0 X1P X1N OUT A IB VCM P1 P1B P2 P2B CM sweda_ota_c2p} {Xota2 VDD 0 X2P X2N A OUT IB VCM P1 P1B P2 P2B CM sweda_ota_c2p}}

test body-missing {a cell the text does not hold fails} -body {
    flat_body $cell absent
} -returnCodes error -match glob -result {*no whole subcircuit absent*}

test body-open {a subcircuit without its .ends fails} -body {
    flat_body ".subckt top A\nR1 A 0 1\n" top
} -returnCodes error -match glob -result {*no whole subcircuit top*}

test break-second {the second OTA's inputs move to A2P and A2N, the first's stay} -body {
    set body [study_body [flat_body $cell top] 2 1.65 1.2 0.1]
    list [lindex $body 0] [lindex $body 1] [lrange $body 2 5]
} -result {{Xota1 VDD 0 X1P X1N OUT A IB VCM P1 P1B P2 P2B CM sweda_ota_c2p} {Xota2 VDD 0 A2P A2N A OUT IB VCM P1 P1B P2 P2B CM sweda_ota_c2p} {{Vvp A2P X2P dc 0 ac 0.5} {Vvn A2N X2N dc 0 ac 0.5 180} {Iip 0 X2P dc 0 ac 0} {Iin 0 X2N dc 0 ac 0 180}}}

test break-servo {the DC path shifts by VCM - VCMI and half the state, in opposite senses on the two sides} -body {
    set body [study_body [flat_body $cell top] 1 1.65 1.2 0.1]
    list [lsearch -inline $body {Eservo1n *}] [lsearch -inline $body {Eservo1p *}]
} -result {{Eservo1n servo1n 0 vol={v(OUT1P) - 0.5}} {Eservo1p servo1p 0 vol={v(OUT1N) - 0.4}}}

test break-wrong {an OTA not on X nodes, and an OTA the body lacks, fail} -body {
    list [catch {study_body {{Xota1 VDD 0 INP INN OUT A}} 1 1.65 1.2 0}] \
        [catch {study_body {{Xota1 VDD 0 X1P X1N OUT A}} 2 1.65 1.2 0}] \
        [catch {study_body {{Xota1 VDD 0 X1P X1N OUT A}} 3 1.65 1.2 0}]
} -result {1 1 1}

# Loop gain: a transconductor of 1 mS into 1 MOhm and 1 pF, feeding back
# through 10 kOhm to a node with 10 kOhm and 0.5 pF to ground, broken at
# an amplifier input of 1 pF. The hand calculation is
# T = gm Zo Zb / (R1 + Zb), Zb = R2 || 1/(s (Cb + Cin)), Zo = Ro || 1/(s Co) || (R1 + Zb),
# with the amplifier's input loading the node as in the closed loop.
proc Complex {re im} {
    return [list $re $im]
}
proc Mul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}
proc Div {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    return [list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]]
}
proc Add {a b} {
    return [list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]]
}
proc Hand {f} {
    set w [expr {2 * acos(-1) * $f}]
    set one {1.0 0.0}
    set zb [Div $one [list 1e-4 [expr {$w * 1.5e-12}]]]
    set r1zb [Add {1e4 0.0} $zb]
    set yo [Add [list 1e-6 [expr {$w * 1e-12}]] [Div $one $r1zb]]
    set zo [Div $one $yo]
    return [Mul [Mul {1e-3 0.0} $zo] [Div $zb $r1zb]]
}

test loop-hand {the double injection reads the hand calculation's crossover and phase margin} -body {
    set ::env(SIGNOFF_DIR) $scratch
    set lines [loop_gain_lines vv "" ii "" a "" b ""]
    set deck [join [list "* hand loop" "Vv a b dc 0 ac 1" "Ii 0 b dc 0 ac 0" "Cin a 0 1p" "Ramp a 0 1e12" \
        "Gamp o 0 a 0 1e-3" "Ro o 0 1e6" "Co o 0 1p" "R1 o b 10k" "R2 b 0 10k" "Cb b 0 0.5p" \
        ".control" {*}$lines ".endc" ".end"] \n]
    set path [file join $scratch hand.sp]
    set channel [open $path w]
    puts $channel $deck
    close $channel
    set output [exec ngspice -b $path 2>@1]
    regexp -line {^crossover_hz\s*=\s*(\S+)} $output -> crossover
    regexp -line {^pm_deg = (\S+)} $output -> pm
    set hand [Hand $crossover]
    set magnitude [expr {hypot([lindex $hand 0], [lindex $hand 1])}]
    set hand_pm [expr {180.0 + atan2([lindex $hand 1], [lindex $hand 0]) * 180.0 / acos(-1)}]
    puts "phases.test: crossover [format %.4g $crossover] Hz, |T| there in the hand calculation [format %.5f $magnitude],\
        margin [format %.3f $pm] deg against [format %.3f $hand_pm] in the hand calculation"
    list [expr {abs($magnitude - 1.0) < 2e-3}] [expr {abs($pm - $hand_pm) < 0.1}] [expr {abs($crossover - 35.16e6) < 0.1e6}]
} -result {1 1 1}

# Settling of a synthetic exponential: 1 - exp(-t / 5 ns) from 0 to 100 ns
proc Exponential {tau stop step {size 1.0}} {
    set points {}
    set count [expr {int(round($stop / $step))}]
    for {set index 0} {$index <= $count} {incr index} {
        set t [expr {$index == $count ? $stop : $index * $step}]
        lappend points $t [expr {$size * (1.0 - exp(-$t / $tau))}]
    }
    return $points
}

test settle-exponential {an exponential of 5 ns settles to 1e-3 near 34.5 ns and 1e-4 near 46 ns} -body {
    set result [settling [Exponential 5e-9 100e-9 0.1e-9] 0 100e-9 20e-9]
    list [format %.4f [dict get $result excursion]] [format %.1f [expr {[dict get $result settle_1e-3] * 1e9}]] \
        [format %.1f [expr {[dict get $result settle_1e-4] * 1e9}]] [expr {[dict get $result bound] < 2e-7}]
} -result {1.0000 34.5 46.0 1}

test settle-slow {an exponential of 30 ns leaves a bound over 0.01 at 100 ns} -body {
    expr {[dict get [settling [Exponential 30e-9 100e-9 0.1e-9] 0 100e-9 20e-9] bound] > 0.01}
} -result 1

test settle-flat {a trace that does not move fails} -body {
    settling {0 1.0 50e-9 1.0 100e-9 1.0} 0 100e-9 20e-9
} -returnCodes error -match glob -result {*does not move*}

test settle-garbled {a stop before the start, a tail past the phase and a word for the start fail} -body {
    set points [Exponential 5e-9 100e-9 1e-9]
    list [catch {settling $points 100e-9 0 20e-9}] [catch {settling $points 0 100e-9 200e-9}] \
        [catch {settling $points zero 100e-9 20e-9}]
} -result {1 1 1}

test worst-orders {each figure's larger value wins, in both orders} -body {
    set a {excursion 0.7 bound 1e-6 settle_1e-3 30e-9}
    set b {excursion 0.3 bound 2e-6 settle_1e-3 40e-9}
    list [worst [list $a $b]] [worst [list $b $a]]
} -result {{excursion 0.7 bound 2e-6 settle_1e-3 4e-8} {excursion 0.7 bound 2e-6 settle_1e-3 4e-8}}

test worst-empty {no phase, or results with other figures, fail} -body {
    list [catch {worst {}}] [catch {worst {{excursion 1} {bound 1}}}]
} -result {1 1}

cleanupTests
