# Startup bench against an ammeter in the tail

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests benchenv.tcl]
source [file join $root lib sweda bench.tcl]

set sizes_path [file join $root build ota c2p sizes.tcl]
if {![file exists $sizes_path]} {
    error "startup.test: no $sizes_path; make size writes it"
}
set spec [source [file join $root specs ota_c2p.tcl]]

puts "startup.test: running the startup bench at tt"
set folder [bench_env startup_bench $sizes_path]
set bench [bench_figures benches/startup.tcl c2p]
puts "startup.test: bench tail [dict get $bench tail_dc_ua] uA at DC, [dict get $bench tail_fast_ua] and\
    [dict get $bench tail_slow_ua] uA after the ramps, common mode [dict get $bench cm_fast_v] and [dict get $bench cm_slow_v] V"

# Same netlist with a 0 V source between VDD and the tail sources
proc Ammeter {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^XM_tail_} $line]} {
            set line [regsub {^(\S+ TAIL VBP) VDD } $line {\1 VDDT }]
        }
        lappend lines $line
        if {[regexp {^\.subckt } $line]} {
            lappend lines "Vtail VDD VDDT 0"
        }
    }
    set channel [open $path w]
    puts -nonewline $channel [join $lines \n]
    close $channel
}

puts "startup.test: tail current through an ammeter"
set folder [bench_env startup_ammeter $sizes_path]
Ammeter $::env(SIGNOFF_NETLIST)
set vicm [dict get $spec vicm]
set vcm [dict get $spec vcm]
set inputs "Vinp inp 0 dc $vicm\nVinn inn 0 dc $vicm"

# DC point as the bench takes it
set body [join [list [::sweda::bench::dut c2p] [::sweda::bench::sources $spec] \
    [::sweda::bench::phases phi2] $inputs [::sweda::bench::ideal_cmfb $vcm inductor]] \n]
set dc [::sweda::bench::run dc [::sweda::bench::deck "tail ammeter at DC" $body \
    "op\nlet tail_ua = i(v.xdut.vtail) * 1e6\nprint tail_ua"] tail_ua]

# Clocked run from the ideal CMFB's point, no ramp
set period [::sweda::bench::period $spec]
set cycles 64
set end [expr {($cycles - 0.5) * $period}]
set body [join [list [::sweda::bench::dut c2p] [::sweda::bench::sources $spec] \
    [::sweda::bench::clocks $spec] $inputs [::sweda::bench::ideal_cmfb $vcm release]] \n]
set control [join [list \
    [::sweda::bench::transient [expr {$cycles * $period}]] \
    "meas tran tail_a find i(v.xdut.vtail) at=${end}n" \
    "let tail_ua = tail_a * 1e6" \
    "print tail_ua" \
    "let vocm = (v(outp) + v(outn)) / 2" \
    "wrdata clocked.txt vocm"] \n]
set clocked [::sweda::bench::run clocked [::sweda::bench::deck "tail ammeter clocked" $body $control] tail_ua]
set level [::sweda::bench::settled_cm [::sweda::bench::samples [file join $folder clocked.txt]] $period $cycles]
puts "startup.test: ammeter [dict get $dc tail_ua] uA at DC, [dict get $clocked tail_ua] uA clocked,\
    common mode [format %.5f $level] V"

# Relative difference in percent
proc Off {a b} {
    return [expr {abs($a - $b) / abs($b) * 100.0}]
}

test startup-dc-tail {DC tail current of the probes within 0.5% of the ammeter} -body {
    expr {[Off [dict get $bench tail_dc_ua] [dict get $dc tail_ua]] < 0.5}
} -result 1

test startup-end-tail {tail current after each ramp within 1% of the clocked ammeter run} -body {
    lmap ramp {fast slow} {expr {[Off [dict get $bench tail_${ramp}_ua] [dict get $clocked tail_ua]] < 1.0}}
} -result {1 1}

test startup-end-level {common mode after each ramp within 2 mV of the clocked run} -body {
    lmap ramp {fast slow} {expr {abs([dict get $bench cm_${ramp}_v] - $level) < 2e-3}}
} -result {1 1}

test startup-errors {the printed errors follow from the printed levels} -body {
    set bias [expr {max([Off [dict get $bench tail_fast_ua] [dict get $bench tail_dc_ua]],
                        [Off [dict get $bench tail_slow_ua] [dict get $bench tail_dc_ua]])}]
    set cm [expr {1e3 * max(abs([dict get $bench cm_fast_v] - $vcm), abs([dict get $bench cm_slow_v] - $vcm))}]
    list [expr {abs($bias - [dict get $bench startup_bias_err_pct]) < 1e-3}] \
        [expr {abs($cm - [dict get $bench startup_cm_err_mv]) < 1e-2}]
} -result {1 1}

cleanupTests
