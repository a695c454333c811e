# mpro_tail: tail current of one mpro4 stage (cells/mpro_tail.spice)
# Run by the Makefile in build/gds/, writes mpro_tail.gds there.
source [file join [file dirname [info script]] lib.tcl]

# Floorplan, top to bottom:
#   row U        lvt units UM, UF (14 each) and diodes XDM, XDF (6 each) in two-finger slots
#                with a shared drain, tracks sm vss sf, gates dm (pads above) and df (below)
#   ptap strip
#   row A        D SA D SB D | D MF x7 | TS x6 | MF x7 D, one finger each, gates vtail
#   ptap strip under row A, then the channel for pf (metal 1) and pm (metal 2)
#   n-well       D PF2 PF PM PM2 D, two fingers each, the diodes in the middle
#   ntap strip and vdd bus (metal 1)
# The cell mirrors about its axis except for the slot order in row U, the steering group
# on the left and the pins. Row U is point-symmetric, so UM and UF share a centroid. The
# tail TS has its drains on two metal 2 tracks (ts) that run to SA and SB. The dummies at
# both ends of every device row have every terminal on vss (vdd in the n-well).

# ---------------------------------------------------------------- parameters (um)
set cell        mpro_tail
set gds_out     mpro_tail.gds
file delete -force $gds_out   ;# no stale layout if the script stops

# The device sizes come from veering netlist, in the file that VEERING_PARAMS names.
read_params $cell tail_params {unit_w unit_l sw_w sw_l pm_w pm_l} {unit_dev}
# unit finger, nfet_01v8 in row A and unit_dev in row U
set unit_w      $tail_params(unit_w)
set unit_l      $tail_params(unit_l)
set row_u_dev   $tail_params(unit_dev)
# steering pair XSA, XSB (nfet_01v8, nf = 2 fingers of sw_w)
set sw_w        $tail_params(sw_w)
set sw_l        $tail_params(sw_l)
# PMOS mirrors XPF XPF2 XPM XPM2 (pfet_01v8_lvt, nf = 2 fingers of pm_w)
set pm_w        $tail_params(pm_w)
set pm_l        $tail_params(pm_l)
# row U slots, left to right (M = XUM, F = XUF, m = XDM, f = XDF, two fingers each)
set row_u       {M F M m F f M F m F M f M F m M f F M F}
# fixed units XMF, fingers on each side of row A
set mf_side     7
# steering tail XTS, fingers in the middle of row A
set nf_t        6
# PMOS left half slots (O = output XPF2, D = diode XPF, two fingers each), mirrored
# for XPM and XPM2
set row_p       {O D}

# ---------------------------------------------------------------- sizes this floorplan draws
on_grid $cell tail_params {unit_w unit_l sw_w sw_l pm_w pm_l}
set unit_devices {sky130_fd_pr__nfet_01v8_lvt sky130_fd_pr__nfet_01v8}
if {$row_u_dev ni $unit_devices} {
    refuse $cell "tail_params(unit_dev) = $row_u_dev, the layout draws row U in [join $unit_devices { or }] only"
}
# A dummy's tie pad ends 0.115 um past its gate centre, l/2 - 0.085 from the next strip's
# bar. In the PMOS row the df and dm trunks also need 0.3 um from sm and sf (met3.2).
foreach key {unit_l pm_l} {
    limit $cell tail_params $key >= [expr {2.0 * (0.14 + 0.085)}] "met1.2 from a dummy's tie pad to the next strip"
}
# Row U's sm and sf tracks lie 0.6 um off the row centre, the gate straps 0.275 um beyond
# the diffusion. We keep 0.15 um between them, because at a nominal 0.14 um (unit_w = 1.65)
# Magic still reports met2.2 errors.
limit $cell tail_params unit_w >= [expr {2.0 * (0.6 + 0.18 + 0.15 + 0.18 - 0.275)}] "row U's tracks and gate straps"
limit $cell tail_params unit_w <= 14.0 "LU.2, row U has a ptap strip on one side only"
limit $cell tail_params sw_w >= 2.9 "the steering drain via and the ts tracks"
limit $cell tail_params sw_w <= 28.0 "LU.2, n-diffusion within 15 um of a ptap strip"
limit $cell tail_params sw_l == 0.15 "the steering pair's pitch and pads are drawn for 0.15 um"
# The PMOS output track runs 1.0 um above the diffusion centre, and its drain vias keep
# 0.15 um from the gate straps above the diffusion.
limit $cell tail_params pm_w >= [expr {2.0 * (1.0 + 0.13 + 0.15 - 0.205)}] "PMOS drain vias below the gate straps"
limit $cell tail_params pm_w <= 14.5 "LU.3, p-diffusion within 15 um of the ntap strip below it"
if {$nf_t % 2 != 0} { error "mpro_tail: nf_t = $nf_t must be even (drains at both ends)" }

