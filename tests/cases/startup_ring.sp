* startup_ring: a behavioural mpro4 with separate differential and common-mode loops
*
* Test circuits, never the design. Stage k takes main weight (1 - sx_a) from stage
* k-1 and forward weight sx_a from stage k-2, with p and n crossed where that wraps
* past stage 0, as in the macromodel. Each side drives sx_r into its pin, which
* carries sx_c here and the deck's 10 fF, so every stage has one pole at sx_f0. The
* differential output is sx_gd x (weighted input) limited by tanh to +-sx_ld, and
* sx_sign = -1 crosses both inputs of every stage. The common mode is inverting,
* -sx_gc x (weighted input common mode against vref) limited to +-sx_lc, and the p/n
* crossing leaves it unchanged. sx_o0..3 are input offsets, without which the ring
* never leaves its balanced point. Nothing moves until vdd passes 1 V. Above
* vctl = 1.4 V the differential gain is sx_gdv in place of sx_gd.
.param sx_a=0.3 sx_gd=3 sx_gdv={sx_gd} sx_gc=0.5 sx_sign=1 sx_f0=1.24525g sx_ld=0.45 sx_lc=0.3
.param sx_o0=0 sx_o1=0 sx_o2=0 sx_o3=0
.param sx_r=800 sx_c={1/(6.283185307*sx_r*sx_f0)-10f}
* vref's and dm's capacitors (vref's pole is the stages' unless a case slows it)
.param sx_cref={sx_c+10f} sx_cdm=1f

.subckt sx_stage vss en gd vr vref mp mn fp fn op on wm=0.7 wf=0.3 gc=0.5 off=0
Bd d vss V = v(en) * sx_ld * tanh(v(gd) * (wm * (v(mp) - v(mn)) + wf * (v(fp) - v(fn)) + off) / sx_ld)
Bc c vss V = -v(en) * sx_lc * tanh(gc * (abs(wm) * (v(mp) + v(mn)) / 2 + abs(wf) * (v(fp) + v(fn)) / 2 + off / 2 - v(vref)) / sx_lc)
Rd d vss 1meg
Rc c vss 1meg
Bp xp vss V = v(vr) + v(c) + v(d) / 2
Bn xn vss V = v(vr) + v(c) - v(d) / 2
Rp xp op {sx_r}
Rn xn on {sx_r}
Cp op vss {sx_c}
Cn on vss {sx_c}
.ends sx_stage

* dm and df stay inside, so that the deck finds them as xt0.dm and xt0.df
.subckt sx_tail vdd vss
Rm1 vdd dm 60k
Rm2 dm vss 40k
Cm dm vss {sx_cdm}
Rf1 vdd df 50k
Rf2 df vss 50k
.ends sx_tail

.subckt mpro4 vdd vss ibias vctl p0 p1 p2 p3 p4 p5 p6 p7
* The outputs sit on vr and are compared with vref, which has their pole, so that
* the ramp does not pull the common mode away from vref.
Bvr vr vss V = 0.675 * v(vdd)
Rvr vr vref {sx_r}
Cvr vref vss {sx_cref}
Ben en vss V = 0.5 * (1 + tanh((v(vdd) - 1) / 0.05))
Ren en vss 1meg
Bgd gd vss V = sx_gd + (sx_gdv - sx_gd) * 0.5 * (1 + tanh((v(vctl) - 1.4) / 0.02))
Rgd gd vss 1meg
Rb ibias vss 10k
Rv vctl vss 1meg
XT0 vdd vss sx_tail
*                        main  forward out
X0 vss en gd vr vref p7 p3 p6 p2 p0 p4 sx_stage wm={sx_sign*(1-sx_a)} wf={sx_sign*sx_a} gc={sx_gc} off={sx_o0}
X1 vss en gd vr vref p0 p4 p7 p3 p1 p5 sx_stage wm={sx_sign*(1-sx_a)} wf={sx_sign*sx_a} gc={sx_gc} off={sx_o1}
X2 vss en gd vr vref p1 p5 p0 p4 p2 p6 sx_stage wm={sx_sign*(1-sx_a)} wf={sx_sign*sx_a} gc={sx_gc} off={sx_o2}
X3 vss en gd vr vref p2 p6 p1 p5 p3 p7 sx_stage wm={sx_sign*(1-sx_a)} wf={sx_sign*sx_a} gc={sx_gc} off={sx_o3}
.ends mpro4
