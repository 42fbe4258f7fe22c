# Modulator cell measurements

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib sweda bench.tcl]
source [file join $root lib sweda modulator.tcl]
namespace import ::sweda::modulator::*

# Signal range

test range-plain {VCM plus and minus a quarter of the swing} -body {
    lmap value [signal_range 1.65 3.0 3.3] {format %.6f $value}
} -result {0.900000 2.400000}

test range-supply {a range past a rail fails} -body {
    signal_range 1.65 6.8 3.3
} -returnCodes error -match glob -result {*leaves the supply}

test range-garbled {a word for the swing fails} -body {
    signal_range 1.65 wide 3.3
} -returnCodes error -match glob -result {*swing 'wide'*}

# On-resistance peak

test ron-first {the greater of two unequal values, greater first} -body {
    ron_peak {0.8 500 1.0 900 1.5 700 2.0 800 2.5 600} 0.9 2.4
} -result {900 1.0}

test ron-second {the greater of two unequal values, greater second} -body {
    ron_peak {0.8 500 1.0 800 1.5 700 2.0 900 2.5 600} 0.9 2.4
} -result {900 2.0}

test ron-tie {of two equal values the first is kept} -body {
    ron_peak {0.8 500 1.0 900 2.0 900 2.5 600} 0.9 2.4
} -result {900 1.0}

test ron-outside {a higher value just outside the range is left out} -body {
    ron_peak {0.8 500 0.89 2000 1.5 700 2.41 2000 2.5 600} 0.9 2.4
} -result {700 1.5}

test ron-edge {a value on the range's end counts} -body {
    ron_peak {0.8 500 0.9 950 1.5 700 2.5 600} 0.9 2.4
} -result {950 0.9}

test ron-short {a sweep that stops short of the range fails} -body {
    ron_peak {0.8 500 1.5 700 2.3 600} 0.9 2.4
} -returnCodes error -match glob -result {*does not cover*}

test ron-garbled {a non-positive resistance fails} -body {
    ron_peak {0.8 500 1.5 -700 2.5 600} 0.9 2.4
} -returnCodes error -match glob -result {*garbled*}

test ron-odd {an odd count of numbers fails} -body {
    ron_peak {0.8 500 1.5 700 2.5} 0.9 2.4
} -returnCodes error -match glob -result {*odd count*}

test tgate-sizes {the gate cell draws the spec dict's switch sizes} -body {
    set spec [source [file join $root specs modulator.tcl]]
    set channel [open [cell_path sweda_tgate] r]
    set text [read $channel]
    close $channel
    set drawn {}
    foreach kind {nfet pfet} {
        if {![regexp "sky130_fd_pr__${kind}_g5v0d10v5 w=(\\S+) l=(\\S+)" $text -> width length]} {
            error "no $kind in sweda_tgate"
        }
        lappend drawn $width $length
    }
    expr {$drawn == [list [dict get $spec switch_wn_um] [dict get $spec switch_l_um] \
        [dict get $spec switch_wp_um] [dict get $spec switch_l_um]]}
} -result 1

# Crossings and events

test cross-rise {a rising crossing is interpolated} -body {
    crossings {0 0 1 1 2 3 3 0} 2 rise
} -result {1.5}

test cross-fall {a falling crossing is interpolated} -body {
    crossings {0 0 1 1 2 3 3 0} 1.5 fall
} -result {2.5}

test cross-sense {an unknown sense fails} -body {
    crossings {0 0 1 1} 0.5 up
} -returnCodes error -match glob -result {*no sense*}

test events-high {an nfet gate starts to turn on at 10% and is off under 10%} -body {
    set events [switch_events {0 0 1 0 2 10 3 10 4 0} 10 high]
    list [dict get $events on_start] [dict get $events on_full] [dict get $events off_start] [dict get $events off_full]
} -result {1.1 1.9 3.1 3.9}

test events-low {a pfet gate starts to turn on at 90% and is off over 90%} -body {
    set events [switch_events {0 10 1 10 2 0 3 0 4 10} 10 low]
    list [dict get $events on_start] [dict get $events on_full] [dict get $events off_start] [dict get $events off_full]
} -result {1.1 1.9 3.1 3.9}

