* bias_tran: settling of mpro_bias's vtail and vref after power-up, with the four stage and tail pairs of ring4 as load
.option rshunt=1e12
.param vctl_set=0
Vdd vdd 0 pwl(0 0 1n {vdd})
Vsup vsup 0 {vdd}
Vctl vctl 0 pwl(0 0 1n {vctl_set})
* the bias has its own supply source, so its current can be read
Vddb vddb 0 pwl(0 0 1n {vdd})
Ibias vdd ibias 20u
XB vddb 0 ibias vtail vref mpro_bias
* the grid point's ring4 lock vctl (node vlock; node lockok is 1 on a table point)
.include benches/ring4_lock.inc
*          vdd vss inp inn fp fn outp outn sm sf
X0 vdd 0 p7 p3 p6 p2 p0 p4 sm0 sf0 mpro_stage
X1 vdd 0 p0 p4 p7 p3 p1 p5 sm1 sf1 mpro_stage
X2 vdd 0 p1 p5 p0 p4 p2 p6 sm2 sf2 mpro_stage
X3 vdd 0 p2 p6 p1 p5 p3 p7 sm3 sf3 mpro_stage
*          vdd vss vtail vctl vref sm sf
XT0 vdd 0 vtail vctl vref sm0 sf0 mpro_tail
XT1 vdd 0 vtail vctl vref sm1 sf1 mpro_tail
XT2 vdd 0 vtail vctl vref sm2 sf2 mpro_tail
XT3 vdd 0 vtail vctl vref sm3 sf3 mpro_tail
* p0 carries 1 fF more, so the ring leaves its balanced start
C0 p0 0 11f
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
* one tail unit on vtail with its drain held at 0.4 V
Vunit dunit 0 0.4
XU dunit vtail 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1
.control
set num_threads=1
op
let vl = v(vlock)
let ok = v(lockok)
set s_vl = "$&vl"
let vsup = v(vsup)
set s_vs = "$&vsup"
if ok < 0.5
  echo "Error: bias_tran: benches/ring4_lock.inc has no lock point for this corner, temperature and supply"
else
  set s_tail = 0
  set s_ref = 0
  set s_k = 0
  foreach vc 0 $s_vl $s_vs
    alterparam vctl_set = $vc
    reset
    tran 5p 20n 0 5p uic
    linearize

    * final values over the last 3 ns
    let tend = time[length(time) - 1]
    let tfrom = tend - 3e-9
    meas tran tail_fin avg v(vtail) from=$&tfrom to=$&tend
    meas tran ref_fin avg v(vref) from=$&tfrom to=$&tend
    meas tran unit_fin avg i(Vunit) from=$&tfrom to=$&tend
    meas tran bias_fin avg i(Vddb) from=$&tfrom to=$&tend

    * last time out of band (2 % for vtail, 5 mV for vref), less the 1 ns ramp
    let tail_out = abs(v(vtail) - tail_fin) gt 0.02 * abs(tail_fin)
    let ref_out = abs(v(vref) - ref_fin) gt 0.005
    let st = (vecmax(tail_out * time) - 1e-9) * 1e9
    let sr = (vecmax(ref_out * time) - 1e-9) * 1e9
    if st < 0
      let st = 0
    end
    if sr < 0
      let sr = 0
    end
    echo "run vctl $vc: vtail settles $&st ns, vref $&sr ns, final vtail $&tail_fin V vref $&ref_fin V"
    let smax = $s_tail
    if st > smax
      let smax = st
    end
    set s_tail = "$&smax"
    let smax = $s_ref
    if sr > smax
      let smax = sr
    end
    set s_ref = "$&smax"

    * the lock run gives the levels and currents
    if $s_k = 1
      let v1 = tail_fin
      set s_tv = "$&v1"
      let v1 = ref_fin
      set s_rv = "$&v1"
      let v1 = -unit_fin * 1e6
      set s_iu = "$&v1"
      let v1 = -bias_fin * 1e6
      set s_ib = "$&v1"
    end
    let k = $s_k + 1
    set s_k = "$&k"
  end
  let vtail_settle_ns = $s_tail
  let vref_settle_ns = $s_ref
  let vtail_v = $s_tv
  let vref_v = $s_rv
  let iunit_ua = $s_iu
  let idd_bias_ua = $s_ib
  let vctl_lock = $s_vl
  print vtail_settle_ns vref_settle_ns vtail_v vref_v iunit_ua idd_bias_ua vctl_lock
end
.endc
