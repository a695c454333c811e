# mpro_bias

mpro_bias turns the 20 uA that the specification sinks into the ibias pin into
the two levels the four tails need: vtail, the gate voltage at which a tail
unit (nfet_01v8, W 2 um, L 0.5 um) carries 25 uA, and vref, the reference of
the tails' steering pairs. It is written by `veering netlist` from the
`[bias]` entries of designs/mpro4/design.toml, which are its own devices and
never the tail's unit, so that a change of the tail unit (the half_tail fault)
cannot move the bias with it. It has no ideal element.

| pin | meaning |
|---|---|
| vdd, vss | supply |
| ibias | 20 uA into the pin from an ideal source, on from power-up |
| vtail | gate of the tails' fixed units (XMF) and steering tails (XTS), 80 unit gates in all |
| vref | gate of the four steering pairs' reference side (XSB) |

## Circuit

| device | what it does | size (um) |
|---|---|---|
| XN1, XN2 | ibias diode and its 1:4 mirror, 80 uA | nfet_01v8, W 2 and 8 (4 fingers), L 0.5 |
| XNC | cascode of XN2, so its drain sits near the diode's level at every supply | nfet_01v8_lvt, W 8 (2 fingers), L 0.15 |
| XRG, XGD, XGR | gate of XNC: a resistor from vdd into two stacked diodes | res_high_po_0p35 l 50; nfet_01v8_lvt W 2 L 0.15; nfet_01v8 W 2 L 0.5 |
| XP1, XP2 | PMOS mirror 1:3, 80 uA to 240 uA | pfet_01v8_lvt, W 10 and 30 (2 and 6 fingers), L 0.65 |
| XND | vtail diode, nine unit-sized fingers at about 26.7 uA each | nfet_01v8, W 18 (9 fingers), L 0.5 |
| XRK, XKP, XMK, XKB | start-up clamp: pull-up resistor, release device on vtail, follower into vtail, pull-down of the PMOS gate | res l 40; nfet_01v8 W 8 L 0.5; nfet_01v8_lvt W 4 L 0.15; nfet_01v8 W 2 L 0.5 |
| XR1, XR2 | vref divider, 0.67 vdd from 1.5 kOhm | res_high_po_0p35, l 1.28 and 3.6 |

vtail comes from a plain mirror chain. The diode runs about 7 % above 25 uA a
finger on purpose, because a unit with its drain at 0.4 V, where the tails'
units sit, carries less than the same unit wired as a diode. The chain alone
charges the 0.7 pF on vtail too slowly, so a clamp helps at power-up: XRK
pulls gk up with the supply, XMK lifts vtail and XKB pulls the PMOS gate down
so that XP2 gives more than its share. Once vtail is up, XKP pulls gk to a few
tens of mV and both turn off, so the clamp sets nothing in DC.

vref is a divider at a fixed ratio of vdd, 1.09 V at 1.62 V and 1.33 V at
1.98 V. The ratio keeps the steering tail (XTS) out of triode at 1.62 V: the
first exploration's 0.61 vdd put vref at 0.99 V there and the tail total moved
5 to 6 % over the vctl sweep. The divider's source resistance is the figure
that matters for start-up. When vtail turns the tails on, the steering pairs'
gate charge pulls vref down by up to 0.14 V, and afterwards the tails' PMOS
mirror gates keep moving for a few ns and pull on vref through the pairs' gate
to drain capacitance. The error is about that current times the source
resistance, so the divider was taken from 2.9 kOhm (3.3 ns at ss, 85 C,
1.62 V, against 3 ns) down to 1.5 kOhm (2.6 ns), at about 120 uA more supply
current. A buffer whose output carries a VGS, and a MIM on vref, were tried
in the exploration and were worse. The 2.9 kOhm figures and the
exploration's figures below come from a schematic runner outside the
repository, which is not kept. The cell draws 634 uA at tt, 27 C, 1.8 V
besides the 20 uA, 563 to 724 uA over the grid (the schematic run below).

## Benches and rows

Both benches are in the stage configuration (signoff/mpro_stage.toml), which
signs off mpro_bias as a cell beside the stage and the tail.

