# Small modulator spec for the budget tests

# Take the committed spec with two records and three amplitudes
dict replace [source [file join [file dirname [file normalize [info script]]] .. .. .. specs modulator.tcl]] \
    records 2 \
    amplitudes_dbfs {-8 -6 -4}
