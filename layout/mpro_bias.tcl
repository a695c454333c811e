# mpro_bias: vtail and vref for the mpro4 tails (cells/mpro_bias.spice)
# Run by the Makefile in build/gds/, writes mpro_bias.gds there.
source [file join [file dirname [info script]] lib.tcl]

# Floorplan, bottom to top (origin at the lower left corner):
#   ptap strip and vss bus across the whole cell
#   row B        XND | XKP | XKB, one generated row, gates vtail (XND, XKP) and gk (XKB)
#   ptap strip
#   row A        XN1 | XN2 | XGR, one generated row, then XGD, XNC and XMK (lvt, 0.15 um)
#   gc line (metal 2) from XGD and XNC to the resistor bank
#   n-well       XP1 | XP2 upside down, gate pads below, sources up to the ntap strip
#   ntap strip and vdd bus across the whole cell
# The resistor bank stands right of the transistors: XRG (last segment first), XRK and the
# divider column with XR2 below XR1. The long resistors are series segments joined by
# metal 1, each chain with its vdd end at the top. Metal 3 trunks carry pa, vtail, gk,
# vdd and gc between the rows. Both mirrors sit in one diffusion each, in one orientation.

# ---------------------------------------------------------------- parameters (um)
set cell        mpro_bias
set gds_out     mpro_bias.gds
file delete -force $gds_out   ;# no stale layout if the script stops

set fets        {xn1 xn2 xnc xgd xgr xp1 xp2 xnd xkp xmk xkb}
set resistors   {xrg xrk xr1 xr2}
set keys {}
foreach d $fets { lappend keys ${d}_w ${d}_l ${d}_nf }
foreach r $resistors { lappend keys ${r}_l }
read_params $cell bias_params $keys

# sizes this floorplan draws
set sizes [lsearch -all -inline -not -glob $keys *_nf]
on_grid $cell bias_params $sizes
foreach d $fets {
    set nf $bias_params(${d}_nf)
    if {$nf != floor($nf) || $nf < 1} {
        refuse $cell "bias_params(${d}_nf) = $nf, the layout needs a whole number of fingers, at least 1"
    }
    set bias_params(${d}_nf) [expr {int($nf)}]
}
# one generated row each for A, B and the PMOS mirror
foreach {row first others} {"row A" xn1 {xn2 xgr} "row B" xnd {xkp xkb} "the PMOS row" xp1 {xp2}} {
    foreach d $others {
        limit $cell bias_params ${d}_w == $bias_params(${first}_w) "$row is one generated device with ${first}'s finger width"
        limit $cell bias_params ${d}_l == $bias_params(${first}_l) "$row is one generated device with ${first}'s gate length"
    }
}
# A device in the middle of a row must end on a source strip at both sides.
foreach d {xn2 xkp} {
    if {$bias_params(${d}_nf) % 2 != 0} {
        refuse $cell "bias_params(${d}_nf) = $bias_params(${d}_nf), the layout needs an even count (the middle of its row)"
    }
}
foreach {d nf reason} {xnc 2 "interleaved gate pads, bridged in poly" xmk 2 "interleaved gate pads, bridged in poly"
                        xgd 1 "its gate pad above"} {
    if {$bias_params(${d}_nf) != $nf} {
        refuse $cell "bias_params(${d}_nf) = $bias_params(${d}_nf), the layout draws exactly $nf ($reason)"
    }
}
foreach d {xnc xgd xmk} {
    limit $cell bias_params ${d}_l == 0.15 "the lvt devices are placed by the generator's offsets for a 0.15 um gate"
}
foreach d {xn1 xnd} {
    limit $cell bias_params ${d}_l >= 0.26 "the generator interleaves the gate pads of a shorter row"
}
limit $cell bias_params xp1_l >= 0.35 "pfet_01v8_lvt's minimum length"

