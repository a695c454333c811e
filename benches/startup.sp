* startup: mpro4 from power-up with every node at 0, then a common-mode kick, at the grid point's lock vctl and at vctl = vdd
.option rshunt=1e12
.param vctl_set=0
* The dc values serve the operating point that vref and the tail's gates are held to.
Vdd vdd 0 dc {vdd} pwl(0 0 1n {vdd})
Ibias vdd ibias 20u
Vctl vctl 0 dc {vctl_set} pwl(0 0 1n {vctl_set})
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
* common-mode kick: 1.5 mA out of every phase pin for 300 ps from 20 ns
Ik0 p0 0 pulse(0 1.5m 20n 10p 10p 290p 1)
Ik1 p1 0 pulse(0 1.5m 20n 10p 10p 290p 1)
Ik2 p2 0 pulse(0 1.5m 20n 10p 10p 290p 1)
Ik3 p3 0 pulse(0 1.5m 20n 10p 10p 290p 1)
Ik4 p4 0 pulse(0 1.5m 20n 10p 10p 290p 1)
Ik5 p5 0 pulse(0 1.5m 20n 10p 10p 290p 1)
Ik6 p6 0 pulse(0 1.5m 20n 10p 10p 290p 1)
Ik7 p7 0 pulse(0 1.5m 20n 10p 10p 290p 1)
* The corner is read from the kit's oxide thickness, as in tune.
.param grid_corner = {sw_tox_lv_corner > 4.22e-9 ? 1 : (sw_tox_lv_corner < 4.07e-9 ? 2 : 0)}
* the 2.0 GHz vctl, bilinear between the grid points (node vseed; node seedok is 0 outside the grid's span)
.include benches/tune_seed.inc
.control
set num_threads=1
set wr_singlescale
op
let vs0 = v(vseed)
let ok = v(seedok)
let vsup = v(vdd)
set s_seed = "$&vs0"
set s_vs = "$&vsup"
if ok < 0.5
  echo "Error: startup: benches/tune_seed.inc has no seed for this corner, temperature and supply"
else
  * the lock vctl first, then vctl = vdd
  set s_k = 0
  foreach run lock vdd
    if $s_k = 0
      alterparam vctl_set = $s_seed
    else
      alterparam vctl_set = $s_vs
    end
    reset

    * operating point at the final supply and vctl
    op
    let ref_op = v(xdut.vref)
    let dm_op = v(xdut.xt0.dm)
    let df_op = v(xdut.xt0.df)
    let vc = v(vctl)
    set s_vc = "$&vc"
    set s_refop = "$&ref_op"
    set s_dmop = "$&dm_op"
    set s_dfop = "$&df_op"

    * Stage 0's split needs the pair devices by name, which only the schematic keeps
    * (review runs set startup_split in .spiceinit).
    if $?startup_split
      let im_op = @m.xdut.x0.xm1.msky130_fd_pr__nfet_01v8[id] + @m.xdut.x0.xm2.msky130_fd_pr__nfet_01v8[id]
      let if_op = @m.xdut.x0.xm3.msky130_fd_pr__nfet_01v8[id] + @m.xdut.x0.xm4.msky130_fd_pr__nfet_01v8[id]
      let split = if_op / (im_op + if_op)
      let itot = (im_op + if_op) * 1e6
      set s_splitop = "$&split"
      set s_tailop = "$&itot"
      save @m.xdut.x0.xm1.msky130_fd_pr__nfet_01v8[id] @m.xdut.x0.xm2.msky130_fd_pr__nfet_01v8[id]
      save @m.xdut.x0.xm3.msky130_fd_pr__nfet_01v8[id] @m.xdut.x0.xm4.msky130_fd_pr__nfet_01v8[id]
    end

    * The step ceiling is the mode's, not the frequency's: 10 ps.
    save v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(xdut.vref) v(xdut.xt0.dm) v(xdut.xt0.df)
    tran 5p 25.3n 0 10p uic
    wrdata startup_{$run}.txt v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7)

    * vref and stage 0's steered gates before the kick against the operating point, averaged
    * over 16 to 20 ns because the gates carry the ring's ripple
    meas tran ref_20 avg v(xdut.vref) from=16n to=20n
    meas tran dm_20 avg v(xdut.xt0.dm) from=16n to=20n
    meas tran df_20 avg v(xdut.xt0.df) from=16n to=20n
    let vref_err = (ref_20 - $s_refop) * 1000
    let dm_err = (dm_20 - $s_dmop) * 1000
    let df_err = (df_20 - $s_dfop) * 1000
    echo {$run}_vctl_v = $s_vc
    echo {$run}_vref_v = $&ref_20
    echo {$run}_vref_op_v = $s_refop
    echo {$run}_vref_err_mv = $&vref_err
    echo {$run}_dm0_err_mv = $&dm_err
    echo {$run}_df0_err_mv = $&df_err
    if $?startup_split
      let im_t = @m.xdut.x0.xm1.msky130_fd_pr__nfet_01v8[id] + @m.xdut.x0.xm2.msky130_fd_pr__nfet_01v8[id]
      let if_t = @m.xdut.x0.xm3.msky130_fd_pr__nfet_01v8[id] + @m.xdut.x0.xm4.msky130_fd_pr__nfet_01v8[id]
      meas tran im_20 avg im_t from=16n to=20n
      meas tran if_20 avg if_t from=16n to=20n
      let split = if_20 / (im_20 + if_20)
      let itot = (im_20 + if_20) * 1e6
      echo {$run}_split0 = $&split
      echo {$run}_split0_op = $s_splitop
      echo {$run}_tail0_ua = $&itot
      echo {$run}_tail0_op_ua = $s_tailop
    end
    let s_k = $s_k + 1
    set s_k = "$&s_k"
  end
end
.endc
