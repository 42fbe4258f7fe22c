# Deliberate test bug: the two INP devices of the lower row are 0.17 um
# wider, about their centres, so the INP centroid moves 0.102 um down,
# just past 0.1 um, while every row keeps its height. It must fail.

source [file join [file dirname [info script]] pair.tcl]
::pair::draw $::env(SWEDA_CASE_GDS) {widen 0.17}
quit -noprompt