# Two metal 2 tracks cross each NMOS row track_off above and below its centre, and the gate
# vias run 0.275 um beyond the diffusion. We keep 0.15 um between a track (0.36 um wide) and
# a via 2 (0.38 um), where met2.2 asks 0.14 um.
set track_off   0.45
set row_w_min   [expr {2.0 * ($track_off + 0.18 + 0.15 + 0.19 - 0.275)}]
foreach d {xn1 xnd} {
    limit $cell bias_params ${d}_w >= $row_w_min "row tracks and gate track"
    limit $cell bias_params ${d}_w <= 14.0 "LU.2, the row has a ptap strip on one side only"
}
limit $cell bias_params xp1_w >= 0.42 "pfet_01v8_lvt's minimum width"
limit $cell bias_params xp1_w <= 14.5 "LU.3, p-diffusion within 15 um of the ntap strip"
set hw_a [expr {$bias_params(xn1_w) / 2.0}]
# XGD's gate via (gc) clears the n2 track over row A, XNC's pa via sits between the n2
# track and the gc line, and XMK's vdd via, gate via (gk) and the gc line follow upwards,
# all 0.15 um apart.
limit $cell bias_params xgd_w >= [expr {$hw_a + $track_off + 0.235}] "XGD's gate via above the n2 track"
limit $cell bias_params xnc_w >= [expr {$hw_a + $track_off + 0.5}] "XNC's pa via between the n2 track and the gc line"
limit $cell bias_params xmk_w >= [expr {1.1 + 0.18 + 0.15 + 0.19 - 0.275}] "XMK's vdd via under its gate via"
limit $cell bias_params xmk_w <= [expr {$bias_params(xnc_w) - 0.52}] "XMK's gate via under the gc line over XNC"
foreach d {xgd xnc} {
    limit $cell bias_params ${d}_w <= 14.0 "LU.2, n-diffusion within 15 um of a ptap strip"
}
# The kit's resistor at its own minimum length (0.5 um) fails poly.1a in Magic's DRC.
foreach r $resistors {
    limit $cell bias_params ${r}_l >= 0.51 "res_high_po_0p35 at l = 0.5 um fails poly.1a"
}

# ---------------------------------------------------------------- derived geometry (um)
# We place the generated devices by the kit generators' geometry (sky130::*_draw), as
# offsets from a device's origin, and checksize stops the run if an outline differs.
#   nfet_01v8 and pfet_01v8_lvt rows, gate pads above
#     finger pitch l + 0.29, strips centred on the origin, diffusion 0.145 beyond the end strips
#     diffusion centre 0.155 (nfet) or 0.18 (pfet) below the origin
#     pads (metal 1) the gate -+ (l/2 - 0.02) wide, 0.16 to 0.39 (nfet) or 0.205 to
#     0.435 (pfet) beyond the diffusion
#   nfet_01v8_lvt, l = 0.15
#     one finger: strips at -+0.22, pad as in the rows, 0.29 um wide
#     two fingers: strips at -0.48, 0 and 0.48, diffusion centred, pads 0.16 to 0.39
#     beyond the diffusion, finger 1 below and finger 2 above
#   res_high_po_0p35
#     body l long, centred on the origin
#     each head's metal 1 from l/2 + 0.055 to l/2 + 2.05 from the centre, poly to l/2 + 2.08,
#     implants to l/2 + 2.28 and 0.635 um to each side
set mx          0.2             ;# margin to the cell edge
set de          0.145           ;# diffusion beyond the end strip's centre

set w_b         $bias_params(xnd_w)
set l_b         $bias_params(xnd_l)
set w_a         $bias_params(xn1_w)
set l_a         $bias_params(xn1_l)
set w_p         $bias_params(xp1_w)
set l_p         $bias_params(xp1_l)
set w_gd        $bias_params(xgd_w)
set w_nc        $bias_params(xnc_w)
set w_mk        $bias_params(xmk_w)
set nf_nd       $bias_params(xnd_nf)
set nf_kp       $bias_params(xkp_nf)
set nf_kb       $bias_params(xkb_nf)
set nf_n1       $bias_params(xn1_nf)
set nf_n2       $bias_params(xn2_nf)
set nf_gr       $bias_params(xgr_nf)
set nf_p1       $bias_params(xp1_nf)
set nf_p2       $bias_params(xp2_nf)
set nf_b        [expr {$nf_nd + $nf_kp + $nf_kb}]
set nf_a        [expr {$nf_n1 + $nf_n2 + $nf_gr}]
set nf_p        [expr {$nf_p1 + $nf_p2}]
set pitch_b     [expr {$l_b + 0.29}]
set pitch_a     [expr {$l_a + 0.29}]
set pitch_p     [expr {$l_p + 0.29}]
set hw_b        [expr {$w_b / 2.0}]
set hw_p        [expr {$w_p / 2.0}]

proc ceil01 {x} { return [expr {ceil($x * 100.0 - 1e-6) / 100.0}] }