| bench | what it runs | figures |
|---|---|---|
| bias_tran | vdd ramped 0 to vdd in 1 ns from every node at 0, ibias on from t = 0, the four stage and tail pairs of the ring as load, 20 ns at vctl = 0, at the ring4 lock vctl and at vdd | vtail_settle_ns, vref_settle_ns (the last time outside 2 % or 5 mV of the final value, less the ramp; the greatest of the three runs), vtail_v, vref_v, iunit_ua (a unit with its drain at 0.4 V), idd_bias_ua |
| bias_noise | .noise of vref with the four tails as load at the lock vctl | vref_noise_nv at 1 MHz |
| tail_dc | one tail with its vtail and vref from mpro_bias, vctl swept 0 .. vdd | alpha_lo, alpha_hi, mono, itot_var_pct, vtail_v, vref_v |

The tail_tran bench still steps vtail and vref with ideal sources, now to the
levels mpro_bias gives on a steady supply, so that it measures the tail's own
share of the start-up budget.

## Results

Schematic, all 27 grid points, `signoff sim signoff/mpro_stage.toml bias_tran
bias_noise tail_dc --schematic --samples 0` (2026-12-25):

| row | limit | worst | where |
|---|---|---|---|
| bias_vtail_settle | at most 3 ns | 2.13 ns | ss, 85 C, 1.62 V |
| bias_vref_settle | at most 3 ns | 2.58 ns | ss, 85 C, 1.62 V |
| bias_unit_current | 22.5 .. 27.5 uA | 23.20 uA (greatest 26.54 uA at ff, 85 C, 1.98 V) | ss, -40 C, 1.62 V |
| bias_vref_noise | at most 35 nV/rtHz | 5.78 nV/rtHz | ss, 85 C, 1.98 V |
| tail_alpha_lo | -0.02 .. 0.02 | 7.7e-5 | ff, 85 C, 1.98 V |
| tail_alpha_hi | 0.48 .. 0.52 | 0.4819 (greatest 0.5121 at ff, 85 C, 1.98 V) | ss, -40 C, 1.62 V |
| tail_monotonic | 1 | 1 at every point | |
| tail_current | at most 5 % | 3.08 % | ss, -40 C, 1.62 V |

Extracted cells (mpro_bias 346 um2, with 16 fF of wiring on vtail and 1.3 fF
on vref inside the cell), the stage sign-off `signoff run
signoff/mpro_stage.toml` of 2026-12-25, all 27 points:

| row | limit | worst | where |
|---|---|---|---|
| bias_vtail_settle | at most 3 ns | 2.73 ns | ss, 85 C, 1.62 V |
| bias_vref_settle | at most 3 ns | 2.72 ns | ss, 85 C, 1.62 V |
| bias_unit_current | 22.5 .. 27.5 uA | 23.17 uA (greatest 26.55 uA) | ss, -40 C, 1.62 V |
| bias_vref_noise | at most 35 nV/rtHz | 5.78 nV/rtHz | ss, 85 C, 1.98 V |
| tail_alpha_hi | 0.48 .. 0.52 | 0.4823 (greatest 0.5117) | ss, -40 C, 1.62 V |
| tail_current | at most 5 % | 3.06 % | ss, -40 C, 1.62 V |
| bias_area | at most 1500 um2 | 346 um2 | |

The settling margins shrink from 0.9 and 0.4 ns on the schematic to about
0.27 ns after extraction. The mismatch row of the tail (tail_alpha_hi_mc, a
stretch row) now carries the bias's own mismatch and reads 0.4739 .. 0.5214
against 0.48 .. 0.52 (0.4817 .. 0.5201 with the bench's ideal sources).
mpro4's rows with this bias are in "mpro4: the ring and its tune bench".

alpha_hi at ss, -40 C, 1.62 V is within 0.002 of its limit with the bias as it
was with the bench's ideal 1.1 V (0.4816 in the extracted stage sign-off before
mpro_bias), and it hardly moves with vref (0.4814 at 1.103 V, 0.4819 at
1.084 V in the exploration's runs). The margin belongs to the tail's steering
pair and mirrors, not to the bias.
