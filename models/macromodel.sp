* macromodel: four-stage MPRO of weighted summers and single poles, A_min and fs/f0 against alpha
* Each stage is gain x ((1 - alpha) main + alpha forward) / (1 + j f/f0), f0 = 1 GHz.
.param gain=2 alpha=0 rpole=1k f0=1g
.param cpole={1/(2*3.141592653589793*rpole*f0)}

.subckt summer_pole inp inn fp fn outp outn
* Two VCVS in series per side make the weighted sum. Both sides are driven, so
* the common mode stays at 0 V and only the differential signal goes round the ring.
Emp sp xp inp inn {gain*(1-alpha)/2}
Efp xp 0 fp fn {gain*alpha/2}
Emn sn xn inn inp {gain*(1-alpha)/2}
Efn xn 0 fn fp {gain*alpha/2}
Rp sp outp {rpole}
Rn sn outn {rpole}
Cp outp 0 {cpole}
Cn outn 0 {cpole}
.ends summer_pole

* Node k takes main from k-1 and forward from k-2. Where that reaches back past
* node 0 (to node 3 or node 2) the p and n wires are crossed.
*          inp inn fp fn outp outn
X0 n3 p3 n2 p2 p0 n0 summer_pole
X1 p0 n0 n3 p3 p1 n1 summer_pole
X2 p1 n1 p0 n0 p2 n2 summer_pole
X3 p2 n2 p1 n1 p3 n3 summer_pole

* 2 mV differential kick on node 0, every other node at 0 V
.ic v(p0)=1m v(n0)=-1m

* The growth judgement below relies on trapezoidal integration (ngspice's default).
.options method=trap

.control
set num_threads=1
* The loop state lives in variables, because every run makes a new current plot.
set s_k = 0
repeat 11
  let al = 0.05 * $s_k
  set s_alpha = "$&al"
  alterparam alpha = $s_alpha
  set s_lo = 1
  set s_hi = 4
  set s_fs = 0
  set s_bad = 0
  set s_err = none
  set s_n = 0

  * The bracket ends come first, then 13 halvings. The upper end 4 lies above
  * A_min at alpha 0.5 (2.83), and its run grows to about 1e160 at alpha 0, so a
  * longer run or a higher end can overflow.
  repeat 15
    let lo = $s_lo
    let hi = $s_hi
    let ga = (lo + hi) / 2
    if $s_n = 0
      let ga = hi
    end
    if $s_n = 1
      let ga = lo
    end
    set s_gain = "$&ga"
    alterparam gain = $s_gain
    reset
    save p0 n0
    tran 2p 32n 0 2p uic

    * Trapezoidal integration keeps the sign of a mode's growth, so comparing the
    * early and late envelopes is exact for this linear ring. The 135 degree mode
    * and the common mode decay at 2 pi f0 or faster and are down by exp(-37) at 6 ns.
    * Note that the comparison is written with gt, because > in a let line
    * redirects the output to a file.
    let vd = v(p0) - v(n0)
    let ad = abs(vd)
    let early = -1
    let late = -1
    meas tran early max ad from=6n to=10n
    meas tran late max ad from=28n to=32n
    let grows = late gt early
    if (early <= 0) | (late <= 0)
      set s_bad = 1
      set s_err = envelope
    end

    * frequency over 20 cycles after 10 ns
    let fr = 0
    if grows
      let t1 = -1
      let t21 = -1
      meas tran t1 when vd=0 rise=1 td=10n
      meas tran t21 when vd=0 rise=21 td=10n
      if (t1 > 0) & (t21 > t1)
        let fr = 20 / (t21 - t1) / 1g
      else
        set s_bad = 1
        set s_err = frequency
      end
    end

    * bracket update
    if $s_n = 0
      if grows = 0
        set s_bad = 1
        set s_err = no_growth_at_upper_end
      end
    end
    if $s_n = 1
      if grows
        set s_bad = 1
        set s_err = growth_at_lower_end
      end
    end
    if $s_n > 1
      if grows
        set s_hi = $s_gain
      else
        set s_lo = $s_gain
      end
    end
    if grows
      set s_fs = "$&fr"
    end
    let n = $s_n + 1
    set s_n = "$&n"
    destroy all
  end

  let amin = ($s_lo + $s_hi) / 2
  if $s_bad = 0
    echo "macromodel alpha=$s_alpha a_min=$&amin fs_over_f0=$s_fs a_lo=$s_lo a_hi=$s_hi"
  else
    echo "macromodel alpha=$s_alpha error=$s_err"
  end
  let k = $s_k + 1
  set s_k = "$&k"
end
echo "macromodel done points=$s_k"
.endc
.end
