# Sizer and prediction tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib sweda netlist.tcl]
source [file join $root lib sweda tables.tcl]
source [file join $root lib sweda sizer.tcl]
source [file join $root lib sweda predict.tcl]

set spec [source [file join $root specs ota_c2p.tcl]]
set limits_path [file join $root build budget ota_limits.tcl]
set folder [file join $root build ota c2p]
foreach path [list $limits_path [file join $folder sizes.tcl] [file join $folder predicted.csv]] {
    if {![file exists $path]} {
        error "sizer.test: no $path; make budget size writes it"
    }
}
set limits [source $limits_path]
set sizes [source [file join $folder sizes.tcl]]
set scratch [file join $root build tests sizer]
file delete -force $scratch
file mkdir $scratch

proc Near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance * abs($b)}
}

# Sizer error text of a call
proc Fails {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

# Worst-corner pick

test worst-min-orders {the least of two unequal values, in both orders} -body {
    list [::sweda::sizer::worst {ss_hot 1.0 ff_cold 2.0} min] [::sweda::sizer::worst {ff_cold 2.0 ss_hot 1.0} min]
} -result {{ss_hot 1.0} {ss_hot 1.0}}

test worst-max-orders {the greatest of two unequal values, in both orders} -body {
    list [::sweda::sizer::worst {ss_hot 1.0 ff_cold 2.0} max] [::sweda::sizer::worst {ff_cold 2.0 ss_hot 1.0} max]
} -result {{ff_cold 2.0} {ff_cold 2.0}}

test worst-tie {a tie keeps the first corner} -body {
    ::sweda::sizer::worst {tt 3 ss_hot 3} min
} -result {tt 3}

test worst-garbled {a word, an empty list and a bad sense fail} -body {
    list [Fails {::sweda::sizer::worst {tt 1 ss_hot high} min}] [Fails {::sweda::sizer::worst {} min}] \
        [Fails {::sweda::sizer::worst {tt 1} least}]
} -result {{sizer: corner ss_hot 'high' is not a number} {sizer: no corner values to pick from} {sizer: sense 'least' is not min or max}}

# Spec and limits

test spec-missing-key {a spec without ugf_mhz fails naming the key} -body {
    Fails {::sweda::sizer::read_spec [dict remove $spec ugf_mhz]}
} -result {sizer: the spec has no key ugf_mhz}

test spec-garbled {a word for the load fails naming the key} -body {
    Fails {::sweda::sizer::read_spec [dict replace $spec cl_pf two]}
} -result {sizer: spec cl_pf 'two' is not a number}

test spec-swing-rails {a swing wider than the rails fails naming swing_vpp} -body {
    Fails {::sweda::sizer::read_spec [dict replace $spec swing_vpp 6.7]}
} -result {sizer: spec swing_vpp '6.7' does not fit between the rails around vcm 1.65}

test limits-missing {limits without noise_low_hz fail naming the key} -body {
    Fails {::sweda::sizer::read_limits [dict remove $limits noise_low_hz]}
} -result {sizer: the OTA limits have no key noise_low_hz}

test targets-stricter {each target is the stricter of spec row and budget limit} -body {
    set targets [::sweda::sizer::targets [dict replace $spec gain_db 40] $limits]
    list [dict get $targets gain_db] [dict get $targets ugf_mhz]
} -result {47.78 20}

test size-ugf-current {a UGF that needs more current than the tail gives fails naming ugf_mhz} -body {
    string match "sizer: ugf_mhz: 200 MHz needs gm/ID*more current than current_ua*" \
        [Fails {::sweda::sizer::size [dict replace $spec ugf_mhz 200] $limits}]
} -result 1

test size-slew-current {a slew rate that needs more than current_ua fails naming it} -body {
    Fails {::sweda::sizer::size [dict replace $spec slew_vus 60] $limits}
} -result {sizer: current_ua: slew_vus 60 needs a tail of 160 uA and 400 uA in all, over 300}

test command-writes-nothing {sweda size with a missing key fails and writes nothing} -body {
    set bad [file join $scratch bad_spec.tcl]
    set channel [open $bad w]
    puts $channel [list dict create {*}[dict remove $spec gain_db]]
    close $channel
    set out [file join $scratch out]
    set status [catch {exec tclsh [file join $root bin sweda] size -limits $limits_path $bad $out 2>@1} output]
    list $status [regsub {\nchild process exited abnormally$} $output {}] [file exists $out]
} -result {1 {sweda: sizer: the spec has no key gain_db} 0}

# Predictions against hand calculations from the tables

set row [::sweda::predict::read_row [file join $folder predicted.csv] tt]

test hand-gm {predicted pair gm at tt within 5% of gm/ID times ID from the table} -body {
    set side [expr {[dict get $row tail_ua] / 2.0}]
    set width [expr {[dict get $sizes pair w] * [dict get $sizes pair nf] * [dict get $sizes pair count]}]
    set gm_id [::sweda::tables::lookup pfet_g5v0d10v5 tt gm_id \
        [list temp_c 27 l_um [dict get $sizes pair l] vds_v 2.0 id_w_ua [expr {$side / $width}]]]
    Near [dict get $row pair_gm_us] [expr {$gm_id * $side}] 0.05
} -result 1

test hand-gain {predicted gain at tt within 2 dB of gm (cascode gain x fold resistance || 1/(fs Cs))} -body {
    set branch [dict get $row branch_ua]
    set point [list temp_c 27 l_um [dict get $sizes ncasc l] vds_v [expr {1.65 - [dict get $row fold_v]}] \
        id_w_ua [expr {$branch / ([dict get $sizes ncasc w] * [dict get $sizes ncasc nf])}]]
    set cascode [::sweda::tables::lookup nfet_g5v0d10v5 tt gm_gds $point]
    set sink_point [list temp_c 27 l_um [dict get $sizes sink l] vds_v [dict get $row fold_v] id_w_ua [expr {5.0 / [dict get $sizes sink w]}]]
    set sink_gds [expr {[::sweda::tables::lookup nfet_g5v0d10v5 tt gm_id $sink_point] * 90e-6
        / [::sweda::tables::lookup nfet_g5v0d10v5 tt gm_gds $sink_point]}]
    set ppoint [list temp_c 27 l_um [dict get $sizes pcasc l] vds_v [expr {[dict get $row src_v] - 1.65}] \
        id_w_ua [expr {$branch / ([dict get $sizes pcasc w] * [dict get $sizes pcasc nf])}]]
    set spoint [list temp_c 27 l_um [dict get $sizes psrc l] vds_v [expr {3.3 - [dict get $row src_v]}] \
        id_w_ua [expr {5.0 / [dict get $sizes psrc w]}]]
    set psrc_gds [expr {[::sweda::tables::lookup pfet_g5v0d10v5 tt gm_id $spoint] * $branch * 1e-6
        / [::sweda::tables::lookup pfet_g5v0d10v5 tt gm_gds $spoint]}]
    set down [expr {$cascode / $sink_gds}]
    set up [expr {[::sweda::tables::lookup pfet_g5v0d10v5 tt gm_gds $ppoint] / $psrc_gds}]
    set switched [expr {1.0 / (2.56e6 * (2e-15 * 25 + 10e-15))}]
    set gain [expr {20 * log10([dict get $row gm_us] * 1e-6 / (1.0 / $down + 1.0 / $up + 1.0 / $switched))}]
    expr {abs($gain - [dict get $row gain_db]) < 2.0}
} -result 1

# Prediction errors

set predicted {gm_us 100 ugf_mhz 40 vgs_ibias_v 1.0 vsg_vbp_v 1.4 vgs_cmfb_v 1.1 vgs_vcn_v 1.6 vsg_vcp_v 1.7}

test errors-magnitudes {gm and UGF errors are magnitudes of the simulated value} -body {
    set errors [::sweda::predict::errors $predicted [dict replace $predicted gm_us 125 ugf_mhz 32]]
    list [dict get $errors gm_err_pct] [dict get $errors ugf_err_pct]
} -result {20.0 25.0}

test errors-worst-orders {the larger VGS error is taken, in both orders} -body {
    set a [::sweda::predict::errors $predicted [dict replace $predicted vgs_ibias_v 1.02 vgs_vcn_v 1.55]]
    set b [::sweda::predict::errors $predicted [dict replace $predicted vgs_ibias_v 1.05 vgs_vcn_v 1.58]]
    list [format %.1f [dict get $a vgs_err_mv]] [dict get $a vgs_worst_net] \
        [format %.1f [dict get $b vgs_err_mv]] [dict get $b vgs_worst_net]
} -result {50.0 vcn 50.0 ibias}

test errors-missing {a missing or garbled simulated value fails} -body {
    list [Fails {::sweda::predict::errors $predicted [dict remove $predicted vsg_vcp_v]}] \
        [Fails {::sweda::predict::errors $predicted [dict replace $predicted gm_us nan]}] \
        [Fails {::sweda::predict::errors $predicted [dict replace $predicted ugf_mhz 0]}]
} -result {{predict: no simulated number vsg_vcp_v} {predict: no simulated number gm_us} {predict: simulated ugf_mhz '0' is not above 0}}

# Predictions file

proc Csv {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

set header "corner,process,temp_c,gm_us,ugf_mhz,vgs_ibias_v,vsg_vbp_v,vgs_cmfb_v,vgs_vcn_v,vsg_vcp_v\n"

test read-row {the row of a corner reads as numbers} -body {
    dict get [::sweda::predict::read_row [Csv good.csv "# made\n${header}tt,tt,27,500,35,1.2,1.4,1.2,1.6,1.7\n"] tt] gm_us
} -result 500

test read-row-faults {a missing file, corner or column and a garbled value fail} -body {
    list [Fails {::sweda::predict::read_row [file join $scratch none.csv] tt}] \
        [Fails {::sweda::predict::read_row [Csv a.csv "${header}tt,tt,27,500,35,1.2,1.4,1.2,1.6,1.7\n"] ss_hot}] \
        [Fails {::sweda::predict::read_row [Csv b.csv "corner,gm_us\ntt,500\n"] tt}] \
        [Fails {::sweda::predict::read_row [Csv c.csv "${header}tt,tt,27,5OO,35,1.2,1.4,1.2,1.6,1.7\n"] tt}] \
        [Fails {::sweda::predict::read_row [Csv d.csv "${header}tt,tt,27,500\n"] tt}]
} -match glob -result {{predict: no predictions file *none.csv (make size writes it)} {predict: * has no row for corner ss_hot} {predict: * has no column ugf_mhz} {predict: *, corner tt: gm_us '5OO' is not a number} {predict: * has a line of 4 fields under a header of 10: tt,tt,27,500}}

cleanupTests
