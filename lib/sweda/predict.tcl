# Predicted against simulated figures

package require csv

namespace eval ::sweda::predict {
    namespace export read_row errors gates

    # Gate nets of the rail-sourced devices: predicted column, and the
    # devices that share the net
    variable gates {
        ibias {vgs_ibias_v {sink bias_n bias_nm}}
        vbp   {vsg_vbp_v {tail psrc bias_p bias_pm}}
        cmfb  {vgs_cmfb_v {sink_cmfb}}
        vcn   {vgs_vcn_v {bias_cn}}
        vcp   {vsg_vcp_v {bias_cp}}
    }
}

proc ::sweda::predict::gates {} {
    variable gates
    return $gates
}

proc ::sweda::predict::Number {value} {
    return [expr {[string is double -strict $value] && $value == $value && abs($value) != Inf}]
}

# Row of predicted.csv for one corner, as a dict of numbers
proc ::sweda::predict::read_row {path corner} {
    variable gates
    if {![file exists $path]} {
        error "predict: no predictions file $path (make size writes it)"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set header {}
    set row {}
    foreach line [split $text \n] {
        if {[string trim $line] eq "" || [string match "#*" $line]} {
            continue
        }
        set fields [::csv::split $line]
        if {$header eq {}} {
            set header $fields
            if {[lindex $header 0] ne "corner"} {
                error "predict: $path has no header line starting with corner"
            }
            continue
        }
        if {[llength $fields] != [llength $header]} {
            error "predict: $path has a line of [llength $fields] fields under a header of [llength $header]: $line"
        }
        if {[lindex $fields 0] eq $corner} {
            if {$row ne {}} {
                error "predict: $path has two rows for corner $corner"
            }
            foreach key $header value $fields {
                dict set row $key $value
            }
        }
    }
    if {$header eq {}} {
        error "predict: $path holds no table"
    }
    if {$row eq {}} {
        error "predict: $path has no row for corner $corner"
    }
    set needed {gm_us ugf_mhz}
    dict for {net gate} $gates {
        lappend needed [lindex $gate 0]
    }
    foreach key $needed {
        if {![dict exists $row $key]} {
            error "predict: $path has no column $key"
        }
        if {![Number [dict get $row $key]]} {
            error "predict: $path, corner $corner: $key '[dict get $row $key]' is not a number"
        }
    }
    return $row
}

# Errors of a prediction against a simulation
#
# simulated holds gm_us, ugf_mhz and the gate voltage of each net, VGS
# or VSG as the predicted column names it. The result holds gm_err_pct
# and ugf_err_pct as magnitudes, vgs_err_mv (the largest over the nets),
# the net that set it, and the error of each net with its sign.
proc ::sweda::predict::errors {predicted simulated} {
    variable gates
    set result {}
    foreach {figure key} {gm gm_us ugf ugf_mhz} {
        foreach {what set} [list predicted $predicted simulated $simulated] {
            if {![dict exists $set $key] || ![Number [dict get $set $key]]} {
                error "predict: no $what number $key"
            }
        }
        set seen [dict get $simulated $key]
        if {!($seen > 0)} {
            error "predict: simulated $key '$seen' is not above 0"
        }
        dict set result ${figure}_err_pct [expr {100.0 * abs([dict get $predicted $key] - $seen) / $seen}]
    }
    set worst {}
    dict for {net gate} $gates {
        set key [lindex $gate 0]
        foreach {what set} [list predicted $predicted simulated $simulated] {
            if {![dict exists $set $key] || ![Number [dict get $set $key]]} {
                error "predict: no $what number $key"
            }
        }
        set error [expr {1000.0 * ([dict get $predicted $key] - [dict get $simulated $key])}]
        dict set result err_${net}_mv $error
        if {$worst eq {} || abs($error) > abs([lindex $worst 1])} {
            set worst [list $net $error]
        }
    }
    dict set result vgs_err_mv [expr {abs([lindex $worst 1])}]
    dict set result vgs_worst_net [lindex $worst 0]
    return $result
}

package provide sweda::predict 0.1