# ---------------------------------------------------------------- derived geometry
# We place the generated MOS cells by the kit generator's geometry. For a gate length
# l >= 0.185 um the finger pitch is l + 0.29 (a 0.17 um contact and 0.06 um from it to the
# gate on each side), a gate pad (metal 1) spans the gate centre -+ (l/2 - 0.02), and the
# diffusion reaches 0.145 beyond an end strip's centre. The steering pair's 0.15 um gates
# sit on a 0.48 um pitch, with their pads alternately below (finger 1) and above
# (finger 2) at the gate centre -+ 0.145.
set pitch_u     [expr {$unit_l + 0.29}]
set pitch_p     [expr {$pm_l + 0.29}]
set padx_u      [expr {$unit_l / 2 - 0.02}]
set padx_p      [expr {$pm_l / 2 - 0.02}]
set pitch_s     0.48
set de          0.145           ;# diffusion beyond the end strip's centre
set mx          0.2             ;# margin to the cell edge
set nf_u        [expr {2 * [llength $row_u] + 2}]
set nf_a        [expr {$mf_side + 1}]
set np          [llength $row_p]
set nf_p        [expr {4 * $np + 2}]        ;# both halves and a dummy at each end
# a generated MOS cell with gate pads above only has its diffusion centre below the origin
set off_n       -0.155
set off_p       -0.18
set hw          [expr {$unit_w / 2}]
set sw_hw       [expr {$sw_w / 2}]
set phw         [expr {$pm_w / 2}]
# diffusion half widths from the axis
set hu          [expr {$nf_u / 2.0 * $pitch_u + $de}]                   ;# row U
set hp          [expr {$nf_p / 2.0 * $pitch_p + $de}]                   ;# PMOS row
set ha          [expr {$nf_t / 2.0 * $pitch_u + 0.6 + $nf_a * $pitch_u + $de}]        ;# row A
# steering group centres left of the axis, diffusions 0.27 apart
set wd_s        [expr {$pitch_s + 2 * $de}]         ;# one-finger dummy
set ws          [expr {2 * $pitch_s + 2 * $de}]     ;# SA, SB
set x_db        [expr {$ha + 0.27 + $wd_s / 2}]
set x_sb        [expr {$x_db + $wd_s / 2 + 0.27 + $ws / 2}]
set x_dab       [expr {$x_sb + $ws / 2 + 0.27 + $wd_s / 2}]
set x_sa        [expr {$x_dab + $wd_s / 2 + 0.27 + $ws / 2}]
set x_da        [expr {$x_sa + $ws / 2 + 0.27 + $wd_s / 2}]
set half_l      [expr {$x_da + $wd_s / 2 + 0.3}]
# vertical, bottom up
set y_ntap      0.385
set yp          [expr {$y_ntap + 0.205 + 0.27 + $phw}]        ;# PMOS diffusion centre
set yp_top      [expr {$yp + $phw}]
set nw_top      [expr {$yp_top + 0.5}]
set yp_trk      [expr {$yp + 1.0}]                            ;# PMOS output tracks (metal 2)
# channel for the pf jog (metal 1) and pm line (metal 2), 0.15 above the PMOS pads (top +0.435)
set y_low       [expr {$yp_top + 0.435 + 0.15 + 0.13}]
set y_tap2      [expr {max($nw_top + 0.555, $y_low + 0.13 + 0.15 + 0.115)}]
# Row A and the steering group share their centre. The group's lower pads (bottom -0.39)
# keep 0.15 um from the channel and its diffusion 0.34 um from the n-well.
set ya          [expr {max($y_tap2 + 0.5 + $hw, $y_low + 0.13 + 0.15 + 0.39 + $sw_hw, $nw_top + 0.34 + $sw_hw)}]
set y_tap1      [expr {$ya + max($hw, $sw_hw) + 0.8}]   ;# 0.8 above a padded diffusion edge (licon.9)
set yu          [expr {$y_tap1 + 0.8 + $hw}]            ;# row U diffusion centre
set cell_h      [expr {$yu + $hw + 0.455 + $mx}]
# ts tracks across row A, steering drains, vctl and vref
set y_ta        [expr {$ya - 0.6}]
set y_tb        [expr {$ya + 0.6}]
set y_dv        [expr {$ya - $sw_hw + 0.35}]                  ;# SA/SB drain vias
set y_pv        [expr {$ya - $sw_hw - 0.39 - 0.15 - 0.13}]    ;# pf down to metal 1
set y_c         [expr {$ya + $sw_hw + 0.275}]                 ;# on the upper gate pads
# trunk x from the axis, row U track offsets
set x_sm        -1.5
set x_sf        1.5
set trk_u       {sm 0.6 vss 0.0 sf -0.6}

