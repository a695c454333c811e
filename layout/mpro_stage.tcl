# mpro_stage: layout of one stage of the four-stage CML multipath ring oscillator (mpro4).
# Matches the schematic cells/mpro_stage.spice: main pair M1/M2 (inp/inn, sources sm),
# forward pair M3/M4 (fp/fn, sources sf), four res_high_po_0p35 load units per side
# (vdd to outp, vdd to outn) and the pole trim, one cap_mim_m3_1 between outp and outn,
# XC1, with its top plate on outp and its bottom plate on outn (architecture, sections
# 1 and 6).
#
# Floorplan, bottom to top (cell_w x cell_h, origin at the lower left corner):
#   vss strap (ptap, metal 1 and 2, full width)
#   gate tracks inp (near) and inn (far), metal 2, full width
#   row A, main pair:    D M1 M2 M2 M1 | M1 M2 M2 M1 D   (nf = 1 units of w = fet_w)
#       metal 2 tracks over it: outp, sm, outn
#   ptap strip (vss)
#   row B, forward pair: D M4 M3 M3 M4 | M4 M3 M3 M4 D   (the row A units upside down)
#       metal 2 tracks over it: outn, sf, outp; gate tracks fn (near) and fp (far) above
#   ptap strip (vss)
#   loads: D RP0 RP1 RP2 RP3 | RN3 RN2 RN1 RN0 D; outp bus (left), outn bus (right)
#   vdd strap (metal 1 and 2, full width)
# Each transistor is four units whose centroid is on the cell's axis (common centroid);
# the two halves of a row mirror each other, so each transistor has two units with its
# drain on either side. outp and outn run on metal 3 trunks of equal length at
# x = cell_w/2 -+ trunk_dx, from row A to the load buses, and leave the cell on metal 3
# at its left (outp) and right (outn) edges: loads, trunks, output tracks and output
# pins mirror outp onto outn. The inner metal 2 output tracks of the rows (outp over
# row A, outn over row B) lie at the same distance below and above the middle ptap strip.
# Trim: one MIM over the rows, its capacitor (capm) centred on the cell's axis and on
# the middle ptap strip, so its bottom plate covers the two inner output tracks alike.
# The top plate (metal 4) reaches the outp trunk through a metal 4 strap and via 3; the
# bottom plate (metal 3) runs on to the right into the generator's bottom-plate contact,
# through which the outn trunk passes, so the bottom plate and the outn trunk are one
# piece of metal 3. The trunks sit the least distance from the capacitor that the kit
# allows for metal 3 that is not its bottom plate (capm_gap), mirrored about the axis.
# A single capacitor cannot mirror outn onto outp: outn carries the bottom plate, outp
# the top plate and its strap.
# Every row (both pairs and the loads) has a dummy at each end; a dummy's gate, source
# and drain, or both ends of a dummy resistor, are tied to vss, so LVS drops them.
#
# Every y position, the trunks' x and the cell's size follow from the parameters below
# (the device sizes and the spacings between rows, tracks and taps, which follow the
# kit's rules), so a change of size redraws the cell. The script checks the width and
# height of each generated device against the generator geometry it assumes and stops
# if they differ (the generators clamp sizes below the kit's minimum).
#
# Run from build/gds/ by the Makefile:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#         ../../layout/mpro_stage.tcl
# Writes mpro_stage.gds in the current folder (a stale one is deleted first). Every
# generated device cell gets a fixed name, and the GDS date stamps (Magic writes the
# time of writing) are set to a fixed value afterwards, so that two runs give the same
# bytes.

# ---------------------------------------------------------------- parameters (um)
set cell        mpro_stage
set gds_out     mpro_stage.gds
file delete -force $gds_out   ;# no stale layout is left if the script stops below
# pairs: each device is four nf = 1 units (W = 14 um as 4 x 3.5 um, L = 0.15 um)
set fet_w       3.5
set fet_l       0.15
set fet_pitch   1.0     ;# unit pitch along a row
# loads: res_high_po_0p35, l = 4.75 um, w = 0.35 um (the kit's only width)
set res_w       0.35
set res_l       4.75
set res_pitch   0.83    ;# 0.35 um body + 0.48 um spacing
# trim: one cap_mim_m3_1 of cap_w (x) by cap_l (y); 2.0 um is the kit's least
set cap_w       2.35
set cap_l       2.35
# metal 3 trunks and their spacing to the MIM
set trunk_w     0.4
set capm_gap    1.34    ;# between the capacitor (capm) and metal 3 that is not its bottom
                        ;# plate: Magic's capm.11 asks 1.34, the KLayout deck's capm.2b_a
                        ;# 1.2 from the capacitor grown by 0.14
