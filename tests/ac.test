# AC bench against a hand calculation

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests benchenv.tcl]
source [file join $root lib sweda bench.tcl]

set sizes_path [file join $root build ota c2p sizes.tcl]
if {![file exists $sizes_path]} {
    error "ac.test: no $sizes_path; make size writes it"
}
set sizes [source $sizes_path]
set spec [source [file join $root specs ota_c2p.tcl]]

# Instances of a group on each side
proc Count {group} {
    return [dict get $::sizes [regsub {_[12]$} $group {}] count]
}

# Operating point of the bench's open-loop deck, device by device
proc OperatingPoint {folder cm} {
    set devices {}
    foreach {group kind} {pair_2 p sink_1 n sink_cmfb_1 n ncasc_1 n pcasc_1 p psrc_1 p} {
        lappend devices $group $kind [Count $group]
    }
    set lines {}
    set names {}
    foreach {group kind count} $devices {
        set model [expr {$kind eq "n" ? "sky130_fd_pr__nfet_g5v0d10v5" : "sky130_fd_pr__pfet_g5v0d10v5"}]
        foreach quantity {gm gds gmbs} {
            set key ${group}_$quantity
            lappend lines "let $key = @m.xdut.xm_${group}_1.m$model\[$quantity\]"
            lappend names $key
        }
    }
    set spec $::spec
    set body [join [list [::sweda::bench::dut c2p] [::sweda::bench::sources $spec] \
        [::sweda::bench::phases phi2] \
        "Vinp inp 0 dc [dict get $spec vicm]\nVinn inn 0 dc [dict get $spec vicm]" \
        [::sweda::bench::ideal_cmfb $cm inductor]] \n]
    set control "op\n[join $lines \n]\nprint [join $names]"
    return [::sweda::bench::run handop [::sweda::bench::deck "hand op" $body $control] $names]
}

# Hand calculation of gain and UGF
proc Hand {op rsc} {
    set gm [expr {[Count pair_2] * [dict get $op pair_2_gm]}]
    set fold [expr {[Count sink_1] * [dict get $op sink_1_gds] + [Count sink_cmfb_1] * [dict get $op sink_cmfb_1_gds]
        + [Count pair_2] * [dict get $op pair_2_gds]}]
    set r6 [expr {1.0 / [dict get $op ncasc_1_gds]}]
    set down [expr {$r6 + (1.0 + ([dict get $op ncasc_1_gm] + [dict get $op ncasc_1_gmbs]) * $r6) / $fold}]
    set r8 [expr {1.0 / [dict get $op pcasc_1_gds]}]
    set source [expr {1.0 / ([Count psrc_1] * [dict get $op psrc_1_gds])}]
    set up [expr {$r8 + $source * (1.0 + [dict get $op pcasc_1_gm] * $r8)}]
    set rout [expr {1.0 / (1.0 / $up + 1.0 / $down + 1.0 / $rsc)}]

    # Load: bench capacitor and both MIM capacitors at 2 fF/um2
    set mim [expr {2e-15 * ([dict get $::sizes c_sense w] * [dict get $::sizes c_sense l]
                         + [dict get $::sizes c_switch w] * [dict get $::sizes c_switch l])}]
    set load [expr {[dict get $::spec cl_pf] * 1e-12 + $mim}]
    return [dict create \
        gain_db [expr {20 * log10($gm * $rout)}] \
        ugf_mhz [expr {$gm / (2 * acos(-1) * $load) / 1e6}]]
}

puts "ac.test: running the ac bench at tt"
set folder [bench_env ac_hand $sizes_path]
set bench [bench_figures benches/ac.tcl c2p]
set hand [Hand [OperatingPoint $folder [dict get $bench cm_clocked_v]] [expr {[dict get $bench rsc_mohm] * 1e6}]]
puts "ac.test: bench [dict get $bench gain_db] dB [dict get $bench ugf_mhz] MHz, hand [format %.2f [dict get $hand gain_db]] dB [format %.2f [dict get $hand ugf_mhz]] MHz"

