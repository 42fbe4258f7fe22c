# Offset bench against a Pelgrom estimate

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests benchenv.tcl]
source [file join $root lib sweda bench.tcl]

set sizes_path [file join $root build ota c2p sizes.tcl]
if {![file exists $sizes_path]} {
    error "offset.test: no $sizes_path; make size writes it"
}
set sizes [source $sizes_path]
set spec [source [file join $root specs ota_c2p.tcl]]
set kit [file join $::env(PDK_ROOT) sky130A libs.tech combined continuous]

# Forty samples took 12 to 16 s at tt, and the whole file 16 to 20 s
set seeds {}
for {set seed 1} {$seed <= 40} {incr seed} {
    lappend seeds $seed
}

# Groups whose mismatch reaches the outputs: kind, then gate and channel nets per side
set groups {
    pair      {pfet {inp foldn tail} {inn foldp tail}}
    sink      {nfet {ibias foldp vss} {ibias foldn vss}}
    sink_cmfb {nfet {cmfb foldp vss} {cmfb foldn vss}}
    psrc      {pfet {vbp srcp vdd} {vbp srcn vdd}}
}

# Read a text file
proc Slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Kit threshold matching slope of a device kind, in V um
#
# The estimate holds only for the one term the kit draws per instance, so
# any other live mismatch line in the device's subcircuit is an error.
proc KitSlope {kind} {
    set cell sky130_fd_pr__${kind}_g5v0d10v5
    set inside 0
    set terms {}
    foreach line [split [Slurp [file join $::kit models_fet.spice]] \n] {
        if {[regexp "^\\.subckt\\s+$cell\\s" $line]} {
            set inside 1
        } elseif {$inside && [regexp {^\.ends} $line]} {
            break
        }
        if {$inside && [string index $line 0] ne "*" && [string match -nocase *MC_MM_SWITCH* $line]} {
            lappend terms [string trim $line]
        }
    }
    if {[llength $terms] != 1} {
        error "offset.test: $cell has [llength $terms] mismatch lines, the estimate takes one"
    }
    set form {^\+ delvto = \{.*\+(sw_mm_vth0_\w+)\*mismatch_factor\*MC_MM_SWITCH\*AGAUSS\(0,1\.0,1\)/sqrt\(l\*w\*mult\)\}$}
    if {![regexp $form [lindex $terms 0] -> name]} {
        error "offset.test: $cell mismatch is not of the form slope / sqrt(l*w*mult): [lindex $terms 0]"
    }
    set global [Slurp [file join $::kit models_global.spice]]
    if {![regexp -line "^\\+\\s*$name\\s*=\\s*(\\S+)" $global -> value] || ![::sweda::bench::finite $value]} {
        error "offset.test: no value of $name in models_global.spice"
    }
    return [list $name $value]
}

# Gate area of a group on one side, in um2
proc Area {group} {
    set size [dict get $::sizes $group]
    return [expr {[dict get $size count] * [dict get $size nf] * [dict get $size w] * [dict get $size l]}]
}

# Transconductance of each group and side at the bench's DC point, in S
proc OperatingPoint {netlist} {
    set lines {op}
    set names {}
    dict for {group entry} $::groups {
        lassign $entry kind
        set model sky130_fd_pr__${kind}_g5v0d10v5
        foreach side {1 2} nets [lrange $entry 1 2] {
            set instances [::sweda::bench::devices $netlist sweda_ota_c2p $kind [lindex $nets 0] [lrange $nets 1 2]]
            if {[llength $instances] != [dict get $::sizes $group count]} {
                error "offset.test: $group side $side has [llength $instances] instances, sizes.tcl gives [dict get $::sizes $group count]"
            }
            set terms {}
            foreach instance $instances {
                lappend terms "@m.xdut.$instance.m$model\[gm\]"
            }
            lappend lines "let ${group}_${side}_gm = [join $terms { + }]"
            lappend names ${group}_${side}_gm
        }
    }
    lappend lines "print [join $names]"
    set body [join [list [::sweda::bench::dut c2p] [::sweda::bench::sources $::spec] \
        [::sweda::bench::phases phi2] \
        [::sweda::bench::servo [dict get $::spec vicm] 1000] \
        [::sweda::bench::ideal_cmfb [dict get $::spec vcm] inductor]] \n]
    set deck [::sweda::bench::deck "offset.test: servoed operating point" $body [join $lines \n]]
    return [::sweda::bench::run point $deck $names]
}

