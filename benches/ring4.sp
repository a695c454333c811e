* ring4: four mpro_stage + mpro_tail pairs in a ring, vctl searched for the target (2.000 GHz for mpro4)
.option rshunt=1e12
Vdd vdd 0 {vdd}
* the block's bias, fed the specification's 20 uA
Ibias vdd ibias 20u
XB vdd 0 ibias vtail vref mpro_bias
Vctl vctl 0 0
* Stage k takes its main inputs from stage k-1 and its forward inputs from k-2,
* with p and n swapped on every path from S3 or S2 back to S0 and S1. Node pk is
* stage k's outp and p(k+4) its outn, so pk lies at k x 45 degrees.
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
* full-swing differential start in the wanted mode (stage k at -k x 45 degrees)
.ic v(p0)={vdd} v(p4)={vdd-0.6} v(p1)={vdd-0.04} v(p5)={vdd-0.56} v(p2)={vdd-0.3} v(p6)={vdd-0.3} v(p3)={vdd-0.56} v(p7)={vdd-0.04}
.csparam ftarget_ghz = {ftarget}
.control
set num_threads=1
op
let vsup = v(vdd)
set s_vs = "$&vsup"
* tail split of stage 0 against vctl
dc Vctl 0 $s_vs 0.01
let dcal = i(vaf0) / (i(vam0) + i(vaf0))
* The search works on u = x(alpha) = 1 + sqrt(2) alpha / (1 - alpha), because the
* ring's frequency is nearly linear in it.
let dcu = 1 + sqrt(2) * dcal / (1 - dcal)
let dcv = v(vctl)
let npts = length(dcv)
let u0 = dcu[0]
let u1 = dcu[npts - 1]
* The search state lives in variables, because every plot sees them.
set s_u0 = "$&u0"
set s_u1 = "$&u1"
set s_n = 0
set s_fa = 0
set s_fb = 0
set s_ua = 0
set s_ub = 0
set s_side = 0
set s_flo = 0
set s_fhi = 0
set s_stop = 0
set s_besterr = 1e9
set s_ul = 0
set s_fl = 0
set s_ul2 = 0
set s_fl2 = 0
set s_bestf = 0
set s_bestv = 0
set s_bestsw = 0
set s_bestidd = 0
set s_bestsmmin = 0
set s_bestsmavg = 0
set s_bestit = 0
* at most 5 transients
while $s_stop = 0
  let ftarget = ftarget_ghz
  let n = $s_n
  let fa = $s_fa
  let fb = $s_fb
  let ua = $s_ua
  let ub = $s_ub
  let side = $s_side
  let unew = 0
  * this run's vctl, the two rails first
  let vc = 0
  if n = 1
    let vc = $s_vs
  end
  if n > 1
    * Secant through the last two runs, or Illinois regula falsi on the bracket
    * when the secant leaves it.
    let u1 = $s_ul
    let f1 = $s_fl
    let u2 = $s_ul2
    let f2 = $s_fl2
    let unew = ua + (ftarget - fa) * (ub - ua) / (fb - fa)
    if abs(f1 - f2) > 1e-6
      let us = u1 + (ftarget - f1) * (u2 - u1) / (f2 - f1)
      if (us > ua) & (us < ub)
        let unew = us
      end
    end
    * new u back to vctl on the DC curve
    let k = 0
    while (dc1.dcu[k] < unew) & (k < dc1.npts - 1)
      let k = k + 1
    end
    if k > 0
      let du = dc1.dcu[k] - dc1.dcu[k - 1]
      let vc = dc1.dcv[k]
      if du > 0
        let vc = dc1.dcv[k - 1] + (unew - dc1.dcu[k - 1]) / du * (dc1.dcv[k] - dc1.dcv[k - 1])
      end
    end
  end
  set s_vc = "$&vc"
  set s_unew = "$&unew"
  alter Vctl dc = $s_vc
  tran 2p 10n 0 5p
  let n = $s_n + 1
  set s_n = "$&n"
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
  * mean supply current, the 20 uA into ibias included
  meas tran iddavg avg i(Vdd) from=6n to=10n
  * stage 0's source node (the tail units' drains) and its tail current
  meas tran smmin min v(sm0) from=6n to=10n
  meas tran smavg avg v(sm0) from=6n to=10n
  let itail = i(Vam0) + i(Vaf0)
  meas tran itavg avg itail from=6n to=10n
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
  echo "run $s_n: vctl $s_vc f_ghz $&fr swing_v $&sw"
  * keep the run nearest the target
  let ftarget = ftarget_ghz
  let err = abs(fr - ftarget)
  if err < $s_besterr
    set s_besterr = "$&err"
    set s_bestf = "$&fr"
    set s_bestv = $s_vc
    set s_bestsw = "$&sw"
    let idd = -iddavg
    set s_bestidd = "$&idd"
    set s_bestsmmin = "$&smmin"
    set s_bestsmavg = "$&smavg"
    set s_bestit = "$&itavg"
  end
  * the last two runs, for the secant
  set s_ul2 = $s_ul
  set s_fl2 = $s_fl
  set s_fl = "$&fr"
  set s_ul = $s_unew
  if n = 1
    set s_ul = $s_u0
  end
  if n = 2
    set s_ul = $s_u1
  end
  * the bracket and the next step
  if n = 1
    set s_flo = "$&fr"
    set s_fa = "$&fr"
    set s_ua = $s_u0
  end
  if n = 2
    set s_fhi = "$&fr"
    set s_fb = "$&fr"
    set s_ub = $s_u1
    let fa = $s_fa
    * With 2.0 GHz outside the rails (or rails equal) the nearer rail is the figure,
    * which fails the row.
    if (ftarget < fa) | (ftarget > fr) | (fr - fa < 1e-6)
      set s_stop = 1
    end
  end
  if n > 2
    let besterr = $s_besterr
    * stop inside 2.000 GHz +- 0.2 %
    if besterr < 0.004
      set s_stop = 1
    end
    let side = $s_side
    if fr < ftarget
      set s_ua = $s_unew
      set s_fa = "$&fr"
      if side = -1
        let fb = $s_fb
        let fb = ftarget + (fb - ftarget) / 2
        set s_fb = "$&fb"
      end
      set s_side = -1
    else
      set s_ub = $s_unew
      set s_fb = "$&fr"
      if side = 1
        let fa = $s_fa
        let fa = ftarget - (ftarget - fa) / 2
        set s_fa = "$&fa"
      end
      set s_side = 1
    end
  end
  if n >= 5
    set s_stop = 1
  end
end
* tail split of stage 0 at the locked vctl, from the DC sweep
let bv = $s_bestv
let k = floor(bv / 0.01 + 0.5)
if k > dc1.npts - 1
  let k = dc1.npts - 1
end
let alpha_lock = dc1.dcal[k]
let f_lo_ghz = $s_flo
let f_hi_ghz = $s_fhi
let f_lock_ghz = $s_bestf
let vctl_lock = $s_bestv
let swing_mvpp = $s_bestsw * 1000
let idd_ma = $s_bestidd * 1000
let n_tran = $s_n
let sm_min_v = $s_bestsmmin
let sm_avg_v = $s_bestsmavg
let itail_ua = $s_bestit * 1e6
print f_lo_ghz f_hi_ghz f_lock_ghz vctl_lock swing_mvpp alpha_lock idd_ma n_tran sm_min_v sm_avg_v itail_ua
.endc