# ---------------------------------------------------------------- helpers
proc f {v} { return [format %.3f $v] }

# ---------------------------------------------------------------- start
drc off
cellname create $cell
load $cell
select top cell
box values 0 0 0 0

# ---------------------------------------------------------------- device cells
set mos_common {guard 0 viasrc 100 viadrn 100 viagate 100 full_metal 1}
gen ${cell}_row_u $row_u_dev w $unit_w l $unit_l nf $nf_u topc 1 botc 1 {*}$mos_common
gen ${cell}_row_a sky130_fd_pr__nfet_01v8 w $unit_w l $unit_l nf $nf_a topc 1 botc 0 {*}$mos_common
gen ${cell}_tails sky130_fd_pr__nfet_01v8 w $unit_w l $unit_l nf $nf_t topc 1 botc 0 {*}$mos_common
gen ${cell}_steer sky130_fd_pr__nfet_01v8 w $sw_w l $sw_l nf 2 topc 1 botc 1 {*}$mos_common
gen ${cell}_steer_dummy sky130_fd_pr__nfet_01v8 w $sw_w l $sw_l nf 1 topc 1 botc 1 {*}$mos_common
gen ${cell}_pmos sky130_fd_pr__pfet_01v8_lvt w $pm_w l $pm_l nf $nf_p topc 1 botc 0 {*}$mos_common
load $cell
units microns

# ---------------------------------------------------------------- cell width
set half        [expr {max($hu, $hp + 0.18, $half_l, $ha) + $mx}]
set cell_w      [expr {2 * $half}]
set xc          $half

# ---------------------------------------------------------------- pad geometry
# Gate pads (metal 1) lie +0.16 to +0.39 beyond the diffusion edge on the nfets and
# +0.205 to +0.435 on the pfets. Strip bars (metal 1) are 0.23 um wide.
set pad_n {0.16 0.39}
set pad_p {0.205 0.435}

