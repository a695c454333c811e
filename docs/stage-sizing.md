# mpro_stage and mpro_tail: hand sizing and measured figures

The first central cells are sized with a hand calculation from the closed form of the plan's
section 3 and the steps of its section 5; the sizer (order of work, step 4) is
not built yet. Every measured figure names the run that made it. "Schematic
runs" are plain ngspice runs of the benches on cells/*.spice with the kit's
models (the corner header that signoff writes: ss with resistors and
capacitors high, ff with both low); "sign-off" figures are from `signoff run
signoff/mpro_stage.toml` on the extracted layouts.

## 1. What the stage must do

| need | from | figure |
|---|---|---|
| 2.000 GHz by vctl alone | the ring's row reach_2g, at every corner, -40/27/85 C, 1.62/1.8/1.98 V | ring4_reach: 1.99 .. 2.01 GHz |
| swing | the ring's row swing (400 mVpp) plus 20 % | ring4_swing: at least 480 mVpp |
| gain | 1.3 A_min(alpha), A_min = sqrt(2)/(1 - alpha) | gain_a0 >= 1.839, gain_a20 >= 2.299, gain_ahi >= 3.415 |
| supply current | the ring's row idd (5 mA, ibias included) | four stages of I_T plus the tails' steering |
| headroom | 1.62 V, ss, -40 C | tail units in saturation at the pairs' source level |

## 2. The model's numbers (the paper, section III.1; the plan, section 3)

In the wanted mode each node lags the one before by 45 degrees, which gives
x(a) = fs/f0 = 1 + sqrt(2) a/(1 - a) and A_min = sqrt(2)/(1 - a):

| alpha | x = fs/f0 | A_min | 1.3 A_min |
|---|---|---|---|
| 0 (a_lo) | 1.000 | 1.414 | 1.839 |
| 0.2 | 1.354 | 1.768 | 2.298 |
| 12/26 = 0.4615 (a_hi) | 2.212 | 2.626 | 3.414 |

The model's tuning range x(a_hi)/x(a_lo) is 2.21. The large-signal ring gives
less: f_hi/f_lo is 1.81 to 1.91 over the grid in the sign-off run (ring4
f_lo_ghz and f_hi_ghz); that run does not separate the causes.

## 3. Tuning range against the corner spread of f0

