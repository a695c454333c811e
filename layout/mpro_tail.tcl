# mpro_tail: layout of the tail current I_T of one mpro4 stage, in matched units.
# Matches the schematic cells/mpro_tail.spice (the plan, sections 1 and 6): 26 nfet_01v8
# units of the tail mirror (XMF 14 into sm, XUM 12 into sm, XUF 12 into sf), the diodes
# XDM/XDF (2 units each), the steering pair's unit tails XTA/XTB, the steering pair
# XSA/XSB, the degeneration resistor XRD and the four lvt PMOS mirror devices.
#
# Floorplan, top to bottom (mirror-symmetric about x = cell_w/2 but for the order of the
# units in row U, the resistor's two heads and the pins):
#   row U   D | UM UF UM UF UF UM DM DF UM UF UF UM UF UM | D    each entry two fingers
#           with a shared drain; gates dm (pads above, metal 2 strap dm) and df (pads
#           below, strap df); metal 2 tracks over it: sm, vss, sf; UM and UF share one
#           centroid (slot 6.5 of 0 .. 13), DM and DF sit in the middle
#   ptap strip (vss)
#   row A   D MF MF MF MF MF MF MF | TA TB | MF MF MF MF MF MF MF D   one finger each,
#           all gates vtail
#           (pads above, metal 1 strap); TA and TB share their source in the middle
#           diffusion, so ta and tb leave the row at the cell's axis; metal 2 track sm
#   ptap strip (vss)
#   n-well: D PF PF2 PF2 PF D  (gates pf)  |  steering  |  n-well: D PM PM2 PM2 PM D
#           (gates pm); each entry but D   |  D SA XRD SB D  |
#           two fingers; PF and PM diodes  |  (XRD upright)  |
#   ntap strip and vdd bus (metal 1)
# Every unit finger of every unit device has the same width unit_w and length unit_l.
# Dummies: a finger at both ends of every device row with gate, source and drain on
# vss (on vdd in the n-wells), so LVS drops them.
# Pins: sm and sf leave on metal 3 at the top edge, where the stage cell sits; vtail on
# metal 2 at the left edge; vctl and vref on metal 2 at the bottom edge; vss on the ptap
# strips' metal 1, vdd on the bottom bus (metal 1).
#
# Run from build/gds/ by the Makefile:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#         ../../layout/mpro_tail.tcl
# Writes mpro_tail.gds in the current folder. Every generated device cell gets a fixed
# name and the GDS is written with a fixed date stamp, so that two runs give the same bytes.

# ---------------------------------------------------------------- parameters (um)
set cell        mpro_tail
set gds_out     mpro_tail.gds
# the unit: nfet_01v8, one finger of w = unit_w, l = unit_l (every unit device uses it)
set unit_w      4.0
set unit_l      1.0
# steering pair XSA/XSB: nfet_01v8 W = 8 as nf = 2 fingers of 4 um, L = 0.15
set sw_w        4.0
set sw_l        0.15
# PMOS mirrors XPF XPF2 XPM XPM2: pfet_01v8_lvt W = 40 as nf = 4 fingers of 10 um, L = 1
set pm_w        10.0
set pm_l        1.0
# degeneration XRD: res_high_po_0p35, l = 3.0 um (the kit's only width, 0.35 um)
set rd_l        3.0
# row U: pair slots left to right; M = XUM, F = XUF, m = XDM, f = XDF (two fingers each)
set row_u       {M F M F F M m f M F F M F M}
# row A, one side: fixed units XMF in seven fingers (mirrored on the other side)
set mf_side     7

