* ring4_forced: stand-in cells for testing the ring4 deck's measurements
*
* Test circuits, never the design. mpro_stage forces its outputs to a sine of
* differential peak-to-peak amplitude fx_a around vdd - 0.4 V, whatever its
* inputs (mpro_stage_small does the same with fx_small instead of fx_a). Its
* frequency is fx_f x(a)^fx_p, with x(a) = 1 + sqrt(2) a / (1 - a) and a the
* split it reads off its own sm and sf (each returned through 1 kOhm to vss,
* so a / (1 - a) is v(sf) / v(sm)). fx_p = 0 gives fx_f at every vctl. mpro_tail sinks (1 - alpha) 0.6 mA from
* sm and alpha 0.6 mA from sf, alpha = 0.4583 x (1 + tanh((vctl - 1.2)/0.15)) / 2.
* The test harness (tests/benches/ring4_test.py) sets the parameters.
.param fx_f=1.7e9 fx_a=0.3 fx_small=0.2 fx_p=0
.subckt mpro_stage vdd vss inp inn fp fn outp outn sm sf
Bp outp vss V = v(vdd) - 0.4 + fx_a / 4 * sin(6.283185307 * fx_f * pow(1 + 1.414213562 * v(sf) / v(sm), fx_p) * time)
Bn outn vss V = v(vdd) - 0.4 - fx_a / 4 * sin(6.283185307 * fx_f * pow(1 + 1.414213562 * v(sf) / v(sm), fx_p) * time)
Rm sm vss 1k
Rf sf vss 1k
.ends mpro_stage
.subckt mpro_stage_small vdd vss inp inn fp fn outp outn sm sf
Bp outp vss V = v(vdd) - 0.4 + fx_small / 4 * sin(6.283185307 * fx_f * pow(1 + 1.414213562 * v(sf) / v(sm), fx_p) * time)
Bn outn vss V = v(vdd) - 0.4 - fx_small / 4 * sin(6.283185307 * fx_f * pow(1 + 1.414213562 * v(sf) / v(sm), fx_p) * time)
Rm sm vss 1k
Rf sf vss 1k
.ends mpro_stage_small
.subckt mpro_tail vdd vss vtail vctl vref sm sf
Bm sm vss I = 0.6m * (1 - 0.4583 * (1 + tanh((v(vctl) - 1.2) / 0.15)) / 2)
Bf sf vss I = 0.6m * 0.4583 * (1 + tanh((v(vctl) - 1.2) / 0.15)) / 2
.ends mpro_tail
.subckt mpro_bias vdd vss ibias vtail vref
* ibias into 10 kOhm; vtail and vref at the levels the benches held before mpro_bias
Rib ibias vss 10k
Vvt vtail vss 0.8
Vvr vref vss 1.1
.ends mpro_bias
