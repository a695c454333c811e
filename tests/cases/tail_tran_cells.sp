* tail_tran_cells: stand-in cells for testing the tail_tran deck's settling figures
*
* Test circuits, never the design. mpro_tail sinks set currents whatever its
* nodes do: fx_it in all, fx_fwd of it from sf. On top come a step of fx_dt on
* sm (the total), a step of fx_df on sf that is taken back off sm (the total
* keeps it out), a ramp of fx_slope (A/s) and a ripple of fx_rip at twice fx_f,
* both on sm. The total's step ends at t_end and the forward one at t_end +
* fx_shift, where t_end is fx_tlo, fx_tlock or fx_thi in the runs at vctl = 0,
* fx_vlock and vdd. Each step falls to zero over 20 ps centred on its end, so its
* charge is that of an ideal step. fx_ct is a capacitance from sm and from sf to
* vss.
* mpro_stage forces its outputs to a sine of fx_f, fx_a differential peak to
* peak around vdd - 0.4 V (fx_a = 0 is a dead ring), and returns the tail
* currents through 1 kOhm to vss. mpro_stage_ring is the exponential-pair stage
* of ring4_macro (fx_rl, fx_cl, fx_vt), which oscillates as a ring. It has tail
* sources of its own, so the steps of mpro_tail leave the ring alone, and its sm
* and sf copy its common-source nodes, whose ripple at twice the ring frequency
* fx_ct turns into tail current. Its outn load is 2 % larger to start it from the
* all-zero state. The harness (tests/benches/tail_tran_test.py) sets the
* parameters.
.param fx_it=0.6m fx_fwd=0.4 fx_dt=0 fx_df=0 fx_tlo=3n fx_tlock=3n fx_thi=3n fx_shift=0 fx_vlock=0.9
.param fx_slope=0 fx_rip=0 fx_ct=0 fx_f=1.7e9 fx_a=0 fx_rl=1.1k fx_cl=80f fx_vt=0.08
.subckt mpro_stage vdd vss inp inn fp fn outp outn sm sf
Bp outp vss V = v(vdd) - 0.4 + fx_a / 4 * sin(6.283185307 * fx_f * time)
Bn outn vss V = v(vdd) - 0.4 - fx_a / 4 * sin(6.283185307 * fx_f * time)
Rm sm vss 1k
Rf sf vss 1k
.ends mpro_stage
.subckt mpro_stage_ring vdd vss inp inn fp fn outp outn sm sf
Rp vdd outp {fx_rl}
Rn vdd outn {fx_rl}
Cp outp vss {fx_cl}
Cn outn vss {1.02 * fx_cl}
B1 outn csm I = 1n * exp(min((v(inp) - v(csm)) / fx_vt, 60))
B2 outp csm I = 1n * exp(min((v(inn) - v(csm)) / fx_vt, 60))
B3 outn csf I = 1n * exp(min((v(fp) - v(csf)) / fx_vt, 60))
B4 outp csf I = 1n * exp(min((v(fn) - v(csf)) / fx_vt, 60))
Bm csm vss I = (1 - fx_fwd) * fx_it * min(1, max(0, v(vdd) / {vdd}))
Bf csf vss I = fx_fwd * fx_it * min(1, max(0, v(vdd) / {vdd}))
Ccsm csm vss 10f
Ccsf csf vss 10f
Em sm vss csm vss 1
Ef sf vss csf vss 1
.ends mpro_stage_ring
.subckt mpro_tail vdd vss vtail vctl vref sm sf
* step ends in ns, by run
Bend tend vss V = 1e9 * pwl(v(vctl), 0, fx_tlo, fx_vlock, fx_tlock, {vdd}, fx_thi)
Bst st vss V = max(0, min(1, (v(tend) + 0.01 - 1e9 * time) / 0.02))
Bsf sf_on vss V = max(0, min(1, (v(tend) + 1e9 * fx_shift + 0.01 - 1e9 * time) / 0.02))
Bm sm vss I = (1 - fx_fwd) * fx_it + fx_dt * v(st) - fx_df * v(sf_on) + fx_slope * time + fx_rip * sin(12.566370614 * fx_f * time)
Bf sf vss I = fx_fwd * fx_it + fx_df * v(sf_on)
Cm sm vss {fx_ct}
Cf sf vss {fx_ct}
.ends mpro_tail
.subckt mpro_bias vdd vss ibias vtail vref
* ibias into 10 kOhm; vtail and vref at the levels the benches held before mpro_bias
Rib ibias vss 10k
Vvt vtail vss 0.8
Vvr vref vss 1.1
.ends mpro_bias
