# Layout check case: a cell with nothing in it, which must fail

cellname create empty
load empty
file delete $::env(SWEDA_CASE_GDS)
gds write $::env(SWEDA_CASE_GDS)
quit -noprompt
