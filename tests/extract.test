# Own extraction with merged supplies

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib sweda extract.tcl]
source [file join $root lib sweda bench.tcl]
source [file join $root tests benchenv.tcl]

set cases [file join $root tests cases extract]
set scratch [file join $root build tests extract]
file delete -force $scratch
file mkdir $scratch

set build [file join $root build ota c2p]
set full_path [file join $build rc sweda_ota_c2p.spice]
set own_path [file join $build sweda_ota_c2p.rcx.spice]
foreach path [list $full_path $own_path [file join $build sizes.tcl]] {
    if {![file exists $path]} {
        error "extract.test: no $path; make layout writes it"
    }
}

proc Text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc Write {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

set small [Text [file join $cases small.spice]]
set list_entry {current_ua 10 drop_mv 1 point "far end"}

# Merged-net list

test list-committed {the committed list holds VDD and VSS with their figures} -body {
    set list [::sweda::extract::read_list [file join $root layout merged_nets.tcl]]
    list [lsort [dict keys $list]] [dict get $list VDD current_ua] [dict get $list VSS current_ua]
} -result {{VDD VSS} 221 221}

foreach net {OUTP foldp tail} {
    test list-signal-$net "$net on the list fails with a message" -body {
        set path [Write signal.tcl [list dict create VDD $list_entry $net $list_entry]]
        ::sweda::extract::read_list $path
    } -returnCodes error -match glob -result "*$net * is a signal net*"
}

test list-no-drop {an entry without its drop fails} -body {
    ::sweda::extract::read_list [Write nodrop.tcl {dict create VDD {current_ua 10 point "far end"}}]
} -returnCodes error -match glob -result {*VDD * has no positive drop_mv*}

test list-zero-current {an entry with no current fails} -body {
    ::sweda::extract::read_list [Write zero.tcl {dict create VDD {current_ua 0 drop_mv 1 point "far end"}}]
} -returnCodes error -match glob -result {*has no positive current_ua*}

test list-no-point {an entry that names no point fails} -body {
    ::sweda::extract::read_list [Write nopoint.tcl {dict create VDD {current_ua 10 drop_mv 1}}]
} -returnCodes error -match glob -result {*does not say where*}

test list-garbled {a list that is not a dict fails} -body {
    ::sweda::extract::read_list [Write garbled.tcl "dict create VDD \{current_ua"]
} -returnCodes error -match glob -result {*does not read as a Tcl dict*}

test list-empty {an empty list fails} -body {
    ::sweda::extract::read_list [Write empty.tcl {dict create}]
} -returnCodes error -match glob -result {*holds no nets*}

test list-missing {a missing list fails} -body {
    ::sweda::extract::read_list [file join $scratch absent.tcl]
} -returnCodes error -match glob -result {*no merged-net list*}

# Merge and wiring on a small netlist

test merge-small {supply pieces join their net, signal pieces stay} -body {
    set result [::sweda::extract::merge $small {VDD VSS}]
    set text [dict get $result text]
    list [dict get $result merged] [regexp {(VDD|VSS)__} $text] \
        [regexp -line {^X0 OUT__a1 IN VSS VSS } $text] [regexp -line {^Cw1 OUT VDD } $text] \
        [regexp -line {^Rw4 OUT OUT__a1 10$} $text]
} -result {{VDD {pieces 2 resistors 2 capacitors 0} VSS {pieces 2 resistors 2 capacitors 0}} 0 1 1 1}

test resistance-small {wiring by net: counts and sums} -body {
    ::sweda::extract::resistance $small
} -result {VDD {count 2 ohms 4.0} VSS {count 2 ohms 7.0} OUT {count 2 ohms 30.0}}

test resistance-garbled {a resistor without a number fails} -body {
    ::sweda::extract::resistance [string map {{Rw5 OUT OUT__a2 20} {Rw5 OUT OUT__a2 twenty}} $small]
} -returnCodes error -match glob -result {*resistor Rw5 has no positive value*}

test resistance-two-nets {a resistor across two nets fails} -body {
    ::sweda::extract::resistance [string map {{Rw5 OUT OUT__a2} {Rw5 OUT IN}} $small]
} -returnCodes error -match glob -result {*Rw5 joins two nets*}

test resistance-no-subckt {a netlist without .subckt fails} -body {
    ::sweda::extract::resistance "* nothing\nR1 a a__1 1\n"
} -returnCodes error -match glob -result {*no .subckt*}

test merge-no-subckt {a merge of a netlist without .subckt fails} -body {
    ::sweda::extract::merge "" {VDD}
} -returnCodes error -match glob -result {*no .subckt*}

# Comparison, each way past its tolerance

set full_small [::sweda::extract::resistance $small]

test compare-equal {the merged small netlist agrees with the full one} -body {
    ::sweda::extract::compare $full_small \
        [::sweda::extract::resistance [dict get [::sweda::extract::merge $small {VDD VSS}] text]] {VDD VSS}
} -result {}

foreach {name ohms result} {
    under_tolerance 30.29 {}
    over_tolerance 30.31 {OUT {30.31 Ohm, not 30}}
    under_low 29.71 {}
    over_low 29.69 {OUT {29.69 Ohm, not 30}}
} {
    test compare-$name "a signal net at $ohms Ohm against 30 Ohm, 1% allowed" -body {
        set merged [dict create OUT [list count 2 ohms $ohms]]
        ::sweda::extract::compare $full_small $merged {VDD VSS}
    } -result $result
}

test compare-count {a signal net with a resistor fewer fails} -body {
    ::sweda::extract::compare $full_small {OUT {count 1 ohms 30.0}} {VDD VSS}
} -result {OUT {1 resistors, not 2}}

test compare-lost {a signal net with no resistor left is named} -body {
    ::sweda::extract::compare $full_small {} {VDD VSS}
} -result {OUT {no resistor left of 2}}

test compare-supply-left {a merged net that keeps resistors is named} -body {
    ::sweda::extract::compare $full_small {VSS {count 1 ohms 3.0} OUT {count 2 ohms 30.0}} {VDD VSS}
} -result {VSS {1 resistors left on a merged net}}

test compare-new-net {resistors on a net that the full netlist does not wire are named} -body {
    ::sweda::extract::compare $full_small {OUT {count 2 ohms 30.0} IN {count 1 ohms 5.0}} {VDD VSS}
} -result {IN {resistors on a net that the full netlist does not wire}}

# Run figures and the three-netlist comparison

proc Logs {name logs} {
    set folder [file join $::scratch runs $name]
    file delete -force $folder
    foreach {path text} $logs {
        file mkdir [file join $folder spec [file dirname $path]]
        if {$text ne "-"} {
            set channel [open [file join $folder spec $path] w]
            puts -nonewline $channel $text
            close $channel
        }
    }
    return $folder
}

test figures-read {figures by bench and corner; sample folders are left out} -body {
    set folder [Logs read {ac/tt/command.log "ac: open loop\ngain_db = 67.7\nugf_mhz = 40.4\n"
        ac/ss_hot/command.log "gain_db = 66.2\n" ac/tt_sample_1/command.log "gain_db = 1\n"}]
    ::sweda::extract::run_figures $folder ac
} -result {ac {ss_hot {gain_db 66.2} tt {gain_db 67.7 ugf_mhz 40.4}}}

test figures-garbled {a figure that is not a number fails} -body {
    ::sweda::extract::run_figures [Logs garbled {ac/tt/command.log "gain_db = 67.7dB\n"}] ac
} -returnCodes error -match glob -result {*ac at tt printed gain_db = '67.7dB', not a number*}

test figures-none {a log without a figure fails} -body {
    ::sweda::extract::run_figures [Logs none {ac/tt/command.log "ac: open loop\n"}] ac
} -returnCodes error -match glob -result {*ac at tt printed no figure*}

test figures-no-log {a corner without its log fails} -body {
    ::sweda::extract::run_figures [Logs nolog {ac/tt/command.log -}] ac
} -returnCodes error -match glob -result {*ac at tt has no command.log*}

test figures-no-bench {a run without the bench fails} -body {
    ::sweda::extract::run_figures [Logs nobench {ac/tt/command.log "gain_db = 1\n"}] {ac swing}
} -returnCodes error -match glob -result {*no corner of the swing bench*}

test figures-no-run {a folder without a run fails} -body {
    ::sweda::extract::run_figures [file join $scratch runs absent] ac
} -returnCodes error -match glob -result {*no sign-off run*}

# Runs of every compared figure at one corner, one figure moved
proc Runs {corner {figure ""} {own ""} {conly ""}} {
    set full {}
    foreach {bench name judged} $::sweda::extract::compared {
        dict set full $bench $corner $name 100.0
    }
    set mine $full
    set plain $full
    if {$figure ne ""} {
        lassign [split $figure .] bench name
        dict set mine $bench $corner $name $own
        dict set plain $bench $corner $name $conly
    }
    return [list $full $mine $plain]
}

proc Flags {rows figure} {
    lassign [split $figure .] bench name
    foreach row $rows {
        if {[lindex $row 0] eq $bench && [lindex $row 1] eq $name} {
            return [lindex $row 8]
        }
    }
    error "no row of $figure"
}

foreach {name own conly flags} {
    under_agreement 100.99 100.995 {}
    over_agreement 101.01 101.02 {{over 1%}}
    under_agreement_low 99.01 98.9 {}
    over_agreement_low 98.99 98.9 {{over 1%}}
    closer_than_conly 100.2 100.3 {}
    farther_than_conly 100.3 100.2 {{over C-only}}
    farther_other_sign 99.7 100.2 {{over C-only}}
    both 98.5 99.9 {{over 1%} {over C-only}}
} {
    test compare-runs-$name "own $own and C-only $conly against 100 on a judged figure" -body {
        Flags [::sweda::extract::compare_runs {*}[Runs tt ac.gain_db $own $conly]] ac.gain_db
    } -result $flags
}

test compare-runs-printed {a printed figure is never flagged} -body {
    Flags [::sweda::extract::compare_runs {*}[Runs tt loop.sndr_db 90.0 100.0]] loop.sndr_db
} -result {}

test compare-runs-missing {a figure missing from the own run fails} -body {
    lassign [Runs tt] full own conly
    dict unset own loop tt
    ::sweda::extract::compare_runs $full $own $conly
} -returnCodes error -match glob -result {*the own run has no loop * at tt*}

test compare-table-worst {the worst corner is the largest difference, in both orders} -body {
    set picked {}
    foreach {first second} {100.5 99.2 99.2 100.5} {
        lassign [Runs ss_hot ac.ugf_mhz $first 100.0] full own conly
        dict set full ac tt ugf_mhz 100.0
        dict set own ac tt ugf_mhz $second
        dict set conly ac tt ugf_mhz 100.0
        foreach {bench name judged} $::sweda::extract::compared {
            if {"$bench.$name" ne "ac.ugf_mhz"} {
                foreach run {full own conly} {
                    dict set $run $bench tt $name 100.0
                }
            }
        }
        set table [::sweda::extract::compare_table [::sweda::extract::compare_runs $full $own $conly] test]
        regexp -line {^\| ac\.ugf_mhz \| (\S+) \| (\S+) \|} $table -> worst corner
        lappend picked $worst $corner
    }
    set picked
} -result {-0.800% tt -0.800% ss_hot}

# Built netlists

set full_wiring [::sweda::extract::resistance [Text $full_path]]
set own_wiring [::sweda::extract::resistance [Text $own_path]]
puts "extract.test: [dict size $full_wiring] wired nets in the full RC netlist,\
    [dict size $own_wiring] in the own extraction"

test built-signal-nets {every signal net of the built c2p keeps its count and summed resistance} -body {
    ::sweda::extract::compare $full_wiring $own_wiring {VDD VSS}
} -result {}

test built-signal-count {the built c2p keeps resistance on every net but the supplies} -body {
    list [expr {[dict size $full_wiring] - [dict size $own_wiring]}] \
        [expr {[dict exists $own_wiring VDD] || [dict exists $own_wiring VSS]}]
} -result {2 0}

test built-foldp-merged {a merge patched to take foldp as well fails and names foldp} -body {
    set copy [file join $scratch merge_foldp]
    file delete -force $copy
    file mkdir $copy
    file copy [file join $root lib sweda extract.tcl] [file join $copy extract.tcl]
    exec patch -s -d $copy -p3 -i [file join $cases merge_foldp.patch]
    set child [interp create]
    $child eval [list source [file join $copy extract.tcl]]
    set code [catch {$child eval [list ::sweda::extract::write_file $full_path \
        [file join $root layout merged_nets.tcl] [file join $scratch foldp.spice]]} message]
    interp delete $child
    list $code [string match {*differs from * on foldp: no resistor left of *} $message]
} -result {1 1}

# Supply drop: the hand calculation against a DC run on the full RC netlist
#
# The drop is read at the source piece of every tail device (VDD) and of
# every sink (VSS), the DC point as the benches take it at tt.
proc SourcePieces {text kind gates channels supply} {
    set pieces {}
    foreach line [split [regsub -all {\n\+} $text " "] \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {![string match X* [lindex $fields 0]] || ![string match *${kind}_g5v0d10v5 [lindex $fields 5]]} {
            continue
        }
        lassign $fields name drain gate source
        if {[string tolower [::sweda::extract::Net $gate]] ni $gates} {
            continue
        }
        set ends [lsort [list [string tolower [::sweda::extract::Net $drain]] \
            [string tolower [::sweda::extract::Net $source]]]]
        foreach channel $channels {
            if {$ends eq [lsort [list $channel [string tolower $supply]]]} {
                lappend pieces [expr {[string equal -nocase [::sweda::extract::Net $drain] $supply] ? $drain : $source}]
            }
        }
    }
    return [lsort -unique $pieces]
}

set full_text [Text $full_path]
set vdd_pieces [SourcePieces $full_text pfet {vbp} {tail} VDD]
set vss_pieces [SourcePieces $full_text nfet {ibias cmfb} {foldp foldn} VSS]

proc DcDrops {} {
    set spec [source [file join $::root specs ota_c2p.tcl]]
    bench_env extract_drop [file join $::root build ota c2p sizes.tcl]
    set ::env(SIGNOFF_NETLIST) $::full_path
    set vicm [dict get $spec vicm]
    set body [join [list [::sweda::bench::dut c2p] [::sweda::bench::sources $spec] \
        [::sweda::bench::phases phi2] "Vinp inp 0 dc $vicm\nVinn inn 0 dc $vicm" \
        [::sweda::bench::ideal_cmfb [dict get $spec vcm] inductor]] \n]
    set control [list [::sweda::bench::precise] op]
    set names {}
    foreach {prefix pieces form} [list vdd $::vdd_pieces {3.3 - v(xdut.%s)} vss $::vss_pieces {v(xdut.%s)}] {
        set index 0
        foreach piece $pieces {
            set name ${prefix}_$index
            lappend control "let $name = 1e3 * ([format $form [string tolower $piece]])" "print $name"
            lappend names $name
            incr index
        }
    }
    set figures [::sweda::bench::run drop [::sweda::bench::deck "supply drop on the full RC netlist" \
        $body [join $control \n]] $names]

    # Worst of each supply
    set worst {vdd_worst_mv 0.0 vss_worst_mv 0.0}
    dict for {name value} $figures {
        if {[regexp {^(vdd|vss)_[0-9]+$} $name -> supply]} {
            dict set worst ${supply}_worst_mv [expr {max([dict get $worst ${supply}_worst_mv], $value)}]
        }
    }
    return $worst
}

puts "extract.test: [llength $vdd_pieces] tail and [llength $vss_pieces] sink source pieces; DC run at tt"
set drops [DcDrops]
set list [::sweda::extract::read_list [file join $root layout merged_nets.tcl]]
puts "extract.test: VDD drop [format %.3f [dict get $drops vdd_worst_mv]] mV simulated,\
    [dict get $list VDD drop_mv] mV in the hand calculation; VSS [format %.3f [dict get $drops vss_worst_mv]] mV,\
    [dict get $list VSS drop_mv] mV"

test drop-pieces {the tail and sink source pieces are found} -body {
    list [expr {[llength $vdd_pieces] > 0}] [expr {[llength $vss_pieces] > 0}]
} -result {1 1}

foreach {net figure} {VDD vdd_worst_mv VSS vss_worst_mv} {
    test drop-hand-$net "the hand drop on $net within a factor of 1.5 of the DC run" -body {
        set ratio [expr {[dict get $list $net drop_mv] / [dict get $drops $figure]}]
        expr {$ratio >= 1 / 1.5 && $ratio <= 1.5}
    } -result 1
}

# A fault copy remakes its own extraction
#
# The tail_half fault copy is built as signoff builds it, with the tables
# and budget of this tree, and its own extraction must hold half the tail.
proc FaultCopy {fault} {
    set copy [file join $::scratch $fault]
    file delete -force $copy
    file mkdir $copy
    foreach item {Makefile bin lib layout cells specs signoff tests/faults views} {
        file mkdir [file dirname [file join $copy $item]]
        file copy [file join $::root $item] [file join $copy $item]
    }
    file mkdir [file join $copy build]
    foreach item {tables budget} {
        file copy [file join $::root build $item] [file join $copy build $item]
    }
    exec patch -s -d $copy -p1 -i [file join $::root tests faults $fault.patch]
    puts "extract.test: building the $fault fault copy"
    exec make -C $copy netlist layout VARIANT=c2p >& [file join $::scratch $fault.txt]
    return $copy
}

proc TailFingers {path} {
    llength [::sweda::bench::devices $path sweda_ota_c2p pfet vbp {tail vdd}]
}

set clean_tail [TailFingers $own_path]
set copy [FaultCopy tail_half]
set fault_tail [TailFingers [file join $copy build ota c2p sweda_ota_c2p.rcx.spice]]
puts "extract.test: $clean_tail tail fingers in the clean extraction, $fault_tail in the tail_half copy's"

test fault-copy-tail {the tail_half copy's own extraction holds half the clean tail} -body {
    list [expr {$clean_tail > 0}] [expr {$fault_tail * 2 == $clean_tail}]
} -result {1 1}

cleanupTests