# vertical, bottom up
# An edge with gate pads keeps its ptap strip 0.8 um away (licon.9), an edge without 0.5 um.
set y_tap0      0.385
set yb          [expr {$y_tap0 + 0.5 + $hw_b}]            ;# row B diffusion centre
set yb_top      [expr {$yb + $hw_b}]
set yb_gate     [expr {$yb_top + 0.275}]                  ;# row B gate vias
set y_tap1      [expr {$yb_top + 0.8}]
set ya          [expr {$y_tap1 + 0.5 + $hw_a}]            ;# row A diffusion centre
set ya_top      [expr {$ya + $hw_a}]
set ya_gate     [expr {$ya_top + 0.275}]
set gd_bot      [expr {$ya - $hw_a}]                      ;# XGD with row A's lower edge
set gd_top      [expr {$gd_bot + $w_gd}]
set gd_gate     [expr {$gd_top + 0.275}]
set nc_bot      [expr {$y_tap1 + 0.8}]                    ;# XNC and XMK have pads below too
set nc_top      [expr {$nc_bot + $w_nc}]
set y_gc        [expr {$nc_top + 0.275}]                  ;# gc line on XNC's upper pad
set mk_bot      $nc_bot
set mk_top      [expr {$mk_bot + $w_mk}]
set mk_gate     [expr {$mk_top + 0.275}]
# row tracks: n2 above row A's centre, gx below; gk above row B's, pa below
set y_n2        [expr {$ya + $track_off}]
set y_gx        [expr {$ya - $track_off}]
set y_gk        [expr {$yb + $track_off}]
set y_pa        [expr {$yb - $track_off}]
set y_pa_nc     [expr {$y_n2 + 0.55}]                     ;# XNC drain via
set y_mk_s      [expr {$mk_bot + 0.4}]                    ;# XMK source vias (vtail)
set y_mk_d      [expr {$mk_bot + 1.1}]                    ;# XMK drain via (vdd)

# resistor bank: bodies from y_res up, the chains cut into an odd number of segments of
# at most seg_max, so that each chain starts at the top and ends at the bottom
set seg_max     10.0
set y_res       [ceil01 [expr {$y_tap0 + 0.205 + 0.3 + 2.28}]]
proc segments {length seg_max} {
    set n [expr {int(ceil($length / $seg_max - 1e-9))}]
    if {$n % 2 == 0} { incr n }
    set seg [expr {round($length / $n * 100.0) / 100.0}]
    set lens {}
    for {set k 0} {$k < $n - 1} {incr k} { lappend lens $seg }
    lappend lens [expr {round(($length - ($n - 1) * $seg) * 100.0) / 100.0}]
    return $lens
}
set segs_rg     [segments $bias_params(xrg_l) $seg_max]
set segs_rk     [segments $bias_params(xrk_l) $seg_max]
set l_r1        $bias_params(xr1_l)
set l_r2        $bias_params(xr2_l)
# XR2 and XR1 share a column with 0.4 um of poly between their heads
set body_h      [expr {max([tcl::mathfunc::max {*}$segs_rg {*}$segs_rk], $l_r1 + $l_r2 + 4.56)}]
set res_top     [expr {$y_res + $body_h}]
set y_hd_gc     [expr {$y_res - 1.55}]                    ;# gc and gk on the lower heads
set y_hd_gk     [expr {$y_res - 0.6}]

# PMOS: pad vias 0.15 um above the gc line and any XGD gate via, the ntap strip 0.475 um
# beyond the diffusion, and the vdd bus 0.2 um clear of the bank's upper heads
set pd_bot_min  [expr {max($y_gc, $gd_gate) + 0.84}]
set y_ntap      [ceil01 [expr {max($pd_bot_min + $w_p + 0.475, $res_top + 2.05 + 0.2 + 0.115)}]]
set pd_top      [expr {$y_ntap - 0.475}]
set pd_bot      [expr {$pd_top - $w_p}]
set yp          [expr {$pd_bot + $hw_p}]
set yp_gate     [expr {$pd_bot - 0.32}]
set nw_bot      [expr {$pd_bot - 0.5}]
set cell_h      [expr {$y_ntap + 0.385}]

# horizontal, left to right
set s0          [expr {$mx + $de}]
for {set i 0} {$i <= $nf_b} {incr i} { set sb($i) [expr {$s0 + $i * $pitch_b}] }
for {set i 0} {$i <= $nf_a} {incr i} { set sa($i) [expr {$s0 + $i * $pitch_a}] }
set xb          [expr {$s0 + $nf_b * $pitch_b / 2.0}]
set xa          [expr {$s0 + $nf_a * $pitch_a / 2.0}]
set x_gd        [expr {$sa($nf_a) + $de + 0.5 + 0.365}]
set x_nc        [expr {$x_gd + 0.365 + 0.5 + 0.625}]
set x_mk        [expr {$x_nc + 0.625 + 0.5 + 0.625}]
set x_pa        [expr {$x_nc + 0.48 + 0.45}]              ;# pa trunk between XNC and XMK
set x_vt        $x_mk                                     ;# vtail trunk over XMK
set x_gk        [expr {max($x_mk + 1.1, $sb($nf_b) + 0.6)}]
set x_vdd       [expr {$x_gk + 0.8}]
set x_gc        [expr {$x_vdd + 0.8}]
set sp0         [expr {$mx + 0.18 + $de}]
for {set i 0} {$i <= $nf_p} {incr i} { set sp($i) [expr {$sp0 + $i * $pitch_p}] }
set xp          [expr {$sp0 + $nf_p * $pitch_p / 2.0}]
set nmos_right  [expr {max($sb($nf_b) + $de, $x_mk + 0.625)}]
set res_pitch   0.83
# The gk, vdd and gc trunks (metal 3) may cross the bank.
set x_res0      [expr {$nmos_right + 0.125 + 0.3 + 0.635}]
set n_rg        [llength $segs_rg]
set n_rk        [llength $segs_rk]
set x_div       [expr {$x_res0 + ($n_rg + $n_rk) * $res_pitch}]
set cell_w      [ceil01 [expr {$x_div + 0.635 + $mx}]]

