# Bench helper tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib sweda bench.tcl]
set scratch [file join $root build tests]

# Keep the environment the tests change
set touched {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_X SPICE_USERINIT_DIR PATH}
set kept {}
foreach key $touched {
    if {[info exists ::env($key)]} {
        dict set kept $key $::env($key)
    }
}

# Write a scratch file
proc Write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Read a file whole
proc Read {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Points holding one level over each clock cycle
#
# Each cycle gets two points with its level, at its start and at 0.9 of it,
# so a sample in mid-cycle reads the level exactly.
proc Levels {period levels} {
    set points {}
    set cycle 0
    foreach level $levels {
        lappend points [expr {$cycle * $period * 1e-9}] $level \
            [expr {($cycle + 0.9) * $period * 1e-9}] $level
        incr cycle
    }
    return $points
}

# Write points as wrdata does
proc WaveText {points} {
    set lines {}
    foreach {time value} $points {
        lappend lines [format " %.8e  %.8e " $time $value]
    }
    return "[join $lines \n]\n"
}

# Round for comparison
proc Round {value} {
    return [format %.6f $value]
}

puts "bench: samples"
set folder [file join $scratch bench_samples]
file delete -force $folder
file mkdir $folder

test samples-missing {a missing data file fails naming it} -body {
    ::sweda::bench::samples [file join $folder none.txt]
} -returnCodes error -match glob -result {*no data file*none.txt}

test samples-empty {an empty data file fails} -body {
    ::sweda::bench::samples [Write [file join $folder empty.txt] ""]
} -returnCodes error -match glob -result {bench:*empty.txt*}

test samples-blank {a data file of blank lines fails} -body {
    ::sweda::bench::samples [Write [file join $folder blank.txt] "\n  \n\n"]
} -returnCodes error -match glob -result {bench:*blank.txt*}

test samples-one-field {a line with one field fails} -body {
    ::sweda::bench::samples [Write [file join $folder one.txt] " 0.0  1.5\n 1e-9\n 2e-9  1.5\n"]
} -returnCodes error -match glob -result {*garbled line*1e-9}

test samples-word {a line with a word for a value fails} -body {
    ::sweda::bench::samples [Write [file join $folder word.txt] " 0.0  1.5\n 1e-9  volts\n"]
} -returnCodes error -match glob -result {*garbled line*volts}

test samples-word-time {a line with a word for a time fails} -body {
    ::sweda::bench::samples [Write [file join $folder time.txt] " 0.0  1.5\n later  1.5\n"]
} -returnCodes error -match glob -result {*garbled line*later*}

test samples-nan {a value of nan or inf fails} -body {
    set accepted {}
    foreach value {nan inf -inf} {
        set path [Write [file join $folder $value.txt] " 0.0  1.5\n 1e-9  $value\n"]
        if {![catch {::sweda::bench::samples $path}]} {
            lappend accepted $value
        }
    }
    set accepted
} -result {}

test samples-pairs {a two-column wrdata file gives time and value pairs} -body {
    ::sweda::bench::samples [Write [file join $folder good.txt] \
        " 0.00000000e+00  1.50000000e+00 \n 1.00000000e-09  1.62500000e+00 \n"]
} -result {0.00000000e+00 1.50000000e+00 1.00000000e-09 1.62500000e+00}

puts "bench: at"

test at-rising {interpolates on a rising segment} -body {
    ::sweda::bench::at {0 1.0 4 3.0} 1
} -result 1.5

test at-falling {interpolates on a falling segment} -body {
    ::sweda::bench::at {0 3.0 4 1.0} 1
} -result 2.5

test at-before {a time before the first sample gives the first value} -body {
    ::sweda::bench::at {1 2.0 3 4.0} 0
} -result 2.0

test at-last {the time of the last sample gives the last value} -body {
    ::sweda::bench::at {1 2.0 3 4.0} 3
} -result 4.0

test at-past {a time just past the last sample fails} -body {
    ::sweda::bench::at {1 2.0 3 4.0} 3.000001
} -returnCodes error -match glob -result {*past the last sample*}

test at-no-points {no points fail} -body {
    ::sweda::bench::at {} 0
} -returnCodes error -match glob -result {bench:*}

test at-garbled-time {a time that is not a number fails} -body {
    set accepted {}
    foreach time {{} later} {
        if {![catch {::sweda::bench::at {1 2.0 3 4.0} $time} value]} {
            lappend accepted "'$time' gave $value"
        }
    }
    set accepted
} -result {}

puts "bench: phase_mean"

test phase-mean-range {mean of the levels of cycles first to last - 1} -body {
    set points [Levels 100 {0.000 0.001 0.002 0.003 0.004 0.005}]
    Round [::sweda::bench::phase_mean $points 100 2 5]
} -result 0.003000

test phase-mean-mid-cycle {each cycle is sampled half a period in} -body {
    Round [::sweda::bench::phase_mean {0 0 1e-6 1000} 100 0 2]
} -result 100.000000

test phase-mean-one {a range of one cycle gives its level} -body {
    set points [Levels 100 {0.000 0.001 0.002 0.003}]
    Round [::sweda::bench::phase_mean $points 100 1 2]
} -result 0.001000

test phase-mean-empty {a range with last equal to first fails} -body {
    ::sweda::bench::phase_mean [Levels 100 {1 1 1 1}] 100 2 2
} -returnCodes error -match glob -result {*empty cycle range*}

test phase-mean-reversed {a range with last below first fails} -body {
    ::sweda::bench::phase_mean [Levels 100 {1 1 1 1}] 100 3 1
} -returnCodes error -match glob -result {*empty cycle range*}

test phase-mean-past {a range past the data fails} -body {
    ::sweda::bench::phase_mean [Levels 100 {1 1 1 1}] 100 2 5
} -returnCodes error -match glob -result {*past the last sample*}

puts "bench: settled_cm"

# Points of two 16-cycle blocks
proc Blocks {early late} {
    return [Levels 100 [concat [lrepeat 16 $early] [lrepeat 16 $late]]]
}

test settled-flat {settled data passes} -body {
    Round [::sweda::bench::settled_cm [Blocks 1.65 1.65] 100 32]
} -result 1.650000

test settled-late-mean {the result is the mean of the late block only} -body {
    set levels [concat [lrepeat 16 1.6504] [lrepeat 8 1.6502 1.6498]]
    Round [::sweda::bench::settled_cm [Levels 100 $levels] 100 32]
} -result 1.650000

test settled-rise-under {a rise just under 0.5 mV passes} -body {
    Round [::sweda::bench::settled_cm [Blocks 1.65 1.65049] 100 32]
} -result 1.650490

test settled-fall-under {a fall just under 0.5 mV passes} -body {
    Round [::sweda::bench::settled_cm [Blocks 1.65 1.64951] 100 32]
} -result 1.649510

test settled-rise-over {a rise just over 0.5 mV fails} -body {
    ::sweda::bench::settled_cm [Blocks 1.65 1.65051] 100 32
} -returnCodes error -match glob -result {*has not settled*}

test settled-fall-over {a fall just over 0.5 mV fails} -body {
    ::sweda::bench::settled_cm [Blocks 1.65 1.64949] 100 32
} -returnCodes error -match glob -result {*has not settled*}

test settled-last-blocks {only the last two blocks are compared} -body {
    set levels [concat [lrepeat 8 1.0] [lrepeat 16 1.65] [lrepeat 16 1.65051]]
    ::sweda::bench::settled_cm [Levels 100 $levels] 100 40
} -returnCodes error -match glob -result {*has not settled*}

test settled-short {fewer than 32 cycles fail} -body {
    ::sweda::bench::settled_cm [Levels 100 [lrepeat 31 1.65]] 100 31
} -returnCodes error -match glob -result {bench:*}

test settled-long {more cycles than the data hold fail} -body {
    ::sweda::bench::settled_cm [Blocks 1.65 1.65] 100 33
} -returnCodes error -match glob -result {*past the last sample*}

puts "bench: spec"
set folder [file join $scratch bench_spec]
file delete -force $folder

# Write a spec dict as its file holds it
proc SpecText {pairs} {
    return "dict create $pairs\n"
}

set good {variant test cl_pf 2.0 vcm 1.65 vicm 1.2 ibias_ua 10 fs_mhz 2.56}
Write [file join $folder specs ota_good.tcl] [SpecText $good]
foreach key {cl_pf vcm vicm ibias_ua fs_mhz} {
    set pairs $good
    dict unset pairs $key
    Write [file join $folder specs ota_no_$key.tcl] [SpecText $pairs]
}
foreach {name value} {two two nan nan empty {""}} {
    set pairs $good
    dict set pairs cl_pf $value
    Write [file join $folder specs ota_cl_$name.tcl] [SpecText $pairs]
}

# Read a spec from the scratch folder
proc Spec {variant} {
    set here [pwd]
    cd $::folder
    set failed [catch {::sweda::bench::spec $variant} result]
    cd $here
    if {$failed} {
        error $result
    }
    return $result
}

test spec-good {a full spec dict is returned} -body {
    dict get [Spec good] cl_pf
} -result 2.0

test spec-none {a variant with no spec dict fails naming the file} -body {
    Spec none
} -returnCodes error -match glob -result {*specs/ota_none.tcl*}

test spec-missing-keys {a dict missing any needed key fails naming it} -body {
    set accepted {}
    foreach key {cl_pf vcm vicm ibias_ua fs_mhz} {
        if {![catch {Spec no_$key} message] || ![string match "*no number $key" $message]} {
            lappend accepted $key
        }
    }
    set accepted
} -result {}

test spec-word {a cl_pf that is a word fails naming it} -body {
    Spec cl_two
} -returnCodes error -match glob -result {*no number cl_pf}

test spec-empty {an empty cl_pf fails naming it} -body {
    Spec cl_empty
} -returnCodes error -match glob -result {*no number cl_pf}

test spec-nan {a cl_pf of nan fails naming it} -body {
    Spec cl_nan
} -returnCodes error -match glob -result {*no number cl_pf}

puts "bench: setting"

test setting-unset {an unset setting fails naming it} -body {
    unset -nocomplain ::env(SIGNOFF_X)
    ::sweda::bench::setting X
} -returnCodes error -match glob -result {*SIGNOFF_X is not set}

test setting-empty {an empty setting fails naming it} -body {
    set ::env(SIGNOFF_X) ""
    ::sweda::bench::setting X
} -returnCodes error -match glob -result {*SIGNOFF_X is not set}

test setting-set {a set setting gives its value} -body {
    set ::env(SIGNOFF_X) 3.3
    ::sweda::bench::setting X
} -result 3.3

unset -nocomplain ::env(SIGNOFF_X)

puts "bench: ideal_cmfb"

test ideal-cmfb-unknown {an unknown path fails naming it} -body {
    ::sweda::bench::ideal_cmfb 1.65 resistor
} -returnCodes error -match glob -result {*unknown CMFB path resistor}

test ideal-cmfb-empty {an empty path fails} -body {
    ::sweda::bench::ideal_cmfb 1.65 ""
} -returnCodes error -match glob -result {*unknown CMFB path*}

test ideal-cmfb-paths {each known path reaches the CMFB port} -body {
    list [regexp {Lcmfb cmfb_ideal cmfb} [::sweda::bench::ideal_cmfb 1.65 inductor]] \
        [regexp {Srelease cmfb_ideal cmfb} [::sweda::bench::ideal_cmfb 1.65 release]]
} -result {1 1}

puts "bench: run (ngspice)"
set folder [file join $scratch bench_run]
file delete -force $folder
file mkdir $folder

# Run ngspice with no user init, as plain ngspice
unset -nocomplain ::env(SPICE_USERINIT_DIR)
set ::env(SIGNOFF_DIR) $folder
set ::env(SIGNOFF_HEADER) [Write [file join $folder header.spice] "* divider header\n.param vdd=1\n"]
set ::env(SIGNOFF_NETLIST) [Write [file join $folder cells.spice] \
    ".subckt divider top mid\nR1 top mid 1k\nR2 mid 0 1k\n.ends divider\n"]

# Divide the supply in two
set divider "V1 top 0 {vdd}\nX1 top mid divider"
set half "op\nlet half = v(mid)\nprint half"

test run-figure {a printed figure is returned} -body {
    set figures [::sweda::bench::run good [::sweda::bench::deck divider $divider $half] half]
    Round [dict get $figures half]
} -result 0.500000

test run-not-printed {an expected figure that is not printed fails naming it} -body {
    ::sweda::bench::run quiet [::sweda::bench::deck divider $divider $half] {half quarter}
} -returnCodes error -match glob -result {*printed no quarter*}

test run-unknown-device {a device with an unknown model fails} -body {
    ::sweda::bench::run unknown [::sweda::bench::deck divider "$divider\nQ1 mid 0 top nomodel" $half] half
} -returnCodes error -match glob -result {bench:*}

test run-bad-line {a line ngspice can't parse fails} -body {
    ::sweda::bench::run syntax [::sweda::bench::deck divider "$divider\nfoo bar" $half] half
} -returnCodes error -match glob -result {bench:*}

test run-ignored-line {a resistor line ngspice ignores for want of a value fails} -body {
    ::sweda::bench::run ignored [::sweda::bench::deck divider "$divider\nR3 mid 0" $half] half
} -returnCodes error -match glob -result {bench:*}

test run-error-line {an Error line in the log fails, though every figure is printed} -body {
    set control "op\nlet probe = @m.xnone.mnone\[gm\]\nlet half = v(mid)\nprint half"
    ::sweda::bench::run errorline [::sweda::bench::deck divider $divider $control] half
} -returnCodes error -match glob -result {bench: errorline: Error*}

test run-failed-meas {a measurement ngspice can't make fails} -body {
    set control "tran 1n 4n\nmeas tran cross when v(mid)=2\nprint cross"
    ::sweda::bench::run meas [::sweda::bench::deck divider $divider $control] cross
} -returnCodes error -match glob -result {bench:*}

test run-no-header {a header that is not there fails} -body {
    set header $::env(SIGNOFF_HEADER)
    set ::env(SIGNOFF_HEADER) [file join $folder none.spice]
    set failed [catch {::sweda::bench::run header [::sweda::bench::deck divider $divider $half] half} message]
    set ::env(SIGNOFF_HEADER) $header
    list $failed [string match bench:* $message]
} -result {1 1}

test run-wrdata {a wrdata file of a transient reads back as pairs} -body {
    set control "tran 1n 4n\nwrdata half.txt v(mid)"
    ::sweda::bench::run wrdata [::sweda::bench::deck divider $divider $control] {}
    set points [::sweda::bench::samples [file join $folder half.txt]]
    set levels {}
    foreach {time value} $points {
        lappend levels [Round $value]
    }
    list [expr {[llength $points] > 4}] [lsort -unique $levels] [format %.1e [lindex $points end-1]]
} -result {1 0.500000 4.0e-09}

puts "bench: cmfb and ac benches against a stand-in ngspice"

# Stand-in for ngspice
#
# It copies NAME.wave to the deck's wrdata file and prints NAME.print, so a
# bench's measurement runs on set waveforms and figures in a fraction of a
# second.
set stand [file join $scratch bench_stand]
file delete -force $stand
set fake [Write [file join $stand bin ngspice] {#!/usr/bin/env tclsh
# Stand-in for ngspice

set deck [lindex $argv end]
set stem [file rootname $deck]
set channel [open $deck r]
set text [read $channel]
close $channel

# Copy the set waveform
if {[regexp -line {^wrdata (\S+)} $text -> data] && [file exists $stem.wave]} {
    file copy -force $stem.wave $data
}

# Print the set figures
if {[file exists $stem.print]} {
    set channel [open $stem.print r]
    puts -nonewline [read $channel]
    close $channel
}
}]
file attributes $fake -permissions 0755
Write [file join $stand specs ota_stand.tcl] \
    [SpecText {variant stand cl_pf 2.0 vcm 1.5 vicm 1.2 ibias_ua 10 fs_mhz 1}]

# Capacitors whose ratio keeps 0.8 a cycle: a slow ramp of 45 cycles
Write [file join $stand build ota stand sizes.tcl] {dict create c_sense {w 10 l 10} c_switch {w 5 l 5}}
set ::env(SIGNOFF_HEADER) [Write [file join $stand header.spice] "* stand-in header\n"]
set ::env(SIGNOFF_NETLIST) [Write [file join $stand cells.spice] "* stand-in netlist\n"]
set ::env(SIGNOFF_VDD) 3.3

# Run a bench on set files and return its figures
proc Stand {bench files} {
    set folder [file join $::stand run]
    file delete -force $folder
    file mkdir $folder
    dict for {name text} $files {
        Write [file join $folder $name] $text
    }

    set here [pwd]
    set path $::env(PATH)
    cd $::stand
    set ::env(PATH) [file join $::stand bin]:$path
    set ::env(SIGNOFF_DIR) $folder
    set failed [catch {exec [info nameofexecutable] [file join $::root benches $bench.tcl] stand 2>@1} output]
    set ::env(PATH) $path
    cd $here
    if {$failed} {
        error "$bench failed: $output"
    }

    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> key value]} {
            dict set figures $key $value
        }
    }
    return $figures
}

