# Mismatch statistics of a bench figure over sign-off sample runs

namespace eval ::sweda::mc {
    namespace export samples statistics
}

# Figure of each sample run under a bench folder, as {sample value ...}
#
# signoff sim leaves one folder per sample, CORNER_sample_N, with the
# bench's output in command.log. A folder with no such line, a value that
# is not a finite number, or two lines for the figure fail.
proc ::sweda::mc::samples {folder figure} {
    if {![file isdirectory $folder]} {
        error "mc: no run folder $folder"
    }
    set found {}
    foreach path [glob -nocomplain -directory $folder -type d *_sample_*] {
        if {![regexp {_sample_([0-9]+)$} [file tail $path] -> sample]} {
            continue
        }
        set log [file join $path command.log]
        if {![file exists $log]} {
            error "mc: sample $sample has no command.log"
        }
        set channel [open $log r]
        set text [read $channel]
        close $channel
        set values {}
        foreach line [split $text \n] {
            if {[regexp "^\\s*$figure\\s*=\\s*(\\S+)\\s*$" $line -> value]} {
                lappend values $value
            }
        }
        if {[llength $values] != 1} {
            error "mc: sample $sample printed $figure [llength $values] times, not once"
        }
        set value [lindex $values 0]
        if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
            error "mc: sample $sample printed $figure = '$value', not a number"
        }
        lappend found [list $sample $value]
    }
    if {![llength $found]} {
        error "mc: no sample folders in $folder"
    }
    set pairs {}
    foreach item [lsort -integer -index 0 $found] {
        lappend pairs {*}$item
    }
    return $pairs
}

# Mean, sample sigma (n - 1) and the sample farthest from zero
proc ::sweda::mc::statistics {pairs} {
    set count [expr {[llength $pairs] / 2}]
    if {$count < 2 || [llength $pairs] % 2} {
        error "mc: a sigma needs two samples or more, as sample and value pairs"
    }
    set sum 0.0
    foreach {sample value} $pairs {
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    set worst {}
    foreach {sample value} $pairs {
        set squares [expr {$squares + ($value - $mean) ** 2}]
        if {$worst eq {} || abs($value) > abs([lindex $worst 1])} {
            set worst [list $sample $value]
        }
    }
    return [dict create count $count mean $mean sigma [expr {sqrt($squares / ($count - 1))}] \
        worst_sample [lindex $worst 0] worst [lindex $worst 1]]
}

package provide sweda::mc 0.1