# Offsets of the bench runs, seed by seed, in mV
proc OffsetSamples {runs} {
    set offsets {}
    dict for {seed figures} $runs {
        if {![dict exists $figures offset_mv]} {
            error "offset.test: seed $seed printed no offset_mv"
        }
        set value [dict get $figures offset_mv]
        if {![::sweda::bench::finite $value]} {
            error "offset.test: seed $seed printed offset_mv '$value', not a number"
        }
        lappend offsets $value
    }
    return $offsets
}

# Sample mean and standard deviation
proc Spread {values} {
    set count [llength $values]
    if {$count < 2} {
        error "offset.test: $count samples give no sigma"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    return [list $mean [expr {sqrt($squares / ($count - 1))}]]
}

# Run the offset bench per seed
puts "offset.test: running the offset bench at tt, seeds [lindex $seeds 0] to [lindex $seeds end]"
set started [clock milliseconds]
set runs {}
foreach seed $seeds {
    bench_env offset_sample_$seed $sizes_path tt 27 $seed
    dict set runs $seed [bench_figures benches/offset.tcl c2p]
}
set offsets [OffsetSamples $runs]
lassign [Spread $offsets] mean sigma
puts "offset.test: [llength $offsets] samples in [format %.1f [expr {([clock milliseconds] - $started) / 1e3}]] s,\
    mean [format %.3f $mean] mV, sigma [format %.3f $sigma] mV"

# Read the kit's matching slopes
set slopes {}
foreach kind {nfet pfet} {
    lassign [KitSlope $kind] name value
    dict set slopes $kind $value
    puts "offset.test: $kind threshold $name = $value V um over sqrt(l*w*mult), no current-factor term"
}

# Take the gm of each group at the nominal DC point
puts "offset.test: nominal operating point at tt"
bench_env offset_point $sizes_path
set point [OperatingPoint $::env(SIGNOFF_NETLIST)]

# Refer each group's threshold difference to the input
#
# A threshold difference between the two sides of a group puts gm times
# it on the fold or output nodes, which the pair matches with its own gm
# times the input offset. Each side's instances are in parallel, so their
# draws average over the side's whole gate area.
set pair_gm [expr {([dict get $point pair_1_gm] + [dict get $point pair_2_gm]) / 2.0}]
set variance 0.0
set parts {}
dict for {group entry} $groups {
    set kind [lindex $entry 0]
    set gm [expr {([dict get $point ${group}_1_gm] + [dict get $point ${group}_2_gm]) / 2.0}]
    set threshold [expr {sqrt(2.0) * [dict get $slopes $kind] / sqrt([Area $group]) * 1e3}]
    set referred [expr {$threshold * $gm / $pair_gm}]
    dict set parts $group [list [Area $group] [expr {$gm * 1e6}] $threshold $referred]
    set variance [expr {$variance + $referred ** 2}]
}
set estimate [expr {sqrt($variance)}]
dict for {group part} $parts {
    lassign $part area gm threshold referred
    puts "offset.test: $group [format %.1f $area] um2 a side, gm [format %.1f $gm] uS,\
        dVT sigma [format %.3f $threshold] mV, [format %.3f $referred] mV at the input,\
        [format %.1f [expr {100.0 * $referred ** 2 / $variance}]]% of the variance"
}
puts "offset.test: offset sigma bench [format %.3f $sigma] mV, Pelgrom estimate [format %.3f $estimate] mV"

test offset-samples-missing {a run without an offset_mv line fails the collection} -body {
    OffsetSamples {1 {offset_mv 1.5} 2 {vout_mv 0.002}}
} -returnCodes error -result {offset.test: seed 2 printed no offset_mv}

test offset-samples-garbled {a non-number offset_mv fails the collection} -body {
    OffsetSamples {1 {offset_mv 1.5} 2 {offset_mv 1.2.3}}
} -returnCodes error -result {offset.test: seed 2 printed offset_mv '1.2.3', not a number}

test offset-samples-nan {a nan offset_mv fails the collection} -body {
    OffsetSamples {1 {offset_mv nan}}
} -returnCodes error -result {offset.test: seed 1 printed offset_mv 'nan', not a number}

test offset-samples-empty {a bench that printed nothing fails the collection} -body {
    OffsetSamples {1 {}}
} -returnCodes error -result {offset.test: seed 1 printed no offset_mv}

test offset-spread-one {one sample gives no sigma} -body {
    Spread {1.5}
} -returnCodes error -result {offset.test: 1 samples give no sigma}

test offset-sigma {bench offset sigma within a factor of 1.5 of the Pelgrom estimate} -body {
    set ratio [expr {$sigma / $estimate}]
    expr {$ratio > 1 / 1.5 && $ratio < 1.5}
} -result 1

cleanupTests
