# Study of the integrator phases (review m-3): each OTA's loop gain in
# each phase of the modulator, and each OTA's settling in each phase from
# a transient of the whole modulator. Not a sign-off bench: make
# study-phases runs it at tt on the netlist of the last modulator
# sign-off's density run.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib sweda bench.tcl]
source [file join $root lib sweda integrator.tcl]
source [file join $root lib sweda modulator.tcl]
source [file join $root lib sweda density.tcl]
source [file join $root lib sweda phases.tcl]
namespace import ::sweda::bench::*

set spec [spec c2p]
set modulator [::sweda::integrator::modulator_spec]
set vref [::sweda::integrator::vref]
set period [expr {1e9 / [dict get $modulator fs_hz]}]
set vcm [dict get $spec vcm]
set vicm [dict get $spec vicm]
set ibias [dict get $spec ibias_ua]

set channel [open [file join $root cells sweda_dsm.spice] r]
set body [::sweda::phases::flat_body [read $channel] sweda_dsm]
close $channel

# Loop gain of each OTA in each phase
foreach stage {1 2} {
    foreach phase {1 2} {
        set name loop_ota${stage}_phase$phase
        set figures [run $name [::sweda::phases::loop_deck $body $stage $phase $vcm $vicm $vref $ibias] \
            {crossover_hz pm_deg gain_db}]
        figure ota${stage}_phase${phase}_crossover_mhz [expr {[dict get $figures crossover_hz] / 1e6}]
        figure ota${stage}_phase${phase}_pm_deg [dict get $figures pm_deg]
        figure ota${stage}_phase${phase}_loop_db [dict get $figures gain_db]
    }
}

# Settling: the modulator from reset over its start-up cycles and some
# more, at a 0.5 ns maximum step and reltol 1e-5, so that the transient's
# own error stays under the residues read. The phases of cycles 68 to 99
# are read, from each phase's start (PHI1 or PHI2 rising through half the
# supply) to the instant its right-plate switch starts to open (the same
# falling through 99.9% of it).
set plan [::sweda::density::plan $modulator]
dict set plan counted 32
dict set plan last [expr {[dict get $plan first] + 32}]
set text [::sweda::density::modulator_deck $plan $period $vcm $vicm $vref $ibias 0.5 \
    {v(xdsm.phi1) v(xdsm.phi2)} {"option reltol=1e-5"}]
run settle $text {}
set traces [::sweda::modulator::traces [file join [setting DIR] density.txt] {bit u1 u2 phi1 phi2}]
set vdd [setting VDD]
set half [expr {$vdd / 2.0}]
set first [expr {[dict get $plan first] * $period * 1e-9}]
set last [expr {[dict get $plan last] * $period * 1e-9}]
foreach phase {1 2} {
    set rises [::sweda::modulator::crossings [dict get $traces phi$phase] $half rise]
    set falls [::sweda::modulator::crossings [dict get $traces phi$phase] \
        [expr {$::sweda::phases::open_share * $vdd}] fall]
    foreach stage {1 2} {
        set results {}
        foreach start $rises {
            if {$start < $first || $start > $last} {
                continue
            }
            set stop {}
            foreach fall $falls {
                if {$fall > $start} {
                    set stop $fall
                    break
                }
            }
            if {$stop eq {} || $stop > $last} {
                continue
            }
            lappend results [::sweda::phases::settling [dict get $traces u$stage] $start $stop 20e-9]
        }
        set count [llength $results]
        if {$count < 16} {
            error "phases: only $count phases $phase of OTA $stage in the read cycles"
        }
        set worst [::sweda::phases::worst $results]
        puts "phases: OTA $stage, phase $phase: $count phases read"
        figure ota${stage}_phase${phase}_excursion_v [dict get $worst excursion]
        foreach band $::sweda::phases::bands {
            set digits [expr {int(round(-log10($band)))}]
            figure ota${stage}_phase${phase}_settle_e${digits}_ns [expr {[dict get $worst settle_$band] * 1e9}]
        }
        figure ota${stage}_phase${phase}_residue_bound [dict get $worst bound]
    }
}