# Levels of a 100 mV VCM step at cycle 96, offsets from the new level after it
proc StepLevels {before after offsets} {
    set levels [lrepeat 96 $before]
    foreach offset $offsets {
        lappend levels [expr {$after + $offset}]
    }
    while {[llength $levels] < 160} {
        lappend levels $after
    }
    return $levels
}

# Run the cmfb bench on a step response
proc Step {before after offsets} {
    return [Stand cmfb [dict create cmstep.wave [WaveText [Levels 1000 [StepLevels $before $after $offsets]]] \
        cmstep.print "bias_v = 1.1\n"]]
}

# Count settle cycles of a step response
proc SettleCycles {offsets} {
    return [dict get [Step 1.51 1.61 $offsets] cm_settle_cycles]
}

test cmfb-figures {settled level, its error and the settle cycles} -body {
    set figures [Step 1.51 1.61 {-0.05 -0.02 -0.005 -0.0011}]
    list [dict get $figures cm_settled_v] [dict get $figures cm_error_mv] [dict get $figures cm_settle_cycles]
} -result {1.51 10 4}

test cmfb-deck-step {the deck steps VCM by 100 mV at cycle 96} -body {
    Step 1.51 1.61 {-0.05}
    regexp -line -inline {^Vcm .*} [Read [file join $stand run cmstep.sp]]
} -result {{Vcm vcm 0 pwl(0 1.5 96000.0n 1.5 96001.0n 1.6)}}

