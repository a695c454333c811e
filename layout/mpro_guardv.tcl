# mpro_guardv: vertical p-tap guard-ring segment, guard_len along y, origin at the lower left
# Run by the Makefile in build/gds/, writes mpro_guardv.gds there.
source [file join [file dirname [info script]] lib.tcl]

set cell        mpro_guardv
set gds_out     mpro_guardv.gds
file delete -force $gds_out

read_shared_params $cell tile_params {guard_w guard_len}
set guard_w     $tile_params(guard_w)
set guard_len   $tile_params(guard_len)

on_grid $cell tile_params {guard_w guard_len}
# licon.7 asks 0.12 um of tap beside the 0.17 um contact, and the contacts stop 0.1 um
# short of both ends.
limit $cell tile_params guard_w >= 0.41 "licon.7, 0.12 um of tap on both sides of the contact row"
limit $cell tile_params guard_len >= [expr {0.17 + 2 * 0.1}] "one contact 0.1 um inside both ends"
if {$guard_len < $guard_w} {
    refuse $cell "tile_params(guard_len) = $guard_len um is shorter than guard_w = $guard_w um"
}

load $cell
guard_segment $guard_w $guard_len
pin vss metal1 0 0 $guard_w $guard_len 1

write_cell_box $cell $gds_out 0 0 $guard_w $guard_len
quit -noprompt
