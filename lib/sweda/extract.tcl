# Own extraction: supply pieces merged

namespace eval ::sweda::extract {
    namespace export read_list merge resistance compare write_file run_figures compare_runs compare_table

    # Only these nets may lose their wiring resistance
    variable supplies {VDD VSS}

    # Figures of the netlist comparison: bench, figure, and whether it is
    # judged. The SNDR scatters by about 0.4 dB from run to run, and the
    # own rows are printed beside the judged figures.
    variable compared {
        ac gain_db 1 ac ugf_mhz 1 ac pm_deg 1
        swing swing_vpp 1 slew slew_vus 1 supply current_ua 1
        loop ugf1_mhz 1 loop pm1_deg 1 loop ugf2_mhz 1 loop pm2_deg 1 loop noise_v2 1
        loop sndr_db 0
        cmfb cm_error_mv 0 cmfb cm_settle_cycles 0
        startup startup_bias_err_pct 0 startup startup_cm_err_mv 0
        predict gm_err_pct 0 predict ugf_err_pct 0 predict vgs_err_mv 0
    }

    # Share by which a judged figure may differ from the full RC netlist's
    variable agreement 0.01
}

# Merged-net list: a dict of net to {current_ua drop_mv point}
#
# Each entry gives the largest current the net carries, the drop that this
# current makes across its merged pieces in the hand calculation of
# doc/extraction.md, and the point where that drop is taken. A signal net
# on the list fails.
proc ::sweda::extract::read_list {path} {
    variable supplies
    if {![file exists $path]} {
        error "extract: no merged-net list $path"
    }
    if {[catch {uplevel #0 [list source $path]} list]} {
        error "extract: $path does not read as a Tcl dict: $list"
    }
    if {[catch {dict size $list}] || [dict size $list] == 0} {
        error "extract: $path holds no nets"
    }
    dict for {net entry} $list {
        if {$net ni $supplies} {
            error "extract: $net in $path is a signal net; only the supplies ($supplies) may be merged"
        }
        foreach key {current_ua drop_mv} {
            if {[catch {dict get $entry $key} value] || ![string is double -strict $value] || $value <= 0} {
                error "extract: $net in $path has no positive $key"
            }
        }
        if {[catch {dict get $entry point} point] || [string trim $point] eq ""} {
            error "extract: $net in $path does not say where its drop is taken"
        }
    }
    return $list
}

# Net of a node: the part before the piece suffix (tail__label0xt41 is tail)
proc ::sweda::extract::Net {node} {
    set cut [string first __ $node]
    if {$cut > 0} {
        return [string range $node 0 [expr {$cut - 1}]]
    }
    return $node
}

# Element lines of a netlist with continuation lines joined
proc ::sweda::extract::Lines {text} {
    return [split [regsub -all {\n\+} $text " "] \n]
}

# Merge every piece of the given nets into the net's own node
#
# Returns a dict: text, the merged netlist, and per net the pieces and the
# resistors that went. A resistor or capacitor with both ends on one
# merged net is dropped; every other line keeps its order.
proc ::sweda::extract::merge {text nets} {
    if {![regexp -nocase {(^|\n)\.subckt\s} $text]} {
        error "extract: the netlist holds no .subckt"
    }
    set merged {}
    foreach net $nets {
        dict set merged $net {pieces 0 resistors 0 capacitors 0}
        set canonical([string tolower $net]) $net
    }
    set pieces {}
    set out {}
    foreach line [Lines $text] {
        set fields [regexp -all -inline {\S+} $line]
        set kind [string tolower [string index [lindex $fields 0] 0]]
        if {$kind ni {r c x m d}} {
            lappend out $line
            continue
        }

        # Nodes of a merged net become the net
        set mapped [list [lindex $fields 0]]
        foreach field [lrange $fields 1 end] {
            set key [string tolower [Net $field]]
            if {[string first = $field] < 0 && [info exists canonical($key)]} {
                if {$field ne $canonical($key)} {
                    dict set pieces $field $canonical($key)
                }
                set field $canonical($key)
            }
            lappend mapped $field
        }

        # Elements shorted by the merge
        set net [lindex $mapped 1]
        if {$kind in {r c} && $net eq [lindex $mapped 2] && [dict exists $merged $net]} {
            set count [expr {$kind eq "r" ? "resistors" : "capacitors"}]
            dict set merged $net $count [expr {[dict get $merged $net $count] + 1}]
            continue
        }
        lappend out [join $mapped " "]
    }
    dict for {piece net} $pieces {
        dict set merged $net pieces [expr {[dict get $merged $net pieces] + 1}]
    }
    return [dict create text [join $out \n] merged $merged]
}

# Wiring resistance of each net: a dict of net to {count N ohms SUM}
#
# A resistor whose ends lie on two nets or whose value is not a positive
# number fails, because extraction gives neither.
proc ::sweda::extract::resistance {text} {
    set nets {}
    set subckt 0
    foreach line [Lines $text] {
        set fields [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $fields 0] .subckt]} {
            set subckt 1
            continue
        }
        if {![string match -nocase r* [lindex $fields 0]]} {
            continue
        }
        if {[llength $fields] < 4} {
            error "extract: garbled resistor line: $line"
        }
        lassign $fields name a b value
        if {![string is double -strict $value] || $value <= 0} {
            error "extract: resistor $name has no positive value: $line"
        }
        set net [Net $a]
        if {![string equal -nocase $net [Net $b]]} {
            error "extract: resistor $name joins two nets, $a and $b"
        }
        if {![dict exists $nets $net]} {
            dict set nets $net {count 0 ohms 0.0}
        }
        dict set nets $net count [expr {[dict get $nets $net count] + 1}]
        dict set nets $net ohms [expr {[dict get $nets $net ohms] + $value}]
    }
    if {!$subckt} {
        error "extract: the netlist holds no .subckt"
    }
    return $nets
}

