# Cut comparison tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib sweda extract.tcl]
source [file join $root lib sweda compare.tcl]
set scratch [file join $root build tests compare]

puts "compare: figures of two runs against their bars"

# A run with every compared figure at a value of its own, one corner each
proc Run {args} {
    set run {}
    foreach {bench figure kind} $::sweda::compare::compared {
        dict set run $bench tt $figure [expr {[string match *_db* $figure] ? 82.0 : 40.0}]
    }
    foreach {key value} $args {
        lassign [split $key .] bench figure
        dict set run $bench tt $figure $value
    }
    return $run
}

# Over flags of one figure, the first run holding one value and the second
# the other, then the other way round
proc Over {key first second} {
    set flags {}
    foreach {a b} [list $first $second $second $first] {
        set rows [::sweda::compare::compare [Run $key $a] [Run $key $b]]
        lassign [split $key .] bench figure
        set row [lsearch -inline -index 1 -exact [lsearch -all -inline -index 0 -exact $rows $bench] $figure]
        lappend flags [lindex $row 7]
    }
    return $flags
}

test compare-same {equal runs have no figure over its bar} -body {
    llength [::sweda::compare::misses [::sweda::compare::compare [Run] [Run]]]
} -result 0

test compare-db-under {a dB figure 0.099 dB apart is within 0.1 dB, in both orders} -body {
    Over ac.gain_db 65.0 65.099
} -result {0 0}

test compare-db-over {a dB figure 0.101 dB apart is over, in both orders} -body {
    Over ac.gain_db 65.0 65.101
} -result {1 1}

test compare-share-under {40.0 and 40.19 differ by under 0.5% of either} -body {
    Over ac.ugf_mhz 40.0 40.19
} -result {0 0}

test compare-share-over {40.0 and 40.21 differ by over 0.5% of either} -body {
    Over ac.ugf_mhz 40.0 40.21
} -result {1 1}

test compare-spread-under {an SNDR 0.81 dB apart is within the ten-run spread} -body {
    Over loop.sndr_db 82.0 82.81
} -result {0 0}

test compare-spread-over {an SNDR 0.83 dB apart is over the ten-run spread} -body {
    Over loop.sndr_db 82.0 82.83
} -result {1 1}

test compare-shown {a shown figure is never over, however far it moves} -body {
    Over idle.tone_dbfs -100.0 -80.0
} -result {0 0}

test compare-zero {a figure that leaves zero is over, and one that stays there is not} -body {
    list {*}[Over offset.offset_mv 0.0 0.001] {*}[Over offset.offset_mv 0.0 0.0]
} -result {1 1 0 0}

test compare-change-sign {the change is after less before, as a share of before} -body {
    set rows [::sweda::compare::compare [Run ac.ugf_mhz 40.0] [Run ac.ugf_mhz 39.0]]
    set row [lsearch -inline -index 1 -exact $rows ugf_mhz]
    format %.4f [lindex $row 5]
} -result -0.0250

test compare-missing-corner {a corner that one run lacks fails, in both orders} -body {
    set short [Run]
    set long [Run]
    dict set long ac ss_hot [dict get $long ac tt]
    list [catch {::sweda::compare::compare $short $long} first] [string match "*ac ss_hot*only*" $first] \
        [catch {::sweda::compare::compare $long $short} second] [string match "*ac ss_hot*only*" $second]
} -result {1 1 1 1}

test compare-missing-bench {a bench that one run lacks fails} -body {
    ::sweda::compare::compare [dict remove [Run] swing] [Run]
} -returnCodes error -match glob -result {*before run has no swing bench*}

test compare-missing-figure {a figure that one run lacks fails naming it} -body {
    set run [Run]
    dict unset run ac tt pm_deg
    ::sweda::compare::compare [Run] $run
} -returnCodes error -match glob -result {*after run has no ac pm_deg at tt*}

test compare-largest {the table gives the largest change, in both orders of the corners} -body {
    set found {}
    foreach {first second} {40.1 40.3 40.3 40.1} {
        set before [Run]
        set after [Run]
        dict set before ac ss_hot [dict get $before ac tt]
        dict set after ac ss_hot [dict get $after ac tt]
        dict set after ac tt ugf_mhz $first
        dict set after ac ss_hot ugf_mhz $second
        set text [::sweda::compare::table [::sweda::compare::compare $before $after] t]
        regexp -line {^\| ac\.ugf_mhz \| 0\.5% \| (\S+) \| (\S+) \| (\d+) \|$} $text -> change at count
        lappend found $change $at $count
    }
    set found
} -result {+0.750% ss_hot 1 +0.750% tt 1}

puts "compare: run folders"

# A run folder with command logs of the given texts, {bench/folder text ...}
proc Folder {name logs} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    dict for {path text} $logs {
        file mkdir [file join $folder spec $path]
        set channel [open [file join $folder spec $path command.log] w]
        puts -nonewline $channel $text
        close $channel
    }
    return $folder
}

# Logs of every compared bench at tt, with a sample and a dither setting
proc Logs {} {
    set logs {}
    set special {offset {tt_sample_1 tt_sample_2} idle {tt_dither_0 tt_dither_1}}
    foreach {bench figure kind} $::sweda::compare::compared {
        set folders [expr {[dict exists $special $bench] ? [dict get $special $bench] : "tt"}]
        foreach folder $folders {
            dict append logs $bench/$folder "$figure = 1.5\n"
        }
    }
    return $logs
}

test compare-folder-all {samples and dither settings are read as runs of their own} -body {
    set figures [::sweda::compare::figures [Folder all [Logs]]]
    list [lsort [dict keys [dict get $figures offset]]] [lsort [dict keys [dict get $figures idle]]] \
        [dict get $figures ac tt gain_db]
} -result {{tt_sample_1 tt_sample_2} {tt_dither_0 tt_dither_1} 1.5}

test compare-folder-garbled {a figure line that is not a number fails} -body {
    set logs [Logs]
    dict set logs ac/tt "gain_db = 6x5\n"
    ::sweda::compare::figures [Folder garbled $logs]
} -returnCodes error -match glob -result {*ac at tt printed gain_db = '6x5', not a number*}

test compare-folder-empty {a log with no figure fails} -body {
    set logs [Logs]
    dict set logs swing/tt "swing: coarse walk of the swing\n"
    ::sweda::compare::figures [Folder empty $logs]
} -returnCodes error -match glob -result {*swing at tt printed no figure*}

test compare-folder-none {a folder with no run fails} -body {
    ::sweda::compare::figures [file join $scratch none]
} -returnCodes error -match glob -result {*no sign-off run*}

cleanupTests