set edge_gap    0.0     ;# between the outermost implant and the cell's side: the gate,
                        ;# source and output tracks end on the sides, so the level above
                        ;# cannot abut the cell and keeps the kit's spacings beside it

# ---------------------------------------------------------------- derived geometry (um)
# Generator geometry (sky130::*_draw of the kit), as offsets from a device's origin:
#   nfet_01v8, nf = 1, gate pad below: source/drain strips at x -+0.22, diffusion
#     centre 0.155 above the origin, diffusion w tall; gate pad (metal 1) centre
#     fet_w/2 + 0.12 below the origin
#   res_high_po_0p35: body l long centred on the origin; each head's metal 1 from
#     res_l/2 + 0.055 to res_l/2 + 2.05 from the centre; implants to res_l/2 + 2.28
#   cap_mim_m3_1: bottom plate (metal 3) cap_w + 1.86 by cap_l + 0.4 centred on the
#     origin; capacitor (capm) cap_w by cap_l, its centre 0.73 left of the origin, the
#     bottom plate 0.2 beyond it on the left and 1.66 on the right; top plate (metal 4)
#     0.195 inside the capacitor's edges; bottom-plate contact (metal 4 and via 3) from
#     cap_w/2 + 0.43 to cap_w/2 + 0.91 right of the origin
set g_pad   [expr {$fet_w / 2.0 + 0.12}]   ;# unit origin to its gate pad
set g_near  [expr {$fet_w / 2.0 + 0.17}]   ;# unit origin to the near gate track
set g_far   [expr {$fet_w / 2.0 + 0.59}]   ;# unit origin to the far gate track
set t_off   [expr {$fet_w / 2.0 - 0.45}]   ;# diffusion centre to the outp/outn tracks
# rows: far gate track 0.19 um above the vss strap (metal 2); diffusion 0.36 um from the
# ptap strips; upper ptap's metal 1 0.165 um above the far fp via
set ya       [expr {0.48 + 0.19 + 0.13 + $g_far}]         ;# row A unit origin
set y_midtap [expr {$ya + $fet_w / 2.0 + 0.66}]           ;# ptap strip between rows, MIM centre
set yb       [expr {$y_midtap + $fet_w / 2.0 + 0.66}]     ;# row B unit origin (upside down)
set y_uptap  [expr {$yb + $g_far + 0.47}]                 ;# ptap strip under the loads
# loads: their implant 0.365 um above the upper ptap strip
set yr       [expr {$y_uptap + 0.145 + 0.365 + $res_l / 2.0 + 2.28}] ;# resistor centre
set y_bus    [expr {$yr - $res_l / 2.0 - 0.96}]           ;# outp/outn buses, lower heads
set y_vdd    [expr {$yr + $res_l / 2.0 + 2.04}]           ;# vdd vias, upper heads
set cell_h   [expr {$yr + $res_l / 2.0 + 2.39}]
# MIM: capacitor centred on the axis, so the generator's origin is mim_off to the right
set mim_hw   [expr {($cap_w + 1.86) / 2.0}]               ;# half width of the bottom plate
set mim_hh   [expr {($cap_l + 0.4) / 2.0}]                ;# half height
set mim_off  0.73
set trunk_dx [expr {$cap_w / 2.0 + $capm_gap + $trunk_w / 2.0}]
# the outn trunk must cross the bottom plate's right part (one piece of metal 3)
if {$trunk_dx - $trunk_w / 2.0 > $mim_off + $mim_hw - 0.1} {
    error "mpro_stage: the outn trunk does not reach the MIM's bottom plate"
}
# cell width: the trunks and the MIM, or the device and load rows (their implants,
# 0.49 um beyond a unit's centre, and 0.635 um beyond a resistor's), whichever is
# wider; 0.01 um grid
proc ceil01 {x} { return [expr {ceil($x * 100.0 - 1e-6) / 100.0}] }
set cell_w [ceil01 [expr {2.0 * max($trunk_dx + $trunk_w / 2.0 + $edge_gap, \
                                    $mim_off + $mim_hw + $edge_gap, \
                                    4.5 * $fet_pitch + 0.49 + $edge_gap, \
                                    4.5 * $res_pitch + 0.635 + $edge_gap)}]]
