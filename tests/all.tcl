# Unit test runner
#
# Each test file runs in a tclsh of its own, as many at once as this
# process may use cores (nproc), so that a two-core CI machine keeps both
# busy. A file's output is printed whole when it ends. With -one FILE the
# runner runs that file alone in a child interpreter and prints its tally
# last, which the parent reads.

package require tcltest

cd [file dirname [file dirname [file normalize [info script]]]]

proc ForbidExit {args} {
    error "test file called exit"
}

# Run one file in a child interpreter; returns {passed failed skipped broken}
proc RunOne {file} {
    set name [file tail $file]
    set child [interp create]
    interp alias $child exit {} ForbidExit
    $child eval {set argv {}}
    $child eval {package require tcltest}
    $child eval [list ::tcltest::configure -verbose {body error skip}]

    # The runner keeps the tally, so cleanupTests must not print or reset it
    $child eval {set ::tcltest::testSingleFile false}

    set broken 0
    if {[catch {$child eval [list source -encoding utf-8 [file normalize $file]]} message]} {
        puts "error in $name: $message"
        set broken 1
    }
    array set counts [$child eval {array get ::tcltest::numTests}]
    array set reasons [$child eval {array get ::tcltest::skippedBecause}]
    interp delete $child

    if {$counts(Total) == 0 && !$broken} {
        puts "error in $name: no tests ran"
        set broken 1
    }
    puts "$name: $counts(Passed) passed, $counts(Failed) failed, $counts(Skipped) skipped"
    foreach reason [lsort [array names reasons]] {
        puts "  $reasons($reason) skipped for $reason"
    }
    return [list $counts(Passed) $counts(Failed) $counts(Skipped) $broken]
}

# Worker: one file, tally last
if {[lindex $argv 0] eq "-one"} {
    set tally [RunOne [lindex $argv 1]]
    puts "tally: $tally"
    exit 0
}

# Find test files
set files [lsort [glob -nocomplain -directory tests *.test]]
if {![llength $files]} {
    puts stderr "no test files in tests"
    exit 1
}

# Cores this process may use
if {[catch {exec nproc} jobs] || ![string is integer -strict $jobs] || $jobs < 1} {
    puts stderr "cannot read the number of cores from nproc: $jobs"
    exit 1
}

set passed 0
set failed 0
set skipped 0
set broken {}
set running {}
set queue $files
set done 0

# Collect a worker's output; tally it when it ends
proc Read {channel name} {
    global output running passed failed skipped broken done
    append output($name) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status [catch {close $channel} message]
    set text $output($name)
    if {![regexp -line {^tally: (\d+) (\d+) (\d+) (\d+)$} $text -> p f s b]} {
        puts -nonewline $text
        puts "error in $name: the worker printed no tally ([string range $message 0 200])"
        lappend broken $name
    } else {
        regsub -line {^tally: .*$\n?} $text {} text
        puts -nonewline $text
        incr passed $p
        incr failed $f
        incr skipped $s
        if {$b || $status} {
            lappend broken $name
        }
    }
    flush stdout
    dict unset running $name
    incr done
}

# Start workers up to the core count, then one per finished file
proc Start {} {
    global queue running jobs output
    while {[llength $queue] && [dict size $running] < $jobs} {
        set queue [lassign $queue file]
        set name [file tail $file]
        puts "running $name"
        flush stdout
        set output($name) ""
        set channel [open |[list [info nameofexecutable] tests/all.tcl -one $file 2>@1] r]
        fconfigure $channel -blocking 0
        fileevent $channel readable [list Read $channel $name]
        dict set running $name $channel
    }
}

puts "unit tests: [llength $files] files, up to $jobs at once"
Start
while {$done < [llength $files]} {
    vwait done
    Start
}

# Count broken files as failures
incr failed [llength $broken]
if {[llength $broken]} {
    puts "files that did not load or run: [join $broken {, }]"
}
puts "$passed passed, $failed failed, $skipped skipped"

# Show known misses
puts ""
puts "Known misses (tests/misses):"
if {[catch {open tests/misses} channel]} {
    puts stderr "tests/misses is missing"
    exit 1
}
puts -nonewline [read $channel]
close $channel

exit [expr {$failed > 0}]