test window-many {two edges where one is expected fail} -body {
    window {1 2 3} 0.5 2.5
} -returnCodes error -match glob -result {*2 edges*}

test gap-plain {the gap runs from the last end to the first start} -body {
    phase_gap {1.0 3.0} {8.0 5.0}
} -result {2.0}

test gap-overlap {an overlap is negative} -body {
    phase_gap {6.0} {5.0}
} -result {-1.0}

test gap-empty {a side with no events fails} -body {
    phase_gap {} {5.0}
} -returnCodes error -match glob -result {*both sides*}

test least-first {the smaller of two unequal values, smaller first} -body {
    least {a 5.1 b 6.2}
} -result {5.1 a}

test least-second {the smaller of two unequal values, smaller second} -body {
    least {a 6.2 b 5.1}
} -result {5.1 b}

test least-garbled {a word for a value fails} -body {
    least {a 6.2 b short}
} -returnCodes error -match glob -result {*b is not a number*}

# Decisions

test decide-signs {the first output to rise gives the sign and the delay} -body {
    decisions {0 10} {1.5 30} {12} 5
} -result {{1.5 1} {2 -1}}

test decide-none {no output within the window fails} -body {
    decisions {0 10} {1.5} {16} 5
} -returnCodes error -match glob -result {*no decision*}

test decide-both {both outputs within one window fail} -body {
    decisions {0} {1.5} {2.5} 5
} -returnCodes error -match glob -result {*both outputs*}

test wrong-count {decisions against the input's sign} -body {
    wrong_bits {1 -1 1 1} {1e-3 -1e-3 -1e-3 1e-3}
} -result 1

test wrong-length {unequal lists fail} -body {
    wrong_bits {1 -1} {1e-3}
} -returnCodes error -match glob -result {*2 decisions against 1*}

test wrong-zero {an input of zero has no sign and fails} -body {
    wrong_bits {1} {0}
} -returnCodes error -match glob -result {*no sign*}

test flip-rising {the change is read midway between two levels} -body {
    flip_level {-1.5 -0.5 0.5 1.5} {0 0 1 1}
} -result 0.0

test flip-falling {a falling ramp reads the same way} -body {
    flip_level {1.5 0.5 -0.5 -1.5} {1 1 1 0}
} -result -1.0

test flip-none {a ramp with no change fails} -body {
    flip_level {-1.5 -0.5 0.5} {0 0 0}
} -returnCodes error -match glob -result {*0 times*}

test flip-twice {a ramp that changes twice fails} -body {
    flip_level {-1.5 -0.5 0.5 1.5} {0 1 0 1}
} -returnCodes error -match glob -result {*3 times*}

test flip-garbled {a bit that is not 0 or 1 fails} -body {
    flip_level {-1.5 -0.5} {0 x}
} -returnCodes error -match glob -result {*garbled*}

test input-levels {the staircase has no zero level and both ramps} -body {
    lassign [comparator_input 390.625 1e-3 2e-3 1e-3] points levels
    list [llength $levels] [lsearch -real $levels 0.0] [lrange $levels 10 end]
} -result {18 -1 {-0.0015 -0.0005 0.0005 0.0015 0.0015 0.0005 -0.0005 -0.0015}}

# Wrdata traces

test traces-garbled {a line with a field too few fails} -setup {
    set path [makeFile "0 1 0 2\n1 1 1\n" garbled.txt]
} -body {
    traces $path {a b}
} -cleanup {
    removeFile garbled.txt
} -returnCodes error -match glob -result {*garbled line*}

test traces-missing {a missing file fails} -body {
    traces /nonexistent/clock.txt {a}
} -returnCodes error -match glob -result {*no data file*}

# Synthetic clock traces
#
# Every ramp lasts 1 ns, so a switch reaches its off level 0.9 ns after its
# ramp starts and starts to turn on 0.1 ns after. The times are offsets in
# ns from the master's edges: phase 1 rises rise1 after the master rises
# and falls fall1 after it falls, phase 2 rises rise2 after the master
# falls and falls fall2 after it rises, and each delayed copy follows by
# 2 ns. The decision input toggles at three quarters of every cycle.
proc Trapezoid {start ramps stop} {
    set level [expr {$start ? 3.3 : 0.0}]
    set points [list 0.0 $level]
    foreach time [lsort -real $ramps] {
        lappend points $time $level
        set level [expr {$level > 0 ? 0.0 : 3.3}]
        lappend points [expr {$time + 1e-9}] $level
    }
    lappend points $stop $level
    return $points
}

