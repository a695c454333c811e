# mpro_guardv: vertical p-tap guard-ring segment, guard_len along y, origin at the lower left
# Run by the Makefile in build/gds/, writes mpro_guardv.gds there.
source [file join [file dirname [info script]] lib.tcl]

guard_cell mpro_guardv 1
quit -noprompt
