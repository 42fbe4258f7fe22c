# Unit test runner

package require tcltest

cd [file dirname [file dirname [file normalize [info script]]]]

set passed 0
set failed 0
set skipped 0
set broken {}

# Find test files
set files [lsort [glob -nocomplain -directory tests *.test]]
if {![llength $files]} {
    puts stderr "no test files in tests"
    exit 1
}

proc ForbidExit {args} {
    error "test file called exit"
}

# Run each file in its own interpreter
foreach file $files {
    set name [file tail $file]
    puts "running $name"
    flush stdout

    set child [interp create]
    interp alias $child exit {} ForbidExit
    $child eval {set argv {}}
    $child eval {package require tcltest}
    $child eval [list ::tcltest::configure -verbose {body error skip} {*}$argv]

    # The runner keeps the tally, so cleanupTests must not print or reset it
    $child eval {set ::tcltest::testSingleFile false}

    if {[catch {$child eval [list source -encoding utf-8 [file normalize $file]]} message]} {
        puts "error in $name: $message"
        lappend broken $name
    }
    array set counts [$child eval {array get ::tcltest::numTests}]
    array set reasons [$child eval {array get ::tcltest::skippedBecause}]
    interp delete $child

    # Tally the file
    if {$counts(Total) == 0 && $name ni $broken} {
        puts "error in $name: no tests ran"
        lappend broken $name
    }
    incr passed $counts(Passed)
    incr failed $counts(Failed)
    incr skipped $counts(Skipped)
    puts "$name: $counts(Passed) passed, $counts(Failed) failed, $counts(Skipped) skipped"
    foreach reason [lsort [array names reasons]] {
        puts "  $reasons($reason) skipped for $reason"
    }
    array unset counts
    array unset reasons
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
