# Density bench: plan, reading, bits, figures, the cell and the numpy check

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib sweda bench.tcl]
source [file join $root lib sweda density.tcl]
namespace import ::sweda::density::*

set scratch [file join $root build tests density]
file delete -force $scratch
file mkdir $scratch

if {[info exists ::env(PYTHON_EXE)]} {
    set python $::env(PYTHON_EXE)
} else {
    set python python3
}
set checker [file join $root tests check density.py]

proc Spec {} {
    return [dict create density_input 0.375 density_reset 4 density_startup 64 density_counted 512 gains {0.5 0.5}]
}

# A stream of N bits with the given count of ones
proc Stream {ones count} {
    set bits {}
    for {set index 0} {$index < $count} {incr index} {
        lappend bits [expr {$index < $ones}]
    }
    return $bits
}

# The row's limit, read from the locked limits
proc RowMax {} {
    set channel [open [file join $::root signoff modulator.limits.toml] r]
    set text [read $channel]
    close $channel
    if {![regexp {figure = "density.error_pct"\s*\nmax = ([0-9.]+)} $text -> limit]} {
        error "no density row in the limits"
    }
    return $limit
}

# Plan

test plan-counts {the window runs from reset plus start-up for the counted cycles} -body {
    set plan [plan [Spec]]
    list [dict get $plan first] [dict get $plan last] [dict get $plan a1]
} -result {68 580 0.5}

test plan-missing {a spec without the counted cycles fails} -body {
    plan [dict remove [Spec] density_counted]
} -returnCodes error -match glob -result {*no density_counted*}

test plan-garbled {a fractional cycle count, a full-scale input and a word for the gain fail} -body {
    list [catch {plan [dict replace [Spec] density_startup 6.5]}] \
        [catch {plan [dict replace [Spec] density_input 1.0]}] \
        [catch {plan [dict replace [Spec] gains {half 0.5}]}]
} -result {1 1 1}

# Figures from a bitstream

test count-exact {352 ones of 512 give 0%} -body {
    set figures [figures [Stream 352 512] 0.1 0.1 1.05 0.5 0.375]
    list [dict get $figures ones] [format %.4f [dict get $figures error_pct]]
} -result {352 0.0000}

test count-under {351 ones give 1.04%, over the row's limit} -body {
    set figures [figures [Stream 351 512] 0.1 0.1 1.05 0.5 0.375]
    set error [dict get $figures error_pct]
    list [format %.4f $error] [expr {$error > [RowMax]}]
} -result {1.0417 1}

test count-over {353 ones give 1.04%, over the row's limit} -body {
    set figures [figures [Stream 353 512] 0.1 0.1 1.05 0.5 0.375]
    set error [dict get $figures error_pct]
    list [format %.4f $error] [expr {$error > [RowMax]}]
} -result {1.0417 1}

test count-limit {352 ones sit under the row's limit} -body {
    expr {[dict get [figures [Stream 352 512] 0 0 1.05 0.5 0.375] error_pct] <= [RowMax]}
} -result 1

test count-short {a stream of one bit fails} -body {
    figures {1} 0 0 1.05 0.5 0.375
} -returnCodes error -match glob -result {*too few*}

test count-garbled {a bit that is not 0 or 1 fails} -body {
    figures {1 0 2 1} 0 0 1.05 0.5 0.375
} -returnCodes error -match glob -result {*'2' is not a bit*}

test count-state-garbled {a state that is not a number fails} -body {
    figures {1 0 0 1} nan 0 1.05 0.5 0.375
} -returnCodes error -match glob -result {*u1_first*}

# Four cycles of the ideal loop, x = 3/8 + 0.01, VREF 1, gains 1/2, from
# u1 = u2 = 0 (y = +1 at u2 >= 0):
#   cycle 0: u2 0       y +1, u1 -> 0.5 (0.385 - 1) = -0.3075,   u2 -> -0.5
#   cycle 1: u2 -0.5    y -1, u1 -> -0.3075 + 0.6925 = 0.385,   u2 -> -0.5 + 0.5 (0.6925) = -0.15375
#   cycle 2: u2 <0      y -1, u1 -> 0.385 + 0.6925 = 1.0775,    u2 -> -0.15375 + 0.5 (1.385) = 0.53875
#   cycle 3: u2 >0      y +1, u1 -> 1.0775 - 0.3075 = 0.77
# Bits 1 0 0 1, u1 from 0 to 0.77: delta = (2 - 4 (1.375) / 2 + 0.77 / (2 0.5 1)) / 2
# = (2 - 2.75 + 0.77) / 2 = 0.01, the input error.
test delta-hand {four cycles of the ideal loop at 3/8 + 0.01 give delta 0.01} -body {
    format %.6f [dict get [figures {1 0 0 1} 0.0 0.77 1.0 0.5 0.375] delta]
} -result 0.010000

