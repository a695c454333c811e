# mpro_stage: one stage of the CML multipath ring oscillator mpro4 (cells/mpro_stage.spice)
# Run by the Makefile in build/gds/, writes mpro_stage.gds there.
source [file join [file dirname [info script]] lib.tcl]

# Floorplan, bottom to top (origin at the lower left corner):
#   vss strap, gate tracks inp (near) and inn (far)
#   row A, main pair      D M1 M2 M2 M1 | M1 M2 M2 M1 D    tracks outp sm outn
#   ptap strip
#   row B, forward pair   D M4 M3 M3 M4 | M4 M3 M3 M4 D    upside down, tracks outn sf outp,
#                         gate tracks fn (near) and fp (far) above
#   ptap strip
#   loads                 D RP0 RP1 RP2 RP3 | RN3 RN2 RN1 RN0 D    outp bus left, outn bus right
#   vdd strap
# Each transistor is four units around the cell's axis (common centroid) and the halves
# of a row mirror each other, so every transistor has two units with the drain on each
# side. The loads, the output pins and the metal 3 trunks above the rows mirror outp onto
# outn. The trim cannot be mirrored (see below), so the rows give outp and outn equal
# loads in the wanted mode instead, by the unit orientations, the row A tracks and the
# inn track (see "balance").

# ---------------------------------------------------------------- parameters (um)
set cell        mpro_stage
set gds_out     mpro_stage.gds
file delete -force $gds_out   ;# no stale layout if the script stops

# The device sizes come from veering netlist, in the file that VEERING_PARAMS names.
# Every position and the cell's size follow from them, so a new size redraws the cell.
read_params $cell stage_params {fet_w fet_l res_l cap_w cap_l}
# pairs: four nf = 1 units per device
set fet_w       $stage_params(fet_w)
set fet_l       $stage_params(fet_l)
set fet_pitch   1.0     ;# unit pitch
# loads: res_high_po_0p35 (0.35 um is the kit's only width)
set res_w       0.35
set res_l       $stage_params(res_l)
set res_pitch   0.83    ;# 0.35 um body + 0.48 um spacing
# trim: cap_mim_m3_1, cap_w (x) by cap_l (y)
set cap_w       $stage_params(cap_w)
set cap_l       $stage_params(cap_l)

# sizes this floorplan draws
on_grid $cell stage_params {fet_w fet_l res_l cap_w cap_l}
limit $cell stage_params fet_l == 0.15 "the rows place each unit by the generator's offsets for a 0.15 um gate"
# The outp, sm and outn tracks over a unit lie fet_w/2 - 0.45 apart. We keep 0.15 um between
# them, because at a nominal 0.14 um (fet_w = 1.70) Magic still reports met2.2 errors.
limit $cell stage_params fet_w >= [expr {2.0 * (0.45 + 0.26 + 0.15)}] "metal 2 tracks over a unit"
limit $cell stage_params fet_w <= 28.0 "LU.2, n-diffusion within 15 um of a ptap strip"
# The kit's resistor at its own minimum length (0.5 um) fails poly.1a in Magic's DRC.
limit $cell stage_params res_l >= 0.51 "res_high_po_0p35 at l = 0.5 um fails poly.1a"
foreach key {cap_w cap_l} {
    limit $cell stage_params $key >= 2.0 "cap_mim_m3_1 clamps a smaller capacitor"
    limit $cell stage_params $key <= 30.0 "cap_mim_m3_1 clamps a larger capacitor"
}

# metal 3 trunks
set trunk_w     0.4
# Metal 3 that is not the bottom plate keeps capm_gap from the capacitor (capm). Magic's
# capm.11 asks 1.34 um, and the KLayout deck's capm.2b_a asks 1.2 um from the capacitor
# grown by 0.14 um.
set capm_gap    1.34
# No margin is kept between the outermost implant and the cell's side. The gate, source
# and output tracks end on the sides, so the level above cannot abut this cell and has
# to keep the kit's spacings beside it.
set edge_gap    0.0

