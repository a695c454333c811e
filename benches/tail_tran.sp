* tail_tran: settling of the tail split and current after power-up, four stage and tail pairs
* The ring of ring4 with vdd ramped 0 to vdd in 1 ns from every node at 0, vtail and vref stepped by ideal sources.
.option rshunt=1e12
.param vtail_dc=0.8 vref_dc=1.1 vctl_set=0
Vdd vdd 0 pwl(0 0 1n {vdd})
Vsup vsup 0 {vdd}
Vtail vtail 0 pwl(0 0 1n {vtail_dc})
Vref vref 0 pwl(0 0 1n {vref_dc})
Vctl vctl 0 pwl(0 0 1n {vctl_set})
* the steps' DC values: mpro_bias on the steady supply, fed the specification's 20 uA
Iref vsup ibr 20u
XBR vsup 0 ibr vtr vrr mpro_bias
* the grid point's ring4 lock vctl (node vlock; node lockok is 1 on a table point)
.include benches/ring4_lock.inc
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
Vam0 sm0 tm0 0
Vaf0 sf0 tf0 0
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
.control
set num_threads=1
op
let vt = v(vtr)
let vr = v(vrr)
set s_vr = "$&vr"
let vl = v(vlock)
let ok = v(lockok)
set s_vt = "$&vt"
set s_vl = "$&vl"
let vsup = v(vsup)
set s_vs = "$&vsup"
if ok < 0.5
  echo "Error: tail_tran: benches/ring4_lock.inc has no lock point for this corner, temperature and supply"
else
  set s_max = 0
  set s_k = 0
  foreach vc 0 $s_vl $s_vs
    alterparam vtail_dc = $s_vt
    alterparam vref_dc = $s_vr
    alterparam vctl_set = $vc
    reset
    tran 5p 20n 0 5p uic
    linearize
    * the ring's period over the last 3 ns, where it runs
    let tend = time[length(time) - 1]
    let tfrom = tend - 3e-9
    let d0 = v(p0) - v(p4)
    meas tran d0max max d0 from=$&tfrom to=$&tend
    meas tran d0min min d0 from=$&tfrom to=$&tend
    let per = 0
    if d0max - d0min > 0.05
      meas tran tc1 when d0=0 rise=1 from=$&tfrom
      meas tran tc2 when d0=0 rise=2 from=$&tfrom
      meas tran tcl when d0=0 rise=last from=$&tfrom
      let ncyc = floor((tcl - tc1) / (tc2 - tc1) + 0.5)
      if ncyc > 0
        let per = (tcl - tc1) / ncyc
      end
    end
    * centred means over whole periods, at least 1 ns (1 ns on a dead ring), from the
    * running charge: a window of whole periods holds the ring's ripple out
    let itot = i(vam0) + i(vaf0)
    let ifwd = i(vaf0)
    let qt = integ(itot)
    let qf = integ(ifwd)
    let n = length(time)
    let dt = time[1] - time[0]
    let win = 1e-9
    let fin = 3e-9
    if per > 0
      let win = per * ceil(1e-9 / per)
      let fin = per * floor(3e-9 / per)
    end
    let w = floor(win / dt + 0.5)
    let h = floor(w / 2)
    let span = time[w] - time[0]
    let mt = (qt[w, n - 1] - qt[0, n - 1 - w]) / span
    let mf = (qf[w, n - 1] - qf[0, n - 1 - w]) / span
    let tc = time[h, n - 1 - w + h]
    * final values: means over the last 3 ns, in whole periods
    let nf = floor(fin / dt + 0.5)
    let ft = (qt[n - 1] - qt[n - 1 - nf]) / (time[n - 1] - time[n - 1 - nf])
    let ff = (qf[n - 1] - qf[n - 1 - nf]) / (time[n - 1] - time[n - 1 - nf])
    * 2 % bands; at vctl = 0 the forward current ends near zero, so its band there is
    * 2 % of the total, the split's own window in tail_alpha_lo
    let bt = 0.02 * abs(ft)
    let bf = 0.02 * abs(ff)
    if $s_k = 0
      let bf = 0.02 * abs(ft)
    end
    * the last centre time out of band, less the 1 ns ramp
    let xt = vecmax((abs(mt - ft) gt bt) * tc)
    let xf = vecmax((abs(mf - ff) gt bf) * tc)
    let st = xt - 1e-9
    let sf = xf - 1e-9
    if st < 0
      let st = 0
    end
    if sf < 0
      let sf = 0
    end
    * out of band inside the final window: never settled, the whole run is the figure
    if xt > tend - fin - win / 2
      let st = tend - 1e-9
      echo "run vctl $vc: total current never settles"
    end
    if xf > tend - fin - win / 2
      let sf = tend - 1e-9
      echo "run vctl $vc: forward current never settles"
    end
    let st = st * 1e9
    let sf = sf * 1e9
    let ftu = ft * 1e6
    let ffu = ff * 1e6
    echo "run vctl $vc: settle total $&st ns forward $&sf ns, final total $&ftu uA forward $&ffu uA"
    let smax = $s_max
    if st > smax
      let smax = st
    end
    if sf > smax
      let smax = sf
    end
    set s_max = "$&smax"
    if $s_k = 0
      let settle_lo_ns = st
      if sf > st
        let settle_lo_ns = sf
      end
      set s_lo = "$&settle_lo_ns"
    end
    if $s_k = 1
      let settle_lock_ns = st
      if sf > st
        let settle_lock_ns = sf
      end
      set s_lock = "$&settle_lock_ns"
    end
    if $s_k = 2
      let settle_hi_ns = st
      if sf > st
        let settle_hi_ns = sf
      end
      set s_hi = "$&settle_hi_ns"
    end
    let k = $s_k + 1
    set s_k = "$&k"
  end
  let settle_lo_ns = $s_lo
  let settle_lock_ns = $s_lock
  let settle_hi_ns = $s_hi
  let tail_settle_ns = $s_max
  let vctl_lock = $s_vl
  print settle_lo_ns settle_lock_ns settle_hi_ns vctl_lock tail_settle_ns
end
.endc