set xc [expr {$cell_w / 2.0}]
if {$y_midtap - $mim_hh < 0.0 || $y_midtap + $mim_hh > $cell_h} {
    error "mpro_stage: the MIM ($cap_w x $cap_l) does not fit in the cell's height"
}
# half length of the rows' metal 2 output tracks: to the trunks' far side, or over the
# drain via of the outermost active unit (0.22 um inside it, 0.16 um pad), the longer
set track_dx [expr {max($trunk_dx + $trunk_w / 2.0, 3.5 * $fet_pitch - 0.22 + 0.16)}]

# row patterns, unit 0 and 9 are dummies: device name of each active unit
set row_a {D M1 M2 M2 M1 M1 M2 M2 M1 D}
set row_b {D M4 M3 M3 M4 M4 M3 M3 M4 D}
# device -> {gate drain source}
array set dev {
    M1 {inp outn sm}  M2 {inn outp sm}
    M3 {fp outn sf}   M4 {fn outp sf}
}

# ---------------------------------------------------------------- helpers
drc off
units internal
snap internal

# um -> internal units (0.005 um)
proc u {x} { return [expr {int(round($x * 200.0))}] }
proc rect {layer x0 y0 x1 y1} {
    box values [u $x0] [u $y0] [u $x1] [u $y1]
    paint $layer
}
# rectangle given by centre and size
proc crect {layer x y w h} {
    rect $layer [expr {$x - $w/2.0}] [expr {$y - $h/2.0}] [expr {$x + $w/2.0}] [expr {$y + $h/2.0}]
}
# via1 (drawn 0.26 um): metal 1 extended vertically, metal 2 horizontally
proc via1 {x y} {
    crect m1 $x $y 0.26 0.32
    crect m2 $x $y 0.32 0.26
    crect via1 $x $y 0.26 0.26
}
# via1 whose metal 1 is extended horizontally (on a pad wider than tall)
proc via1h {x y} {
    crect m1 $x $y 0.32 0.26
    crect m2 $x $y 0.32 0.26
    crect via1 $x $y 0.26 0.26
}
# via2 (drawn 0.28 um)
proc via2 {x y} {
    crect m2 $x $y 0.38 0.28
    crect m3 $x $y 0.34 0.34
    crect via2 $x $y 0.28 0.28
}
# via3 (drawn 0.32 um)
proc via3 {x y} {
    crect m3 $x $y 0.32 0.38
    crect m4 $x $y 0.34 0.34
    crect via3 $x $y 0.32 0.32
}
# ptap strip from x0 to x1 centred at y: p+ tap, licon, li, mcon, metal 1
proc ptap {x0 x1 y} {
    rect psd $x0 [expr {$y - 0.145}] $x1 [expr {$y + 0.145}]
    set n [expr {int(floor(($x1 - $x0 - 0.4) / 0.5)) + 1}]
    set xs [expr {($x0 + $x1) / 2.0 - ($n - 1) * 0.25}]
    rect li [expr {$xs - 0.165}] [expr {$y - 0.125}] [expr {$xs + ($n - 1) * 0.5 + 0.165}] [expr {$y + 0.125}]
    for {set k 0} {$k < $n} {incr k} {
        set x [expr {$xs + $k * 0.5}]
        crect psc $x $y 0.17 0.17
        crect mcon $x $y 0.17 0.17
    }
    rect m1 $x0 [expr {$y - 0.145}] $x1 [expr {$y + 0.145}]
}
# make a generated device once, give its cell a fixed name, remove the first instance;
# its outline (Magic's paint, um) must be the expected width and height
proc makedev {gen name want_w want_h args} {
    box values 0 0 0 0
    magic::gencell sky130::$gen proto_$name {*}$args
    select cell proto_$name
    lassign [select bbox] x0 y0 x1 y1
    set got_w [expr {($x1 - $x0) / 200.0}]
    set got_h [expr {($y1 - $y0) / 200.0}]
    if {abs($got_w - $want_w) > 0.001 || abs($got_h - $want_h) > 0.001} {
        error "mpro_stage: $gen is $got_w x $got_h um, the script assumes $want_w x $want_h"
    }
    set generated [instance list celldef proto_$name]
    cellname rename $generated $name
    delete
    select clear
}
# place cell with its origin at (x, y); orient "" , v (upside down) or h (sideways)
proc place {cellname inst x y {orient ""}} {
    box values 0 0 0 0
    if {$orient eq ""} {
        getcell $cellname child 0 0 parent [u $x] [u $y]
    } else {
        getcell $cellname $orient child 0 0 parent [u $x] [u $y]
    }
    identify $inst
    select clear
}
proc pin {name layer x0 y0 x1 y1 index} {
    box values [u $x0] [u $y0] [u $x1] [u $y1]
    label $name c $layer
    port $name make $index
}
# GDS BGNLIB and BGNSTR records carry the write time; set them to a fixed date
proc gds_fixed_dates {path} {
    set f [open $path rb]; set d [read $f]; close $f
    set fixed [binary format S12 {70 1 1 0 0 0 70 1 1 0 0 0}]
    set out {}
    set i 0
    set n [string length $d]
    while {$i < $n} {
        binary scan $d "@${i}SuSu" len rtype
        if {$len < 4} { error "gds_fixed_dates: bad record at byte $i of $path" }
        if {($rtype == 0x0102 || $rtype == 0x0502) && $len == 28} {
            append out [string range $d $i [expr {$i + 3}]] $fixed
        } else {
            append out [string range $d $i [expr {$i + $len - 1}]]
        }
        incr i $len
        if {$rtype == 0x0400} { break }   ;# ENDLIB
    }
    set f [open $path wb]; puts -nonewline $f $out; close $f
}

