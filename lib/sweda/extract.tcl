# Own extraction: supply pieces merged

namespace eval ::sweda::extract {
    namespace export read_list merge resistance compare write_file

    # Only these nets may lose their wiring resistance
    variable supplies {VDD VSS}
}

# Merged-net list: a dict of net to {current_ua drop_mv point}
#
# Each entry gives the largest current the net carries, the drop that this
# current makes across its merged pieces by hand calculation, and the point
# where that drop is taken. A signal net on the list fails.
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
        if {$kind in {r c} && [lindex $mapped 1] eq [lindex $mapped 2]
                && [info exists canonical([string tolower [lindex $mapped 1]])]} {
            set net [lindex $mapped 1]
            dict set merged $net [expr {$kind eq "r" ? "resistors" : "capacitors"}] \
                [expr {[dict get $merged $net [expr {$kind eq "r" ? "resistors" : "capacitors"}]] + 1}]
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

package provide sweda::extract 0.1
