* bias_cells: stand-in cells for testing the bias_tran and bias_noise decks
*
* Test circuits, never the design. mpro_bias drives vtail to fx_vt and vref to
* fx_vr, both scaled by its own supply during the ramp, and draws fx_idd from
* vdd. Each output carries an error (fx_et on vtail, fx_er on vref) that holds
* until fx_tf before its end time and then falls linearly to zero at the end.
* The end times are fx_tlo, fx_tlock and fx_thi for vtail and fx_rlo,
* fx_rlock and fx_rhi for vref, in the runs at vctl = 0, fx_vlock and vdd.
* fx_vtrun, fx_vrrun and fx_idrun move the levels and the current by that much
* per run away from the lock run, so only the lock run gives fx_vt, fx_vr and
* fx_idd. The vctl node is made global so the bias can see which run it is in.
* The noise on vref is the open-circuit noise of fx_rn (fx_cn across it),
* buffered with a gain of 1, or of v(vctl) when fx_ngain is 1.
* mpro_stage loads its outputs with 1 kOhm to vdd and its sm and sf with 1 kOhm
* to vss, and mpro_tail sinks 100 uA from sm and from sf. The harnesses
* (tests/benches/bias_tran_test.py and bias_noise_test.py) set the parameters.
.global vctl
.param fx_vt=0.8 fx_vr=1.1 fx_idd=150u fx_et=0 fx_er=0 fx_tf=20p fx_vlock=0.9
.param fx_tlo=3n fx_tlock=3n fx_thi=3n fx_rlo=3n fx_rlock=3n fx_rhi=3n
.param fx_vtrun=0 fx_vrrun=0 fx_idrun=0 fx_rn=10k fx_cn=0 fx_ngain=0
.subckt mpro_bias vdd vss ibias vtail vref
Rib ibias vss 10k

* run index 0, 1, 2 and the supply ramp
Brun run vss V = pwl(v(vctl), 0, 0, fx_vlock, 1, {vdd}, 2)
Bup up vss V = max(0, min(1, v(vdd, vss) / {vdd}))

* error envelopes, end times in ns
Btend tend vss V = 1e9 * pwl(v(vctl), 0, fx_tlo, fx_vlock, fx_tlock, {vdd}, fx_thi)
Brend rend vss V = 1e9 * pwl(v(vctl), 0, fx_rlo, fx_vlock, fx_rlock, {vdd}, fx_rhi)
Bet et vss V = max(0, min(1, (v(tend) - 1e9 * time) / (1e9 * fx_tf)))
Ber er vss V = max(0, min(1, (v(rend) - 1e9 * time) / (1e9 * fx_tf)))

* outputs and supply current
Bvt vtail vss V = v(up) * (fx_vt + fx_vtrun * (v(run) - 1)) + fx_et * v(et)
Bvr vref vss V = v(up) * (fx_vr + fx_vrrun * (v(run) - 1)) + fx_er * v(er) + v(nr, vss) * (1 + fx_ngain * (v(vctl) - 1))
Bdd vdd vss I = v(up) * (fx_idd + fx_idrun * (v(run) - 1))

* noise source
Rn nr vss {fx_rn}
Cn nr vss {fx_cn}
.ends mpro_bias
.subckt mpro_stage vdd vss inp inn fp fn outp outn sm sf
Rp vdd outp 1k
Rn vdd outn 1k
Rm sm vss 1k
Rf sf vss 1k
.ends mpro_stage
.subckt mpro_tail vdd vss vtail ctl vref sm sf
Bm sm vss I = 100u
Bf sf vss I = 100u
.ends mpro_tail