# dummy pad onto its outer bar (side +1 top, -1 bottom)
proc tie_pad {xs xg yedge side pad} {
    lassign $pad p0 p1
    if {$side > 0} {
        set y0 [expr {$yedge + $p0}]; set y1 [expr {$yedge + $p1}]
        rect m1 [expr {min($xs, $xg) - 0.115}] [expr {$yedge - 0.1}] [expr {max($xs, $xg) + 0.115}] $y1
        rect m1 [expr {min($xs, $xg) - 0.115}] $y0 [expr {max($xs, $xg) + 0.115}] $y1
    } else {
        set y0 [expr {$yedge - $p1}]; set y1 [expr {$yedge - $p0}]
        rect m1 [expr {min($xs, $xg) - 0.115}] $y0 [expr {max($xs, $xg) + 0.115}] [expr {$yedge + 0.1}]
    }
}
# diode, drain bar at xs joined to the pads beside it (half width padx, side +1 top, -1 bottom)
proc diode {xs pitch padx yedge side pad} {
    lassign $pad p0 p1
    set gl [expr {$xs - $pitch / 2 - $padx}]
    set gr [expr {$xs + $pitch / 2 + $padx}]
    if {$side > 0} {
        rect m1 [expr {$xs - 0.115}] [expr {$yedge - 0.1}] [expr {$xs + 0.115}] [expr {$yedge + $p1}]
        rect m1 $gl [expr {$yedge + $p0}] $gr [expr {$yedge + $p1}]
    } else {
        rect m1 [expr {$xs - 0.115}] [expr {$yedge - $p1}] [expr {$xs + 0.115}] [expr {$yedge + 0.1}]
        rect m1 $gl [expr {$yedge - $p1}] $gr [expr {$yedge - $p0}]
    }
}

# ---------------------------------------------------------------- row U
place ${cell}_row_u $xc $yu
for {set i 0} {$i <= $nf_u} {incr i} {
    set su($i) [expr {$xc + ($i - $nf_u / 2.0) * $pitch_u}]
}
set nsl [llength $row_u]
set yt_top [expr {$yu + $hw + 0.275}]
set yt_bot [expr {$yu - $hw - 0.275}]
set yuv [expr {$yu + [dict get $trk_u vss]}]
set yum [expr {$yu + [dict get $trk_u sm]}]
set yuf [expr {$yu + [dict get $trk_u sf]}]
# end dummies to the ptap strip
foreach {is ig} [list 0 [expr {$su(0) + $pitch_u / 2}] $nf_u [expr {$su($nf_u) - $pitch_u / 2}]] {
    tie_pad $su($is) $ig [expr {$yu + $hw}] 1 $pad_n
    tie_pad $su($is) $ig [expr {$yu - $hw}] -1 $pad_n
    rect m1 [expr {$su($is) - 0.115}] [expr {$y_tap1 - 0.1}] [expr {$su($is) + 0.115}] $yu
}
# sources (odd and outer strips) to vss
for {set i 0} {$i <= $nf_u} {incr i} {
    if {$i % 2 == 1 || $i == 0 || $i == $nf_u} { via1 $su($i) $yuv }
}
set xm_lo 1e9; set xm_hi -1e9; set xf_lo 1e9; set xf_hi -1e9
set xgm_lo 1e9; set xgm_hi -1e9; set xgf_lo 1e9; set xgf_hi -1e9
for {set k 0} {$k < $nsl} {incr k} {
    set t [lindex $row_u $k]
    set xd $su([expr {2 * $k + 2}])
    set g1 [expr {$xd - $pitch_u / 2}]
    set g2 [expr {$xd + $pitch_u / 2}]
    switch -- $t {
        M { via1 $xd $yum; set xm_lo [expr {min($xm_lo, $xd)}]; set xm_hi [expr {max($xm_hi, $xd)}] }
        F { via1 $xd $yuf; set xf_lo [expr {min($xf_lo, $xd)}]; set xf_hi [expr {max($xf_hi, $xd)}] }
        m { diode $xd $pitch_u $padx_u [expr {$yu + $hw}] 1 $pad_n }
        f { diode $xd $pitch_u $padx_u [expr {$yu - $hw}] -1 $pad_n }
    }
    # Draw a diode's bar and its two gate vias as one block, because at a short pitch
    # they leave notches.
    if {$t == "m"} { rect m1 [expr {$g1 - 0.18}] [expr {$yt_top - 0.13}] [expr {$g2 + 0.18}] [expr {$yt_top + 0.13}] }
    if {$t == "f"} { rect m1 [expr {$g1 - 0.18}] [expr {$yt_bot - 0.13}] [expr {$g2 + 0.18}] [expr {$yt_bot + 0.13}] }
    if {$t in {M m}} {
        via1 $g1 $yt_top; via1 $g2 $yt_top
        set xgm_lo [expr {min($xgm_lo, $g1)}]; set xgm_hi [expr {max($xgm_hi, $g2)}]
    } else {
        via1 $g1 $yt_bot; via1 $g2 $yt_bot
        set xgf_lo [expr {min($xgf_lo, $g1)}]; set xgf_hi [expr {max($xgf_hi, $g2)}]
    }
}
# straps vss, sm, sf, dm and df
rect m2 [expr {$su(0) - 0.13}] [expr {$yuv - 0.18}] [expr {$su($nf_u) + 0.13}] [expr {$yuv + 0.18}]
rect m2 [expr {min($xm_lo, $xc + $x_sm) - 0.2}] [expr {$yum - 0.18}] [expr {max($xm_hi, $xc + $x_sm) + 0.2}] [expr {$yum + 0.18}]
rect m2 [expr {min($xf_lo, $xc + $x_sf) - 0.2}] [expr {$yuf - 0.18}] [expr {max($xf_hi, $xc + $x_sf) + 0.2}] [expr {$yuf + 0.18}]
rect m2 [expr {$xgm_lo - 0.13}] [expr {$yt_top - 0.18}] [expr {$xgm_hi + 0.13}] [expr {$yt_top + 0.18}]
rect m2 [expr {$xgf_lo - 0.13}] [expr {$yt_bot - 0.18}] [expr {$xgf_hi + 0.13}] [expr {$yt_bot + 0.18}]

