# Deliberate test bug: neither tap ring is drawn, so the GDS has no tap
# layer. It must fail on the missing layer.

source [file join [file dirname [info script]] pair.tcl]
::pair::draw $::env(SWEDA_CASE_GDS) {rings 0}
quit -noprompt
