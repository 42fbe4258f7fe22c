# Deliberate test bug: one of the four INP devices sits 0.42 um to the
# right, so the INP centroid moves 0.105 um in x, just past 0.1 um. It must
# fail.

source [file join [file dirname [info script]] pair.tcl]
::pair::draw $::env(SWEDA_CASE_GDS) {shift_x 0.42}
quit -noprompt