# Nets whose wiring differs between the full and the merged netlist
#
# A merged net must have no resistor left. Every other net keeps its count
# and its summed resistance within the tolerance (a fraction). Returns
# {net reason ...}, empty when the two agree.
proc ::sweda::extract::compare {full merged nets {tolerance 0.01}} {
    set differences {}
    foreach net $nets {
        if {[dict exists $merged $net]} {
            lappend differences $net "[dict get $merged $net count] resistors left on a merged net"
        }
    }
    dict for {net wiring} $full {
        if {$net in $nets} {
            continue
        }
        if {![dict exists $merged $net]} {
            lappend differences $net "no resistor left of [dict get $wiring count]"
            continue
        }
        set count [dict get $merged $net count]
        set ohms [dict get $merged $net ohms]
        if {$count != [dict get $wiring count]} {
            lappend differences $net "$count resistors, not [dict get $wiring count]"
        } elseif {abs($ohms - [dict get $wiring ohms]) > $tolerance * [dict get $wiring ohms]} {
            lappend differences $net "[format %.6g $ohms] Ohm, not [format %.6g [dict get $wiring ohms]]"
        }
    }
    dict for {net wiring} $merged {
        if {![dict exists $full $net]} {
            lappend differences $net "resistors on a net that the full netlist does not wire"
        }
    }
    return $differences
}

# Merge the supplies of a full RC netlist and write the result
#
# The merged netlist is compared net by net with the full one before it is
# written, and any signal net that lost or changed resistance fails.
proc ::sweda::extract::write_file {full_path list_path output} {
    if {![file exists $full_path]} {
        error "extract: no full RC netlist $full_path"
    }
    set list [read_list $list_path]
    set channel [open $full_path r]
    set text [read $channel]
    close $channel

    set result [merge $text [dict keys $list]]
    set merged_text [dict get $result text]
    set differences [compare [resistance $text] [resistance $merged_text] [dict keys $list]]
    if {[llength $differences]} {
        set lines {}
        foreach {net reason} $differences {
            lappend lines "$net: $reason"
        }
        error "extract: the merged netlist differs from $full_path on [join $lines {; }]"
    }

    set header [list "* Own extraction: $full_path with its supply pieces merged"]
    lappend header "* Generated by sweda extract (lib/sweda/extract.tcl) from $list_path; do not edit."
    dict for {net counts} [dict get $result merged] {
        lappend header "* $net: [dict get $counts pieces] pieces, [dict get $counts resistors] resistors merged"
    }
    file mkdir [file dirname $output]
    set channel [open $output w]
    puts $channel [join $header \n]
    puts $channel $merged_text
    close $channel
    return [dict get $result merged]
}