# ---------------------------------------------------------------- derived geometry
# Finger pitch of the generator for a gate of length l >= 0.185 um (a 0.17 um contact and
# 0.06 um from it to the gate on each side); the steering pair's 0.15 um gates sit on 0.48.
set pitch_u     [expr {$unit_l + 0.29}]
set pitch_p     [expr {$pm_l + 0.29}]
set pitch_s     0.48
set de          0.145           ;# diffusion beyond the end strip's centre
set mx          0.2             ;# margin to the cell edge
set nf_u        [expr {2 * [llength $row_u] + 2}]
set nf_a        [expr {$mf_side + 1}]
set nf_p        10              ;# 4 pairs of PMOS fingers and 2 dummies per n-well
# a generated MOS cell with gate pads above only has its diffusion centre below the origin
set off_n       -0.155
set off_p       -0.18
# steering column, x measured from the cell's axis
set x_sa        [expr {0.175 + 0.8 + $pitch_s + $de}]       ;# rpm.3: resistor to N+ diffusion
set x_sd        [expr {$x_sa + $pitch_s + $de + 0.27 + $pitch_s / 2 + $de}]
set x_pin       [expr {$x_sd + $pitch_s / 2 + $de + 0.34 + 0.18}]   ;# PMOS diffusion inner edge
set hp          [expr {$nf_p / 2.0 * $pitch_p + $de}]
set x_p         [expr {$x_pin + $hp}]
set hu          [expr {$nf_u / 2.0 * $pitch_u + $de}]
set half        [expr {max($hu, $x_p + $hp + 0.18) + $mx}]
set cell_w      [expr {2 * $half}]
set xc          $half
# vertical: bottom up (PMOS and the steering column do not depend on unit_w)
set y_ntap      0.385
set yp          [expr {$y_ntap + 0.205 + 0.27 + $pm_w / 2}]        ;# PMOS diffusion centre
set nw_top      [expr {$yp + $pm_w / 2 + 0.5}]
set y_tap2      [expr {$nw_top + 0.35 + 0.205}]
set ys          [expr {$y_tap2 - 0.115 - 0.16 - 0.23 - 0.16 - $sw_w / 2 - 0.39}]
set yr          [expr {$ys - 1.3}]                                 ;# resistor centre
set ya          [expr {$y_tap2 + 0.5 + $unit_w / 2}]               ;# row A diffusion centre
set y_tap1      [expr {$ya + $unit_w / 2 + 0.8}]                 ;# licon.9: poly contact to psdm
set yu          [expr {$y_tap1 + 0.8 + $unit_w / 2}]              ;# row U diffusion centre
set cell_h      [expr {$yu + $unit_w / 2 + 0.455 + $mx}]
# metal 3 trunks (x from the axis) and metal 2 track offsets in row U
set x_sm        -1.5
set x_sf        1.5
set trk_u       {sm 0.6 vss 0.0 sf -0.6}

