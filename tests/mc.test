# Mismatch statistics over sample runs

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib sweda mc.tcl]

# Sample folders as signoff sim leaves them, one log text each
proc Runs {name logs} {
    set folder [file join $::root build tests mc $name]
    file delete -force $folder
    file mkdir $folder
    foreach {sample text} $logs {
        set path [file join $folder tt_sample_$sample]
        file mkdir $path
        if {$text ne "-"} {
            set channel [open [file join $path command.log] w]
            puts -nonewline $channel $text
            close $channel
        }
    }
    return $folder
}

test mc-samples-order {samples come in sample order, 10 after 9} -body {
    set folder [Runs order [list 10 "offset_mv = 3\n" 9 "offset: seed 9\noffset_mv = -1.5\nvout_mv = 2\n" 1 "offset_mv = 0.25\n"]]
    ::sweda::mc::samples $folder offset_mv
} -result {1 0.25 9 -1.5 10 3}

test mc-samples-missing-figure {a sample without the figure fails} -body {
    ::sweda::mc::samples [Runs missing [list 1 "offset_mv = 1\n" 2 "vout_mv = 1\n"]] offset_mv
} -returnCodes error -match glob -result {*sample 2 printed offset_mv 0 times*}

test mc-samples-twice {a sample that prints the figure twice fails} -body {
    ::sweda::mc::samples [Runs twice [list 1 "offset_mv = 1\noffset_mv = 2\n"]] offset_mv
} -returnCodes error -match glob -result {*2 times*}

test mc-samples-garbled {a value that is not a number fails} -body {
    ::sweda::mc::samples [Runs garbled [list 1 "offset_mv = 1.2.3\n"]] offset_mv
} -returnCodes error -match glob -result {*not a number*}

test mc-samples-nan {nan fails} -body {
    ::sweda::mc::samples [Runs nan [list 1 "offset_mv = nan\n"]] offset_mv
} -returnCodes error -match glob -result {*not a number*}

test mc-samples-no-log {a sample folder without its log fails} -body {
    ::sweda::mc::samples [Runs nolog [list 1 "offset_mv = 1\n" 2 -]] offset_mv
} -returnCodes error -match glob -result {*sample 2 has no command.log*}

test mc-samples-empty {a folder without sample folders fails} -body {
    ::sweda::mc::samples [Runs empty {}] offset_mv
} -returnCodes error -match glob -result {*no sample folders*}

test mc-samples-no-folder {a missing folder fails} -body {
    ::sweda::mc::samples [file join $root build tests mc absent] offset_mv
} -returnCodes error -match glob -result {*no run folder*}

test mc-statistics-hand {mean and n-1 sigma of 1 2 3 4} -body {
    set stats [::sweda::mc::statistics {1 1 2 2 3 3 4 4}]
    list [dict get $stats count] [dict get $stats mean] [format %.6f [dict get $stats sigma]]
} -result {4 2.5 1.290994}

test mc-statistics-worst-first {the sample farthest from zero, larger magnitude first} -body {
    set stats [::sweda::mc::statistics {1 -3 2 2.9 3 0.1}]
    list [dict get $stats worst_sample] [dict get $stats worst]
} -result {1 -3}

test mc-statistics-worst-last {the same with the larger magnitude last} -body {
    set stats [::sweda::mc::statistics {1 2.9 2 0.1 3 -3}]
    list [dict get $stats worst_sample] [dict get $stats worst]
} -result {3 -3}

test mc-statistics-one {one sample gives no sigma} -body {
    ::sweda::mc::statistics {1 2.0}
} -returnCodes error -match glob -result {*two samples or more*}

test mc-statistics-odd {an odd list fails} -body {
    ::sweda::mc::statistics {1 2.0 3}
} -returnCodes error -match glob -result {*two samples or more*}

cleanupTests