test cmfb-band-inside {a last offset just inside the 1 mV band is settled} -body {
    SettleCycles {-0.05 -0.02 -0.005 -0.0009}
} -result 3

test cmfb-band-over {an overshoot just outside the band counts} -body {
    SettleCycles {0.05 0.02 0.005 0.0011}
} -result 4

test cmfb-band-over-inside {an overshoot just inside the band is settled} -body {
    SettleCycles {0.05 0.02 0.005 0.0009}
} -result 3

test cmfb-ringing {ringing counts to the last cycle outside the band} -body {
    SettleCycles {-0.05 0.02 -0.005 0.0011 -0.0005}
} -result 4

test cmfb-late-excursion {a cycle outside the band after settling counts} -body {
    SettleCycles [concat {-0.05} [lrepeat 23 0.0] 0.002]
} -result 25

test cmfb-first-cycle {only the first cycle after the step outside the band is one cycle} -body {
    SettleCycles {-0.0011}
} -result 1

test cmfb-no-cycle-out {no cycle outside the band fails} -body {
    Step 1.51 1.61 {-0.0009}
} -returnCodes error -match glob -result {*step was not seen*}

test cmfb-step-sizes {a response 20% off the step fails, just inside passes} -body {
    set outcomes {}
    foreach moved {0.079 0.081 0.119 0.121 -0.1 0.0} {
        set failed [catch {Step 1.51 [expr {1.51 + $moved}] {-0.05}} message]
        lappend outcomes $moved [expr {$failed && [string match "*moved*mV for a*" $message] ? "fails" : "passes"}]
    }
    set outcomes
} -result {0.079 fails 0.081 passes 0.119 passes 0.121 fails -0.1 fails 0.0 fails}

test cmfb-moving-before {a level still moving before the step fails} -body {
    set levels [StepLevels 1.51 1.61 {-0.05}]
    set levels [lreplace $levels 80 95 {*}[lrepeat 16 1.5106]]
    Stand cmfb [dict create cmstep.wave [WaveText [Levels 1000 $levels]] cmstep.print "bias_v = 1.1\n"]
} -returnCodes error -match glob -result {*has not settled*}