# gate of finger k in a row
proc gate {strips k} {
    upvar #0 $strips s
    return [expr {($s($k) + $s([expr {$k + 1}])) / 2.0}]
}
# Strip i of a row is a source when it has the parity of the first device's finger count,
# so the strips between devices are sources.
proc is_source {i nf_first} { return [expr {($i - $nf_first) % 2 == 0}] }

# ---------------------------------------------------------------- setup
drc off
units internal
snap internal
set via1_row    {0.26 0.32 0.32 0.26}   ;# on a resistor head

# ---------------------------------------------------------------- devices
cellname create $cell
load $cell
select top cell
set mos {m 1 guard 0 full_metal 1}
gen ${cell}_row_b sky130_fd_pr__nfet_01v8 w $w_b l $l_b nf $nf_b topc 1 botc 0 {*}$mos
checksize ${cell}_row_b [expr {$nf_b * $pitch_b + 0.29}] [expr {$w_b + 0.57}]
gen ${cell}_row_a sky130_fd_pr__nfet_01v8 w $w_a l $l_a nf $nf_a topc 1 botc 0 {*}$mos
checksize ${cell}_row_a [expr {$nf_a * $pitch_a + 0.29}] [expr {$w_a + 0.57}]
gen ${cell}_xgd sky130_fd_pr__nfet_01v8_lvt w $w_gd l 0.15 nf 1 topc 1 botc 0 {*}$mos
checksize ${cell}_xgd 0.73 [expr {$w_gd + 0.57}]
gen ${cell}_xnc sky130_fd_pr__nfet_01v8_lvt w $w_nc l 0.15 nf 2 topc 1 botc 1 {*}$mos
checksize ${cell}_xnc 1.25 [expr {$w_nc + 0.88}]
gen ${cell}_xmk sky130_fd_pr__nfet_01v8_lvt w $w_mk l 0.15 nf 2 topc 1 botc 1 {*}$mos
checksize ${cell}_xmk 1.25 [expr {$w_mk + 0.88}]
gen ${cell}_pmos sky130_fd_pr__pfet_01v8_lvt w $w_p l $l_p nf $nf_p topc 1 botc 0 {*}$mos
checksize ${cell}_pmos [expr {$nf_p * $pitch_p + 0.65}] [expr {$w_p + 0.81}]
foreach len [lsort -unique -real [concat $segs_rg $segs_rk $l_r1 $l_r2]] {
    set name ${cell}_res_[string map {. p} [format %g $len]]
    gen $name sky130_fd_pr__res_high_po_0p35 w 0.35 l $len nx 1 m 1 guard 0 full_metal 1
    checksize $name 0.35 [expr {$len + 4.16}]
    set res_cell($len) $name
}
load $cell

# ---------------------------------------------------------------- taps and supplies
# vss bus along the bottom, under the bank too
tapstrip p [expr {$mx + 0.2}] [expr {$cell_w - $mx - 0.2}] $y_tap0
tapm1 $mx [expr {$cell_w - $mx}] $y_tap0
# ptap strip between the rows
tapstrip p [expr {$mx + 0.2}] [expr {$nmos_right - 0.2}] $y_tap1
tapm1 $mx $nmos_right $y_tap1
# n-well, ntap strip and vdd bus along the top
set pd_left  [expr {$sp(0) - $de}]
set pd_right [expr {$sp($nf_p) + $de}]
rect nwell [expr {$pd_left - 0.18}] $nw_bot [expr {$pd_right + 0.18}] $cell_h
tapstrip n [expr {$pd_left + 0.12}] [expr {$pd_right - 0.12}] $y_ntap
tapm1 $pd_left $pd_right $y_ntap
rect m1 $mx [expr {$y_ntap - 0.115}] [expr {$cell_w - $mx}] [expr {$y_ntap + 0.115}]

