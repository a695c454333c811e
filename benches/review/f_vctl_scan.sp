* f_vctl_scan: ring4's ring, one transient per vctl over the start of steering
.option rshunt=1e12
Vdd vdd 0 {vdd}
* bench bias, as in ring4
Ibias vdd vtail 25u
XDB vtail vtail 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1
Vref vref 0 1.1
Vctl vctl 0 0
*          vdd vss inp inn fp fn outp outn sm sf
X0 vdd 0 p7 p3 p6 p2 p0 p4 sm0 sf0 mpro_stage
X1 vdd 0 p0 p4 p7 p3 p1 p5 sm1 sf1 mpro_stage
X2 vdd 0 p1 p5 p0 p4 p2 p6 sm2 sf2 mpro_stage
X3 vdd 0 p2 p6 p1 p5 p3 p7 sm3 sf3 mpro_stage
*          vdd vss vtail vctl vref sm sf
XT0 vdd 0 vtail vctl vref tm0 tf0 mpro_tail
XT1 vdd 0 vtail vctl vref sm1 sf1 mpro_tail
XT2 vdd 0 vtail vctl vref sm2 sf2 mpro_tail
XT3 vdd 0 vtail vctl vref sm3 sf3 mpro_tail
* current probes in stage 0's sm and sf wires
Vam0 sm0 tm0 0
Vaf0 sf0 tf0 0
* the interpolator's inputs
C0 p0 0 10f
C1 p1 0 10f
C2 p2 0 10f
C3 p3 0 10f
C4 p4 0 10f
C5 p5 0 10f
C6 p6 0 10f
C7 p7 0 10f
* the drawn routes' load, c_route from the design file (cells/route_load.inc)
Cr0 p0 0 {c_route}
Cr1 p1 0 {c_route}
Cr2 p2 0 {c_route}
Cr3 p3 0 {c_route}
Cr4 p4 0 {c_route}
Cr5 p5 0 {c_route}
Cr6 p6 0 {c_route}
Cr7 p7 0 {c_route}
* full-swing differential start in the wanted mode, as in ring4
.ic v(p0)={vdd} v(p4)={vdd-0.6} v(p1)={vdd-0.04} v(p5)={vdd-0.56} v(p2)={vdd-0.3} v(p6)={vdd-0.3} v(p3)={vdd-0.56} v(p7)={vdd-0.04}
.control
set num_threads=1
op
let vsup = v(vdd)
set s_vs = "$&vsup"

* tail split of stage 0 against vctl
dc Vctl 0 $s_vs 0.01
let dcal = i(vaf0) / (i(vam0) + i(vaf0))
let dcv = v(vctl)
let npts = length(dcv)
wrdata f_vctl_dc.txt dcal

* Every 50 mV from 0 to 1.3 V, and every 10 mV between 0.86 and 1.01 V, where
* stage 0's split goes from about 0.4 % to 9 % at ff, -40 C, 1.98 V. The points
* lie on the DC sweep's 10 mV grid, so alpha is read there without interpolation.
compose vpts values 0 0.05 0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.45 0.5 0.55 0.6 0.65 0.7 0.75 0.8 0.85 0.86 0.87 0.88 0.89 0.9 0.91 0.92 0.93 0.94 0.95 0.96 0.97 0.98 0.99 1.0 1.01 1.05 1.1 1.15 1.2 1.25 1.3
let nvpts = length(vpts)
set s_nv = "$&nvpts"

* scan state in variables, because every plot sees them
set s_i = 0
set s_fmax = 0
set s_fall = 0
while $s_i < $s_nv
  let i = $s_i
  let vc = dc1.vpts[i]
  let k = floor(vc / 0.01 + 0.5)
  let al = dc1.dcal[k]
  set s_vc = "$&vc"
  set s_al = "$&al"
  set s_nn = "$&i"
  if i < 10
    set s_nn = "0$&i"
  end
  alter Vctl dc = $s_vc
  tran 2p 10n 0 5p

  * measured over the last 4 ns
  let d0 = v(p0) - v(p4)
  let d1 = v(p1) - v(p5)
  let d2 = v(p2) - v(p6)
  let d3 = v(p3) - v(p7)
  meas tran d0max max d0 from=6n to=10n
  meas tran d0min min d0 from=6n to=10n
  meas tran d1max max d1 from=6n to=10n
  meas tran d1min min d1 from=6n to=10n
  meas tran d2max max d2 from=6n to=10n
  meas tran d2min min d2 from=6n to=10n
  meas tran d3max max d3 from=6n to=10n
  meas tran d3min min d3 from=6n to=10n

  * least swing of the four outputs, peak to peak
  let sw = d0max - d0min
  if d1max - d1min < sw
    let sw = d1max - d1min
  end
  if d2max - d2min < sw
    let sw = d2max - d2min
  end
  if d3max - d3min < sw
    let sw = d3max - d3min
  end

  * a dead ring (under 50 mV differential) has f = 0, never an error
  let fr = 0
  if sw > 0.05
    meas tran tc1 when d0=0 rise=1 from=6n
    meas tran tc2 when d0=0 rise=2 from=6n
    meas tran tcl when d0=0 rise=last from=6n
    let ncyc = floor((tcl - tc1) / (tc2 - tc1) + 0.5)
    if ncyc > 0
      let fr = ncyc / (tcl - tc1) / 1e9
    end
  end
  echo "point $s_nn: vctl $s_vc alpha $s_al f_ghz $&fr swing_v $&sw"
  echo "vctl_$s_nn = $s_vc"
  echo "alpha_$s_nn = $s_al"
  echo "f_ghz_$s_nn = $&fr"

  * greatest fall of f below the highest f at a lower vctl, in percent
  let fmax = $s_fmax
  if fr > fmax
    let fmax = fr
  end
  let fall = 0
  if fmax > 0
    let fall = (fmax - fr) / fmax * 100
  end
  if fall > $s_fall
    set s_fall = "$&fall"
  end
  set s_fmax = "$&fmax"

  let i = i + 1
  set s_i = "$&i"
end

let f_fall_pct = $s_fall
print f_fall_pct
.endc
