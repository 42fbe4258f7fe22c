# Swing bench against the output stack limits

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests benchenv.tcl]
source [file join $root lib sweda bench.tcl]

set sizes_path [file join $root build ota c2p sizes.tcl]
if {![file exists $sizes_path]} {
    error "swing.test: no $sizes_path; make size writes it"
}
set spec [source [file join $root specs ota_c2p.tcl]]
set vicm [dict get $spec vicm]
set vdd 3.3

# Bench figure as a number
proc Figure {figures key} {
    if {![dict exists $figures $key]} {
        error "swing.test: the bench printed no $key"
    }
    set value [dict get $figures $key]
    if {![::sweda::bench::finite $value]} {
        error "swing.test: the bench figure $key is not a number: '$value'"
    }
    return $value
}

# Output stack of one side, as role and instance names
proc Stack {path side} {
    set out out$side
    set devices {}
    foreach {role kind gate terminals} [list \
            sink nfet IBIAS [list fold$side VSS] \
            sink_cmfb nfet CMFB [list fold$side VSS] \
            ncasc nfet VCN [list $out fold$side] \
            pcasc pfet VCP [list $out src$side] \
            psrc pfet VBP [list src$side VDD]] {
        foreach name [::sweda::bench::devices $path sweda_ota_c2p $kind $gate $terminals] {
            lappend devices $role $kind $name
        }
    }
    return $devices
}

# Operating point of both stacks as the swing bench sets it up
#
# Phase 2 is closed, the inputs sit at VICM and the ideal CMFB holds the
# outputs at the bench's clocked common mode. Returns the node voltages and
# the largest vdsat of each role on each side.
proc StackPoint {vocm} {
    set path $::env(SIGNOFF_NETLIST)
    set body [join [list [::sweda::bench::dut c2p] [::sweda::bench::sources $::spec] \
        [::sweda::bench::phases phi2] \
        "Vinp inp 0 dc $::vicm\nVinn inn 0 dc $::vicm" \
        [::sweda::bench::ideal_cmfb $vocm inductor]] \n]
    set control [list [::sweda::bench::precise] op]
    set expected {}
    set roles {}
    foreach side {p n} {
        lappend control "let v_out$side = v(out$side)"
        lappend expected v_out$side
        foreach node [list fold$side src$side] {
            lappend control "let v_$node = v(xdut.$node)"
            lappend expected v_$node
        }
        foreach {role kind name} [Stack $path $side] {
            set key ${side}_$name
            lappend control "let vdsat_$key = abs(@m.xdut.$name.msky130_fd_pr__${kind}_g5v0d10v5\[vdsat\])"
            lappend expected vdsat_$key
            dict lappend roles $side $role $key
        }
    }
    lappend control "print [join $expected]"
    set deck [::sweda::bench::deck "swing.test: output stacks at the operating point" $body [join $control \n]]
    set figures [::sweda::bench::run stack $deck $expected]

    set point {}
    foreach side {p n} {
        foreach node [list out$side fold$side src$side] {
            dict set point $side $node [dict get $figures v_$node]
        }
        foreach {role key} [dict get $roles $side] {
            set vdsat [dict get $figures vdsat_$key]
            if {![dict exists $point $side $role] || $vdsat > [dict get $point $side $role]} {
                dict set point $side $role $vdsat
            }
        }
    }
    return $point
}

# Output range of one side with the whole stack saturated
#
# The fold node stays where the NMOS cascode's gate holds it until the
# cascode leaves saturation, so the low end is the fold node, or the sink's
# vdsat if higher, plus the cascode's vdsat. The high end mirrors it.
proc Range {point side} {
    set stack [dict get $point $side]
    set sink [expr {max([dict get $stack sink], [dict get $stack sink_cmfb])}]
    set low [expr {max([dict get $stack fold$side], $sink) + [dict get $stack ncasc]}]
    set high [expr {min([dict get $stack src$side], $::vdd - [dict get $stack psrc]) - [dict get $stack pcasc]}]
    return [list $low $high]
}

# Per-side excursion of a polarity: one output rises, the other falls
proc Excursion {point rising falling} {
    set high [lindex [Range $point $rising] 1]
    set low [lindex [Range $point $falling] 0]
    return [expr {min($high - [dict get $point $rising out$rising], [dict get $point $falling out$falling] - $low)}]
}