test cmfb-moving-after {a level still moving at the end fails} -body {
    set levels [StepLevels 1.51 1.61 {-0.05}]
    set levels [lreplace $levels 144 159 {*}[lrepeat 16 1.6094]]
    Stand cmfb [dict create cmstep.wave [WaveText [Levels 1000 $levels]] cmstep.print "bias_v = 1.1\n"]
} -returnCodes error -match glob -result {*has not settled*}

test cmfb-no-wave {no waveform from the run fails} -body {
    Stand cmfb [dict create cmstep.print "bias_v = 1.1\n"]
} -returnCodes error -match glob -result {*no data file*cmstep.txt*}

test cmfb-short-wave {a waveform that stops early fails} -body {
    Stand cmfb [dict create cmstep.wave [WaveText [Levels 1000 [lrange [StepLevels 1.51 1.61 {-0.05}] 0 149]]] \
        cmstep.print "bias_v = 1.1\n"]
} -returnCodes error -match glob -result {*past the last sample*}

test cmfb-bias {an IBIAS level just under 0.7 V at the end of the run fails, just over passes} -body {
    set outcomes {}
    foreach bias {0.69 0.71} {
        set files [dict create cmstep.wave [WaveText [Levels 1000 [StepLevels 1.51 1.61 {-0.05}]]] \
            cmstep.print "bias_v = $bias\n"]
        set failed [catch {Stand cmfb $files} message]
        lappend outcomes $bias [expr {$failed && [string match "*bias did not start*" $message] ? "fails" : "passes"}]
    }
    set outcomes
} -result {0.69 fails 0.71 passes}

test supply-bias {a supply run whose bias did not start fails, however low its current} -body {
    set outcomes {}
    foreach bias {0.69 0.71} {
        set failed [catch {Stand supply [dict create supply.print "bias_v = $bias\ncurrent_ua = 12.0\n"]} message]
        lappend outcomes $bias [expr {$failed && [string match "*bias did not start*" $message] ? "fails" : "passes"}]
    }
    set outcomes
} -result {0.69 fails 0.71 passes}

test supply-not-printed {a supply run that prints no bias level fails} -body {
    Stand supply [dict create supply.print "current_ua = 230.0\n"]
} -returnCodes error -match glob -result {*printed no bias_v*}

# Files of an ac run
proc AcFiles {c1 c2 open} {
    return [dict create \
        settle.wave [WaveText [Levels 1000 [lrepeat 96 1.52]]] \
        settle.print "bias_v = 1.1\n" \
        load.print "c1 = $c1\nc2 = $c2\n" \
        open.print $open]
}

# Figures of the open-loop deck
proc OpenText {figures} {
    set lines {}
    dict for {key value} $figures {
        lappend lines "$key = $value"
    }
    return "[join $lines \n]\n"
}

set printed {bias_v 1.1e+00 gain_db 6.5e+01 crossover 2.5e+07 pm_deg 7.0e+01}
set open [OpenText $printed]

test ac-figures {figures from set loads and responses} -body {
    set figures [Stand ac [AcFiles 1.02e-13 2.0e-15 $open]]
    lmap key {gain_db ugf_mhz pm_deg cm_clocked_v switched_ff rsc_mohm} {dict get $figures $key}
} -result {65 25 70 1.52 50 20}

test ac-deck-target {the load deck holds the output at the settled level} -body {
    Stand ac [AcFiles 1.02e-13 2.0e-15 $open]
    regexp {/ 2 - ([-+.0-9e]+)\)} [Read [file join $stand run load.sp]] -> target
    expr {abs($target - 1.52) < 1e-9}
} -result 1

test ac-switched-order {phase 1 must load more than phase 2, in both orders} -body {
    set outcomes {}
    foreach {c1 c2} {2.1e-15 2.0e-15 2.0e-15 2.1e-15 2.0e-15 2.0e-15} {
        set failed [catch {Stand ac [AcFiles $c1 $c2 $open]} message]
        lappend outcomes [expr {$failed && [string match "*no switched capacitance*" $message] ? "fails" : "passes"}]
    }
    set outcomes
} -result {passes fails fails}

test ac-not-printed {each open-loop figure not printed fails naming it} -body {
    set accepted {}
    foreach key [dict keys $printed] {
        set files [AcFiles 1.02e-13 2.0e-15 [OpenText [dict remove $printed $key]]]
        if {![catch {Stand ac $files} message] || ![string match "*printed no $key *" $message]} {
            lappend accepted $key
        }
    }
    set accepted
} -result {}

test ac-bias {an IBIAS level just under 0.7 V fails, just over passes} -body {
    set outcomes {}
    foreach bias {0.69 0.71} {
        set files [AcFiles 1.02e-13 2.0e-15 [OpenText [dict replace $printed bias_v $bias]]]
        set failed [catch {Stand ac $files} message]
        lappend outcomes $bias [expr {$failed && [string match "*bias did not start*" $message] ? "fails" : "passes"}]
    }
    set outcomes
} -result {0.69 fails 0.71 passes}

test ac-moving {a clocked common mode still moving fails} -body {
    set files [AcFiles 1.02e-13 2.0e-15 $open]
    dict set files settle.wave [WaveText [Levels 1000 [concat [lrepeat 80 1.52] [lrepeat 16 1.5206]]]]
    Stand ac $files
} -returnCodes error -match glob -result {*has not settled*}

test ac-no-wave {no common-mode waveform fails} -body {
    set files [AcFiles 1.02e-13 2.0e-15 $open]
    dict unset files settle.wave
    Stand ac $files
} -returnCodes error -match glob -result {*no data file*cm.txt*}

# Files of a startup run: DC tail current, then each ramp's tail and level
proc StartupFiles {dc fast slow} {
    lassign $fast fast_tail fast_level
    lassign $slow slow_tail slow_level
    return [dict create \
        dc.print "bias_v = 1.2\ntail_ua = $dc\n" \
        fast.print "bias_v = 1.2\ntail_ua = $fast_tail\n" \
        fast.wave [WaveText [Levels 1000 [lrepeat 65 $fast_level]]] \
        slow.print "bias_v = 1.2\ntail_ua = $slow_tail\n" \
        slow.wave [WaveText [Levels 1000 [lrepeat 109 $slow_level]]]]
}

# Netlist with two tail fingers, the second drawn source up
set tail_netlist [Write [file join $stand tails.spice] [join {
    ".subckt sweda_ota_stand VDD VSS TAIL VBP"
    "X1 TAIL VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4"
    "X2 VDD VBP TAIL VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4"
    ".ends sweda_ota_stand"
} \n]\n]

