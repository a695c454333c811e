# mpro_via3: one via3 from metal 3 to metal 4, placed by the tiler at the cut's centre
# Run by the Makefile in build/gds/, writes mpro_via3.gds there.
source [file join [file dirname [info script]] lib.tcl]

set cell        mpro_via3
set gds_out     mpro_via3.gds
file delete -force $gds_out

read_shared_params $cell tile_params {via_m3 via_m4}
set pad_lower   $tile_params(via_m3)
set pad_upper   $tile_params(via_m4)

# The pads are square, so the wider enclosure of each rule has to hold on every side.
# Each pad meets its metal's least area alone, because the tiler may end a wire on it.
on_grid $cell tile_params {via_m3 via_m4}
limit $cell tile_params via_m3 >= 0.38 "via3.5, 0.09 um of metal 3 round the 0.2 um cut"
limit $cell tile_params via_m4 >= [expr {sqrt(0.24)}] "met4.4a, 0.24 um2 of metal 4"


load $cell
# Magic's via3 area holds the one cut with its least border
crect via3 0 0 0.32 0.32
crect m3 0 0 $pad_lower $pad_lower
crect m4 0 0 $pad_upper $pad_upper

set half [expr {max($pad_lower, $pad_upper) / 2.0}]
write_cell_box $cell $gds_out -$half -$half $half $half
quit -noprompt
