# Deliberate test bug: a device whose gate is on no input stands inside
# the ring, right of the rows and between their heights. It must fail.

source [file join [file dirname [info script]] pair.tcl]
::pair::draw $::env(SWEDA_CASE_GDS) {stray 1}
quit -noprompt