# Run the startup bench on the two-finger netlist
proc Startup {files} {
    set netlist $::env(SIGNOFF_NETLIST)
    set ::env(SIGNOFF_NETLIST) $::tail_netlist
    set failed [catch {Stand startup $files} result]
    set ::env(SIGNOFF_NETLIST) $netlist
    if {$failed} {
        error $result
    }
    return $result
}

test startup-figures {tail and common-mode errors against the DC point} -body {
    set figures [Startup [StartupFiles 80.0 {80.8 1.52} {80.4 1.505}]]
    lmap key {startup_bias_err_pct startup_cm_err_mv tail_dc_ua} {Round [dict get $figures $key]}
} -result {1.000000 20.000000 80.000000}

test startup-worst-bias {the larger tail error wins, in both orders and both signs} -body {
    set picked {}
    foreach {fast slow} {81.2 80.4 80.4 81.2 78.8 80.4 80.4 78.8} {
        set figures [Startup [StartupFiles 80.0 [list $fast 1.5] [list $slow 1.5]]]
        lappend picked [Round [dict get $figures startup_bias_err_pct]]
    }
    set picked
} -result {1.500000 1.500000 1.500000 1.500000}

test startup-worst-cm {the larger common-mode error wins, in both orders and both signs} -body {
    set picked {}
    foreach {fast slow} {1.525 1.51 1.51 1.525 1.475 1.51 1.51 1.475} {
        set figures [Startup [StartupFiles 80.0 [list 80.0 $fast] [list 80.0 $slow]]]
        lappend picked [Round [dict get $figures startup_cm_err_mv]]
    }
    set picked
} -result {25.000000 25.000000 25.000000 25.000000}

test startup-probes {every tail finger is probed, whichever way it is drawn} -body {
    Startup [StartupFiles 80.0 {80.0 1.5} {80.0 1.5}]
    set deck [Read [file join $stand run fast.sp]]
    list [regexp {abs\(@m\.xdut\.x1\.\S+\[id\]\) \+ abs\(@m\.xdut\.x2\.\S+\[id\]\)} $deck] \
        [regexp -line {^tran .* uic$} $deck] [regexp {\.nodeset} $deck]
} -result {1 1 0}

test startup-dead {a block that does not start reports its error instead of failing} -body {
    set figures [Startup [StartupFiles 80.0 {0.0 0.0} {80.0 1.5}]]
    lmap key {startup_bias_err_pct startup_cm_err_mv} {Round [dict get $figures $key]}
} -result {100.000000 1500.000000}

test startup-dc-starved {a starved DC point fails} -body {
    set files [StartupFiles 80.0 {80.0 1.5} {80.0 1.5}]
    dict set files dc.print "bias_v = 0.69\ntail_ua = 80.0\n"
    Startup $files
} -returnCodes error -match glob -result {*bias did not start*}

test startup-not-printed {a ramp that prints no tail current fails} -body {
    set files [StartupFiles 80.0 {80.0 1.5} {80.0 1.5}]
    dict set files slow.print "bias_v = 1.2\n"
    Startup $files
} -returnCodes error -match glob -result {*printed no tail_ua*}

test startup-moving {a common mode still moving at the end fails} -body {
    set files [StartupFiles 80.0 {80.0 1.5} {80.0 1.5}]
    dict set files slow.wave [WaveText [Levels 1000 [concat [lrepeat 93 1.5] [lrepeat 16 1.5006]]]]
    Startup $files
} -returnCodes error -match glob -result {*has not settled*}

test startup-garbled-wave {a garbled waveform fails} -body {
    set files [StartupFiles 80.0 {80.0 1.5} {80.0 1.5}]
    dict set files fast.wave " 1.0e-9 level\n"
    Startup $files
} -returnCodes error -match glob -result {*garbled line*}

test startup-no-tail {a netlist with no tail device fails} -body {
    Stand startup [StartupFiles 80.0 {80.0 1.5} {80.0 1.5}]
} -returnCodes error -match glob -result {*no subcircuit sweda_ota_stand*}

puts "bench: devices"
set folder [file join $scratch bench_devices]
file delete -force $folder

test devices-schematic {schematic instances with the gate and channel asked for} -body {
    set path [Write [file join $folder schematic.spice] [join {
        ".subckt cell VDD TAIL VBP SRCP"
        "XM_tail_1_1 TAIL VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 nf=1"
        "XM_psrc_1_1 SRCP VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 nf=1"
        "XM_bias_1 TAIL VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 nf=1"
        "XM_n_1 TAIL VBP VDD VDD sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1"
        ".ends cell"
    } \n]\n]
    ::sweda::bench::devices $path cell pfet VBP {TAIL VDD}
} -result {xm_tail_1_1}

test devices-extracted {extracted pieces, continuation lines and either orientation} -body {
    set path [Write [file join $folder extracted.spice] [join {
        ".subckt other VDD tail vbp"
        "X9 tail vbp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4"
        ".ends"
        ".subckt cell VDD tail vbp"
        "X3 VDD__label8xt51 vbp__label5xt23 tail__label0xt41 VDD__label8xt50"
        "+ sky130_fd_pr__pfet_g5v0d10v5 ad=1 pd=1 w=4 l=4"
        "X4 tail__label0xt6 vbp__label5xt1 VDD__label8xt3 VDD__label8xt2 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4"
        "X5 tail tail tail tail sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4"
        ".ends"
    } \n]\n]
    ::sweda::bench::devices $path cell pfet vbp {tail vdd}
} -result {x3 x4}

test devices-none {a cell with no such device fails naming the gate} -body {
    ::sweda::bench::devices [file join $folder schematic.spice] cell pfet VCP {TAIL VDD}
} -returnCodes error -match glob -result {*gate on VCP*}

test devices-no-cell {a netlist without the cell fails naming it} -body {
    ::sweda::bench::devices [file join $folder schematic.spice] sweda_ota_c2p pfet VBP {TAIL VDD}
} -returnCodes error -match glob -result {*no subcircuit sweda_ota_c2p*}

test devices-no-file {a missing netlist fails} -body {
    ::sweda::bench::devices [file join $folder none.spice] cell pfet VBP {TAIL VDD}
} -returnCodes error -match glob -result {*no netlist*}

puts "bench: transient and supplied clocks"

test transient-line {the Sparse solver, then a 10 ns maximum step after the stop time} -body {
    list [::sweda::bench::transient 25000] [::sweda::bench::transient 1000 uic]
} -result {{option sparse
tran 1n 25000n 0 10n} {option sparse
tran 1n 1000n 0 10n uic}}

test transient-bad-stop {a stop time of zero, below zero or a word fails} -body {
    lmap stop {0 -1 long} {catch {::sweda::bench::transient $stop}}
} -result {1 1 1}

test transient-step {the maximum step given lands after the stop time} -body {
    list [::sweda::bench::transient 1000 "" 2] [::sweda::bench::transient 1000 uic 0.5]
} -result {{option sparse
tran 1n 1000n 0 2n} {option sparse
tran 1n 1000n 0 0.5n uic}}