# ---------------------------------------------------------------- row helpers
# Straps span the pads and the metal 1 of the gate vias on them (0.145 to 0.405 um beyond
# the diffusion on the nfets, 0.19 to 0.45 um on the pfets), so the vias leave no notch.
set pad_n0 0.145
set pad_n1 0.405
set pad_p0 0.19
set pad_p1 0.45
# strip to its ptap strip (sources)
proc to_tap {x y_tap y_strip} {
    rect m1 [expr {$x - 0.115}] [expr {$y_tap - 0.1}] [expr {$x + 0.115}] $y_strip
}
# Gate strap over the pads of fingers k0 to k1, joined to the drain strips listed in
# diodes, which rise into it. The pads lie p0 to p1 beyond the diffusion edge yedge
# (side +1 above, -1 below).
proc strap {strips k0 k1 padx yedge side p0 p1 diodes} {
    upvar #0 $strips s
    set x0 [expr {[gate $strips $k0] - $padx}]
    set x1 [expr {[gate $strips $k1] + $padx}]
    foreach i $diodes {
        set x0 [expr {min($x0, $s($i) - 0.115)}]
        set x1 [expr {max($x1, $s($i) + 0.115)}]
        if {$side > 0} {
            rect m1 [expr {$s($i) - 0.115}] [expr {$yedge - 0.1}] [expr {$s($i) + 0.115}] [expr {$yedge + $p1}]
        } else {
            rect m1 [expr {$s($i) - 0.115}] [expr {$yedge - $p1}] [expr {$s($i) + 0.115}] [expr {$yedge + 0.1}]
        }
    }
    if {$side > 0} {
        rect m1 $x0 [expr {$yedge + $p0}] $x1 [expr {$yedge + $p1}]
    } else {
        rect m1 $x0 [expr {$yedge - $p1}] $x1 [expr {$yedge - $p0}]
    }
}
# drain strips of fingers k0 to k1
proc drains {strips k0 k1 nf_first} {
    set out {}
    for {set i $k0} {$i <= $k1 + 1} {incr i} {
        if {![is_source $i $nf_first]} { lappend out $i }
    }
    return $out
}
# horizontal metal 2 from x0 to x1 at y, 0.36 um wide
proc track {x0 x1 y} {
    rect m2 [expr {min($x0, $x1)}] [expr {$y - 0.18}] [expr {max($x0, $x1)}] [expr {$y + 0.18}]
}
proc trunk {x y0 y1} {
    rect m3 [expr {$x - 0.2}] [expr {min($y0, $y1) - 0.2}] [expr {$x + 0.2}] [expr {max($y0, $y1) + 0.2}]
}

# ---------------------------------------------------------------- row B: XND | XKP | XKB
place ${cell}_row_b $xb [expr {$yb + 0.155}]
set padx_b [expr {$l_b / 2.0 - 0.02}]
set k_kp   $nf_nd
set k_kb   [expr {$nf_nd + $nf_kp}]
for {set i 0} {$i <= $nf_b} {incr i} {
    if {[is_source $i $nf_nd]} { to_tap $sb($i) $y_tap0 $yb }
}
# vtail: XND and XKP gates, XND drains rise into the strap
set d_nd [drains sb 0 [expr {$nf_nd - 1}] $nf_nd]
strap sb 0 [expr {$k_kb - 1}] $padx_b $yb_top 1 $pad_n0 $pad_n1 $d_nd
# gk: XKP drains on the upper track, on to XKB's gate and the gk trunk
set d_kp [drains sb $k_kp [expr {$k_kb - 1}] $nf_nd]
foreach i $d_kp { via1 $sb($i) $y_gk }
set x_kb0 [gate sb $k_kb]
strap sb $k_kb [expr {$nf_b - 1}] $padx_b $yb_top 1 $pad_n0 $pad_n1 {}
via1 $x_kb0 $yb_gate
rect m2 [expr {$x_kb0 - 0.13}] $y_gk [expr {$x_kb0 + 0.13}] $yb_gate
track [expr {$sb([lindex $d_kp 0]) - 0.13}] [expr {$x_gk + 0.2}] $y_gk
# pa: XKB drains on the lower track
set d_kb [drains sb $k_kb [expr {$nf_b - 1}] $nf_nd]
foreach i $d_kb { via1 $sb($i) $y_pa }
track [expr {$x_pa - 0.2}] [expr {$sb([lindex $d_kb end]) + 0.13}] $y_pa
# vtail: strap via at the strap's gate nearest the trunk
set k_v 0
for {set k 0} {$k < $k_kb} {incr k} {
    if {abs([gate sb $k] - $x_vt) < abs([gate sb $k_v] - $x_vt)} { set k_v $k }
}
set x_v [gate sb $k_v]
via1 $x_v $yb_gate
track [expr {min($x_v, $x_vt) - 0.2}] [expr {max($x_v, $x_vt) + 0.2}] $yb_gate
if {max($x_v, $x_vt) + 0.2 + 0.14 > $x_kb0 - 0.13} {
    refuse $cell "row B's vtail via at x = [format %.3f $x_v] reaches XKB's gate via, the row is too short for this floorplan"
}
# The strap leaves no gap for metal 1 between the ptap strips, so XND's sources join
# them on metal 2, left of row B's pa and vtail tracks.
set x_free [expr {min($x_pa, $x_v, $x_vt) - 0.2 - 0.14 - 0.13}]
set links 0
for {set i 0} {$i < $nf_nd} {incr i} {
    if {[is_source $i $nf_nd] && $sb($i) <= $x_free} {
        via1 $sb($i) $y_tap0
        via1 $sb($i) $y_tap1
        rect m2 [expr {$sb($i) - 0.13}] $y_tap0 [expr {$sb($i) + 0.13}] $y_tap1
        incr links
    }
}
if {$links == 0} {
    refuse $cell "row B has no XND source strip left of its pa and vtail tracks to join the ptap strips"
}

