# Modulator cell benches against hand values and planted faults

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests benchenv.tcl]
source [file join $root lib sweda bench.tcl]
source [file join $root lib sweda modulator.tcl]
source [file join $root lib sweda tables.tcl]
namespace import ::sweda::bench::* ::sweda::modulator::*

set tables [file join $root build tables]
if {![file exists [file join $tables nfet_g5v0d10v5_tt.csv]]} {
    error "modulator_sim.test: no device tables in $tables; make tables writes them"
}
::sweda::tables::folder $tables

# Read a text file
proc Slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Copy of a cell with one line changed; fails if the line is not there
proc Planted {name from to} {
    set text [Slurp [cell_path $name]]
    if {[string first $from $text] < 0} {
        error "modulator_sim.test: '$from' is not in $name"
    }
    set folder [file join $::bench_root build tests planted]
    file mkdir $folder
    set path [file join $folder $name.spice]
    set channel [open $path w]
    puts -nonewline $channel [string map [list $from $to] $text]
    close $channel
    return $path
}

# Copy of a cell with one of signoff's fault patches applied
proc Faulted {name patch} {
    set folder [file join $::bench_root build tests faulted]
    file mkdir $folder
    set path [file join $folder $name.spice]
    file delete -force $path
    exec patch -s -o $path [cell_path $name] -i [file join $::root tests faults $patch]
    return $path
}

# On-resistance of one device alone from the tables at VDS near zero
#
# In triode the square law gives I/VDS = k (VOV - VDS/2), a straight line
# in VDS, so the chords at 0.2 and 0.3 V reach the conductance at zero
# as 3 c(0.2) - 2 c(0.3).
proc HandRon {device width} {
    set chords {}
    foreach vds {0.2 0.3} {
        set current [::sweda::tables::lookup $device tt id_w_ua [list temp_c 27 l_um 0.5 vds_v $vds vgs_v 3.3]]
        lappend chords [expr {$current / $vds}]
    }
    lassign $chords low high
    return [expr {1.0 / ($width * (3.0 * $low - 2.0 * $high) * 1e-6)}]
}

# Cell sizes as the gate's netlist draws them
proc GateWidth {kind} {
    set model [dict get {n sky130_fd_pr__nfet_g5v0d10v5 p sky130_fd_pr__pfet_g5v0d10v5} $kind]
    if {![regexp "$model w=(\\S+) l=0.5" [Slurp [cell_path sweda_tgate]] -> width]} {
        error "modulator_sim.test: no ${kind}fet of l = 0.5 um in sweda_tgate"
    }
    return $width
}

test tgate-hand {the gate at each rail, where one device conducts alone, against the tables within 30%} -body {
    puts "modulator_sim: on-resistance at 0 and 3.3 V"
    cell_env tgate_hand [cell_path sweda_tgate]
    run tgate [tgate_deck 0.0 3.3 0.05 {} 6 6] {}
    set points [samples [file join $::env(SIGNOFF_DIR) ron.txt]]
    set result {}
    foreach {level kind} {0.0 n 3.3 p} {
        set simulated [at $points $level]
        set hand [HandRon ${kind}fet_g5v0d10v5 [GateWidth $kind]]
        puts "modulator_sim: at $level V [format %.1f $simulated] Ohm, tables [format %.1f $hand] Ohm"
        lappend result [expr {abs($simulated / $hand - 1.0) <= 0.3}]
    }
    set result
} -result {1 1}

test clock-hand {the gap at the off levels is the feedback path less 0.8 of an edge} -body {
    puts "modulator_sim: clock at tt"
    cell_env clock_hand [cell_path sweda_clock]
    set figures [bench_figures benches/clock.tcl]
    if {![regexp {tnor=(\S+)n tbuf=(\S+)n td=\S+ tf=(\S+)n tout=\S+ tedge=(\S+)n} [Slurp [cell_path sweda_clock]] -> tnor tbuf tf edge]} {
        error "modulator_sim.test: the clock's delays are not where the test reads them"
    }
    set hand [expr {$tf + $tnor + $tbuf - 0.8 * $edge}]
    puts "modulator_sim: gap [dict get $figures nonoverlap_ns] ns, hand $hand ns"
    expr {abs([dict get $figures nonoverlap_ns] - $hand) < 0.05}
} -result 1

test clock-just-past {a feedback delay cut to 4.2 ns reads under the 5 ns limit} -body {
    cell_env clock_past [Faulted sweda_clock clock_overlap.patch]
    set gap [dict get [bench_figures benches/clock.tcl] nonoverlap_ns]
    puts "modulator_sim: gap with tf = 4.2 ns: $gap ns"
    expr {$gap < 5.0 && $gap > 4.8}
} -result 1

test clock-garbled {a garbled XSPICE model line fails the bench} -body {
    cell_env clock_garbled [Planted sweda_clock {d_buffer(rise_delay={td} fall_delay={td})} {d_buffer(rise_delay={td} fall_delay={td} delay=2n)}]
    bench_figures benches/clock.tcl
} -returnCodes error -match glob -result {*Model issue*}

test comparator-sense {plus and minus 1 mV give opposite bits in the right sense} -body {
    puts "modulator_sim: comparator at tt"
    cell_env comparator_sense [cell_path sweda_comparator]
    set figures [bench_figures benches/comparator.tcl]
    list [dict get $figures wrong_bits] [expr {[dict get $figures decision_ns] < [dict get $figures window_ns]}]
} -result {0 1}

test comparator-swapped {a swapped input pair decides every time in the wrong sense} -body {
    cell_env comparator_swapped [Faulted sweda_comparator comparator_swapped.patch]
    dict get [bench_figures benches/comparator.tcl] wrong_bits
} -result 8

test comparator-10uv {at 10 uV each decision comes before the phase ends} -body {
    puts "modulator_sim: comparator at 10 uV"
    cell_env comparator_10uv [cell_path sweda_comparator]
    set period 390.625
    lassign [comparator_input $period 10e-6 2e-3 1e-3] points levels
    set vcm [dict get [uplevel #0 [list source [file join $root specs ota_c2p.tcl]]] vcm]
    run comparator [comparator_deck $period $vcm $points [llength $levels] [cell_path sweda_clock]] {}
    set traces [traces [file join $::env(SIGNOFF_DIR) comparator.txt] {phi1d outp outn bit vin}]
    set figures [comparator_figures $traces $levels 3.3 [expr {$period * 1e-9}]]
    puts "modulator_sim: decision at 10 uV in [format %.3f [dict get $figures decision_ns]] ns"
    list [dict get $figures wrong_bits] [expr {[dict get $figures decision_ns] < [dict get $figures window_ns]}]
} -result {0 1}

cleanupTests