# ---------------------------------------------------------------- helpers
proc f {v} { return [format %.3f $v] }
proc bx {x0 y0 x1 y1} {
    box values [f $x0]um [f $y0]um [f $x1]um [f $y1]um
}
proc pr {layer x0 y0 x1 y1} {
    bx $x0 $y0 $x1 $y1
    paint $layer
}
# via1 centred on (x, y), drawn as the kit's sky130::via1_draw does
proc v1 {x y} {
    pr via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    pr m2   [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    pr m1   [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
}
# via2 centred on (x, y), as sky130::via2_draw
proc v2 {x y} {
    pr via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    pr m2   [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    pr m3   [expr {$x - 0.19}] [expr {$y - 0.165}] [expr {$x + 0.19}] [expr {$y + 0.165}]
}
# a generated device cell under a fixed name
proc gen {name device args} {
    set g [magic::gencell_makecell sky130::$device {*}$args]
    cellname rename $g $name
    return $name
}
# place a cell with its origin at (x, y)
proc place {name x y {orient 0}} {
    bx $x $y $x $y
    if {$orient == 0} {
        return [getcell $name child 0 0 parent [f $x] [f $y]]
    }
    return [getcell $name $orient child 0 0 parent [f $x] [f $y]]
}
# horizontal strip of substrate (p) or well (n) taps: contacts from x0 to x1, li over them
proc tapstrip {kind x0 x1 y} {
    if {$kind == "p"} { set d psd; set c psc } else { set d nsd; set c nsc }
    pr $d [expr {$x0 - 0.12}] [expr {$y - 0.205}] [expr {$x1 + 0.12}] [expr {$y + 0.205}]
    pr $c $x0 [expr {$y - 0.085}] $x1 [expr {$y + 0.085}]
    pr li [expr {$x0 - 0.08}] [expr {$y - 0.085}] [expr {$x1 + 0.08}] [expr {$y + 0.085}]
}
# metal 1 from x0 to x1 over a tap strip, with mcon 0.2 um inside its ends
proc tapm1 {x0 x1 y} {
    pr mcon [expr {$x0 + 0.2}] [expr {$y - 0.085}] [expr {$x1 - 0.2}] [expr {$y + 0.085}]
    pr m1 $x0 [expr {$y - 0.115}] $x1 [expr {$y + 0.115}]
}
# Magic writes the time of writing as the modification date of the library and of every
# structure (BGNLIB, BGNSTR); copy the fixed creation date (gds datestamp) over it.
proc gds_fixed_dates {path} {
    set fh [open $path rb]
    set data [read $fh]
    close $fh
    set n [string length $data]
    set i 0
    while {$i < $n} {
        binary scan $data "@${i}Sucu" len rtype
        if {$len < 4} { error "gds_fixed_dates: bad record at byte $i of $path" }
        if {($rtype == 1 || $rtype == 5) && $len == 28} {
            set created [string range $data [expr {$i + 4}] [expr {$i + 15}]]
            set data [string replace $data [expr {$i + 16}] [expr {$i + 27}] $created]
        }
        if {$rtype == 4} { break }      ;# ENDLIB
        incr i $len
    }
    set fh [open $path wb]
    puts -nonewline $fh $data
    close $fh
}
proc pin {name layer x0 y0 x1 y1 idx} {
    bx $x0 $y0 $x1 $y1
    label $name c $layer
    select area label
    port make $idx
    select clear
}

# ---------------------------------------------------------------- start
drc off
cellname create $cell
load $cell
select top cell
box values 0 0 0 0

# ---------------------------------------------------------------- device cells
set mos_common {guard 0 viasrc 100 viadrn 100 viagate 100 full_metal 1}
gen ${cell}_row_u sky130_fd_pr__nfet_01v8 w $unit_w l $unit_l nf $nf_u topc 1 botc 1 {*}$mos_common
gen ${cell}_row_a sky130_fd_pr__nfet_01v8 w $unit_w l $unit_l nf $nf_a topc 1 botc 0 {*}$mos_common
gen ${cell}_tails sky130_fd_pr__nfet_01v8 w $unit_w l $unit_l nf 2 topc 1 botc 0 {*}$mos_common
gen ${cell}_steer sky130_fd_pr__nfet_01v8 w $sw_w l $sw_l nf 2 topc 1 botc 1 {*}$mos_common
gen ${cell}_steer_dummy sky130_fd_pr__nfet_01v8 w $sw_w l $sw_l nf 1 topc 1 botc 1 {*}$mos_common
gen ${cell}_pmos sky130_fd_pr__pfet_01v8_lvt w $pm_w l $pm_l nf $nf_p topc 1 botc 0 {*}$mos_common
gen ${cell}_rd sky130_fd_pr__res_high_po_0p35 w 0.35 l $rd_l guard 0
load $cell
units microns

# ---------------------------------------------------------------- pad geometry
# nfet pad (metal 1) from +0.16 to +0.39 over the diffusion edge, x = gate centre -+ 0.48;
# pfet pad from +0.205 to +0.435. Strip bars (metal 1) are 0.23 um wide.
set pad_n {0.16 0.39}
set pad_p {0.205 0.435}

# merge a dummy finger's pad with its outer strip bar; side +1 top, -1 bottom
proc tie_pad {xs xg yedge side pad} {
    lassign $pad p0 p1
    if {$side > 0} {
        set y0 [expr {$yedge + $p0}]; set y1 [expr {$yedge + $p1}]
        pr m1 [expr {min($xs, $xg) - 0.115}] [expr {$yedge - 0.1}] [expr {max($xs, $xg) + 0.115}] $y1
        pr m1 [expr {min($xs, $xg) - 0.115}] $y0 [expr {max($xs, $xg) + 0.115}] $y1
    } else {
        set y0 [expr {$yedge - $p1}]; set y1 [expr {$yedge - $p0}]
        pr m1 [expr {min($xs, $xg) - 0.115}] $y0 [expr {max($xs, $xg) + 0.115}] [expr {$yedge + 0.1}]
    }
}
# diode: drain bar at xs merged with the two pads beside it; side +1 top, -1 bottom
proc diode {xs pitch yedge side pad} {
    lassign $pad p0 p1
    set gl [expr {$xs - $pitch / 2 - 0.48}]
    set gr [expr {$xs + $pitch / 2 + 0.48}]
    if {$side > 0} {
        pr m1 [expr {$xs - 0.115}] [expr {$yedge - 0.1}] [expr {$xs + 0.115}] [expr {$yedge + $p1}]
        pr m1 $gl [expr {$yedge + $p0}] $gr [expr {$yedge + $p1}]
    } else {
        pr m1 [expr {$xs - 0.115}] [expr {$yedge - $p1}] [expr {$xs + 0.115}] [expr {$yedge + 0.1}]
        pr m1 $gl [expr {$yedge - $p1}] $gr [expr {$yedge - $p0}]
    }
}

# ---------------------------------------------------------------- row U
place ${cell}_row_u $xc $yu
set hw [expr {$unit_w / 2}]
for {set i 0} {$i <= $nf_u} {incr i} {
    set su($i) [expr {$xc + ($i - $nf_u / 2.0) * $pitch_u}]
}
set nsl [llength $row_u]
set yt_top [expr {$yu + $hw + 0.275}]
set yt_bot [expr {$yu - $hw - 0.275}]
set yuv [expr {$yu + [dict get $trk_u vss]}]
set yum [expr {$yu + [dict get $trk_u sm]}]
set yuf [expr {$yu + [dict get $trk_u sf]}]
# dummies at both ends: pads to the outer bar, outer bar down to the ptap strip
foreach {is ig} [list 0 [expr {$su(0) + $pitch_u / 2}] $nf_u [expr {$su($nf_u) - $pitch_u / 2}]] {
    tie_pad $su($is) $ig [expr {$yu + $hw}] 1 $pad_n
    tie_pad $su($is) $ig [expr {$yu - $hw}] -1 $pad_n
    pr m1 [expr {$su($is) - 0.115}] [expr {$y_tap1 - 0.1}] [expr {$su($is) + 0.115}] $yu
}
# sources (odd strips and the two outer strips) on the vss track
for {set i 0} {$i <= $nf_u} {incr i} {
    if {$i % 2 == 1 || $i == 0 || $i == $nf_u} { v1 $su($i) $yuv }
}
set xm_lo 1e9; set xm_hi -1e9; set xf_lo 1e9; set xf_hi -1e9
set xgm_lo 1e9; set xgm_hi -1e9; set xgf_lo 1e9; set xgf_hi -1e9
for {set k 0} {$k < $nsl} {incr k} {
    set t [lindex $row_u $k]
    set xd $su([expr {2 * $k + 2}])
    set g1 [expr {$xd - $pitch_u / 2}]
    set g2 [expr {$xd + $pitch_u / 2}]
    switch -- $t {
        M { v1 $xd $yum; set xm_lo [expr {min($xm_lo, $xd)}]; set xm_hi [expr {max($xm_hi, $xd)}] }
        F { v1 $xd $yuf; set xf_lo [expr {min($xf_lo, $xd)}]; set xf_hi [expr {max($xf_hi, $xd)}] }
        m { diode $xd $pitch_u [expr {$yu + $hw}] 1 $pad_n }
        f { diode $xd $pitch_u [expr {$yu - $hw}] -1 $pad_n }
    }
    if {$t in {M m}} {
        v1 $g1 $yt_top; v1 $g2 $yt_top
        set xgm_lo [expr {min($xgm_lo, $g1)}]; set xgm_hi [expr {max($xgm_hi, $g2)}]
    } else {
        v1 $g1 $yt_bot; v1 $g2 $yt_bot
        set xgf_lo [expr {min($xgf_lo, $g1)}]; set xgf_hi [expr {max($xgf_hi, $g2)}]
    }
}
# metal 2 straps: vss, sm, sf over the diffusion; dm above, df below
pr m2 [expr {$su(0) - 0.13}] [expr {$yuv - 0.18}] [expr {$su($nf_u) + 0.13}] [expr {$yuv + 0.18}]
pr m2 [expr {min($xm_lo, $xc + $x_sm) - 0.2}] [expr {$yum - 0.18}] [expr {max($xm_hi, $xc + $x_sm) + 0.2}] [expr {$yum + 0.18}]
pr m2 [expr {min($xf_lo, $xc + $x_sf) - 0.2}] [expr {$yuf - 0.18}] [expr {max($xf_hi, $xc + $x_sf) + 0.2}] [expr {$yuf + 0.18}]
pr m2 [expr {$xgm_lo - 0.13}] [expr {$yt_top - 0.18}] [expr {$xgm_hi + 0.13}] [expr {$yt_top + 0.18}]
pr m2 [expr {$xgf_lo - 0.13}] [expr {$yt_bot - 0.18}] [expr {$xgf_hi + 0.13}] [expr {$yt_bot + 0.18}]

# ---------------------------------------------------------------- row A
# left side: strips 0 (dummy outer) .. nf_a; right side mirrored; tails in the middle
set x_al [expr {$xc - $pitch_u - 0.6 - $nf_a / 2.0 * $pitch_u}]
set x_ar [expr {2 * $xc - $x_al}]
place ${cell}_row_a $x_al [expr {$ya - $off_n}]
place ${cell}_row_a $x_ar [expr {$ya - $off_n}]
place ${cell}_tails $xc [expr {$ya - $off_n}]
for {set i 0} {$i <= $nf_a} {incr i} {
    set sl($i) [expr {$x_al + ($i - $nf_a / 2.0) * $pitch_u}]
    set sr($i) [expr {$x_ar - ($i - $nf_a / 2.0) * $pitch_u}]
}
set x_ta [expr {$xc - $pitch_u}]
set x_tb [expr {$xc + $pitch_u}]
set ya_top [expr {$ya + $hw}]
# strip i: 0 and odd ones vss (down to the ptap strip), even ones > 0 sm (metal 2 track)
foreach side {l r} {
    array unset s
    array set s [array get s$side]
    tie_pad $s(0) [expr {($s(0) + $s(1)) / 2}] $ya_top 1 $pad_n
    # outer bar joins the two ptap strips
    pr m1 [expr {$s(0) - 0.115}] [expr {$y_tap2 - 0.1}] [expr {$s(0) + 0.115}] [expr {$y_tap1 + 0.1}]
    for {set i 1} {$i <= $nf_a} {incr i} {
        if {$i % 2 == 1} {
            pr m1 [expr {$s($i) - 0.115}] [expr {$y_tap2 - 0.1}] [expr {$s($i) + 0.115}] $ya
        } else {
            v1 $s($i) $ya
        }
    }
}
# middle: ta | vss | tb
pr m1 [expr {$xc - 0.115}] [expr {$y_tap2 - 0.1}] [expr {$xc + 0.115}] $ya
# sm track and the vtail gate strap (metal 1 over the pads of fingers 1 .. nf_a-1 each side)
pr m2 [expr {$sl(2) - 0.2}] [expr {$ya - 0.18}] [expr {$sr(2) + 0.2}] [expr {$ya + 0.18}]
set yg_a [expr {$ya_top + 0.275}]
set xg_l [expr {($sl(1) + $sl(2)) / 2 - 0.48}]
set xg_r [expr {($sr(1) + $sr(2)) / 2 + 0.48}]
pr m1 $xg_l [expr {$ya_top + 0.16}] $xg_r [expr {$ya_top + 0.39}]
v1 [expr {$xg_l + 0.48}] $yg_a
v1 [expr {$xg_r - 0.48}] $yg_a
pr m2 0 [expr {$yg_a - 0.18}] [expr {$xg_l + 0.61}] [expr {$yg_a + 0.18}]

# ---------------------------------------------------------------- ptap strips (vss)
set x_tl $mx
set x_tr [expr {$cell_w - $mx}]
tapstrip p [expr {$x_tl + 0.2}] [expr {$x_tr - 0.2}] $y_tap1
tapm1 $x_tl $x_tr $y_tap1
tapstrip p [expr {$x_tl + 0.2}] [expr {$x_tr - 0.2}] $y_tap2
# metal 1 of the lower strip leaves gaps where ta and tb pass down
tapm1 $x_tl [expr {$x_ta - 0.255}] $y_tap2
tapm1 [expr {$x_ta + 0.255}] [expr {$x_tb - 0.255}] $y_tap2
tapm1 [expr {$x_tb + 0.255}] $x_tr $y_tap2

# ---------------------------------------------------------------- steering column
# SA (left) and SB (right, mirrored): strips ta | pf | ta and tb | pm | tb; the 0.15 um
# gates alternate their pads (finger 1 below, finger 2 above), bridged in poly.
set sw_hw [expr {$sw_w / 2}]
place ${cell}_steer [expr {$xc - $x_sa}] $ys
place ${cell}_steer [expr {$xc + $x_sa}] $ys h
place ${cell}_steer_dummy [expr {$xc - $x_sd}] $ys
place ${cell}_steer_dummy [expr {$xc + $x_sd}] $ys
foreach sgn {-1 1} {
    set x0 [expr {$xc + $sgn * $x_sa}]
    set xo [expr {$x0 + $sgn * $pitch_s}]      ;# outer strip: up to the tail's drain
    set xi [expr {$x0 - $sgn * $pitch_s}]      ;# inner strip: towards the resistor
    set xt [expr {$xc + $sgn * $pitch_u}]      ;# tail drain bar
    # poly bridges above and below join the two fingers
    pr poly [expr {$x0 - 0.315}] [expr {$ys + $sw_hw + 0.11}] [expr {$x0 + 0.315}] [expr {$ys + $sw_hw + 0.44}]
    pr poly [expr {$x0 - 0.315}] [expr {$ys - $sw_hw - 0.44}] [expr {$x0 + 0.315}] [expr {$ys - $sw_hw - 0.11}]
    # the upper pad (finger 2) alone is too small for met1.6: widen it over the inner strip
    set xpu [expr {$x0 - $sgn * 0.24}]
    pr m1 [expr {min($xpu, $xi) - 0.145}] [expr {$ys + $sw_hw + 0.16}] [expr {max($xpu, $xi) + 0.145}] [expr {$ys + $sw_hw + 0.39}]
    # tail drain down to a jog above the pair, outer strip up to it
    set yj0 [expr {$ys + $sw_hw + 0.55}]
    set yj1 [expr {$yj0 + 0.23}]
    pr m1 [expr {$xt - 0.115}] $yj0 [expr {$xt + 0.115}] $ya
    pr m1 [expr {min($xt, $xo) - 0.115}] $yj0 [expr {max($xt, $xo) + 0.115}] $yj1
    pr m1 [expr {$xo - 0.115}] [expr {$ys}] [expr {$xo + 0.115}] $yj1
    # the two source strips joined on metal 2 (ta goes on to the resistor's upper head)
    set yss [expr {$ys + 1.0}]
    v1 $xo $yss; v1 $xi $yss
    pr m2 [expr {min($xo, $xi) - 0.13}] [expr {$yss - 0.18}] [expr {max($xo, $xi) + 0.13}] [expr {$yss + 0.18}]
    # gate: the lower pad (finger 1, at x0 - 0.24 on SA, mirrored on SB) down to the pin
    set xgp [expr {$x0 + $sgn * 0.24}]
    pr m1 [expr {$xgp - 0.145}] 1.45 [expr {$xgp + 0.145}] [expr {$ys - $sw_hw - 0.16}]
    v1 $xgp 1.6
    pr m2 [expr {$xgp - 0.145}] 0 [expr {$xgp + 0.145}] 1.78
    # drain (middle strip) to the PMOS diode: metal 2 at ys - 1
    set yd [expr {$ys - 1.0}]
    v1 $x0 $yd
    set xpd [expr {$xc + $sgn * ($x_p - 3 * $pitch_p)}]
    v1 $xpd $yd
    pr m2 [expr {min($x0, $xpd) - 0.13}] [expr {$yd - 0.18}] [expr {max($x0, $xpd) + 0.13}] [expr {$yd + 0.18}]
    # dummy: every terminal to one metal 1 block, up to the ptap strip
    set xd [expr {$xc + $sgn * $x_sd}]
    pr m1 [expr {$xd - 0.355}] [expr {$ys - $sw_hw - 0.39}] [expr {$xd + 0.355}] [expr {$y_tap2 + 0.1}]
}
# resistor between SA and SB: upper head ta (metal 2 from SA), lower head tb (SB's inner strip)
place ${cell}_rd $xc $yr
pr m2 [expr {$xc - $x_sa + $pitch_s}] [expr {$ys + 1.0 - 0.18}] [expr {$xc + 0.13}] [expr {$ys + 1.0 + 0.18}]
v1 $xc [expr {$ys + 1.0}]
set xib [expr {$xc + $x_sa - $pitch_s}]
set ytb [expr {$yr - 2.5}]
pr m1 [expr {$xib - 0.115}] [expr {$ytb - 0.115}] [expr {$xib + 0.115}] $ys
pr m1 [expr {$xc - 0.125}] [expr {$ytb - 0.115}] [expr {$xib + 0.115}] [expr {$ytb + 0.115}]

# ---------------------------------------------------------------- PMOS mirrors
# left n-well (gates pf): D PF PF2 PF2 PF D; right n-well (gates pm): D PM PM2 PM2 PM D
set phw [expr {$pm_w / 2}]
set yp_top [expr {$yp + $phw}]
set yp_trk [expr {$yp + 1.0}]
foreach sgn {-1 1} {
    set x0 [expr {$xc + $sgn * $x_p}]
    place ${cell}_pmos $x0 [expr {$yp - $off_p}]
    pr nwell [expr {$x0 - $hp - 0.18}] 0 [expr {$x0 + $hp + 0.18}] $nw_top
    for {set i 0} {$i <= $nf_p} {incr i} {
        set sp($i) [expr {$x0 + ($i - $nf_p / 2.0) * $pitch_p}]
    }
    # dummies
    tie_pad $sp(0) [expr {$sp(0) + $pitch_p / 2}] $yp_top 1 $pad_p
    tie_pad $sp($nf_p) [expr {$sp($nf_p) - $pitch_p / 2}] $yp_top 1 $pad_p
    # sources (outer and odd strips) down to the ntap strip
    for {set i 0} {$i <= $nf_p} {incr i} {
        if {$i % 2 == 1 || $i == 0 || $i == $nf_p} {
            pr m1 [expr {$sp($i) - 0.115}] [expr {$y_ntap - 0.1}] [expr {$sp($i) + 0.115}] $yp
        }
    }
    # gate strap over the pads of fingers 1 .. nf_p-2
    pr m1 [expr {$sp(1) + $pitch_p / 2 - 0.48}] [expr {$yp_top + 0.205}] [expr {$sp([expr {$nf_p - 1}]) - $pitch_p / 2 + 0.48}] [expr {$yp_top + 0.435}]
    # diodes at the two outer pairs (strips 2 and nf_p-2); mirror outputs at 4 and 6
    diode $sp(2) $pitch_p $yp_top 1 $pad_p
    diode $sp([expr {$nf_p - 2}]) $pitch_p $yp_top 1 $pad_p
    v1 $sp(4) $yp_trk
    v1 $sp(6) $yp_trk
    pr m2 [expr {$sp(4) - 0.13}] [expr {$yp_trk - 0.18}] [expr {$sp(6) + 0.13}] [expr {$yp_trk + 0.18}]
    # n-taps
    tapstrip n [expr {$x0 - $hp + 0.12}] [expr {$x0 + $hp - 0.12}] $y_ntap
    tapm1 [expr {$x0 - $hp}] [expr {$x0 + $hp}] $y_ntap
}
# vdd bus across the cell on the ntap strips' metal 1
pr m1 $mx [expr {$y_ntap - 0.115}] [expr {$cell_w - $mx}] [expr {$y_ntap + 0.115}]

# ---------------------------------------------------------------- metal 3 trunks
# sm: row A track up through row U's sm track to the top edge; sf: row U to the top edge
proc trunk {x y0 y1} { pr m3 [expr {$x - 0.2}] $y0 [expr {$x + 0.2}] $y1 }
trunk [expr {$xc + $x_sm}] [expr {$ya - 0.2}] $cell_h
v2 [expr {$xc + $x_sm}] $ya
v2 [expr {$xc + $x_sm}] $yum
trunk [expr {$xc + $x_sf}] [expr {$yuf - 0.2}] $cell_h
v2 [expr {$xc + $x_sf}] $yuf
# df: left PMOS mirror output up to row U's lower gate strap; dm: right one to the upper
trunk [expr {$xc - $x_p}] [expr {$yp_trk - 0.2}] [expr {$yt_bot + 0.2}]
v2 [expr {$xc - $x_p}] $yp_trk
v2 [expr {$xc - $x_p}] $yt_bot
trunk [expr {$xc + $x_p}] [expr {$yp_trk - 0.2}] [expr {$yt_top + 0.2}]
v2 [expr {$xc + $x_p}] $yp_trk
v2 [expr {$xc + $x_p}] $yt_top

# ---------------------------------------------------------------- pins (subcircuit order)
pin vdd   metal1 $mx [expr {$y_ntap - 0.115}] [expr {$mx + 0.5}] [expr {$y_ntap + 0.115}] 1
pin vss   metal1 $mx [expr {$y_tap1 - 0.115}] [expr {$mx + 0.5}] [expr {$y_tap1 + 0.115}] 2
pin vtail metal2 0 [expr {$yg_a - 0.18}] 0.4 [expr {$yg_a + 0.18}] 3
set xv [expr {$xc - $x_sa - 0.24}]
pin vctl  metal2 [expr {$xv - 0.145}] 0 [expr {$xv + 0.145}] 0.4 4
set xv [expr {$xc + $x_sa + 0.24}]
pin vref  metal2 [expr {$xv - 0.145}] 0 [expr {$xv + 0.145}] 0.4 5
pin sm    metal3 [expr {$xc + $x_sm - 0.2}] [expr {$cell_h - 0.4}] [expr {$xc + $x_sm + 0.2}] $cell_h 6
pin sf    metal3 [expr {$xc + $x_sf - 0.2}] [expr {$cell_h - 0.4}] [expr {$xc + $x_sf + 0.2}] $cell_h 7

# ---------------------------------------------------------------- boundary, check, write
bx 0 0 $cell_w $cell_h
property FIXED_BBOX [box values]
puts "mpro_tail: [f $cell_w] x [f $cell_h] um = [f [expr {$cell_w * $cell_h}]] um2 (unit_w $unit_w)"
select top cell
gds datestamp 0
gds write $gds_out
gds_fixed_dates $gds_out
# a first look at Magic's full rules for the log (sign-off runs its own checks); the DRC
# style switches the CIF output style, so this comes after the GDS is written
drc on
drc style drc(full)
drc check
drc catchup
puts "mpro_tail: magic drc(full) errors: [drc list count total]"
quit -noprompt
