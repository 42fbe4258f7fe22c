# Spec figures of two sign-off runs, before and after a cut

# Needs lib/sweda/extract.tcl sourced first

namespace eval ::sweda::compare {
    namespace export figures compare table misses

    # Bars: 0.1 dB on a figure in dB, 0.5% of the first run's value on any
    # other, and on the SNDR the spread of ten runs of the loop bench at tt
    # (make loop-repeat on main 3c698fa, 0.82 dB), because trnoise does not
    # repeat. The idle tone has no recorded spread and is only shown.
    variable bars {db 0.1 share 0.005 spread 0.82}

    # Figures compared: bench, figure and how each is judged
    variable compared {
        ac gain_db db ac ugf_mhz share ac pm_deg share ac cm_clocked_v share
        swing swing_vpp share swing cm_clocked_v share
        slew slew_vus share
        supply current_ua share
        cmfb cm_error_mv share cmfb cm_settle_crossing_cycles share cmfb cm_settle_cycles shown
        startup startup_bias_err_pct share startup startup_cm_err_mv share startup tail_dc_ua share
        predict gm_err_pct share predict ugf_err_pct share predict vgs_err_mv share
        offset offset_mv share
        loop sndr_db spread loop noise_v2 share loop gain_db db loop ugf1_mhz share loop pm1_deg share
        loop ugf2_mhz share loop pm2_deg share loop slew_vus share loop swing_vpp share
        loop ktc_ratio share loop cm_clocked_v share
        idle tone_dbfs shown idle noise_v2 share
    }
}

# Figures of a sign-off run: a dict of bench, run folder and figure
#
# Every run folder of a bench counts: corners, mismatch samples and the
# idle bench's dither settings.
proc ::sweda::compare::figures {folder} {
    variable compared
    set benches {}
    foreach {bench figure kind} $compared {
        if {$bench ni $benches} {
            lappend benches $bench
        }
    }
    return [::sweda::extract::run_figures $folder $benches all]
}

# Rows of the comparison: {bench figure run before after change bar over}
#
# The change is after less before, in dB for a figure in dB and as a share
# of before for any other; a shown figure has no bar. A run folder or a
# figure that one run has and the other lacks fails.
proc ::sweda::compare::compare {before after} {
    variable compared
    variable bars
    set rows {}
    foreach {bench figure kind} $compared {
        foreach {name run other} [list before $before $after after $after $before] {
            if {![dict exists $run $bench]} {
                error "compare: the $name run has no $bench bench"
            }
            foreach folder [dict keys [dict get $run $bench]] {
                if {![dict exists $other $bench $folder]} {
                    error "compare: $bench $folder is in the $name run only"
                }
            }
        }
        foreach folder [lsort -dictionary [dict keys [dict get $before $bench]]] {
            set values {}
            foreach {name run} [list before $before after $after] {
                if {![dict exists $run $bench $folder $figure]} {
                    error "compare: the $name run has no $bench $figure at $folder"
                }
                lappend values [dict get $run $bench $folder $figure]
            }
            lassign $values first second
            if {[InDb $figure] != ($kind in {db spread}) && $kind ne "shown"} {
                error "compare: $bench $figure is judged as '$kind'"
            }
            set change [expr {[InDb $figure] ? $second - $first : [Share $second $first]}]
            set bar [expr {$kind eq "shown" ? "" : [dict get $bars $kind]}]
            set over [expr {$bar ne "" && abs($change) > $bar}]
            lappend rows [list $bench $figure $folder $first $second $change $bar $over]
        }
    }
    return $rows
}

# Change of a value as a share of the first; a first value of zero
# counts any change as infinite
proc ::sweda::compare::Share {value first} {
    if {$first == 0} {
        return [expr {$value == 0 ? 0.0 : Inf}]
    }
    return [expr {($value - $first) / abs($first)}]
}

# Rows over their bars
proc ::sweda::compare::misses {rows} {
    return [lsearch -all -inline -index 7 -exact $rows 1]
}

# Markdown of the comparison: the largest change of each figure against its
# bar, then every row
proc ::sweda::compare::table {rows title} {
    set lines [list "# $title" ""]
    lappend lines "| figure | bar | largest change | at | runs over the bar |" "|---|---|---|---|---|"
    set order {}
    foreach row $rows {
        lassign $row bench figure folder first second change bar over
        set key $bench.$figure
        if {$key ni $order} {
            lappend order $key
            set worst($key) [list 0.0 - 0 $bar]
        }
        lassign $worst($key) largest at count
        if {abs($change) >= abs($largest)} {
            set largest $change
            set at $folder
        }
        set worst($key) [list $largest $at [expr {$count + $over}] $bar]
    }
    foreach key $order {
        lassign $worst($key) largest at count bar
        lappend lines [format "| %s | %s | %s | %s | %d |" $key [Bar $key $bar] [Change $key $largest] $at $count]
    }
    lappend lines "" "| figure | run | before | after | change | over |" "|---|---|---|---|---|---|"
    foreach row $rows {
        lassign $row bench figure folder first second change bar over
        lappend lines [format "| %s | %s | %.6g | %.6g | %s | %s |" $bench.$figure $folder $first $second \
            [Change $bench.$figure $change] [expr {$over ? "over" : ""}]]
    }
    return [join $lines \n]
}

# A figure in dB by its name
proc ::sweda::compare::InDb {figure} {
    return [expr {[string match *_db $figure] || [string match *_dbfs $figure]}]
}

proc ::sweda::compare::Bar {key bar} {
    if {$bar eq ""} {
        return "shown"
    }
    if {[InDb $key]} {
        return [format "%.2f dB" $bar]
    }
    return [format "%.1f%%" [expr {100.0 * $bar}]]
}

proc ::sweda::compare::Change {key change} {
    if {[InDb $key]} {
        return [format "%+.3f dB" $change]
    }
    return [format "%+.3f%%" [expr {100.0 * $change}]]
}

package provide sweda::compare 0.1