# ---------------------------------------------------------------- row A: XN1 | XN2 | XGR
place ${cell}_row_a $xa [expr {$ya + 0.155}]
set padx_a [expr {$l_a / 2.0 - 0.02}]
set k_n2   $nf_n1
set k_gr   [expr {$nf_n1 + $nf_n2}]
for {set i 0} {$i <= $nf_a} {incr i} {
    if {[is_source $i $nf_n1]} { to_tap $sa($i) $y_tap1 $ya }
}
# ibias: XN1 and XN2 gates, XN1 drains rise into the strap, out to the left edge
set d_n1 [drains sa 0 [expr {$nf_n1 - 1}] $nf_n1]
strap sa 0 [expr {$k_gr - 1}] $padx_a $ya_top 1 $pad_n0 $pad_n1 $d_n1
set x_ib [gate sa 0]
via1 $x_ib $ya_gate
track 0 [expr {$x_ib + 0.13}] $ya_gate
# n2: XN2 drains to XNC's sources
set d_n2 [drains sa $k_n2 [expr {$k_gr - 1}] $nf_n1]
foreach i $d_n2 { via1 $sa($i) $y_n2 }
track [expr {$sa([lindex $d_n2 0]) - 0.13}] [expr {$x_nc + 0.48 + 0.13}] $y_n2
# gx: XGR, a diode, to XGD's source
set d_gr [drains sa $k_gr [expr {$nf_a - 1}] $nf_n1]
strap sa $k_gr [expr {$nf_a - 1}] $padx_a $ya_top 1 $pad_n0 $pad_n1 $d_gr
foreach i $d_gr { via1 $sa($i) $y_gx }
track [expr {$sa([lindex $d_gr 0]) - 0.13}] [expr {$x_gd - 0.22 + 0.13}] $y_gx

# ---------------------------------------------------------------- XGD, XNC, XMK
# XGD: source gx on the left strip, drain gc on the right one, which rises into the pad
place ${cell}_xgd $x_gd [expr {$gd_bot + $w_gd / 2.0 + 0.155}]
via1 [expr {$x_gd - 0.22}] $y_gx
rect m1 [expr {$x_gd + 0.22 - 0.115}] [expr {$gd_top - 0.1}] [expr {$x_gd + 0.22 + 0.115}] [expr {$gd_top + 0.39}]
via1 $x_gd $gd_gate
rect m2 [expr {$x_gd - 0.13}] [expr {min($gd_gate, $y_gc)}] [expr {$x_gd + 0.13}] [expr {max($gd_gate, $y_gc)}]

