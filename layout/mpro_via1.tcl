# mpro_via1: one via1 from metal 1 to metal 2, placed by the tiler at the cut's centre
# Run by the Makefile in build/gds/, writes mpro_via1.gds there.
source [file join [file dirname [info script]] lib.tcl]

set cell        mpro_via1
set gds_out     mpro_via1.gds
file delete -force $gds_out

read_shared_params $cell tile_params {via_m1 via_m2}
set pad_lower   $tile_params(via_m1)
set pad_upper   $tile_params(via_m2)

# The pads are square, so the wider enclosure of each rule has to hold on every side.
# Each pad meets its metal's least area alone, because the tiler may end a wire on it.
on_grid $cell tile_params {via_m1 via_m2}
limit $cell tile_params via_m1 >= 0.32 "via.5a, 0.085 um of metal 1 round the 0.15 um cut"
limit $cell tile_params via_m2 >= 0.32 "met2.5, 0.085 um of metal 2 round the 0.15 um cut"

load $cell
# Magic's via1 area holds the one cut with its least border
crect via1 0 0 0.26 0.26
crect m1 0 0 $pad_lower $pad_lower
crect m2 0 0 $pad_upper $pad_upper

set half [expr {max($pad_lower, $pad_upper) / 2.0}]
write_cell_box $cell $gds_out -$half -$half $half $half
quit -noprompt