f0 = 1/(2 pi R_L C_L) moves with:
- the load resistor: res_high_po sheet 325 Ohm/sq, +45/-48 at the high/low
  corner (+13.8/-14.8 %), heads +-12.5 % (the kit's high and low
  resistor corners), temperature coefficient +0.51e-3/K of the body (-3.6 % at -40 C,
  +2.8 % at 85 C against 30 C). Long units (l = 4.75 um, body about 83 % of the
  unit's resistance) keep the spread near the sheet's (design review DR11):
  R_L from about 0.82 (ff, -40 C) to 1.17 (ss, 85 C) of typical;
- the MIM (2.0 fF/um2 +-11.5 %), a small share of C_L here;
- the devices: gate and junction capacitance, and the large-signal speed
  (gm falls with temperature and at ss).

Expected spread of f_lo (vctl = 0) from the slow extreme (ss, 85 C, 1.62 V) to
the fast one (ff, -40 C, 1.98 V): about 1.6. Measured on the extracted ring
(sign-off run, section 8): 1.154 to 1.852 GHz, a spread of 1.60. The tuning
range chosen, a_lo = 0 and a_hi = 12/26, gives f_hi/f_lo of 1.81 to 1.91 at
every grid point, so 2.0 GHz lies inside every point's range: the nearest
rails are f_hi = 2.109 GHz at ss, 85 C, 1.62 V (5.5 % above 2.0 GHz) and
f_lo = 1.852 GHz at ff, -40 C, 1.98 V (7.4 % below). The stretch margins of
10 % (f_lo at most 1.8, f_hi at least 2.2 GHz) are missed at four points.

## 4. Tail current and swing

I_T = 26 units of 25 uA = 0.65 mA per stage (four stages 2.6 mA, under the
5 mA row with room for the bias and steering). R_L = four res_high_po_0p35
units of l = 4.75 um in parallel: one unit is 963 + 995 l Ohm in a schematic
run of the kit's model (l = 2 um: 2953 Ohm; l = 10 um: 10913 Ohm), so
5689 Ohm, and R_L = 1.42 kOhm. V_sw = I_T R_L = 0.92 V at tt.

The tanh estimate of the plan (section 5, step 2; design review DR4),
pp = 2 V_sw tanh(pi/(2x)), at the tt, 27 C, 1.8 V lock point: the tail gives
625 uA there (tail_dc itot_ua), so V_sw = 0.889 V; the stage's own pole at
alpha 0.2 is 1.086 GHz (stage_ac), so x = 2.0/1.086 = 1.84 and the estimate is
2 x 0.889 x tanh(0.853) = 1.23 Vpp, against 1.034 Vpp measured (ring4
swing_mvpp): 19 % high. The plan's 15 % test of this estimate belongs to the
sizer, which is not built yet; it will need the estimate corrected for the
ring's slow edges. The swing row has room either way: the least swing over
the grid is 939 mVpp against 480.

## 5. Gain

A_DC = gm R_L, limited at L = 0.15 um by the pairs' own output conductance in
parallel with R_L. The worst corner is ff at 85 C (R_L 15 % low, gm/ID low),
not ss at 85 C as the plan's section 5 expects: the resistor's corner moves
the gain more than the device's. A first stage (R_L 1.11 kOhm, W 14 um) gave
gain_ahi = 3.17 at ff, 85 C against 3.414 needed (sign-off run of the first
layout); R_L was raised to 1.42 kOhm (V_sw 0.72 -> 0.92 V) and the trim cut to
one small MIM to keep f0. A wider pair (W 16 um) gave only +2 % gain, a
longer one (L 0.18 um) +7 % but 8 % lower f_hi at ss, 85 C (exploratory
ngspice runs on the extracted first stage with its devices rescaled; those
scripts are not kept in the repository).

## 6. Headroom at 1.62 V, ss, -40 C

vdd - V_sw/2 - VGS(pair) - VDS(tail unit): 1.62 - 0.51 (V_sw 1.01 V there,
R_L +13.5 % -3.6 %) - 0.75 - 0.2 = 0.16 V to spare. Measured: the mean of sm in
the extracted ring at that point is 0.36 V (minimum 0.29 V over a cycle), which
the tail_dc bench uses as its sm level (vdd - 1.26 V).

The plan's first tail stacked a degenerated steering pair under the stage
pairs. At sm = 0.40 V it has no room (the second review's case 1): the
review deck benches/review/stacked_tail.sp (`make review-stacked-tail`, ss,
-40 C, 1.62 V) gives a total of 494 uA at vctl = 0 and 572 uA at 1.6 V
against 600 uA intended (17.6 % short), and alpha reaches only 0.33 of 0.417.
So the steering pair now sits beside the stage: it splits two units of current
between two lvt PMOS mirrors, which feed the diodes of the steered unit groups;
sm and sf see one unit device each (cells/mpro_tail.spice).

## 7. Pole and trim (design review DR2)

C_L = 1/(2 pi R_L f0). The trim is a differential MIM between outp and outn,
which loads each node with twice its value in the differential mode, so
C_mim = (C_L - C_par)/2. Check at tt, 27 C, 1.8 V: stage_ac gives f0 = 1.114 GHz
at alpha 0, so C_L = 1/(2 pi x 1.422 kOhm x 1.114 GHz) = 100.5 fF per output.
The trim is one 2.35 x 2.35 um MIM: 5.52 um2 x 2.0 fF/um2 + 9.4 um x 0.19 fF/um
= 12.8 fF, which loads each output with 25.6 fF in the differential mode, so
C_par = 100.5 - 25.6 = 74.9 fF. A hand count: the gates of the next stage's
main pair and the forward pair two stages on (about 15 fF each), the two own
drains (about 8 fF each), the extracted wiring of the output (16.2 fF on outp,
16.6 fF on outn, `signoff extract`), the 10 fF load and the loads' poly (about
1 fF): 73 fF, within 3 % of 74.9 fF. Had the trim been sized as if to ground
(C_L - C_par, design review DR2), it would be twice as large and f0 about
0.80 of this.

The trim was set last, on the extracted ring: 2.0 um gave f_lo = 1.959 GHz at
ff, -40 C, 1.98 V (2 % under 2.0 GHz, and the search there missed the window,
2.017 GHz in five transients); 2.35 um moved both rails down by about 5 %
(sign-off runs of this date).

The model against the transistor ring, at tt: stage_ac's f0 at alpha 0.2 is
1.086 GHz and ring4 locks at alpha 0.269 (its alpha_lock), where x = 1.52
predicts 1.65 GHz; the ring runs at 2.0 GHz, 17 % faster than the small-signal
model. That comparison is the stretch row model_match of mpro4 (10 %), not
built yet (alpha bench).

## 8. Measured figures of the signed-off cells

Run: `signoff run signoff/mpro_stage.toml` on 2026-12-25 (SIGNOFF PASS, 5 min
56 s wall on 8 cores), extracted layouts (Magic, parasitic capacitance).

| cell | width x height (um) | area (um2) |
|---|---|---|
| mpro_stage | 9.98 x 20.70 | 206.6 |
| mpro_tail | 42.27 x 22.73 | 960.6 |

stage_ac (alpha forced, I_T = 0.65 mA), the least over the 27 points and where:

| alpha | gain least | where | limit | f0 at tt, 27 C, 1.8 V | f0 least / greatest |
|---|---|---|---|---|---|
| 0 | 3.19 | ff, 85 C, 1.98 V | 1.839 | 1.114 GHz | 0.877 (ss, 85 C, 1.62 V) / 1.455 GHz (ff, -40 C, 1.98 V) |
| 0.2 | 3.62 | ff, 85 C, 1.98 V | 2.299 | 1.086 GHz | |
| 12/26 | 3.81 | ff, 85 C, 1.62 V | 3.415 | 1.091 GHz | |

tail_dc (extracted mpro_tail, sm and sf at vdd - 1.26 V): alpha at vctl = 0 is
2e-7 to 1.2e-4 (a_lo = 0); alpha at vctl = vdd is 0.4535 (ss, -40 C, 1.62 V)
to 0.4720 (ff, 85 C, 1.98 V) against a_hi = 0.4615; monotonic at all 27
points; total current within 1.6 to 3.2 % over the sweep; at tt, 27 C, 1.8 V
the total is 625 uA and alpha moves from 10 % to 90 % of its span between
vctl = 0.985 and 1.428 V (about 2.3 GHz/V of ring frequency there).

ring4 (four extracted stage and tail pairs, made by `make ring4-table` from the
run folders):

| corner | temp (C) | vdd (V) | f_lo (GHz) | f_hi (GHz) | vctl_lock (V) | f_lock (GHz) | swing (mVpp) | idd (mA) | transients |
|---|---|---|---|---|---|---|---|---|---|
| ff | -40 | 1.62 | 1.796 | 3.323 | 1.112 | 1.9998 | 1059 | 2.86 | 5 |
| ff | -40 | 1.8 | 1.826 | 3.411 | 1.102 | 1.9997 | 1090 | 2.92 | 5 |
| ff | -40 | 1.98 | 1.852 | 3.492 | 1.094 | 1.9996 | 1116 | 2.96 | 5 |
| ff | 27 | 1.62 | 1.699 | 3.172 | 1.132 | 2.0000 | 1047 | 2.89 | 5 |
| ff | 27 | 1.8 | 1.728 | 3.256 | 1.122 | 2.0000 | 1077 | 2.94 | 5 |
| ff | 27 | 1.98 | 1.752 | 3.328 | 1.113 | 1.9999 | 1103 | 2.98 | 5 |
| ff | 85 | 1.62 | 1.613 | 3.031 | 1.157 | 2.0028 | 1034 | 2.91 | 4 |
| ff | 85 | 1.8 | 1.642 | 3.120 | 1.145 | 2.0038 | 1062 | 2.96 | 4 |
| ff | 85 | 1.98 | 1.665 | 3.187 | 1.134 | 2.0000 | 1090 | 3.00 | 5 |
| ss | -40 | 1.62 | 1.284 | 2.324 | 1.340 | 1.9978 | 958 | 2.76 | 4 |
| ss | -40 | 1.8 | 1.320 | 2.411 | 1.317 | 1.9969 | 991 | 2.82 | 4 |
| ss | -40 | 1.98 | 1.341 | 2.475 | 1.302 | 1.9966 | 1018 | 2.87 | 4 |
| ss | 27 | 1.62 | 1.215 | 2.214 | 1.393 | 1.9980 | 951 | 2.78 | 4 |
| ss | 27 | 1.8 | 1.251 | 2.299 | 1.363 | 1.9963 | 984 | 2.85 | 4 |
| ss | 27 | 1.98 | 1.271 | 2.354 | 1.347 | 2.0000 | 1008 | 2.89 | 5 |
| ss | 85 | 1.62 | 1.154 | 2.109 | 1.464 | 1.9991 | 939 | 2.80 | 4 |
| ss | 85 | 1.8 | 1.192 | 2.198 | 1.421 | 1.9973 | 974 | 2.86 | 4 |
| ss | 85 | 1.98 | 1.212 | 2.250 | 1.399 | 1.9962 | 1000 | 2.91 | 4 |
| tt | -40 | 1.62 | 1.502 | 2.749 | 1.228 | 2.0030 | 1009 | 2.81 | 4 |
| tt | -40 | 1.8 | 1.533 | 2.832 | 1.213 | 2.0000 | 1043 | 2.87 | 5 |
| tt | -40 | 1.98 | 1.555 | 2.901 | 1.202 | 2.0001 | 1071 | 2.92 | 5 |
| tt | 27 | 1.62 | 1.424 | 2.623 | 1.259 | 1.9980 | 1003 | 2.84 | 4 |
| tt | 27 | 1.8 | 1.454 | 2.702 | 1.242 | 1.9979 | 1034 | 2.89 | 4 |
| tt | 27 | 1.98 | 1.476 | 2.763 | 1.230 | 1.9982 | 1060 | 2.94 | 4 |
| tt | 85 | 1.62 | 1.354 | 2.501 | 1.296 | 1.9964 | 995 | 2.85 | 4 |
| tt | 85 | 1.8 | 1.385 | 2.585 | 1.278 | 2.0000 | 1024 | 2.91 | 5 |
| tt | 85 | 1.98 | 1.406 | 2.643 | 1.264 | 2.0000 | 1049 | 2.95 | 5 |

Planted faults, same run: cut_res fails lvs ("XRP0 is res_high_po W=1.4
L=4.75 in the schematic and W=1.05 L=4.75 in the layout"); half_tail fails
ring4_swing at 25 of 27 points (least 329 mVpp at ss, 85 C, 1.62 V; greatest
500 mVpp).