# Figures of a sign-off run folder: a dict of bench, corner and figure
#
# Each bench's corner folder under spec/ holds its command.log. Sample and
# swept folders (offset, idle) are not corners and are left out, unless
# the folders asked for are all. A log without a figure line, or a figure
# that is not a number, fails.
proc ::sweda::extract::run_figures {folder benches {folders corners}} {
    if {$folders ni {corners all}} {
        error "extract: no folders '$folders' (corners or all)"
    }
    set spec [file join $folder spec]
    if {![file isdirectory $spec]} {
        error "extract: no sign-off run in $folder (no spec folder)"
    }
    set figures {}
    foreach bench $benches {
        set corners [glob -nocomplain -tails -type d -directory [file join $spec $bench] *]
        if {$folders eq "corners"} {
            set corners [lsearch -all -inline -not -regexp $corners {_sample_|=}]
        }
        if {![llength $corners]} {
            error "extract: $folder has no corner of the $bench bench"
        }
        foreach corner [lsort $corners] {
            set log [file join $spec $bench $corner command.log]
            if {![file exists $log]} {
                error "extract: $bench at $corner has no command.log in $folder"
            }
            set channel [open $log r]
            set text [read $channel]
            close $channel
            set found 0
            foreach line [split $text \n] {
                if {![regexp {^(\w+) = (\S+)$} $line -> name value]} {
                    continue
                }
                if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
                    error "extract: $bench at $corner printed $name = '$value', not a number"
                }
                dict set figures $bench $corner $name $value
                incr found
            }
            if {!$found} {
                error "extract: $bench at $corner printed no figure in $folder"
            }
        }
    }
    return $figures
}

# Differences of the own and the C-only netlist from the full RC netlist
#
# Returns one row per judged or printed figure and corner of the full run:
# {bench figure corner full own own_pct conly conly_pct flags}. A judged
# figure is flagged "over 1%" when the own netlist is off by more than the
# agreement, and "over C-only" when it is farther from the full netlist
# than the C-only one is. A figure missing from a run fails.
proc ::sweda::extract::compare_runs {full own conly} {
    variable compared
    variable agreement
    set rows {}
    foreach {bench figure judged} $compared {
        if {![dict exists $full $bench]} {
            error "extract: the full RC run has no $bench bench"
        }
        foreach corner [lsort [dict keys [dict get $full $bench]]] {
            set values {}
            foreach {name run} [list full $full own $own "C-only" $conly] {
                if {![dict exists $run $bench $corner $figure]} {
                    error "extract: the $name run has no $bench $figure at $corner"
                }
                lappend values [dict get $run $bench $corner $figure]
            }
            lassign $values reference mine plain
            set own_pct [Percent $mine $reference]
            set conly_pct [Percent $plain $reference]
            set flags {}
            if {$judged} {
                if {abs($own_pct) > 100.0 * $agreement} {
                    lappend flags "over [expr {round(100 * $agreement)}]%"
                }
                if {abs($own_pct) > abs($conly_pct)} {
                    lappend flags "over C-only"
                }
            }
            lappend rows [list $bench $figure $corner $reference $mine $own_pct $plain $conly_pct $flags]
        }
    }
    return $rows
}

proc ::sweda::extract::Percent {value reference} {
    if {$reference == 0} {
        return [expr {$value == 0 ? 0.0 : Inf}]
    }
    return [expr {100.0 * ($value - $reference) / abs($reference)}]
}

# Markdown of the comparison: the worst corner of each figure, then every row
proc ::sweda::extract::compare_table {rows title} {
    set lines [list "# $title" ""]
    lappend lines "| figure | worst own vs full RC | at | worst C-only vs full RC | at | flagged corners |"
    lappend lines "|---|---|---|---|---|---|"
    set order {}
    foreach row $rows {
        lassign $row bench figure corner full own own_pct conly conly_pct flags
        set key $bench.$figure
        if {$key ni $order} {
            lappend order $key
            set worst($key) {0.0 - 0.0 - 0}
        }
        lassign $worst($key) own_worst own_at conly_worst conly_at flagged
        if {abs($own_pct) >= abs($own_worst)} {
            set own_worst $own_pct
            set own_at $corner
        }
        if {abs($conly_pct) >= abs($conly_worst)} {
            set conly_worst $conly_pct
            set conly_at $corner
        }
        if {[llength $flags]} {
            incr flagged
        }
        set worst($key) [list $own_worst $own_at $conly_worst $conly_at $flagged]
    }
    foreach key $order {
        lassign $worst($key) own_worst own_at conly_worst conly_at flagged
        lappend lines [format "| %s | %+.3f%% | %s | %+.3f%% | %s | %d |" \
            $key $own_worst $own_at $conly_worst $conly_at $flagged]
    }
    lappend lines "" "| figure | corner | full RC | own | own vs full | C-only | C-only vs full | flags |"
    lappend lines "|---|---|---|---|---|---|---|---|"
    foreach row $rows {
        lassign $row bench figure corner full own own_pct conly conly_pct flags
        lappend lines [format "| %s | %s | %.6g | %.6g | %+.3f%% | %.6g | %+.3f%% | %s |" \
            $bench.$figure $corner $full $own $own_pct $conly $conly_pct [join $flags ", "]]
    }
    return [join $lines \n]
}

package provide sweda::extract 0.1