test delta-scale {the state is taken in units of 2 a1 VREF} -body {
    format %.6f [dict get [figures {1 0 0 1} 0.0 [expr {0.77 * 1.05}] 1.05 0.5 0.375] delta]
} -result 0.010000

# Reading traces

test read-interpolates {times between samples are interpolated, in one pass} -body {
    read_at {0 0 1 10 2 30 3 30} {0.5 1.0 2.5}
} -result {5.0 10.0 30.0}

test read-falling {read times that fall fail} -body {
    read_at {0 0 1 10 2 30} {1.5 0.5}
} -returnCodes error -match glob -result {*do not fall*}

test read-past {a time past the last sample fails} -body {
    read_at {0 0 1 10} {0.5 1.5}
} -returnCodes error -match glob -result {*past the last sample*}

test read-before {a time before the first sample fails} -body {
    read_at {1 0 2 10} {0.5}
} -returnCodes error -match glob -result {*before the first sample*}

test bits-levels {levels near the rails are bits} -body {
    bits {0.01 3.29 3.0 0.3} 3.3
} -result {0 1 1 0}

test bits-undecided {a level at half the supply fails} -body {
    bits {0.01 1.65} 3.3
} -returnCodes error -match glob -result {*cycle 1 sits at 1.65 V*}

test bits-just {levels just past 10% and 90% of the supply fail} -body {
    list [catch {bits {0.331} 3.3}] [catch {bits {2.969} 3.3}] [catch {bits {0.329 2.971} 3.3}]
} -result {1 1 0}

# The modulator cell

test cell-sizes {C1 is one MIM unit of the spec's size and C2 c2_units of them, on each side of both integrators} -body {
    set spec [source [file join $root specs modulator.tcl]]
    set channel [open [file join $root cells sweda_dsm.spice] r]
    set text [read $channel]
    close $channel
    set size "w=[dict get $spec c1_w_um] l=[dict get $spec c1_l_um]"
    set counts {}
    foreach {stage side} {1 p 1 n 2 p 2 n} {
        set sampling [regexp -all -line "^XC${stage}s_$side \\S+ \\S+ sky130_fd_pr__cap_mim_m3_1 $size\$" $text]
        set integrating [regexp -all -line "^XC${stage}i_${side}\\d \\S+ \\S+ sky130_fd_pr__cap_mim_m3_1 $size\$" $text]
        lappend counts $sampling $integrating
    }
    list $counts [dict get $spec c2_units] [regexp -all -line {^XC} $text] [regexp -all {\ym=} $text]
} -result {{1 2 1 2 1 2 1 2} 2 12 0}

test cell-ideal {the cell holds no source, controlled source, resistor, ideal capacitor or switch model} -body {
    set channel [open [file join $root cells sweda_dsm.spice] r]
    set text [read $channel]
    close $channel
    regexp -all -line -nocase {^[VIEGFHBRCSL]} $text
} -result 0

# The numpy check