# ---------------------------------------------------------------- row A
# strips 0 (outer dummy) to nf_a on the left, mirrored on the right, tails in the middle
set x_al [expr {$xc - $nf_t / 2.0 * $pitch_u - 0.6 - $nf_a / 2.0 * $pitch_u}]
set x_ar [expr {2 * $xc - $x_al}]
place ${cell}_row_a $x_al [expr {$ya - $off_n}]
place ${cell}_row_a $x_ar [expr {$ya - $off_n}]
place ${cell}_tails $xc [expr {$ya - $off_n}]
for {set i 0} {$i <= $nf_a} {incr i} {
    set sl($i) [expr {$x_al + ($i - $nf_a / 2.0) * $pitch_u}]
    set sr($i) [expr {$x_ar - ($i - $nf_a / 2.0) * $pitch_u}]
}
set ya_top [expr {$ya + $hw}]
# strip 0 and odd strips to vss, other even strips to sm
foreach side {l r} {
    array unset s
    array set s [array get s$side]
    tie_pad $s(0) [expr {($s(0) + $s(1)) / 2}] $ya_top 1 $pad_n
    # outer bar joins the two ptap strips
    rect m1 [expr {$s(0) - 0.115}] [expr {$y_tap2 - 0.1}] [expr {$s(0) + 0.115}] [expr {$y_tap1 + 0.1}]
    for {set i 1} {$i <= $nf_a} {incr i} {
        if {$i % 2 == 1} {
            rect m1 [expr {$s($i) - 0.115}] [expr {$y_tap2 - 0.1}] [expr {$s($i) + 0.115}] $ya
        } else {
            via1 $s($i) $ya
        }
    }
}
# tail drains to both ts tracks, sources to vss
for {set i 0} {$i <= $nf_t} {incr i} {
    set xt [expr {$xc + ($i - $nf_t / 2.0) * $pitch_u}]
    if {$i % 2 == 0} {
        via1 $xt $y_ta
        via1 $xt $y_tb
    } else {
        rect m1 [expr {$xt - 0.115}] [expr {$y_tap2 - 0.1}] [expr {$xt + 0.115}] $ya
    }
}
set x_ts [expr {$xc + $nf_t / 2.0 * $pitch_u}]
# sm track and vtail strap (over the pads of fingers 1 to nf_a-1), out to the right edge
rect m2 [expr {$sl(2) - 0.2}] [expr {$ya - 0.18}] [expr {$sr(2) + 0.2}] [expr {$ya + 0.18}]
set yg_a [expr {$ya_top + 0.275}]
set xg_l [expr {($sl(1) + $sl(2)) / 2 - $padx_u}]
set xg_r [expr {($sr(1) + $sr(2)) / 2 + $padx_u}]
rect m1 $xg_l [expr {$ya_top + 0.16}] $xg_r [expr {$ya_top + 0.39}]
via1 [expr {$xg_r - $padx_u}] $yg_a
rect m2 [expr {$xg_r - $padx_u - 0.13}] [expr {$yg_a - 0.18}] $cell_w [expr {$yg_a + 0.18}]