test transient-bad-step {a maximum step of zero, below zero, a word or nothing fails, a tiny one passes} -body {
    set outcomes {}
    foreach step {0 -1 -1e-9 fine {} nan 1e-9} {
        set failed [catch {::sweda::bench::transient 1000 "" $step} message]
        lappend outcomes [expr {$failed && [string match "*maximum step*" $message] ? "fails" : "passes"}]
    }
    set outcomes
} -result {fails fails fails fails fails fails passes}

test supplied-clocks-timing {each phase keeps the timing of the fixed clock} -body {
    set spec {fs_mhz 2.56}
    set fixed [regexp -all -inline {pulse\(0 \{vdd\} ([^)]*)\)} [::sweda::bench::clocks $spec]]
    set unit [regexp -all -inline {pulse\(0 1 ([^)]*)\)} [::sweda::bench::supplied_clocks $spec vdd]]
    expr {[lindex $fixed 1] eq [lindex $unit 1] && [lindex $fixed 3] eq [lindex $unit 3] && [llength $unit] == 4}
} -result 1

test supplied-clocks-levels {phases and complements swing to the ramped supply (ngspice)} -body {
    set folder [file join $scratch bench_clocks]
    file delete -force $folder
    file mkdir $folder
    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_HEADER) [Write [file join $folder header.spice] "* clocks header\n"]
    set ::env(SIGNOFF_NETLIST) [Write [file join $folder cells.spice] "* no cells\n"]
    set body "Vsupply supply 0 pwl(0 0 1000n 2)\n[::sweda::bench::supplied_clocks {fs_mhz 2.56} supply]"
    set control [join {
        "tran 1n 1000n 0 20n"
        "meas tran high find v(phi1) at=500n"
        "meas tran low find v(phi1b) at=500n"
        "meas tran off find v(phi1) at=700n"
        "meas tran on find v(phi1b) at=700n"
        "meas tran second find v(phi2) at=700n"
    } \n]
    set figures [::sweda::bench::run clocks [::sweda::bench::deck "supplied clocks" $body $control] {high low off on second}]
    lmap key {high low off on second} {format %.3f [dict get $figures $key]}
} -result {1.000 0.000 0.000 1.400 1.400}

puts "bench: swing_edge and swing_of"

# Walk with the gain crossing 65 dB between 1.0 V and 1.2 V
set walk {0.0 70.0 0.5 69.0 1.0 66.0 1.2 62.0 1.4 55.0}

test swing-edge-interpolated {the edge is interpolated in dB between the points around the row} -body {
    lmap value [::sweda::bench::swing_edge $walk 65] {Round $value}
} -result {1.000000 1.200000 1.050000}

test swing-edge-minus {a walk of negative Vd gives the same edge on |Vd|} -body {
    set negative {}
    foreach {vd gain} $walk {
        lappend negative [expr {-$vd}] $gain
    }
    lmap value [::sweda::bench::swing_edge $negative 65] {Round $value}
} -result {1.000000 1.200000 1.050000}

test swing-edge-first-under {a gain just under the row at the first point gives edge 0} -body {
    ::sweda::bench::swing_edge {0.1 64.999 0.2 64.0} 65
} -result {0.0 0.1 0.0}

test swing-edge-first-at {a gain at the row holds it, so the edge is past the first point} -body {
    lmap value [::sweda::bench::swing_edge {0.1 65.0 0.2 64.0} 65] {Round $value}
} -result {0.100000 0.200000 0.100000}

test swing-edge-never-misses {a gain at or just over the row to the last point fails} -body {
    ::sweda::bench::swing_edge {0.0 70.0 0.1 65.0 0.2 65.001} 65
} -returnCodes error -match glob -result {*edge was not reached}

test swing-edge-not-growing {amplitudes that repeat or shrink fail, of either sign} -body {
    set accepted {}
    foreach points {{0.1 70 0.1 60} {0.2 70 0.1 60} {-0.2 70 -0.1 60} {0.0 70 0.5 69 0.4 60}} {
        if {![catch {::sweda::bench::swing_edge $points 65} message] || ![string match "*must grow*" $message]} {
            lappend accepted $points
        }
    }
    set accepted
} -result {}

test swing-edge-garbled {an empty or odd-length list, or a point that is not a number, fails} -body {
    set accepted {}
    foreach points {{} {0.1} {0.1 70 0.2} {0.1 70 0.2 high} {0.1 70 wide 60} {0.1 nan 0.2 60}} {
        if {![catch {::sweda::bench::swing_edge $points 65} message] || ![string match bench:* $message]} {
            lappend accepted $points
        }
    }
    set accepted
} -result {}

test swing-edge-garbled-late {a point that is not a number past the edge fails} -body {
    ::sweda::bench::swing_edge {0.1 70 0.5 60 wide high} 65
} -returnCodes error -match glob -result {*not a number*}

test swing-edge-garbled-row {a row that is not a number fails} -body {
    set accepted {}
    foreach row {high {}} {
        if {![catch {::sweda::bench::swing_edge $walk $row} message]} {
            lappend accepted "'$row' gave $message"
        }
    }
    set accepted
} -result {}

test swing-of-smaller {the swing is twice the smaller edge, in both orders} -body {
    lmap {plus minus} {1.70 1.76 1.76 1.70} {Round [::sweda::bench::swing_of $plus $minus]}
} -result {3.400000 3.400000}

test swing-of-zero {an edge of zero gives no swing} -body {
    ::sweda::bench::swing_of 0.0 1.7
} -result 0.0

test swing-of-bad-edge {an edge just under zero, a word, nothing or nan fails, on either side} -body {
    set accepted {}
    foreach edge {-1e-9 wide {} nan} {
        foreach pair [list [list $edge 1.7] [list 1.7 $edge]] {
            if {![catch {::sweda::bench::swing_of {*}$pair}]} {
                lappend accepted $pair
            }
        }
    }
    set accepted
} -result {}

puts "bench: slew_edge and slew_of"

# Piecewise-linear edge, times in s
#
# The output holds at from, ramps to to over duration from begin, sampled
# every 7 ns, and holds to the end.
proc Edge {from to begin duration end} {
    set points [list 0.0 $from $begin $from]
    for {set k 1} {7e-9 * $k < $duration} {incr k} {
        set t [expr {7e-9 * $k}]
        lappend points [expr {$begin + $t}] [expr {$from + ($to - $from) * $t / $duration}]
    }
    lappend points [expr {$begin + $duration}] $to $end $to
    return $points
}

# Step and relative error against a known slew
proc SlewCheck {edge known} {
    lassign $edge step slew
    return [list [Round $step] [expr {abs($slew / $known - 1.0) < 1e-6}]]
}

# 2.2 V in 200 ns is 11 V/us
test slew-edge-rising {a linear rising edge gives its slew} -body {
    SlewCheck [::sweda::bench::slew_edge [Edge -1.1 1.1 1.05e-6 200e-9 4e-6] 1e-6 3e-6] 11.0
} -result {2.200000 1}