# ---------------------------------------------------------------- derived geometry (um)
# We place the generated devices by the kit generators' geometry (sky130::*_draw), as
# offsets from a device's origin, and checksize stops the run if an outline differs.
#   nfet_01v8, nf = 1, gate pad below
#     source and drain strips at x -+0.22
#     diffusion w tall, its centre 0.155 above the origin
#     gate pad (metal 1) centre fet_w/2 + 0.12 below the origin
#   res_high_po_0p35
#     body l long, centred on the origin
#     each head's metal 1 from res_l/2 + 0.055 to res_l/2 + 2.05 from the centre
#     implants to res_l/2 + 2.28 from the centre
#   cap_mim_m3_1
#     bottom plate (metal 3) cap_w + 1.86 by cap_l + 0.4, centred on the origin
#     capacitor (capm) cap_w by cap_l, its centre 0.73 left of the origin
#     bottom plate 0.2 beyond the capacitor on the left and 1.66 on the right
#     top plate (metal 4) 0.195 inside the capacitor's edges
#     bottom-plate contact (metal 4 and via 3) from cap_w/2 + 0.43 to cap_w/2 + 0.91
#     right of the origin
set g_pad   [expr {$fet_w / 2.0 + 0.12}]   ;# unit origin to its gate pad
set g_near  [expr {$fet_w / 2.0 + 0.17}]   ;# unit origin to the near gate track
set g_far   [expr {$fet_w / 2.0 + 0.59}]   ;# unit origin to the far gate track
set t_off   [expr {$fet_w / 2.0 - 0.45}]   ;# diffusion centre to the outp/outn tracks
# Row spacings: the far gate track is 0.19 um above the vss strap (metal 2), the diffusion
# 0.36 um from the ptap strips, and the upper ptap's metal 1 0.165 um above the far fp via.
set ya       [expr {0.48 + 0.19 + 0.13 + $g_far}]         ;# row A unit origin
set y_midtap [expr {$ya + $fet_w / 2.0 + 0.66}]           ;# ptap strip between rows, MIM centre
set yb       [expr {$y_midtap + $fet_w / 2.0 + 0.66}]     ;# row B unit origin (upside down)
set y_uptap  [expr {$yb + $g_far + 0.47}]                 ;# ptap strip under the loads
# load implant 0.365 um above the upper ptap strip
set yr       [expr {$y_uptap + 0.145 + 0.365 + $res_l / 2.0 + 2.28}] ;# resistor centre
set y_bus    [expr {$yr - $res_l / 2.0 - 0.96}]           ;# outp/outn buses, lower heads
set y_vdd    [expr {$yr + $res_l / 2.0 + 2.04}]           ;# vdd vias, upper heads
set cell_h   [expr {$yr + $res_l / 2.0 + 2.39}]
# MIM origin mim_off right of the axis, to centre the capacitor
set mim_hw   [expr {($cap_w + 1.86) / 2.0}]               ;# half width of the bottom plate
set mim_hh   [expr {($cap_l + 0.4) / 2.0}]                ;# half height
set mim_off  0.73
set trunk_dx [expr {$cap_w / 2.0 + $capm_gap + $trunk_w / 2.0}]
# outn trunk crosses the bottom plate
if {$trunk_dx - $trunk_w / 2.0 > $mim_off + $mim_hw - 0.1} {
    error "mpro_stage: the outn trunk does not reach the MIM's bottom plate"
}
# Cell width on a 0.01 um grid, from the trunks, the MIM or the rows, whichever is wider.
# The implants reach 0.49 um beyond a unit's centre and 0.635 um beyond a resistor's.
proc ceil01 {x} { return [expr {ceil($x * 100.0 - 1e-6) / 100.0}] }
set cell_w [ceil01 [expr {2.0 * max($trunk_dx + $trunk_w / 2.0 + $edge_gap, \
                                    $mim_off + $mim_hw + $edge_gap, \
                                    4.5 * $fet_pitch + 0.49 + $edge_gap, \
                                    4.5 * $res_pitch + 0.635 + $edge_gap)}]]
set xc [expr {$cell_w / 2.0}]
limit $cell stage_params cap_l <= [expr {2.0 * min($y_midtap, $cell_h - $y_midtap) - 0.4}] \
    "the MIM's bottom plate within the cell's height"
set xp [expr {$xc - $trunk_dx}]
set xn [expr {$xc + $trunk_dx}]

# Row patterns. Units 0 and 9 are dummies with gate, source and drain on vss, and the
# load row's dummies have both ends on vss, so LVS drops them.
set row_a {D M1 M2 M2 M1 M1 M2 M2 M1 D}
set row_b {D M4 M3 M3 M4 M4 M3 M3 M4 D}
# gate drain source
array set dev {
    M1 {inp outn sm}  M2 {inn outp sm}
    M3 {fp outn sf}   M4 {fn outp sf}
}