# Exit code and last line of a command
proc Run {args} {
    set status [catch {exec {*}$args 2>@1} output options]
    if {$status && [lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS"} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $status [lindex [split [string trim $output] \n] end]]
}

proc Write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# A record as the bench writes it, and a loop record of an ideal OTA
proc Record {name ones u1_first u1_last {delta ""}} {
    set bits [Stream $ones 512]
    set figures [figures $bits $u1_first $u1_last 1.05 0.5 0.375]
    if {$delta ne ""} {
        dict set figures delta $delta
    }
    set path [file join $::scratch $name.txt]
    record $path $figures $bits [dict create corner tt vref_v 1.05 a1 0.5 input 0.375 reset 4 startup 64]
    return $path
}

proc LoopRecord {name p g} {
    Write [file join $::scratch $name.loop] "p1 $p\ng1 $g\np2 $p\ng2 $g\nvref_v 1.05\n"
}

test check-table {the numpy loop reproduces DR-10's count table} -body {
    Run $python $checker table
} -result {0 PASS}

test check-ideal {an ideal record with delta 0 agrees with an ideal loop} -body {
    Run $python $checker [Record ideal 352 0.2 0.2] [LoopRecord ideal 1.0 0.5]
} -result {0 PASS}

test check-off {a bench delta of 2e-3 lies outside an ideal loop's band, a miss} -body {
    # 352 ones and u1 moving by 0.512 2 a1 VREF give delta 0.002
    Run $python $checker [Record off 352 0.0 [expr {0.512 * 1.05}]] [LoopRecord off 1.0 0.5]
} -match glob -result {3 {MISS: the bench's delta *outside*}}

# An ideal loop's band is 0 plus and minus the transient's tolerance, 1e-5;
# 352 ones and u1 moving by 256 delta 2 a1 VREF give delta
proc Edge {name delta} {
    lindex [Run $::python $::checker [Record $name 352 0.0 [expr {$delta * 256 * 1.05}]] [LoopRecord $name 1.0 0.5]] 0
}

test check-band-high {a delta of 0.99e-5 passes and 1.01e-5 misses} -body {
    list [Edge high_in 0.99e-5] [Edge high_out 1.01e-5]
} -result {0 3}

test check-band-low {a delta of -0.99e-5 passes and -1.01e-5 misses} -body {
    list [Edge low_in -0.99e-5] [Edge low_out -1.01e-5]
} -result {0 3}

proc LeakEdge {name delta} {
    lindex [Run $::python $::checker [Record $name 352 0.0 [expr {$delta * 256 * 1.05}]] [LoopRecord $name 0.9998 0.5]] 0
}

test check-band-leak {with a leak near 68 dB the band reaches down to the leaky loop's delta near -1.5e-4, and still ends 1e-5 over 0} -body {
    list [LeakEdge leak_in -1.4e-4] [LeakEdge leak_high 1.01e-5] [Edge ideal_low -1.4e-4]
} -result {0 3 3}

test check-printed {a printed count that the bits do not hold fails} -body {
    set path [Record printed 352 0.2 0.2]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    Run $python $checker [Write $path [string map {"ones 352" "ones 351"} $text]] [LoopRecord printed 1.0 0.5]
} -match glob -result {1 {FAIL: 352 ones in the bits*}}

test check-printed-delta {a printed delta a millionth off what the bits and states give fails; one at rounding passes} -body {
    set path [Record delta 352 0.0 0.01]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    regexp -line {^delta (\S+)$} $text -> delta
    set off [string map [list "delta $delta" "delta [expr {$delta * (1 + 1e-6)}]"] $text]
    set round [string map [list "delta $delta" "delta [expr {$delta * (1 + 1e-12)}]"] $text]
    list [lindex [Run $python $checker [Write [file join $scratch delta_off.txt] $off] [LoopRecord delta 1.0 0.5]] 0] \
        [lindex [Run $python $checker [Write [file join $scratch delta_round.txt] $round] [LoopRecord delta 1.0 0.5]] 0]
} -result {1 3}

test check-missing {a missing record fails} -body {
    Run $python $checker [file join $scratch none.txt] [LoopRecord missing 1.0 0.5]
} -match glob -result {1 {FAIL: cannot read *}}

test check-garbled {a record with a garbled state fails} -body {
    set path [Record garbled 352 0.2 0.2]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    Run $python $checker [Write $path [regsub {u1_last_v \S+} $text {u1_last_v 0.2x}]] [LoopRecord garbled 1.0 0.5]
} -match glob -result {1 {FAIL: *u1_last_v '0.2x' is not a number}}

test check-short {a record with 511 bits fails} -body {
    set path [Record short 352 0.2 0.2]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    Run $python $checker [Write $path [regsub {bits (\d+)\d} $text {bits \1}]] [LoopRecord short 1.0 0.5]
} -match glob -result {1 {FAIL: 511 bits*}}

test check-no-loop {a loop record without g2 fails} -body {
    Run $python $checker [Record noloop 352 0.2 0.2] \
        [Write [file join $scratch noloop.loop] "p1 1\ng1 0.5\np2 1\nvref_v 1.05\n"]
} -match glob -result {1 {FAIL: * has no g2}}

cleanupTests