# ---------------------------------------------------------------- ptap strips (vss)
set x_tl $mx
set x_tr [expr {$cell_w - $mx}]
tapstrip p [expr {$x_tl + 0.2}] [expr {$x_tr - 0.2}] $y_tap1
tapm1 $x_tl $x_tr $y_tap1
# lower strip under row A, clear of the steering group
set x_t2 [expr {$xc - $ha + 0.1}]
tapstrip p $x_t2 [expr {$x_tr - 0.2}] $y_tap2
tapm1 [expr {$x_t2 - 0.2}] $x_tr $y_tap2

# ---------------------------------------------------------------- PMOS mirrors
# one row in one n-well, D | PF group (gates pf) | PM group (gates pm) | D
set x0 $xc
place ${cell}_pmos $x0 [expr {$yp - $off_p}]
rect nwell [expr {$x0 - $hp - 0.18}] 0 [expr {$x0 + $hp + 0.18}] $nw_top
for {set i 0} {$i <= $nf_p} {incr i} {
    set sp($i) [expr {$x0 + ($i - $nf_p / 2.0) * $pitch_p}]
}
# gate of finger j lies between strips j and j+1
proc gp {j} { global sp pitch_p; return [expr {$sp($j) + $pitch_p / 2}] }
# dummies
tie_pad $sp(0) [gp 0] $yp_top 1 $pad_p
tie_pad $sp($nf_p) [gp [expr {$nf_p - 1}]] $yp_top 1 $pad_p
# sources (outer and odd strips) to the ntap strip
for {set i 0} {$i <= $nf_p} {incr i} {
    if {$i % 2 == 1 || $i == 0 || $i == $nf_p} {
        rect m1 [expr {$sp($i) - 0.115}] [expr {$y_ntap - 0.1}] [expr {$sp($i) + 0.115}] $yp
    }
}
# gate straps, pf over fingers 1 to 2 np, pm over 2 np + 1 to 4 np
set jf0 1;  set jf1 [expr {2 * $np}]
set jm0 [expr {2 * $np + 1}];  set jm1 [expr {4 * $np}]
foreach {j0 j1} [list $jf0 $jf1 $jm0 $jm1] {
    rect m1 [expr {[gp $j0] - $padx_p}] [expr {$yp_top + 0.205}] [expr {[gp $j1] + $padx_p}] [expr {$yp_top + 0.435}]
}
# drains at strips 2, 4 .. 2 np (left) and 2 np + 2 .. 4 np (right, mirrored)
set row_pr [lreverse $row_p]
foreach half_side {f m} {
    set lo 1e9; set hi -1e9
    for {set k 0} {$k < $np} {incr k} {
        if {$half_side == "f"} {
            set t [lindex $row_p $k]; set is [expr {2 * $k + 2}]
        } else {
            set t [lindex $row_pr $k]; set is [expr {2 * $np + 2 + 2 * $k}]
        }
        if {$t == "D"} {
            diode $sp($is) $pitch_p $padx_p $yp_top 1 $pad_p
        } else {
            via1 $sp($is) $yp_trk
            set lo [expr {min($lo, $sp($is))}]; set hi [expr {max($hi, $sp($is))}]
        }
    }
    rect m2 [expr {$lo - 0.13}] [expr {$yp_trk - 0.18}] [expr {$hi + 0.13}] [expr {$yp_trk + 0.18}]
    set x_out($half_side) [expr {($lo + $hi) / 2}]
}
# ntap strip and vdd bus
tapstrip n [expr {$x0 - $hp + 0.12}] [expr {$x0 + $hp - 0.12}] $y_ntap
tapm1 [expr {$x0 - $hp}] [expr {$x0 + $hp}] $y_ntap
rect m1 $mx [expr {$y_ntap - 0.115}] [expr {$cell_w - $mx}] [expr {$y_ntap + 0.115}]

