# Layout check case: one of the four INP devices sits 0.38 um to the
# right, so the INP centroid moves 0.095 um in x, just inside 0.1 um. It
# must pass.

source [file join [file dirname [info script]] pair.tcl]
::pair::draw $::env(SWEDA_CASE_GDS) {shift_x 0.38}
quit -noprompt
