# mpro_dummy: edge dummy strip of poly lines tied to a metal 1 bar along its top edge
# Run by the Makefile in build/gds/, writes mpro_dummy.gds there.
source [file join [file dirname [info script]] lib.tcl]

set cell        mpro_dummy
set gds_out     mpro_dummy.gds
file delete -force $gds_out

read_shared_params $cell tile_params {dummy_h dummy_len dummy_pitch dummy_poly_w}
set strip_h     $tile_params(dummy_h)
set strip_len   $tile_params(dummy_len)
set pitch       $tile_params(dummy_pitch)
set line_w      $tile_params(dummy_poly_w)

# ---------------------------------------------------------------- top of the strip, down
# metal 1 bar on the top edge, mcon row under it, poly contacts below the mcons on one li
# bar, then the poly bar that joins the lines
set bar_m1      0.23
set y_mcon      [expr {$strip_h - 0.115}]
set y_pc        [expr {$strip_h - 0.3}]
set bar_poly    0.33
set y_line_top  [expr {$y_pc - $bar_poly / 2.0}]
# Poly and li stop half their spacing (0.21 and 0.17 um) short of the outline, so
# neighbours that keep the same margin are legal.
set gap_poly    0.105
set gap_li      0.085

on_grid $cell tile_params {dummy_h dummy_len dummy_pitch dummy_poly_w}
limit $cell tile_params dummy_poly_w >= 0.15 "poly.1a"
limit $cell tile_params dummy_pitch >= [expr {$line_w + 0.21}] "poly.2 between the lines"
# Each poly contact carries 0.1 um of nitride cut on every side, and the cuts of
# neighbouring contacts need 0.27 um between them.
limit $cell tile_params dummy_pitch >= [expr {0.17 + 2 * 0.1 + 0.27}] "npc.2 between the contacts of two lines"
limit $cell tile_params dummy_h >= [expr {$gap_poly + 0.2 + $strip_h - $y_line_top}] "0.2 um of line below the poly bar"
set lines [expr {int(round($strip_len / $pitch))}]
if {$lines < 1 || abs($lines * $pitch - $strip_len) > 1e-6} {
    refuse $cell "tile_params(dummy_len) = $strip_len um, the strip needs a whole number of dummy_pitch = $pitch um"
}

load $cell
# lines, poly contacts and mcons at the line centres
for {set i 0} {$i < $lines} {incr i} {
    set x [expr {($i + 0.5) * $pitch}]
    rect poly [expr {$x - $line_w / 2.0}] $gap_poly [expr {$x + $line_w / 2.0}] $y_line_top
    crect pc $x $y_pc 0.17 0.17
    crect mcon $x $y_mcon 0.17 0.17
}
rect poly $gap_poly [expr {$y_pc - $bar_poly / 2.0}] [expr {$strip_len - $gap_poly}] [expr {$y_pc + $bar_poly / 2.0}]
rect li $gap_li [expr {$y_pc - 0.085}] [expr {$strip_len - $gap_li}] [expr {$y_mcon + 0.085}]
rect m1 0 [expr {$strip_h - $bar_m1}] $strip_len $strip_h
pin vss metal1 0 [expr {$strip_h - $bar_m1}] $strip_len $strip_h 1

write_cell_box $cell $gds_out 0 0 $strip_len $strip_h
quit -noprompt