# ---------------------------------------------------------------- steering group
# D SA D SB D left of row A, all in one orientation, strips ts | pf | ts and ts | pm | ts.
# The 0.15 um gates alternate their pads (finger 1 below, finger 2 above) and are bridged
# in poly.
set xa [expr {$xc - $x_sa}]
set xb [expr {$xc - $x_sb}]
place ${cell}_steer $xa $ya
place ${cell}_steer $xb $ya
foreach xd [list [expr {$xc - $x_da}] [expr {$xc - $x_dab}] [expr {$xc - $x_db}]] {
    place ${cell}_steer_dummy $xd $ya
    # dummy terminals to the ptap strip
    rect m1 [expr {$xd - 0.355}] [expr {$ya - $sw_hw - 0.39}] [expr {$xd + 0.355}] [expr {$y_tap1 + 0.1}]
}
foreach x0 [list $xa $xb] ytrk [list $y_ta $y_tb] {
    # poly bridges above and below
    rect poly [expr {$x0 - 0.315}] [expr {$ya + $sw_hw + 0.11}] [expr {$x0 + 0.315}] [expr {$ya + $sw_hw + 0.44}]
    rect poly [expr {$x0 - 0.315}] [expr {$ya - $sw_hw - 0.44}] [expr {$x0 + 0.315}] [expr {$ya - $sw_hw - 0.11}]
    # Widen the lower pad over the outer strip, because alone it is too small for met1.6.
    rect m1 [expr {$x0 - $pitch_s - 0.145}] [expr {$ya - $sw_hw - 0.39}] [expr {$x0 - 0.095}] [expr {$ya - $sw_hw - 0.16}]
    # gate via on the upper pad
    via1 [expr {$x0 + 0.24}] $y_c
    # sources on their track, drain down on metal 2
    via1 [expr {$x0 - $pitch_s}] $ytrk
    via1 [expr {$x0 + $pitch_s}] $ytrk
    via1 $x0 $y_dv
}
# vctl (metal 2) and vref (metal 3) to the left edge
rect m2 0 [expr {$y_c - 0.18}] [expr {$xa + 0.24 + 0.13}] [expr {$y_c + 0.18}]
via2 [expr {$xb + 0.24}] $y_c
rect m3 0 [expr {$y_c - 0.165}] [expr {$xb + 0.24 + 0.19}] [expr {$y_c + 0.165}]
# pf on metal 2 below the pads, then metal 1 along the channel to the pf strap
set x_pf [expr {min(max($xa, [gp $jf0]), [gp $jf1])}]
rect m2 [expr {$xa - 0.13}] [expr {$y_pv - 0.18}] [expr {$xa + 0.13}] [expr {$y_dv + 0.18}]
via1 $xa $y_pv
rect m1 [expr {$xa - 0.13}] [expr {$y_low - 0.13}] [expr {$xa + 0.13}] [expr {$y_pv + 0.13}]
rect m1 [expr {min($xa, $x_pf) - 0.13}] [expr {$y_low - 0.13}] [expr {max($xa, $x_pf) + 0.13}] [expr {$y_low + 0.13}]
rect m1 [expr {$x_pf - 0.13}] [expr {$yp_top + 0.205}] [expr {$x_pf + 0.13}] [expr {$y_low + 0.13}]
# pm on metal 2 along the channel to the pm strap
set x_pm [expr {min(max($xb, [gp $jm0]), [gp $jm1])}]
rect m2 [expr {$xb - 0.13}] [expr {$y_low - 0.18}] [expr {$xb + 0.13}] [expr {$y_dv + 0.18}]
rect m2 [expr {$xb - 0.13}] [expr {$y_low - 0.18}] [expr {$x_pm + 0.13}] [expr {$y_low + 0.18}]
via1 $x_pm $y_low
rect m1 [expr {$x_pm - 0.13}] [expr {$yp_top + 0.205}] [expr {$x_pm + 0.13}] [expr {$y_low + 0.13}]

