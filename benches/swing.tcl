# Output swing bench of the OTA

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib sweda bench.tcl]
namespace import ::sweda::bench::*

set variant [variant swing $argv]
set spec [spec $variant]
set row [dict get $spec gain_db]
set vicm [dict get $spec vicm]

# Clocked output common mode and switched-capacitor load, as in ac
puts "swing: settling the clocked CMFB"
set vocm [clocked_cm swing $variant $spec 96]
puts "swing: measuring the switched-capacitor load"
lassign [switched_load swing $variant $spec $vocm] switched resistance

# Differential output and incremental gain at each input difference
#
# Each input difference VID is set on the two input sources, and one AC
# run at 10 Hz, under the dominant pole, gives the gain around the DC
# point, with the ideal CMFB holding the common mode at the clocked level.
# The DC point's Vd and IBIAS come out of the same run: a probe source
# multiplies each by the DC-free source Vunit (AC 1), so its AC value is
# the DC value of the other factor. Returns {vid vd gain ...}.
proc Measure {name vids} {
    global variant spec vocm resistance vicm
    set body [join [list [dut $variant] [sources $spec] [phases phi2] \
        "Vinp inp 0 dc $vicm ac 0.5\nVinn inn 0 dc $vicm ac -0.5" \
        [ideal_cmfb $vocm inductor] \
        "Rscp outp vcm $resistance" "Rscn outn vcm $resistance" \
        "Vunit unit 0 dc 0 ac 1" \
        "Bvd probe_vd 0 v={(v(outp) - v(outn)) * v(unit)}" \
        "Bbias probe_bias 0 v={v(ibias) * v(unit)}"] \n]
    set control [list [precise]]
    set expected {}
    set index 0
    foreach vid $vids {
        lappend control \
            "alter vinp dc = [expr {$vicm + $vid / 2.0}]" \
            "alter vinn dc = [expr {$vicm - $vid / 2.0}]" \
            "ac lin 1 10 10" \
            "let gain_$index = db(v(outp) - v(outn))" \
            "let vd_$index = real(v(probe_vd))" \
            "let bias_$index = real(v(probe_bias))" \
            "print gain_$index vd_$index bias_$index"
        lappend expected vd_$index bias_$index gain_$index
        incr index
    }
    set figures [run $name [deck "swing: gain against output" $body [join $control \n]] $expected]
    set triples {}
    set index 0
    foreach vid $vids {
        biased swing [dict create bias_v [dict get $figures bias_$index]]
        lappend triples $vid [dict get $figures vd_$index] [dict get $figures gain_$index]
        incr index
    }
    return $triples
}

# Points of one polarity, {vd gain ...} from zero outward, and {vid vd ...}
proc Polarity {triples sense} {
    set chosen {}
    foreach {vid vd gain} $triples {
        if {$sense * $vd >= 0} {
            lappend chosen [list $vid $vd $gain]
        }
    }
    set chosen [lsort -real -index 1 [expr {$sense > 0 ? "-increasing" : "-decreasing"}] $chosen]
    set points {}
    set map {}
    foreach item $chosen {
        lassign $item vid vd gain
        lappend points $vd $gain
        lappend map $vid $vd
    }
    return [list $points $map]
}

# Input difference of the point whose |Vd| is the amplitude given
proc InputAt {map amplitude} {
    foreach {vid vd} $map {
        if {abs($vd) == $amplitude} {
            return $vid
        }
    }
    error "swing: no point at [format %.4f $amplitude] V"
}

# Coarse walk in 0.25 mV of input, then finer inside each bracket
#
# The walk reaches 1.25 mV each way, past the edge at every corner (near
# 1 mV), and is extended by 1.25 mV a polarity until it misses 60 dB,
# three times at most. DC points far past the edge, with the outputs near
# the rails, failed to converge at fs_hot and ff_hot. A bracket is then
# cut in twelve until it spans at most 25 mV of Vd, so the swing is known
# within 0.05 Vpp; three cuts at most.
proc Walk {first last} {
    set vids {}
    for {set k $first} {$k <= $last} {incr k} {
        lappend vids [expr {$k * 0.25e-3}]
    }
    return $vids
}

puts "swing: coarse walk"
set triples [Measure coarse [Walk -5 5]]
set reach {plus 5 minus 5}
foreach extension {1 2 3 4} {
    set short {}
    foreach {sense name} {1 plus -1 minus} {
        lassign [Polarity $triples $sense] points
        if {[catch {swing_edge $points $row} message]} {
            if {![string match "*edge was not reached*" $message]} {
                error $message
            }
            lappend short $sense $name
        }
    }
    if {![llength $short]} {
        break
    }
    if {$extension == 4} {
        error "swing: the gain still holds $row dB at the end of the walk, [join [dict values $short] { and }]"
    }
    set vids {}
    foreach {sense name} $short {
        set from [expr {[dict get $reach $name] + 1}]
        dict set reach $name [expr {$from + 4}]
        foreach vid [Walk $from [expr {$from + 4}]] {
            lappend vids [expr {$sense * $vid}]
        }
    }
    puts "swing: walk extended to [dict get $reach plus] and [dict get $reach minus] steps"
    lappend triples {*}[Measure extend$extension $vids]
}
set edges {}
set brackets {}
foreach {sense name} {1 plus -1 minus} {
    dict set brackets $name [Polarity $triples $sense]
}
foreach cut {1 2 3 4} {
    set finer {}
    foreach {sense name} {1 plus -1 minus} {
        lassign [dict get $brackets $name] points map
        lassign [swing_edge $points $row] pass fail edge
        if {$edge == 0 || abs($fail - $pass) <= 0.025} {
            dict set edges $name [expr {abs($edge)}]
            continue
        }
        if {$cut == 4} {
            error "swing: the $name edge is still bracketed by [format %.3f $pass] and [format %.3f $fail] V after three cuts"
        }
        set low [InputAt $map $pass]
        set high [InputAt $map $fail]
        dict set finer $name [list $low $high]
    }
    if {![dict size $finer]} {
        break
    }
    set vids {}
    dict for {name span} $finer {
        lassign $span low high
        for {set k 0} {$k <= 12} {incr k} {
            lappend vids [expr {$low + ($high - $low) * $k / 12.0}]
        }
    }
    puts "swing: cut $cut of [join [dict keys $finer] { and }]"
    set triples [Measure cut$cut $vids]
    dict for {name span} $finer {
        dict set brackets $name [Polarity $triples [expr {$name eq "plus" ? 1 : -1}]]
    }
}

figure swing_vpp [swing_of [dict get $edges plus] [dict get $edges minus]]
figure edge_plus_v [dict get $edges plus]
figure edge_minus_v [dict get $edges minus]
figure cm_clocked_v $vocm