# ---------------------------------------------------------------- balance
# In the wanted mode a capacitor from a phase net to a supply, sm or sf loads it once, one
# between outp and outn twice on both, inp to outn and inn to outp 1.71 times, inp to outp
# and inn to outn 0.29 times, and the forward inputs once. outn carries the MIM's bottom
# plate and its outer track in row A runs beside the inp track, so the rows move load from
# outn to outp as below. The two lengths were set from the extracted ring of leaves.
#
# Unit orientation, outermost unit first: 1 puts the drain on the side toward the row's
# end. A drain beside a strip of another net in the next unit adds about 0.4 fF to its
# output. Row A leaves outn two of these (sm) and outp none, row B gives outp four (sf)
# and outn none. Every other pair of neighbouring strips is of one net, apart from the
# dummies beside a source.
array set drains_out {a {0 0 1 0} b {0 0 1 1}}
# The inner outp track of row A reaches this far below the bottom plate's lower edge, so
# that outp gains beside sm what the plate adds to outn as the trim grows.
set p_track_reach 0.25
# outn's outer track of row A moves this far toward sm, away from the inp track.
set outer_n_lift 0.12
# The inn track runs 0.19 um above the vss strap and carries about 1 fF more to vss than
# inp. It is drawn at the minimum width of 0.14 um, from its upper edge, between the pin
# and the tiler's via stack near the inner side.
set inn_narrow_w 0.14
set inn_narrow_x0 0.6
set inn_narrow_x1 [expr {$cell_w - 1.2}]

# ---------------------------------------------------------------- setup
drc off
units internal
snap internal

# own via shapes, lower then upper metal
set via1_row   {0.26 0.32 0.32 0.26}   ;# metal 1 along the strip, metal 2 along the track
set via1_pad   {0.32 0.26 0.32 0.26}   ;# on a pad wider than tall
set via2_trunk {0.38 0.28 0.34 0.34}
set via3_trunk {0.32 0.38 0.34 0.34}

# ---------------------------------------------------------------- devices
load $cell
gen mpro_stage_nfet sky130_fd_pr__nfet_01v8 w $fet_w l $fet_l nf 1 m 1 guard 0 topc 0 botc 1 full_metal 1
checksize mpro_stage_nfet 0.73 [expr {$fet_w + 0.57}]
gen mpro_stage_rhpo sky130_fd_pr__res_high_po_0p35 w $res_w l $res_l nx 1 m 1 guard 0 full_metal 1
checksize mpro_stage_rhpo 0.35 [expr {$res_l + 4.16}]
gen mpro_stage_mim sky130_fd_pr__cap_mim_m3_1 w $cap_w l $cap_l nx 1 ny 1
checksize mpro_stage_mim [expr {2.0 * $mim_hw}] [expr {2.0 * $mim_hh}]

# ---------------------------------------------------------------- supplies and taps
# vss strap
rect m1 0 0 $cell_w 0.48
rect m2 0 0 $cell_w 0.48
ptap 0.135 [expr {$cell_w - 0.135}] 0.27   ;# p+ implant ends at the cell edge
set nv [expr {int(floor($cell_w - 0.5)) + 1}]
for {set k 0} {$k < $nv} {incr k} { crect via1 [expr {$xc + ($k - ($nv - 1) / 2.0)}] 0.24 0.26 0.26 }
ptap 0.135 [expr {$cell_w - 0.135}] $y_midtap
ptap 0.135 [expr {$cell_w - 0.135}] $y_uptap
# vss columns over the dummies
foreach xd [list [expr {$xc - 4.5 * $fet_pitch}] [expr {$xc + 4.5 * $fet_pitch}]] {
    rect m1 [expr {$xd - 0.335}] 0 [expr {$xd + 0.335}] [expr {$y_uptap + 0.145}]
}