# ---------------------------------------------------------------- ts tracks
# from SA's and SB's sources across row A to the tail's last drain
rect m2 [expr {$xa - $pitch_s - 0.13}] [expr {$y_ta - 0.18}] [expr {$x_ts + 0.13}] [expr {$y_ta + 0.18}]
rect m2 [expr {$xb - $pitch_s - 0.13}] [expr {$y_tb - 0.18}] [expr {$x_ts + 0.13}] [expr {$y_tb + 0.18}]

# ---------------------------------------------------------------- metal 3 trunks
# sm from row A through row U to the top edge, sf from row U
proc trunk {x y0 y1} { rect m3 [expr {$x - 0.2}] $y0 [expr {$x + 0.2}] $y1 }
trunk [expr {$xc + $x_sm}] [expr {$ya - 0.2}] $cell_h
via2 [expr {$xc + $x_sm}] $ya
via2 [expr {$xc + $x_sm}] $yum
trunk [expr {$xc + $x_sf}] [expr {$yuf - 0.2}] $cell_h
via2 [expr {$xc + $x_sf}] $yuf
# df from the pf half to row U's lower gate strap, dm from the pm half to the upper
trunk $x_out(f) [expr {$yp_trk - 0.2}] [expr {$yt_bot + 0.2}]
via2 $x_out(f) $yp_trk
via2 $x_out(f) $yt_bot
trunk $x_out(m) [expr {$yp_trk - 0.2}] [expr {$yt_top + 0.2}]
via2 $x_out(m) $yp_trk
via2 $x_out(m) $yt_top

# ---------------------------------------------------------------- pins (subcircuit order)
# sm and sf at the top edge, vctl and vref at the left, vtail at the right
pin vdd   metal1 $mx [expr {$y_ntap - 0.115}] [expr {$mx + 0.5}] [expr {$y_ntap + 0.115}] 1
pin vss   metal1 $mx [expr {$y_tap1 - 0.115}] [expr {$mx + 0.5}] [expr {$y_tap1 + 0.115}] 2
pin vtail metal2 [expr {$cell_w - 0.4}] [expr {$yg_a - 0.18}] $cell_w [expr {$yg_a + 0.18}] 3
pin vctl  metal2 0 [expr {$y_c - 0.18}] 0.4 [expr {$y_c + 0.18}] 4
pin vref  metal3 0 [expr {$y_c - 0.165}] 0.4 [expr {$y_c + 0.165}] 5
pin sm    metal3 [expr {$xc + $x_sm - 0.2}] [expr {$cell_h - 0.4}] [expr {$xc + $x_sm + 0.2}] $cell_h 6
pin sf    metal3 [expr {$xc + $x_sf - 0.2}] [expr {$cell_h - 0.4}] [expr {$xc + $x_sf + 0.2}] $cell_h 7

# ---------------------------------------------------------------- boundary, check, write
puts "mpro_tail: [f $cell_w] x [f $cell_h] um = [f [expr {$cell_w * $cell_h}]] um2 (unit_w $unit_w, pm_l $pm_l)"
write_cell mpro_tail $gds_out $cell_w $cell_h
quit -noprompt
