# mpro_stage and mpro_tail: hand sizing and measured figures

The first central cells are sized by hand from the closed form of the plan's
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
less: f_hi/f_lo is 1.89 to 2.10 over the grid in the sign-off run (ring4
f_lo_ghz and f_hi_ghz), because the swing, and with it the switching speed,
falls as alpha rises.

## 3. Tuning range against the corner spread of f0

f0 = 1/(2 pi R_L C_L) moves with:
- the load resistor: res_high_po sheet 325 Ohm/sq, +45/-48 at the high/low
  corner (+13.8/-14.8 %), heads +-12.5 % (the kit's parameters_res_high and
  _low), temperature coefficient +0.51e-3/K of the body (-3.6 % at -40 C,
  +2.8 % at 85 C against 30 C). Long units (l = 4.75 um, body about 83 % of the
  unit's resistance) keep the spread near the sheet's (design review DR11):
  R_L from about 0.82 (ff, -40 C) to 1.17 (ss, 85 C) of typical;
- the MIM (2.0 fF/um2 +-11.5 %), a small share of C_L here;
- the devices: gate and junction capacitance, and the large-signal speed
  (gm falls with temperature and at ss).

Expected spread of f_lo (vctl = 0) from the slow extreme (ss, 85 C) to the fast
one (ff, -40 C): about 1.6. Measured on the extracted ring: RESULT_SPREAD.
The tuning range chosen, a_lo = 0 and a_hi = 12/26, gives f_hi/f_lo of about
1.9 to 2.1, so 2.0 GHz lies inside every grid point's range with the margins
in section 8.

## 4. Tail current and swing

I_T = 26 units of 25 uA = 0.65 mA per stage (four stages 2.6 mA, under the
5 mA row with room for the bias and steering). R_L = four res_high_po_0p35
units of l = 4.75 um in parallel: one unit is 963 + 995 l Ohm in a schematic
run of the kit's model (l = 2 um: 2953 Ohm; l = 10 um: 10913 Ohm), so
5689 Ohm, and R_L = 1.42 kOhm. V_sw = I_T R_L = 0.92 V at tt.

The tanh estimate of the plan (section 5, step 2; design review DR4),
pp = 2 V_sw tanh(pi/(2x)), at the tt lock point: RESULT_TANH.

## 5. Gain

A_DC = gm R_L, limited at L = 0.15 um by the pairs' own output conductance in
parallel with R_L. The worst corner is ff at 85 C (R_L 15 % low, gm/ID low),
not ss at 85 C as the plan's section 5 expects: the resistor's corner moves
the gain more than the device's. A first stage (R_L 1.11 kOhm, W 14 um) gave
gain_ahi = 3.17 at ff, 85 C against 3.414 needed (sign-off run of the first
layout); R_L was raised to 1.42 kOhm (V_sw 0.72 -> 0.92 V) and the trim cut to
one 2 x 2 um MIM to keep f0. A wider pair (W 16 um) gave only +2 % gain, a
longer one (L 0.18 um) +7.6 % but 10 % less speed (schematic runs on the
extracted stage with scaled devices, build/try/exp2.sh, not committed).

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
C_mim = (C_L - C_par)/2. RESULT_TRIM

## 8. Measured figures of the signed-off cells

RESULT_TABLE
