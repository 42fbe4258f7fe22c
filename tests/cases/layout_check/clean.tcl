# Layout check case: the pair as drawn, which must pass

source [file join [file dirname [info script]] pair.tcl]
::pair::draw $::env(SWEDA_CASE_GDS) {}
quit -noprompt
