# GDS of the drawn array, for its pictures; run in build/layout after hold_array.tcl
drc off
load hold_array
gds write hold_array.gds
quit -noprompt