# Two 0.15 um fingers have their pads alternately below (finger 1) and above (finger 2),
# so we bridge the gates in poly on both sides and use the upper pad.
proc bridge {x0 yc hw} {
    rect poly [expr {$x0 - 0.315}] [expr {$yc + $hw + 0.11}] [expr {$x0 + 0.315}] [expr {$yc + $hw + 0.44}]
    rect poly [expr {$x0 - 0.315}] [expr {$yc - $hw - 0.44}] [expr {$x0 + 0.315}] [expr {$yc - $hw - 0.11}]
    # Widen the lower pad over the outer strip, because alone it is too small for met1.6.
    rect m1 [expr {$x0 - 0.48 - 0.145}] [expr {$yc - $hw - 0.39}] [expr {$x0 - 0.095}] [expr {$yc - $hw - 0.16}]
}
# XNC: sources n2 outside, drain pa in the middle, gate gc
set y_nc [expr {$nc_bot + $w_nc / 2.0}]
place ${cell}_xnc $x_nc $y_nc
bridge $x_nc $y_nc [expr {$w_nc / 2.0}]
via1 [expr {$x_nc - 0.48}] $y_n2
via1 [expr {$x_nc + 0.48}] $y_n2
via1 $x_nc $y_pa_nc
track [expr {$x_nc - 0.13}] [expr {$x_pa + 0.2}] $y_pa_nc
via1 [expr {$x_nc + 0.24}] $y_gc
# XMK: sources vtail outside, drain vdd in the middle, gate gk
set y_mk [expr {$mk_bot + $w_mk / 2.0}]
place ${cell}_xmk $x_mk $y_mk
bridge $x_mk $y_mk [expr {$w_mk / 2.0}]
via1 [expr {$x_mk - 0.48}] $y_mk_s
via1 [expr {$x_mk + 0.48}] $y_mk_s
track [expr {$x_mk - 0.48 - 0.13}] [expr {$x_mk + 0.48 + 0.13}] $y_mk_s
via1 $x_mk $y_mk_d
track [expr {$x_mk - 0.13}] [expr {$x_vdd + 0.2}] $y_mk_d
via1 [expr {$x_mk + 0.24}] $mk_gate
track [expr {$x_mk + 0.24 - 0.13}] [expr {$x_gk + 0.2}] $mk_gate

# ---------------------------------------------------------------- PMOS: XP1 | XP2
place ${cell}_pmos $xp [expr {$yp - 0.18}] v
set padx_p [expr {$l_p / 2.0 - 0.02}]
for {set i 0} {$i <= $nf_p} {incr i} {
    if {[is_source $i $nf_p1]} {
        rect m1 [expr {$sp($i) - 0.115}] $yp [expr {$sp($i) + 0.115}] [expr {$y_ntap + 0.1}]
    }
}
# pa: every gate, XP1 drains drop into the strap
set d_p1 [drains sp 0 [expr {$nf_p1 - 1}] $nf_p1]
strap sp 0 [expr {$nf_p - 1}] $padx_p $pd_bot -1 $pad_p0 $pad_p1 $d_p1
set k_pa 0
for {set k 0} {$k < $nf_p} {incr k} {
    if {abs([gate sp $k] - $x_pa) < abs([gate sp $k_pa] - $x_pa)} { set k_pa $k }
}
via1 [gate sp $k_pa] $yp_gate
track [expr {[gate sp $k_pa] - 0.13}] [expr {$x_pa + 0.2}] $yp_gate
# vtail: XP2 drains on a track through the diffusion's centre
set d_p2 [drains sp $nf_p1 [expr {$nf_p - 1}] $nf_p1]
foreach i $d_p2 { via1 $sp($i) $yp }
track [expr {min($sp([lindex $d_p2 0]) - 0.13, $x_vt - 0.2)}] [expr {max($sp([lindex $d_p2 end]) + 0.13, $x_vt + 0.2)}] $yp

# ---------------------------------------------------------------- metal 3 trunks
# pa: XKB, XNC, the PMOS gates
trunk $x_pa $y_pa $yp_gate
foreach y [list $y_pa $y_pa_nc $yp_gate] { via2 $x_pa $y }
# vtail: row B's strap, XMK, XP2, and up to the pin at the top edge
trunk $x_vt $yb_gate [expr {$cell_h - 0.2}]
foreach y [list $yb_gate $y_mk_s $yp] { via2 $x_vt $y }
# gk: row B, XMK's gate, the last XRK segment
trunk $x_gk [expr {min($y_gk, $y_hd_gk)}] $mk_gate
foreach y [list $y_gk $y_hd_gk $mk_gate] { via2 $x_gk $y }
rect m2 [expr {$x_gk - 0.2}] [expr {min($y_gk, $y_hd_gk)}] [expr {$x_gk + 0.2}] [expr {max($y_gk, $y_hd_gk)}]
# vdd: XMK's drain up to the vdd bus
trunk $x_vdd $y_mk_d $y_ntap
foreach y [list $y_mk_d $y_ntap] { via2 $x_vdd $y }
track [expr {$x_vdd - 0.2}] [expr {$x_vdd + 0.7}] $y_ntap
via1 [expr {$x_vdd + 0.45}] $y_ntap
# gc: XGD and XNC along the gc line, down to the last XRG segment
track [expr {$x_gd - 0.13}] [expr {$x_gc + 0.2}] $y_gc
trunk $x_gc $y_hd_gc $y_gc
foreach y [list $y_hd_gc $y_gc] { via2 $x_gc $y }

