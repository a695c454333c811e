* tune: mpro4 with vctl searched for the target frequency (2.000 GHz), the figures at the run nearest it
.option rshunt=1e12
Vdd vdd 0 {vdd}
Ibias vdd ibias 20u
Vctl vctl 0 0
XDUT vdd 0 ibias vctl p0 p1 p2 p3 p4 p5 p6 p7 mpro4
* the interpolator's inputs
C0 p0 0 10f
C1 p1 0 10f
C2 p2 0 10f
C3 p3 0 10f
C4 p4 0 10f
C5 p5 0 10f
C6 p6 0 10f
C7 p7 0 10f
* The specification's corners carry no grid index, so the corner is read from the kit's
* oxide thickness: thicker at ss, thinner at ff. sf and fs would read as tt; they are not grid corners.
.param grid_corner = {sw_tox_lv_corner > 4.22e-9 ? 1 : (sw_tox_lv_corner < 4.07e-9 ? 2 : 0)}
* the seed vctl, bilinear between the grid points (node vseed; node seedok is 0 outside the grid's span)
.include benches/tune_seed.inc
* full-swing differential start in the wanted mode (stage k at -k x 45 degrees)
.ic v(p0)={vdd} v(p4)={vdd-0.6} v(p1)={vdd-0.04} v(p5)={vdd-0.56} v(p2)={vdd-0.3} v(p6)={vdd-0.3} v(p3)={vdd-0.56} v(p7)={vdd-0.04}
.csparam ftarget_ghz = 2.0
.control
set num_threads=1
set wr_singlescale
op
let vsup = v(vdd)
let vs0 = v(vseed)
let ok = v(seedok)
set s_vs = "$&vsup"
set s_seed = "$&vs0"
if ok < 0.5
  echo "Error: tune: benches/tune_seed.inc has no seed for this corner, temperature and supply"
else
  * The search state lives in variables, because every plot sees them.
  set s_n = 0
  set s_stop = 0
  set s_flo = 0
  set s_fhi = 0
  set s_va = 0
  set s_vb = $s_vs
  set s_vl = 0
  set s_zl = 0
  set s_vl2 = 0
  set s_zl2 = 0
  set s_besterr = 1e9
  set s_bestf = 0
  set s_bestv = 0
  set s_bestidd = 0
  while $s_stop = 0
    let ftarget = ftarget_ghz
    let n = $s_n
    let vdd_v = $s_vs
    * this run's vctl: the rails, then the seed, then the search
    let vc = 0
    if n = 1
      let vc = vdd_v
    end
    if n = 2
      let vc = $s_seed
    end
    if n > 2
      * The search runs on z = ln(y / (1 - y)), y the frequency's place between the
      * rails, because the tails' split makes f(vctl) an S-curve that is near-linear
      * in z. The first step has no slope yet and takes 15 per volt, from the 13 to
      * 23 per volt of the extracted ring4 at its lock points.
      let flo = $s_flo
      let fhi = $s_fhi
      let yt = (ftarget - flo) / (fhi - flo)
      let zt = ln(yt / (1 - yt))
      let v1 = $s_vl
      let z1 = $s_zl
      let slope = 15
      if n > 3
        * A run within 1 % of the span from a rail (|z| above 4.59) sits on the flat foot
        * or top of the S-curve, where the extracted ring's f dips or creeps, so the
        * secant is not drawn through it and the first step's slope is kept.
        let v0 = $s_vl2
        let z0 = $s_zl2
        if (abs(z0) < 4.59) & (abs(v1 - v0) > 1e-6)
          if (z1 - z0) / (v1 - v0) > 0.1
            let slope = (z1 - z0) / (v1 - v0)
          end
        end
      end
      let step = (zt - z1) / slope
      * at most 300 mV a step, so that a seed up to 300 mV from the lock point is
      * reached by the first step and a seed on a tail does not throw it to a rail
      if step > 0.3
        let step = 0.3
      end
      if step < -0.3
        let step = -0.3
      end
      let vc = v1 + step
      * never past the bracket: halfway to its end instead
      let va = $s_va
      let vb = $s_vb
      if vc <= va
        let vc = (v1 + va) / 2
      end
      if vc >= vb
        let vc = (v1 + vb) / 2
      end
    end
    if vc < 0
      let vc = 0
    end
    if vc > vdd_v
      let vc = vdd_v
    end
    set s_vc = "$&vc"
    alter Vctl dc = $s_vc
    tran 2p 10n 0 5p
    let n = $s_n + 1
    set s_n = "$&n"
    * rising zero crossings of p0 - p4 from 4 ns, interpolated
    let d0 = v(p0) - v(p4)
    meas tran d0max max d0 from=4n to=10n
    meas tran d0min min d0 from=4n to=10n
    let sw = d0max - d0min
    let np = length(time)
    let ta = time[0, np - 2]
    let tb = time[1, np - 1]
    let da = d0[0, np - 2]
    let db = d0[1, np - 1]
    let up = (da lt 0) * (db ge 0) * (ta ge 4e-9)
    let tx = ta - da * (tb - ta) / ((db - da) * up + 1 - up)
    let ncross = floor(mean(up) * length(up) + 0.5)
    let t1 = 4e-9
    let t2 = 10e-9
    let fr = 0
    * a dead ring (under 50 mV differential) has f = 0, never an error
    if (sw > 0.05) & (ncross > 1)
      let t1 = vecmin(tx * up + 1 - up)
      let t2 = vecmax(tx * up)
      let fr = (ncross - 1) / (t2 - t1) / 1e9
    end
    * mean supply current over whole cycles, the bench's 20 uA included
    meas tran iddavg avg i(Vdd) from=$&t1 to=$&t2
    echo "run $s_n: vctl $s_vc f_ghz $&fr"
    * keep the run nearest the target, and its waveforms for veering measure
    let ftarget = ftarget_ghz
    let err = abs(fr - ftarget)
    if err < $s_besterr
      set s_besterr = "$&err"
      set s_bestf = "$&fr"
      set s_bestv = $s_vc
      let idd = -iddavg
      set s_bestidd = "$&idd"
      wrdata tune_waves.txt v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7)
    end
    if n = 1
      set s_flo = "$&fr"
    end
    if n = 2
      set s_fhi = "$&fr"
      * With the target outside the rails (or the rails equal) the nearer rail is the
      * figure, which fails the row.
      let flo = $s_flo
      if (ftarget <= flo) | (ftarget >= fr) | (fr - flo < 1e-6)
        set s_stop = 1
      end
    end
    if n > 2
      * the bracket and the last two search runs, in z
      let flo = $s_flo
      let fhi = $s_fhi
      let y = (fr - flo) / (fhi - flo)
      if y < 0.001
        let y = 0.001
      end
      if y > 0.999
        let y = 0.999
      end
      let z = ln(y / (1 - y))
      set s_vl2 = $s_vl
      set s_zl2 = $s_zl
      set s_vl = $s_vc
      set s_zl = "$&z"
      let vc = $s_vc
      if (fr < ftarget) & (vc > $s_va)
        set s_va = $s_vc
      end
      if (fr >= ftarget) & (vc < $s_vb)
        set s_vb = $s_vc
      end
      * stop inside the target +- 0.2 %
      let besterr = $s_besterr
      if besterr < 0.002 * ftarget
        set s_stop = 1
      end
    end
    if n >= 5
      set s_stop = 1
    end
  end
  let f_lo_ghz = $s_flo
  let f_hi_ghz = $s_fhi
  let f_lock_ghz = $s_bestf
  let vctl_lock = $s_bestv
  let idd_ma = $s_bestidd * 1000
  let n_tran = $s_n
  print f_lock_ghz vctl_lock idd_ma f_lo_ghz f_hi_ghz n_tran
end
.endc