# ---------------------------------------------------------------- devices
load $cell
makedev sky130_fd_pr__nfet_01v8 mpro_stage_nfet 0.73 [expr {$fet_w + 0.57}] \
    w $fet_w l $fet_l nf 1 m 1 guard 0 topc 0 botc 1 full_metal 1
makedev sky130_fd_pr__res_high_po_0p35 mpro_stage_rhpo 0.35 [expr {$res_l + 4.16}] \
    w $res_w l $res_l nx 1 m 1 guard 0 full_metal 1
makedev sky130_fd_pr__cap_mim_m3_1 mpro_stage_mim [expr {2.0 * $mim_hw}] [expr {2.0 * $mim_hh}] \
    w $cap_w l $cap_l nx 1 ny 1

# ---------------------------------------------------------------- supplies and taps
# vss strap at the bottom edge
rect m1 0 0 $cell_w 0.48
rect m2 0 0 $cell_w 0.48
ptap 0.135 [expr {$cell_w - 0.135}] 0.27   ;# its p+ implant ends at the cell edge
set nv [expr {int(floor($cell_w - 0.5)) + 1}]
for {set k 0} {$k < $nv} {incr k} { crect via1 [expr {$xc + ($k - ($nv - 1) / 2.0)}] 0.24 0.26 0.26 }
ptap 0.135 [expr {$cell_w - 0.135}] $y_midtap
ptap 0.135 [expr {$cell_w - 0.135}] $y_uptap
# vss columns over the row dummies, from the strap to the upper ptap
foreach xd [list [expr {$xc - 4.5 * $fet_pitch}] [expr {$xc + 4.5 * $fet_pitch}]] {
    rect m1 [expr {$xd - 0.335}] 0 [expr {$xd + 0.335}] [expr {$y_uptap + 0.145}]
}

# ---------------------------------------------------------------- device rows
proc row {rowname pattern y0 flip tracks gnear gfar} {
    global xc fet_pitch dev track_dx g_pad g_near g_far t_off
    set sgn [expr {$flip ? -1 : 1}]
    set ydc [expr {$y0 + $sgn * 0.155}]          ;# diffusion centre
    # metal 2 tracks over the diffusion: name -> y (offsets in units of t_off)
    array set ty {}
    foreach {name off} $tracks { set ty($name) [expr {$ydc + $sgn * $off * $t_off}] }
    set yn [expr {$y0 - $sgn * $g_near}]          ;# near gate track
    set yf [expr {$y0 - $sgn * $g_far}]           ;# far gate track
    set xl [expr {$xc - $track_dx}]
    set xr [expr {$xc + $track_dx}]
    foreach {name off} $tracks {
        if {$name in {sm sf}} {
            rect m2 0 [expr {$ty($name) - 0.13}] [expr {2 * $xc}] [expr {$ty($name) + 0.13}]
        } else {
            rect m2 $xl [expr {$ty($name) - 0.13}] $xr [expr {$ty($name) + 0.13}]
        }
    }
    rect m2 0 [expr {$yn - 0.13}] [expr {2 * $xc}] [expr {$yn + 0.13}]
    rect m2 0 [expr {$yf - 0.13}] [expr {2 * $xc}] [expr {$yf + 0.13}]
    set i 0
    foreach d $pattern {
        set x [expr {$xc + ($i - 4.5) * $fet_pitch}]
        if {$flip} {
            place mpro_stage_nfet x${rowname}$i $x $y0 v
        } else {
            place mpro_stage_nfet x${rowname}$i $x $y0
        }
        if {$d ne "D"} {
            lassign $dev($d) g dn sn
            # left half: source on the left strip; right half mirrored
            if {$i < 5} { set xs [expr {$x - 0.22}]; set xd [expr {$x + 0.22}] } \
            else        { set xs [expr {$x + 0.22}]; set xd [expr {$x - 0.22}] }
            via1 $xs $ty($sn)
            via1 $xd $ty($dn)
            # gate: M1 / M4 (units 1, 4, 5, 8) on the near track, M2 / M3 on the far one
            set ypad [expr {$y0 - $sgn * $g_pad}]
            if {$g eq $gnear} {
                via1h $x $yn
            } else {
                rect m1 [expr {$x - 0.13}] [expr {min($ypad, $yf)}] [expr {$x + 0.13}] [expr {max($ypad, $yf)}]
                via1 $x $yf
            }
        }
        incr i
    }
    return [list $ty(outp) $ty(outn)]
}
lassign [row a $row_a $ya 0 {outp 1 sm 0 outn -1} inp inn] ya_outp ya_outn
lassign [row b $row_b $yb 1 {outn 1 sf 0 outp -1} fn fp] yb_outp yb_outn