proc ClockTraces {args} {
    array set at {rise1 12.5 fall1 4 rise2 12.5 fall2 4 wrong_bit -1 drop ""}
    array set at $args
    set period 390.625e-9
    set cycles 4
    set stop [expr {$cycles * $period}]
    foreach name {clk cmp phi1 phi1d phi2 phi2d up dn bit} {
        set ramps($name) {}
    }
    set phase2_on 1
    set cmp 0
    for {set cycle 0} {$cycle < $cycles} {incr cycle} {
        set rise [expr {$cycle * $period}]
        set fall [expr {$rise + $period / 2.0}]
        lappend ramps(clk) $rise $fall
        lappend ramps(cmp) [expr {$rise + 0.75 * $period}]
        foreach {name delay} {phi1 0 phi1d 2e-9} {
            lappend ramps($name) [expr {$rise + $at(rise1) * 1e-9 + $delay}] [expr {$fall + $at(fall1) * 1e-9 + $delay}]
        }
        foreach {name delay} {phi2 0 phi2d 2e-9} {
            lappend ramps($name) [expr {$rise + $at(fall2) * 1e-9 + $delay}] [expr {$fall + $at(rise2) * 1e-9 + $delay}]
        }

        # The latch takes the decision input as phase 1 ends
        set bit [expr {$cycle % 2}]
        if {$cycle == $at(wrong_bit)} {
            set bit [expr {!$bit}]
        }
        set taken [expr {$fall + $at(fall1) * 1e-9}]
        lappend bits $taken $bit
        set on [expr {$fall + $at(rise2) * 1e-9 + 2e-9}]
        set off [expr {$rise + $period + $at(fall2) * 1e-9 + 2e-9}]
        lappend ramps([expr {$bit ? "up" : "dn"}]) $on $off
    }

    # Phase 2 and DN start high, as the cell's initial state has them
    set traces {}
    dict set traces clk [Trapezoid 0 $ramps(clk) $stop]
    dict set traces cmp [Trapezoid 0 $ramps(cmp) $stop]
    set level 0
    set changes {}
    foreach {time bit} $bits {
        if {$bit != $level} {
            lappend changes $time
            set level $bit
        }
    }
    dict set traces bit [Trapezoid 0 $changes $stop]
    foreach {name start} {phi1 0 phi1d 0 phi2 1 phi2d 1 up 0 dn 1} {
        set list $ramps($name)
        if {$name in {phi2 phi2d}} {
            set list [lrange $list 1 end]
            set list [linsert $list 0 [expr {[lindex $ramps($name) 0]}]]
        }
        if {$name eq "dn"} {
            set list [linsert $list 0 [expr {$at(fall2) * 1e-9 + 2e-9}]]
        }
        if {$name eq $at(drop)} {
            set list [lrange $list 0 end-2]
        }
        dict set traces $name [Trapezoid $start $list $stop]
        dict set traces ${name}b [Trapezoid [expr {!$start}] $list $stop]
    }
    return $traces
}

proc Timing {args} {
    clock_timing [ClockTraces {*}$args] 3.3 390.625e-9
}

proc Near {value target tolerance} {
    expr {abs($value - $target) <= $tolerance}
}

test clock-nominal {gap, lead and transfer of the plain traces} -body {
    set timing [Timing]
    list [Near [dict get $timing nonoverlap_ns] 5.7 1e-6] [Near [dict get $timing lead_ns] 1.2 1e-6] \
        [Near [dict get $timing transfer_ns] [expr {195.3125 + 4 + 0.1 - 12.5 - 2 - 0.9}] 1e-6]
} -result {1 1 1}

test clock-just-under {a gap of 4.9 ns at the off levels reads under the 5 ns limit} -body {
    set timing [Timing rise1 11.7]
    list [Near [dict get $timing nonoverlap_ns] 4.9 1e-6] [expr {[dict get $timing nonoverlap_ns] < 5}]
} -result {1 1}