test slew-edge-falling {a linear falling edge gives its slew and a negative step} -body {
    SlewCheck [::sweda::bench::slew_edge [Edge 1.1 -1.1 1.05e-6 200e-9 4e-6] 1e-6 3e-6] 11.0
} -result {-2.200000 1}

test slew-edge-glitch-before {a glitch through both levels before start is ignored} -body {
    set points [concat {0.0 -1.1 0.2e-6 -1.1 0.3e-6 1.1 0.4e-6 -1.1} \
        [lrange [Edge -1.1 1.1 1.05e-6 200e-9 4e-6] 2 end]]
    SlewCheck [::sweda::bench::slew_edge $points 1e-6 3e-6] 11.0
} -result {2.200000 1}

test slew-edge-first-crossing {the first crossings after start are taken} -body {
    set points [concat [lrange [Edge -1.1 1.1 1.05e-6 200e-9 2e-6] 0 end-2] \
        {2.0e-6 1.1 2.1e-6 -1.1 2.2e-6 1.1 3e-6 1.1}]
    SlewCheck [::sweda::bench::slew_edge $points 1e-6 3e-6] 11.0
} -result {2.200000 1}

test slew-edge-no-step {an output at the same level at start and stop fails} -body {
    ::sweda::bench::slew_edge {0.0 0.5 1e-6 0.5 1.2e-6 1.5 1.4e-6 0.5 4e-6 0.5} 1e-6 3e-6
} -returnCodes error -match glob -result {*no step*}

test slew-edge-short-of-80 {an output whose samples in the window stop short of 80% fails} -body {
    ::sweda::bench::slew_edge {0.0 0.0 1e-6 0.0 1.1e-6 0.5 3e-6 2.2} 1e-6 2e-6
} -returnCodes error -match glob -result {*never crosses 80%*}

test slew-edge-cut-off {an edge cut off by stop gives the step reached} -body {
    lassign [::sweda::bench::slew_edge [Edge 0.0 2.2 1e-6 2e-6 4e-6] 1e-6 2e-6] step slew
    list [Round $step] [Round $slew]
} -result {1.100000 1.100000}

test slew-edge-out-of-order {an 80% crossing ahead of the 20% crossing fails} -body {
    ::sweda::bench::slew_edge {0.0 0.0 2e-6 2.0 3e-6 0.0 4e-6 2.0} 1e-6 4e-6
} -returnCodes error -match glob -result {*80% crossing does not follow*}

test slew-edge-garbled {no points, a window past the data or a garbled value fails} -body {
    set accepted {}
    foreach {points stop} [list {} 3e-6 [Edge -1.1 1.1 1.05e-6 200e-9 2e-6] 3e-6 \
            {0.0 -1.1 1e-6 -1.1 2e-6 high 4e-6 1.1} 3e-6] {
        if {![catch {::sweda::bench::slew_edge $points 1e-6 $stop} message]} {
            lappend accepted "$stop gave $message"
        }
    }
    set accepted
} -result {}

test slew-of-slower {the slower edge wins, in both orders} -body {
    list [::sweda::bench::slew_of {2.2 10.0} {-2.2 12.0} 2.0] [::sweda::bench::slew_of {2.2 12.0} {-2.2 10.0} 2.0]
} -result {10.0 10.0}

test slew-of-sense {a rising edge that steps down or a falling one that steps up fails} -body {
    set outcomes {}
    foreach {rising falling} {{-2.2 10.0} {-2.2 12.0} {2.2 10.0} {2.2 12.0} {-2.2 10.0} {2.2 12.0}} {
        set failed [catch {::sweda::bench::slew_of $rising $falling 2.0} message]
        lappend outcomes [expr {$failed && [string match "*steps*by 2.0 V*" $message] ? "fails" : "passes"}]
    }
    set outcomes
} -result {fails fails fails}

test slew-of-least {a step just under the least fails and just over passes, on each edge} -body {
    set outcomes {}
    foreach {rising falling} {1.999 -2.2 2.001 -2.2 2.2 -1.999 2.2 -2.001} {
        set failed [catch {::sweda::bench::slew_of [list $rising 10.0] [list $falling 12.0] 2.0} message]
        lappend outcomes [expr {$failed && [string match "*steps*by 2.0 V*" $message] ? "fails" : "passes"}]
    }
    set outcomes
} -result {fails passes fails passes}

test slew-of-bad-slew {a slew of zero, below zero, a word, nothing or nan fails, on each edge} -body {
    set accepted {}
    foreach slew {0 -10.0 fast {} nan} {
        foreach {rising falling} [list [list 2.2 $slew] {-2.2 12.0} {2.2 10.0} [list -2.2 $slew]] {
            if {![catch {::sweda::bench::slew_of $rising $falling 2.0}]} {
                lappend accepted "$rising / $falling"
            }
        }
    }
    set accepted
} -result {}

test slew-of-bad-step {a step that is a word or missing fails} -body {
    set accepted {}
    foreach {rising falling} {{up 10.0} {-2.2 12.0} {2.2 10.0} {{} 12.0} {10.0} {-2.2 12.0}} {
        if {![catch {::sweda::bench::slew_of $rising $falling 2.0}]} {
            lappend accepted "$rising / $falling"
        }
    }
    set accepted
} -result {}

test slew-of-garbled-least {a least step that is not a number fails} -body {
    set accepted {}
    foreach least {big {}} {
        if {![catch {::sweda::bench::slew_of {2.2 10.0} {-2.2 12.0} $least} message]} {
            lappend accepted "'$least' gave $message"
        }
    }
    set accepted
} -result {}

puts "bench: offset_of"

test offset-sign {the offset is minus the input that nulls the output} -body {
    list [Round [::sweda::bench::offset_of {vin_v 1e-3 vout_v 0.0} 50]] \
        [Round [::sweda::bench::offset_of {vin_v -2.5e-3 vout_v 0.0} 50]]
} -result {-1.000000 2.500000}

test offset-output {an output just over 1 mV from zero fails and just under passes, of either sign} -body {
    set outcomes {}
    foreach vout {1.001e-3 -1.001e-3 0.999e-3 -0.999e-3} {
        set failed [catch {::sweda::bench::offset_of [list vin_v 1e-3 vout_v $vout] 50} message]
        lappend outcomes [expr {$failed && [string match "*servo left the output*" $message] ? "fails" : "passes"}]
    }
    set outcomes
} -result {fails fails passes passes}

test offset-bound {an offset at the bound fails and just under passes, of either sign} -body {
    set outcomes {}
    foreach vin {-0.05 0.05 -0.049999 0.049999} {
        set failed [catch {::sweda::bench::offset_of [list vin_v $vin vout_v 0.0] 50} message]
        lappend outcomes [expr {$failed && [string match "*reaches the bound*" $message] ? "fails" : "passes"}]
    }
    set outcomes
} -result {fails fails passes passes}