# ---------------------------------------------------------------- device rows
proc row {rowname pattern y0 flip tracks gnear gfar} {
    global xc xp xn trunk_w cell_w fet_pitch dev g_pad g_near g_far t_off via1_row via1_pad
    global drains_out y_midtap mim_hh p_track_reach outer_n_lift inn_narrow_w inn_narrow_x0 inn_narrow_x1
    set sgn [expr {$flip ? -1 : 1}]
    set ydc [expr {$y0 + $sgn * 0.155}]          ;# diffusion centre
    # track offsets in units of t_off
    array set ty {}
    foreach {name off} $tracks { set ty($name) [expr {$ydc + $sgn * $off * $t_off}] }
    # The two tracks of the balance move toward sm only and stop 0.42 um from it, where a
    # trunk's via 2 pad (0.28 um tall) keeps 0.15 um.
    if {$rowname eq "a"} {
        set y [expr {$y_midtap - $mim_hh + 0.13 - $p_track_reach}]
        set ty(outp) [expr {min($ty(outp), max($ydc + 0.42, $y))}]
        set ty(outn) [expr {$ty(outn) + max(0.0, min($outer_n_lift, $t_off - 0.42))}]
    }
    set yn [expr {$y0 - $sgn * $g_near}]          ;# near gate track
    set yf [expr {$y0 - $sgn * $g_far}]           ;# far gate track
    rect m2 0 [expr {$yn - 0.13}] $cell_w [expr {$yn + 0.13}]
    if {$gfar eq "inn"} {
        rect m2 0 [expr {$yf - 0.13}] $inn_narrow_x0 [expr {$yf + 0.13}]
        rect m2 $inn_narrow_x0 [expr {$yf + 0.13 - $inn_narrow_w}] $inn_narrow_x1 [expr {$yf + 0.13}]
        rect m2 $inn_narrow_x1 [expr {$yf - 0.13}] $cell_w [expr {$yf + 0.13}]
    } else {
        rect m2 0 [expr {$yf - 0.13}] $cell_w [expr {$yf + 0.13}]
    }
    # output tracks from their trunk to the far drain via (0.16 um pad)
    set ends(outp) [list [expr {$xp - $trunk_w / 2.0}]]
    set ends(outn) [list [expr {$xn + $trunk_w / 2.0}]]
    set i 0
    foreach d $pattern {
        set x [expr {$xc + ($i - 4.5) * $fet_pitch}]
        if {$flip} {
            place mpro_stage_nfet $x $y0 v x${rowname}$i
        } else {
            place mpro_stage_nfet $x $y0 "" x${rowname}$i
        }
        if {$d ne "D"} {
            lassign $dev($d) g dn sn
            # position 1 (outermost) to 4 in each half, the right half mirrored
            set outward [expr {$i < 5 ? -1 : 1}]
            set pos [expr {$i < 5 ? $i : 9 - $i}]
            if {[lindex $drains_out($rowname) [expr {$pos - 1}]]} {
                set xd [expr {$x + $outward * 0.22}]
            } else {
                set xd [expr {$x - $outward * 0.22}]
            }
            set xs [expr {2.0 * $x - $xd}]
            via1 $xs $ty($sn) $via1_row
            via1 $xd $ty($dn) $via1_row
            lappend ends($dn) [expr {$xd - 0.16}] [expr {$xd + 0.16}]
            # M1 and M4 gates on the near track, M2 and M3 on the far one
            set ypad [expr {$y0 - $sgn * $g_pad}]
            if {$g eq $gnear} {
                via1 $x $yn $via1_pad
            } else {
                rect m1 [expr {$x - 0.13}] [expr {min($ypad, $yf)}] [expr {$x + 0.13}] [expr {max($ypad, $yf)}]
                via1 $x $yf $via1_row
            }
        }
        incr i
    }
    foreach {name off} $tracks {
        if {$name in {sm sf}} {
            rect m2 0 [expr {$ty($name) - 0.13}] $cell_w [expr {$ty($name) + 0.13}]
        } else {
            set span [lsort -real $ends($name)]
            rect m2 [lindex $span 0] [expr {$ty($name) - 0.13}] [lindex $span end] [expr {$ty($name) + 0.13}]
        }
    }
    return [list $ty(outp) $ty(outn)]
}
lassign [row a $row_a $ya 0 {outp 1 sm 0 outn -1} inp inn] ya_outp ya_outn
lassign [row b $row_b $yb 1 {outn 1 sf 0 outp -1} fn fp] yb_outp yb_outn

# ---------------------------------------------------------------- loads
set names {dl rp0 rp1 rp2 rp3 rn3 rn2 rn1 rn0 dr}
for {set j 0} {$j < 10} {incr j} {
    set x [expr {$xc + ($j - 4.5) * $res_pitch}]
    set inst x[lindex $names $j]
    place mpro_stage_rhpo $x $yr "" $inst
    set xres($j) $x
    if {$j == 0 || $j == 9} {
        # dummy heads to the ptap strip
        rect m1 [expr {$x - 0.125}] [expr {$y_uptap - 0.145}] [expr {$x + 0.125}] [expr {$yr + $res_l / 2.0 + 2.05}]
    } else {
        via1 $x $y_bus $via1_row
        via1 $x $y_vdd $via1_row
    }
}
# outp and outn buses
set bus_l [expr {min($xp - $trunk_w/2, $xres(1) - 0.16)}]
set bus_r [expr {max($xn + $trunk_w/2, $xres(8) + 0.16)}]
rect m2 $bus_l [expr {$y_bus - 0.13}] [expr {$xres(4) + 0.16}] [expr {$y_bus + 0.13}]
rect m2 [expr {$xres(5) - 0.16}] [expr {$y_bus - 0.13}] $bus_r [expr {$y_bus + 0.13}]
# vdd bar and strap
rect m1 [expr {$xres(1) - 0.125}] [expr {$yr + $res_l / 2.0 + 1.55}] [expr {$xres(8) + 0.125}] $cell_h
rect m2 0 [expr {$cell_h - 0.48}] $cell_w $cell_h

