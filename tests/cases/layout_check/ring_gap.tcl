# Deliberate test bug: the n-tap guard ring is cut by a 0.01 um gap on its
# right side, through its diffusion, contacts and li. It must fail.

source [file join [file dirname [info script]] pair.tcl]
::pair::draw $::env(SWEDA_CASE_GDS) {ring_gap 0.01}
quit -noprompt