test offset-missing-keys {a point missing either key fails naming it} -body {
    set accepted {}
    foreach key {vin_v vout_v} {
        set point [dict remove {vin_v 1e-3 vout_v 0.0} $key]
        if {![catch {::sweda::bench::offset_of $point 50} message] || ![string match "*no number $key" $message]} {
            lappend accepted $key
        }
    }
    set accepted
} -result {}

test offset-garbled-keys {a key that is a word, nothing or nan fails naming it} -body {
    set accepted {}
    foreach key {vin_v vout_v} {
        foreach value {small {} nan} {
            set point [dict replace {vin_v 1e-3 vout_v 0.0} $key $value]
            if {![catch {::sweda::bench::offset_of $point 50} message] || ![string match "*no number $key" $message]} {
                lappend accepted "$key '$value'"
            }
        }
    }
    set accepted
} -result {}

test offset-garbled-bound {a bound that is not a number fails} -body {
    set accepted {}
    foreach bound {fifty {}} {
        if {![catch {::sweda::bench::offset_of {vin_v 1e-3 vout_v 0.0} $bound} message]} {
            lappend accepted "'$bound' gave $message"
        }
    }
    set accepted
} -result {}

puts "bench: servo"

test servo-lines {the servo drives the inputs from a linear E source on outn and outp} -body {
    split [::sweda::bench::servo 1.2 1000] \n
} -result {{Vicm icm 0 dc 1.2} {Eservo vid 0 outn outp 1000} {Einp inp icm vid 0 0.5} {Einn inn icm vid 0 -0.5}}

test servo-bad-gain {a gain of zero, below zero, a word, nothing or nan fails, a tiny one passes} -body {
    set outcomes {}
    foreach gain {0 -1000 -1e-9 high {} nan 1e-9} {
        set failed [catch {::sweda::bench::servo 1.2 $gain} message]
        lappend outcomes [expr {$failed && [string match "bench: servo gain*" $message] ? "fails" : "passes"}]
    }
    set outcomes
} -result {fails fails fails fails fails fails passes}

test servo-bad-vicm {an input common mode that is a word or nothing fails} -body {
    lmap vicm {mid {}} {catch {::sweda::bench::servo $vicm 1000}}
} -result {1 1}

# The stage has a differential gain of 2000 and a planted input offset in
# Voff. A linear DC point is the same with the feedback sign reversed,
# except that the output then sits at minus offset / gain, so the output
# is checked with its sign.
test servo-nulls {the servo nulls the output of a stage and VID is minus its offset (ngspice)} -body {
    set folder [file join $scratch bench_servo]
    file delete -force $folder
    file mkdir $folder
    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_HEADER) [Write [file join $folder header.spice] "* servo header\n"]
    set ::env(SIGNOFF_NETLIST) [Write [file join $folder cells.spice] "* no cells\n"]
    set body [join [list [::sweda::bench::servo 1.2 1000] \
        "Vcm cm 0 dc 1.5" \
        "Voff inpo inp dc 2.3m" \
        "Gp 0 outp inpo inn 1m" "Gn outn 0 inpo inn 1m" \
        "Rp outp cm 1meg" "Rn outn cm 1meg"] \n]
    set control [join {
        "op"
        "let vin_a = v(inp) - v(inn)"
        "let vout_a = v(outp) - v(outn)"
        "print vin_a vout_a"
        "alter voff dc = -1.7m"
        "op"
        "let vin_b = v(inp) - v(inn)"
        "let vout_b = v(outp) - v(outn)"
        "print vin_b vout_b"
    } \n]
    set figures [::sweda::bench::run servo [::sweda::bench::deck "servo" $body $control] {vin_a vout_a vin_b vout_b}]
    set results {}
    foreach run {a b} {
        set point [dict create vin_v [dict get $figures vin_$run] vout_v [dict get $figures vout_$run]]
        lappend results [format %.4f [::sweda::bench::offset_of $point 50]] \
            [format %.2f [expr {[dict get $point vout_v] * 1e6}]]
    }
    set results
} -result {2.3000 2.30 -1.7000 -1.70}

# Restore the environment
foreach key $touched {
    if {[dict exists $kept $key]} {
        set ::env($key) [dict get $kept $key]
    } else {
        unset -nocomplain ::env($key)
    }
}

test swing-walk-pieces {a swing bracket cut in fewer than two pieces fails before any run} -body {
    list [catch {::sweda::bench::swing_walk t c2p {} 1.65 1e6 60 0.05 1} message] $message
} -result {1 {bench: a swing bracket must be cut in 2 or more pieces, not '1'}}

test open-loop-beta {a feedback factor of 0 or over 1 fails before any run} -body {
    list [catch {::sweda::bench::open_loop t open c2p {} 1.65 1e6 phi2 0 2} message] $message \
        [catch {::sweda::bench::open_loop t open c2p {} 1.65 1e6 phi2 1.01 2}]
} -result {1 {bench: feedback factor '0' is not in (0, 1]} 1}


# Slow ramp: ten CMFB time constants, in whole cycles

test slow-ramp-hand {a 10x10 um sense and 5x5 um switched capacitor keep 0.8 a cycle: 44.8 cycles, 45 whole} -body {
    ::sweda::bench::slow_ramp {c_sense {w 10 l 10} c_switch {w 5 l 5}} 390.625
} -result 17578.125

test slow-ramp-whole {time constants of 3.9999 and 4.0001 cycles round up to 40 and 41 cycles} -body {
    set under [expr {1.0 / (exp(1.0 / 3.9999) - 1.0)}]
    set over [expr {1.0 / (exp(1.0 / 4.0001) - 1.0)}]
    list [::sweda::bench::slow_ramp [list c_sense [list w $under l 1] c_switch {w 1 l 1}] 1.0] \
        [::sweda::bench::slow_ramp [list c_sense [list w $over l 1] c_switch {w 1 l 1}] 1.0]
} -result {40.0 41.0}

test slow-ramp-larger-switch {a larger switched capacitor settles the common mode sooner} -body {
    expr {[::sweda::bench::slow_ramp {c_sense {w 10 l 10} c_switch {w 6 l 6}} 1.0]
        < [::sweda::bench::slow_ramp {c_sense {w 10 l 10} c_switch {w 5 l 5}} 1.0]}
} -result 1

test slow-ramp-missing {sizes without a switched capacitor fail} -body {
    ::sweda::bench::slow_ramp {c_sense {w 10 l 10}} 390.625
} -returnCodes error -result {bench: the sizes have no c_switch}

test slow-ramp-zero {a capacitor of no width fails} -body {
    ::sweda::bench::slow_ramp {c_sense {w 10 l 10} c_switch {w 0 l 5}} 390.625
} -returnCodes error -result {bench: c_switch has no positive w}

test slow-ramp-garbled-period {a period that is not a number fails} -body {
    ::sweda::bench::slow_ramp {c_sense {w 10 l 10} c_switch {w 5 l 5}} 390ns
} -returnCodes error -result {bench: the clock period is not a positive number: '390ns'}

cleanupTests