# ---------------------------------------------------------------- loads
set xp [expr {$xc - $trunk_dx}]
set xn [expr {$xc + $trunk_dx}]
set names {dl rp0 rp1 rp2 rp3 rn3 rn2 rn1 rn0 dr}
for {set j 0} {$j < 10} {incr j} {
    set x [expr {$xc + ($j - 4.5) * $res_pitch}]
    set inst x[lindex $names $j]
    place mpro_stage_rhpo $inst $x $yr
    set xres($j) $x
    if {$j == 0 || $j == 9} {
        # dummy: both heads to vss through a metal 1 strap down to the ptap strip
        rect m1 [expr {$x - 0.125}] [expr {$y_uptap - 0.145}] [expr {$x + 0.125}] [expr {$yr + $res_l / 2.0 + 2.05}]
    } else {
        via1 $x $y_bus
        via1 $x $y_vdd
    }
}
# outp bus (left half), outn bus (right half), metal 2, over the unit vias and the trunk
set bus_l [expr {min($xp - $trunk_w/2, $xres(1) - 0.16)}]
set bus_r [expr {max($xn + $trunk_w/2, $xres(8) + 0.16)}]
rect m2 $bus_l [expr {$y_bus - 0.13}] [expr {$xres(4) + 0.16}] [expr {$y_bus + 0.13}]
rect m2 [expr {$xres(5) - 0.16}] [expr {$y_bus - 0.13}] $bus_r [expr {$y_bus + 0.13}]
# vdd: metal 1 bar over the upper heads to the top edge, metal 2 strap
rect m1 [expr {$xres(1) - 0.125}] [expr {$yr + $res_l / 2.0 + 1.55}] [expr {$xres(8) + 0.125}] $cell_h
rect m2 0 [expr {$cell_h - 0.48}] $cell_w $cell_h

# ---------------------------------------------------------------- outputs and trim
# metal 3 trunks from row A to the load buses
set yt0 [expr {min($ya_outp, $ya_outn) - 0.17}]
set yt1 [expr {$y_bus + 0.17}]
rect m3 [expr {$xp - $trunk_w/2}] $yt0 [expr {$xp + $trunk_w/2}] $yt1
rect m3 [expr {$xn - $trunk_w/2}] $yt0 [expr {$xn + $trunk_w/2}] $yt1
foreach y [list $ya_outp $yb_outp $y_bus] { via2 $xp $y }
foreach y [list $ya_outn $yb_outn $y_bus] { via2 $xn $y }
# MIM XC1 as drawn, its capacitor centred on the axis and on the middle ptap strip; the
# outn trunk crosses its bottom plate's right part and so joins it
place mpro_stage_mim xc1 [expr {$xc + $mim_off}] $y_midtap
# top plate: metal 4 strap from via 3 on the outp trunk to 0.1 um inside the plate
set xtp [expr {$xc - ($cap_w / 2.0 - 0.295)}]
via3 $xp $y_midtap
rect m4 $xp [expr {$y_midtap - 0.2}] $xtp [expr {$y_midtap + 0.2}]
# output pins on metal 3 at the cell's left and right edges
rect m3 0 [expr {$y_midtap - 0.2}] [expr {$xp + $trunk_w/2}] [expr {$y_midtap + 0.2}]
rect m3 [expr {$xn - $trunk_w/2}] [expr {$y_midtap - 0.2}] $cell_w [expr {$y_midtap + 0.2}]

# ---------------------------------------------------------------- pins
# order of the subcircuit: vdd vss inp inn fp fn outp outn sm sf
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
