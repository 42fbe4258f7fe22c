# Deliberate test bug: the upper row has no dummy at its right end. It must
# fail.

source [file join [file dirname [info script]] pair.tcl]
::pair::draw $::env(SWEDA_CASE_GDS) {right_dummy 0}
quit -noprompt