# Band of a per-side excursion from the bench about the hand limit, in V
#
# The gain falls before the binding cascode reaches its knee, because the
# model's output conductance rises as VDS nears vdsat, and it collapses
# within tens of mV past the knee, where the cascode is in triode. With the
# centre gain some 9 dB over the row, the 60 dB point is taken to lie from
# 0.10 V inside to 0.05 V outside the knee on each side. Half or twice the
# swing is 0.45 V or more off.
proc InBand {bench hand} {
    set offset [expr {$bench - $hand}]
    return [expr {$offset > -0.10 && $offset < 0.05}]
}

# Run the swing bench
puts "swing.test: running the swing bench at tt"
bench_env swing_bench $sizes_path
set started [clock milliseconds]
set bench [bench_figures benches/swing.tcl c2p]
puts "swing.test: bench swing [dict get $bench swing_vpp] Vpp, edges [dict get $bench edge_plus_v] and\
    [dict get $bench edge_minus_v] V, clocked common mode [dict get $bench cm_clocked_v] V,\
    [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]] s"

# Probe the stacks at the clocked common mode
puts "swing.test: output stacks at the operating point"
bench_env swing_stack $sizes_path
set vocm [Figure $bench cm_clocked_v]
set point [StackPoint $vocm]
foreach side {p n} {
    set stack [dict get $point $side]
    lassign [Range $point $side] low high
    puts "swing.test: side $side fold [format %.3f [dict get $stack fold$side]] V, source [format %.3f [dict get $stack src$side]] V,\
        vdsat sink [format %.3f [dict get $stack sink]] cmfb sink [format %.3f [dict get $stack sink_cmfb]]\
        ncasc [format %.3f [dict get $stack ncasc]] pcasc [format %.3f [dict get $stack pcasc]] psrc [format %.3f [dict get $stack psrc]] V,\
        output [format %.3f $low] to [format %.3f $high] V"
}

# Derive the hand swing from the stack limits
set plus [Excursion $point p n]
set minus [Excursion $point n p]
set hand [expr {4.0 * min($plus, $minus)}]
puts "swing.test: per-side excursion [format %.3f $plus] V for +Vd, [format %.3f $minus] V for -Vd,\
    hand swing [format %.3f $hand] Vpp, bench [dict get $bench swing_vpp] Vpp"

test swing-stack-saturated {every output stack device is saturated at the operating point} -body {
    set margins {}
    foreach side {p n} {
        set stack [dict get $point $side]
        set out [dict get $stack out$side]
        set fold [dict get $stack fold$side]
        set source [dict get $stack src$side]
        lappend margins \
            [expr {$fold - max([dict get $stack sink], [dict get $stack sink_cmfb]) > 0}] \
            [expr {$out - $fold - [dict get $stack ncasc] > 0}] \
            [expr {$source - $out - [dict get $stack pcasc] > 0}] \
            [expr {$vdd - $source - [dict get $stack psrc] > 0}]
    }
    set margins
} -result {1 1 1 1 1 1 1 1}

test swing-common-mode {the operating point holds the outputs at the clocked common mode within 1 mV} -body {
    lmap side {p n} {expr {abs([dict get $point $side out$side] - $vocm) < 1e-3}}
} -result {1 1}

test swing-hand {swing_vpp is within the band of the hand swing, per side} -body {
    InBand [expr {[Figure $bench swing_vpp] / 4.0}] [expr {$hand / 4.0}]
} -result 1

test swing-edges {each edge is within the band of its own polarity's stack limit} -body {
    list [InBand [expr {[Figure $bench edge_plus_v] / 2.0}] $plus] \
        [InBand [expr {[Figure $bench edge_minus_v] / 2.0}] $minus]
} -result {1 1}

test swing-worse-edge {swing_vpp is twice the smaller edge} -body {
    set smaller [expr {min([Figure $bench edge_plus_v], [Figure $bench edge_minus_v])}]
    expr {abs([Figure $bench swing_vpp] - 2.0 * $smaller) < 1e-4}
} -result 1

test swing-band-factor-two {the band rejects half and twice the bench swing} -body {
    set swing [Figure $bench swing_vpp]
    lmap factor {0.5 2.0} {InBand [expr {$factor * $swing / 4.0}] [expr {$hand / 4.0}]}
} -result {0 0}

test swing-figure-garbled {a missing or garbled bench figure fails} -body {
    set messages {}
    foreach figures {{} {swing_vpp nan} {swing_vpp 3.5V} {swing_vpp {}}} {
        if {[catch {Figure $figures swing_vpp} message]} {
            lappend messages [string match swing.test:* $message]
        } else {
            lappend messages passed
        }
    }
    set messages
} -result {1 1 1 1}

cleanupTests
