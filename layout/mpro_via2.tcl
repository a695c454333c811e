# mpro_via2: one via2 from metal 2 to metal 3, placed by the tiler at the cut's centre
# Run by the Makefile in build/gds/, writes mpro_via2.gds there.
source [file join [file dirname [info script]] lib.tcl]

set cell        mpro_via2
set gds_out     mpro_via2.gds
file delete -force $gds_out

read_shared_params $cell tile_params {via_m2 via_m3 via2_m2_h}
set pad_lower   $tile_params(via_m2)
set pad_upper   $tile_params(via_m3)
set pad_lower_h $tile_params(via2_m2_h)

# The metal 3 pad is square. The metal 2 pad is via_m2 wide along the track, with the
# wider enclosure at its ends, and via2_m2_h high, so that a gate track 0.42 um above or
# below still passes it. Each pad meets its metal's least area alone, because the tiler may end a wire on it.
on_grid $cell tile_params {via_m2 via_m3 via2_m2_h}
limit $cell tile_params via_m2 >= 0.37 "via2.4a, 0.085 um of metal 2 round the 0.2 um cut"
limit $cell tile_params via_m3 >= [expr {sqrt(0.24)}] "met3.6, 0.24 um2 of metal 3"
limit $cell tile_params via2_m2_h >= 0.28 "via2.4, 0.04 um of metal 2 over the 0.2 um cut"


load $cell
# Magic's via2 area holds the one cut with its least border
crect via2 0 0 0.28 0.28
crect m2 0 0 $pad_lower $pad_lower_h
crect m3 0 0 $pad_upper $pad_upper

set half [expr {max($pad_lower, $pad_upper) / 2.0}]
write_cell_box $cell $gds_out -$half -$half $half $half
quit -noprompt
