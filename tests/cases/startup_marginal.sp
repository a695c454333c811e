* startup_marginal: a behavioural mpro4 whose common-mode loop oscillates once its tails starve
*
* Test circuits, never the design. The ring is startup_ring's (weights, pole, p/n
* crossing, vref and offsets). A stage starves while the higher input of its weighted
* pair is below vref + sx_vs, and its tail is taken as starved by the fraction of the
* last sx_tt it spent there. Starving moves the differential gain from sx_gdw to
* sx_gds and the inverting common-mode gain from sx_gcw to sx_gcs. The common mode
* can rise by sx_lcu only but fall by sx_lcd, so a common-mode oscillation settles
* below vref, where it keeps its own tails starved.
.param sx_a=0.5 sx_f0=0.828427g sx_gdw=4 sx_gds=0 sx_gcw=1 sx_gcs=12 sx_vs=-0.05 sx_w=0.01 sx_tt=0.5n
.param sx_ld=0.45 sx_lcu=0.15 sx_lcd=0.6
.param sx_o0=0 sx_o1=0 sx_o2=0 sx_o3=0
.param sx_r=800 sx_c={1/(6.283185307*sx_r*sx_f0)-10f}

.subckt sx_stage vss en vr vref mp mn fp fn op on wm=0.5 wf=0.5 off=0
* weighted pair and its higher side against vref
Bu u vss V = wm * (v(mp) - v(mn)) + wf * (v(fp) - v(fn)) + off
Bm m vss V = wm * (v(mp) + v(mn)) / 2 + wf * (v(fp) + v(fn)) / 2 + off / 2 - v(vref)
Be e vss V = v(m) + sqrt(v(u) * v(u) / 4 + 1e-4)
Ru u vss 1meg
Rm m vss 1meg

* starved fraction
Bs s vss V = 1 / (1 + exp((v(e) - sx_vs) / sx_w))
Rs s t {sx_tt * 1e12}
Ct t vss 1p

* outputs
Bd d vss V = v(en) * sx_ld * tanh((sx_gdw + (sx_gds - sx_gdw) * v(t)) * v(u) / sx_ld)
Bc c vss V = v(en) * (v(e) > 0 ? -sx_lcd * tanh((sx_gcw + (sx_gcs - sx_gcw) * v(t)) * v(e) / sx_lcd) : -sx_lcu * tanh((sx_gcw + (sx_gcs - sx_gcw) * v(t)) * v(e) / sx_lcu))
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
Rf1 vdd df 50k
Rf2 df vss 50k
.ends sx_tail

.subckt mpro4 vdd vss ibias vctl p0 p1 p2 p3 p4 p5 p6 p7
* vref has the outputs' pole, so that the tails do not starve on the ramp
Bvr vr vss V = 0.675 * v(vdd)
Rvr vr vref {sx_r}
Cvr vref vss {sx_c+10f}
Ben en vss V = 0.5 * (1 + tanh((v(vdd) - 1) / 0.05))
Ren en vss 1meg
Rb ibias vss 10k
Rv vctl vss 1meg
XT0 vdd vss sx_tail
*                     main  forward out
X0 vss en vr vref p7 p3 p6 p2 p0 p4 sx_stage wm={1-sx_a} wf={sx_a} off={sx_o0}
X1 vss en vr vref p0 p4 p7 p3 p1 p5 sx_stage wm={1-sx_a} wf={sx_a} off={sx_o1}
X2 vss en vr vref p1 p5 p0 p4 p2 p6 sx_stage wm={1-sx_a} wf={sx_a} off={sx_o2}
X3 vss en vr vref p2 p6 p1 p5 p3 p7 sx_stage wm={1-sx_a} wf={sx_a} off={sx_o3}
.ends mpro4
