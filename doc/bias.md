# mpro_bias: first schematic exploration

mpro_bias is not built yet. This note keeps what a first round of schematic
runs found, so the next round starts from it. The runs used exploration
scripts outside the repository, which are not kept; no figure here comes from
a committed bench.

The bias takes the specification's ideal 20 uA into ibias and must give
vtail, the gate voltage at which a tail unit (nfet_01v8, W 2 um, L 0.5 um)
carries 25 uA, and vref near 1.1 V from a low-impedance source. vtail drives
about 80 unit gates of the four tails (XMF and XTS), roughly 0.6 pF.

## The candidate

| device | what | size |
|---|---|---|
| XN1, XN2 | ibias diode and its 1:1 mirror | nfet_01v8, W 2 L 0.5 |
| XNC | cascode of XN2, gate on the clamp's reference | nfet_01v8_lvt, W 4 L 0.15 |
| XP1, XP2 | 1:5 mirror into the vtail diode | pfet_01v8_lvt, W 4 and 20 (5 fingers), L 0.5 |
| XND | vtail diode, 100 uA | nfet_01v8, W 8 (4 fingers) L 0.5 |
| XRK, XKD, XKR | clamp reference: a resistor from vdd into an lvt diode over a unit diode | res_high_po_0p35 l 54; nfet_01v8_lvt W 2 L 0.15; nfet_01v8 W 2 L 0.5 |
| XMK | clamp: a source follower that pulls vtail up at power-up and turns off below its final value | nfet_01v8_lvt, W 8 (4 fingers) L 0.15 |
| XR1, XR2 | vref divider, 4.67 and 7.33 kOhm | res_high_po_0p35, l 3.72 and 6.4 |

It draws 258 to 312 uA besides the 20 uA into ibias (about 150 uA in the
divider and 100 uA in the vtail diode).

## What it meets and misses

Four stages and tails in the ring of ring4, vdd ramped in 1 ns from all nodes
at 0, ibias on from t = 0, vctl ramped to 0, 1.1 V and vdd, at the 27 grid
points:

| figure | limit | result |
|---|---|---|
| vtail at 4 ns | within 2 % of its final value | missed at 8 points, all at 1.62 V and at ss, 85 C, 1.8 V; worst -3.65 % at ss, 85 C, 1.62 V |
| vref at 4 ns | within 5 mV | missed at 21 points; worst -24.8 mV at ss, -40 C, 1.62 V |
| current of a unit at vtail | 25 uA | 23.4 to 31.6 uA, from the short PMOS mirror's VSD difference |
| vref noise at 1 MHz (.noise, 12 points) | 35 nV/rtHz | 6.8 to 7.7 nV/rtHz |
| tail split with this bias (tail_dc's measurement) | within 0.02 of 0 and 0.5 | met: alpha_hi 0.4832 .. 0.5100 |
| tail total over the vctl sweep | within 5 % | missed at ss, -40, 27 and 85 C and tt, -40 C, all at 1.62 V (5.0 to 6.2 %, against 2.7 to 2.8 % with ideal sources) |

The steering pairs kick vref down through their gate capacitance when vtail
turns them on, which is what keeps vref out of its 5 mV band at 4 ns. A MIM
from vref to vss made it worse (vref then lags the supply ramp), and a longer
PMOS mirror fixed the unit current but slowed vtail far past the budget. The
ratiometric divider puts vref at 0.99 V at 1.62 V, which takes headroom from the
steering tail and is what breaks the 5 % total there. Not tried yet: a divider
compensated with capacitors to both rails in its own ratio, a lower-resistance
divider, and a vref that does not follow the supply.