# ---------------------------------------------------------------- outputs and trim
# output trunks, each from its lowest track
set yt1 [expr {$y_bus + 0.17}]
rect m3 [expr {$xp - $trunk_w/2}] [expr {min($ya_outp, $yb_outp) - 0.17}] [expr {$xp + $trunk_w/2}] $yt1
rect m3 [expr {$xn - $trunk_w/2}] [expr {min($ya_outn, $yb_outn) - 0.17}] [expr {$xn + $trunk_w/2}] $yt1
foreach y [list $ya_outp $yb_outp $y_bus] { via2 $xp $y $via2_trunk }
foreach y [list $ya_outn $yb_outn $y_bus] { via2 $xn $y $via2_trunk }
# The MIM (XC1) has its capacitor centred on the axis and on the middle ptap strip, over
# the two inner output tracks. The bottom plate (metal 3) runs on to the right into the
# generator's bottom-plate contact, and the outn trunk passes through that, so plate and
# trunk are one piece of metal 3. The top plate (metal 4) reaches the outp trunk by a
# metal 4 strap and via 3. One capacitor cannot mirror outn onto outp, because outn
# carries the bottom plate and outp the top plate with its strap.
place mpro_stage_mim [expr {$xc + $mim_off}] $y_midtap "" xc1
# top plate strap, to 0.1 um inside the plate
set xtp [expr {$xc - ($cap_w / 2.0 - 0.295)}]
via3 $xp $y_midtap $via3_trunk
rect m4 $xp [expr {$y_midtap - 0.2}] $xtp [expr {$y_midtap + 0.2}]
# outputs to the side edges
rect m3 0 [expr {$y_midtap - 0.2}] [expr {$xp + $trunk_w/2}] [expr {$y_midtap + 0.2}]
rect m3 [expr {$xn - $trunk_w/2}] [expr {$y_midtap - 0.2}] $cell_w [expr {$y_midtap + 0.2}]

# ---------------------------------------------------------------- pins
# in subcircuit order
set yan [expr {$ya - $g_near}]; set yaf [expr {$ya - $g_far}]
set ybn [expr {$yb + $g_near}]; set ybf [expr {$yb + $g_far}]
set ysm [expr {$ya + 0.155}]; set ysf [expr {$yb - 0.155}]
pin vdd  metal2 0 [expr {$cell_h - 0.48}] $cell_w $cell_h 1
pin vss  metal2 0 0 $cell_w 0.48 2
pin inp  metal2 0 [expr {$yan - 0.13}] 0.3 [expr {$yan + 0.13}] 3
pin inn  metal2 0 [expr {$yaf - 0.13}] 0.3 [expr {$yaf + 0.13}] 4
pin fp   metal2 0 [expr {$ybf - 0.13}] 0.3 [expr {$ybf + 0.13}] 5
pin fn   metal2 0 [expr {$ybn - 0.13}] 0.3 [expr {$ybn + 0.13}] 6
pin outp metal3 0 [expr {$y_midtap - 0.2}] 0.3 [expr {$y_midtap + 0.2}] 7
pin outn metal3 [expr {$cell_w - 0.3}] [expr {$y_midtap - 0.2}] $cell_w [expr {$y_midtap + 0.2}] 8
pin sm   metal2 0 [expr {$ysm - 0.13}] 0.3 [expr {$ysm + 0.13}] 9
pin sf   metal2 0 [expr {$ysf - 0.13}] 0.3 [expr {$ysf + 0.13}] 10

# ---------------------------------------------------------------- write
gds write $gds_out
gds_fixed_dates $gds_out
puts [format "mpro_stage: wrote %s, %.2f um x %.2f um (%.1f um2)" $gds_out $cell_w $cell_h [expr {$cell_w * $cell_h}]]
quit -noprompt