# Factor of 2 is 6 dB of gain and 100% of UGF
test ac-hand-gain {bench gain within 2 dB of gm times output resistance} -body {
    expr {abs([dict get $bench gain_db] - [dict get $hand gain_db]) < 2.0}
} -result 1

test ac-hand-ugf {bench UGF within 15% of gm over 2 pi CL} -body {
    set ratio [expr {[dict get $bench ugf_mhz] / [dict get $hand ugf_mhz]}]
    expr {$ratio > 0.85 && $ratio < 1.15}
} -result 1

test ac-switched-resistance {switched load is 1/(fs C) of the drawn switched MIM within 25%} -body {
    set drawn [expr {2e-15 * [dict get $sizes c_switch w] * [dict get $sizes c_switch l]}]
    set expected [expr {1.0 / ([dict get $spec fs_mhz] * 1e6 * $drawn) / 1e6}]
    set ratio [expr {[dict get $bench rsc_mohm] / $expected}]
    expr {$ratio > 0.75 && $ratio < 1.25}
} -result 1

# Open-loop gain of a clocked transient
#
# Two copies of the block, one with +vid and one with -vid, run with the
# CMFB clocked from the ideal CMFB's point. The differential outputs are
# sampled in the gap after each phase 1 once the switched-capacitor load has
# taken over.
proc ClockedGain {spec vid cycles} {
    set vicm [dict get $spec vicm]
    set period [::sweda::bench::period $spec]
    set lines [list [::sweda::bench::clocks $spec] "Vdd vdd 0 {vdd}" \
        "Vcm vcm 0 dc [dict get $spec vcm]" \
        "Vrelease release 0 pwl(0 1 1n 1 2n 0)" \
        ".model release_switch sw(vt=0.5 vh=0.1 ron=1 roff=1e14)"]
    foreach copy {a b} sign {1 -1} {
        set half [expr {$sign * $vid / 2.0}]
        lappend lines \
            "X$copy vdd 0 inp$copy inn$copy outp$copy outn$copy ibias$copy vcm phi1 phi1b phi2 phi2b cmfb$copy sweda_ota_c2p" \
            "Ib$copy vdd ibias$copy [dict get $spec ibias_ua]u" \
            "Vinp$copy inp$copy 0 [expr {$vicm + $half}]" \
            "Vinn$copy inn$copy 0 [expr {$vicm - $half}]" \
            "Cp$copy outp$copy 0 [dict get $spec cl_pf]p" \
            "Cn$copy outn$copy 0 [dict get $spec cl_pf]p" \
            "E$copy ideal$copy 0 vol={v(ibias$copy) + 100 * ((v(outp$copy) + v(outn$copy)) / 2 - [dict get $spec vcm])}" \
            "S$copy ideal$copy cmfb$copy release 0 release_switch"
    }
    set control "tran 1n [expr {$cycles * $period}]n\nlet vod = (v(outpa) - v(outna)) - (v(outpb) - v(outnb))\nwrdata vod.txt vod"
    ::sweda::bench::run clocked [::sweda::bench::deck "clocked open loop" [join $lines \n] $control] {}
    set points [::sweda::bench::samples [file join [::sweda::bench::setting DIR] vod.txt]]
    set early [::sweda::bench::phase_mean $points $period [expr {$cycles - 32}] [expr {$cycles - 16}]]
    set late [::sweda::bench::phase_mean $points $period [expr {$cycles - 16}] $cycles]
    return [list [expr {20 * log10(abs($late) / (2 * $vid))}] [expr {abs($late - $early) / abs($late)}]]
}

puts "ac.test: clocked open-loop transient at tt"
lassign [ClockedGain $spec 0.2e-3 192] clocked drift
puts "ac.test: clocked gain [format %.2f $clocked] dB, last-block drift [format %.2g $drift]"

test ac-clocked-settled {clocked output settled between the last two blocks} -body {
    expr {$drift < 0.01}
} -result 1

test ac-clocked-gain {bench gain with 1/(fs Cs) within 1 dB of the clocked transient} -body {
    expr {abs([dict get $bench gain_db] - $clocked) < 1.0}
} -result 1

cleanupTests