test clock-just-over {a gap of 5.1 ns reads over it} -body {
    set timing [Timing rise1 11.9]
    Near [dict get $timing nonoverlap_ns] 5.1 1e-6
} -result 1

test clock-least-first {the phase 2 to 1 change is the shorter one} -body {
    set timing [Timing rise1 12.0 rise2 12.8]
    list [Near [dict get $timing nonoverlap_ns] 5.2 1e-6] [string match "phase 2 to 1*" [dict get $timing nonoverlap_at]]
} -result {1 1}

test clock-least-second {the phase 1 to 2 change is the shorter one} -body {
    set timing [Timing rise1 12.8 rise2 12.0]
    list [Near [dict get $timing nonoverlap_ns] 5.2 1e-6] [string match "phase 1 to 2*" [dict get $timing nonoverlap_at]]
} -result {1 1}

test clock-overlap {phases that overlap read a negative gap} -body {
    set timing [Timing rise2 6.0]
    expr {[dict get $timing nonoverlap_ns] < 0}
} -result 1

test clock-missing-edge {a switch that never opens again fails} -body {
    Timing drop phi1d
} -returnCodes error -match glob -result {*phi1d does not*}

test clock-wrong-bit {a latch that holds the other bit fails} -body {
    Timing wrong_bit 2
} -returnCodes error -match glob -result {*BIT holds*}

test clock-no-trace {traces without BIT fail} -body {
    clock_timing [dict remove [ClockTraces] bit] 3.3 390.625e-9
} -returnCodes error -match glob -result {*have no bit*}

# Synthetic comparator traces
#
# PHI1D rises 15 ns into each cycle and falls 186.9 ns later; the output
# of the decision's sign rises the given delay after PHI1D crosses half the
# supply and falls when PHI1D does; BIT takes the decision at 200 ns.
proc ComparatorTraces {levels delays {flip -1}} {
    set period 390.625e-9
    set stop [expr {[llength $levels] * $period}]
    foreach name {phi1d outp outn bit} {
        set ramps($name) {}
    }
    set bit 0
    set cycle 0
    foreach level $levels delay $delays {
        set start [expr {$cycle * $period}]
        lappend ramps(phi1d) [expr {$start + 15e-9}] [expr {$start + 201.9e-9}]
        set decided [expr {$level > 0}]
        if {$cycle == $flip} {
            set decided [expr {!$decided}]
        }
        set output [expr {$level > 0 ? "outp" : "outn"}]
        lappend ramps($output) [expr {$start + 15.5e-9 + $delay * 1e-9 - 0.5e-9}] [expr {$start + 201.9e-9}]
        if {$decided != $bit} {
            lappend ramps(bit) [expr {$start + 200e-9}]
            set bit $decided
        }
        incr cycle
    }
    set traces {}
    foreach name {phi1d outp outn bit} {
        dict set traces $name [Trapezoid 0 $ramps($name) $stop]
    }
    return $traces
}

# Levels of a short bench and delays with one slow alternating decision
proc ComparatorCase {slow {flip -1}} {
    lassign [comparator_input 390.625 1e-3 2e-3 1e-3] points levels
    set delays [lrepeat [llength $levels] 0.4]
    lset delays $slow 0.9
    comparator_figures [ComparatorTraces $levels $delays $flip] $levels 3.3 390.625e-9
}

test comparator-slow-early {the slowest decision is found early among the alternating ones} -body {
    set figures [ComparatorCase 2]
    list [format %.3f [dict get $figures decision_ns]] [dict get $figures wrong_bits] [dict get $figures offset_mv]
} -result {0.900 0 0.0}

test comparator-slow-late {and late} -body {
    format %.3f [dict get [ComparatorCase 9] decision_ns]
} -result 0.900

test comparator-latch {a latch that holds the other bit fails} -body {
    ComparatorCase 2 4
} -returnCodes error -match glob -result {*latch holds*}

test comparator-no-bit {traces without BIT fail} -body {
    comparator_figures [dict remove [ComparatorTraces {1e-3} {0.4}] bit] {1e-3} 3.3 390.625e-9
} -returnCodes error -match glob -result {*have no bit*}

cleanupTests