# ---------------------------------------------------------------- resistor bank
# one chain, bottom-aligned at y_res, joined below after even segments and above after
# odd ones
proc chain {xs lens} {
    global y_res res_cell
    foreach x $xs len $lens {
        place $res_cell($len) $x [expr {$y_res + $len / 2.0}]
    }
    for {set k 0} {$k < [llength $xs] - 1} {incr k} {
        set x0 [lindex $xs $k]
        set x1 [lindex $xs [expr {$k + 1}]]
        set xl [expr {min($x0, $x1) - 0.125}]
        set xr [expr {max($x0, $x1) + 0.125}]
        if {$k % 2 == 0} {
            rect m1 $xl [expr {$y_res - 2.05}] $xr [expr {$y_res - 1.55}]
        } else {
            set top [expr {$y_res + min([lindex $lens $k], [lindex $lens [expr {$k + 1}]])}]
            rect m1 $xl [expr {$top + 1.55}] $xr [expr {$top + 2.05}]
        }
    }
}
# upper head to the vdd bus
proc head_to_vdd {x top} {
    global y_ntap
    rect m1 [expr {$x - 0.125}] [expr {$top + 1.0}] [expr {$x + 0.125}] [expr {$y_ntap + 0.1}]
}
set xs_rg {}
for {set k 0} {$k < $n_rg} {incr k} { lappend xs_rg [expr {$x_res0 + ($n_rg - 1 - $k) * $res_pitch}] }
set xs_rk {}
for {set k 0} {$k < $n_rk} {incr k} { lappend xs_rk [expr {$x_res0 + ($n_rg + $k) * $res_pitch}] }
chain $xs_rg $segs_rg
chain $xs_rk $segs_rk
head_to_vdd [lindex $xs_rg 0] [expr {$y_res + [lindex $segs_rg 0]}]
head_to_vdd [lindex $xs_rk 0] [expr {$y_res + [lindex $segs_rk 0]}]
# gc and gk on the lower heads of the chains' last segments
set x_rg_end [lindex $xs_rg end]
set x_rk_end [lindex $xs_rk end]
track [expr {min($x_gc - 0.2, $x_rg_end - 0.16)}] [expr {max($x_gc + 0.2, $x_rg_end + 0.16)}] $y_hd_gc
via1 $x_rg_end $y_hd_gc $via1_row
track [expr {$x_gk - 0.2}] [expr {$x_rk_end + 0.16}] $y_hd_gk
via1 $x_rk_end $y_hd_gk $via1_row
# divider: XR2 from vss up to vref, XR1 from vref up to vdd
place $res_cell($l_r2) $x_div [expr {$y_res + $l_r2 / 2.0}]
place $res_cell($l_r1) $x_div [expr {$res_top - $l_r1 / 2.0}]
rect m1 [expr {$x_div - 0.125}] [expr {$y_tap0 - 0.1}] [expr {$x_div + 0.125}] [expr {$y_res - 1.0}]
head_to_vdd $x_div $res_top
set y_vref0 [expr {$y_res + $l_r2 + 1.0}]
set y_vref1 [expr {$res_top - $l_r1 - 1.0}]
rect m1 [expr {$x_div - 0.125}] $y_vref0 [expr {$x_div + 0.125}] $y_vref1
set y_vref [expr {($y_vref0 + $y_vref1) / 2.0}]
via1 $x_div $y_vref $via1_row
track [expr {$x_div - 0.16}] $cell_w $y_vref

# ---------------------------------------------------------------- pins (subcircuit order)
pin vdd   metal1 $mx [expr {$y_ntap - 0.115}] [expr {$mx + 0.5}] [expr {$y_ntap + 0.115}] 1
pin vss   metal1 $mx [expr {$y_tap0 - 0.115}] [expr {$mx + 0.5}] [expr {$y_tap0 + 0.115}] 2
pin ibias metal2 0 [expr {$ya_gate - 0.18}] 0.4 [expr {$ya_gate + 0.18}] 3
pin vtail metal3 [expr {$x_vt - 0.2}] [expr {$cell_h - 0.4}] [expr {$x_vt + 0.2}] $cell_h 4
pin vref  metal2 [expr {$cell_w - 0.4}] [expr {$y_vref - 0.18}] $cell_w [expr {$y_vref + 0.18}] 5

# ---------------------------------------------------------------- boundary, check, write
puts [format "mpro_bias: %.2f x %.2f um = %.1f um2 (XRG %s, XRK %s)" $cell_w $cell_h \
    [expr {$cell_w * $cell_h}] [join $segs_rg +] [join $segs_rk +]]
write_cell mpro_bias $gds_out $cell_w $cell_h
quit -noprompt
