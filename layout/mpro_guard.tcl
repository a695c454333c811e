# mpro_guard: horizontal p-tap guard-ring segment, guard_len along x, origin at the lower left
# Run by the Makefile in build/gds/, writes mpro_guard.gds there.
source [file join [file dirname [info script]] lib.tcl]

guard_cell mpro_guard 0
quit -noprompt
