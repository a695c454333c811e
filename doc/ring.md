# mpro4: the ring and its tune bench

mpro4 is four mpro_stage and four mpro_tail instances and one mpro_bias.
`veering netlist` writes its schematic, cells/mpro4.spice, from the design
file, with the pins in the order every view uses.

| pin | kind | meaning |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| ibias | analog in | 20 uA sunk into the block |
| vctl | analog in | tail control, 0 V to vdd |
| p0 .. p7 | analog out | pk at k x 45 degrees: p0 .. p3 are the + outputs of S0 .. S3, p4 .. p7 their - outputs |

Stage k takes its main inputs from stage k-1 and its forward inputs from stage
k-2. The paths from S3 and S2 back to S0 and S1 are inverted by swapping p and
n, which is the only place the ring's sign enters.

| stage | main in (+, -) | forward in (+, -) | out (+, -) |
|---|---|---|---|
| S0 | p7, p3 | p6, p2 | p0, p4 |
| S1 | p0, p4 | p7, p3 | p1, p5 |
| S2 | p1, p5 | p0, p4 | p2, p6 |
| S3 | p2, p6 | p1, p5 | p3, p7 |

Tail k feeds stage k through sm and sf, and every tail shares vtail, vref and
vctl. mpro4 has no layout yet: the tiler (the plan's order of work, step 6)
places and routes it. Until then its rows are measured on two netlists, the
schematic and a ring of the extracted leaf cells without routes.

## The tune bench

benches/tune.sp holds mpro4 under the specification's bench conditions: an
ideal 20 uA into ibias, 10 fF on every phase pin, ideal vdd and vctl. Each
transient is 10 ns from a full-swing differential start in the wanted mode.

1. The first two runs are the rails, vctl = 0 and vctl = vdd, which give
   f_lo_ghz and f_hi_ghz. When 2.000 GHz is outside them the bench stops
   there, and the nearer rail's frequency is the figure, which fails the row.
2. The third run is at the seed, the vctl at which the extracted ring of the
   stage configuration (ring4) locked at this grid point.
3. The fourth and fifth runs are secant steps on z = ln(y / (1 - y)), where y
   is the frequency's place between the two rails. The tails' split makes
   f(vctl) an S-curve, which is close to a straight line in z. The first step
   takes 15 per volt, from the 13 to 23 per volt of ring4 at its lock points,
   and no step is larger than 100 mV or leaves the bracket of runs below and
   above the target.

The bench stops inside 0.2 % of the target, and after five transients in any
case, and keeps the run nearest the target. Its frequency comes from the
rising zero crossings of p0 - p4 from 4 ns to 10 ns, and a ring with less than
50 mV of differential swing has f = 0, never an error. idd_ma is the mean
supply current over whole cycles of that window, the 20 uA included. The kept
run's waveforms go to tune_waves.txt, and `veering measure` reads them as the
bench's post script. It gives the least differential swing of the four phase
pairs and the eight spacings from the rising mid-level crossings of adjacent
phases (p8 = p0), averaged over the 10 to 14 cycles from 4 ns.

The specification's corners carry no grid index, so the deck reads the corner
from the kit's oxide thickness parameter (sw_tox_lv_corner: thicker at ss,
thinner at ff) and looks its seed up in benches/tune_seed.inc. A grid point
missing from the table is an error of the deck, which voids the run.

### Seeds

benches/tune_seed.csv and tune_seed.inc are written by benches/tune_seed.py
from the ring4 runs of a stage sign-off (`make tune-seed`), and
`make tune-seed-check` (part of `make test`) holds them to the last run within
5 mV. The seeds come from the extracted ring and never from the schematic. The
generator refuses a point within 5 mV of a rail, an unlocked point, a missing
point and a duplicate, and writes nothing then.

The schematic is far faster than the extracted ring, because it has none of
the wiring that the sizer counts in C_par: at tt, 27 C, 1.8 V its rails are
1.915 and 4.035 GHz against 1.373 and 2.905 GHz. A seed table from the
schematic would put every ff point on the vctl = 0 rail.

## Results on the schematic

`make tune-schematic` (`signoff sim signoff/mpro4.toml tune --schematic`,
2026-12-25, seeds from the stage sign-off's ring4 with mpro_bias), 27 grid
points, 102 transients, 52 s wall on 3 cores. Table written by
`python3 benches/tune_table.py`.

| corner | temp (C) | vdd (V) | f_lo (GHz) | f_hi (GHz) | vctl_lock (V) | f_lock (GHz) | swing (mVpp) | spacing (deg) | idd (mA) | transients |
|---|---|---|---|---|---|---|---|---|---|---|
| ff | -40 | 1.62 | 2.378 | 4.862 | 0.000 | 2.3785 | 1179 | 44.90 .. 45.11 | 4.32 | 2 |
| ff | -40 | 1.8 | 2.426 | 5.057 | 0.000 | 2.4258 | 1267 | 44.90 .. 45.11 | 4.66 | 2 |
| ff | -40 | 1.98 | 2.467 | 5.237 | 0.000 | 2.4669 | 1347 | 44.91 .. 45.10 | 4.97 | 2 |
| ff | 27 | 1.62 | 2.271 | 4.665 | 0.000 | 2.2708 | 1254 | 44.94 .. 45.02 | 4.43 | 2 |
| ff | 27 | 1.8 | 2.316 | 4.840 | 0.000 | 2.3156 | 1339 | 44.95 .. 45.05 | 4.76 | 2 |
| ff | 27 | 1.98 | 2.354 | 4.997 | 0.000 | 2.3539 | 1416 | 44.92 .. 45.08 | 5.05 | 2 |
| ff | 85 | 1.62 | 2.166 | 4.476 | 0.000 | 2.1661 | 1324 | 44.94 .. 45.07 | 4.51 | 2 |
| ff | 85 | 1.8 | 2.209 | 4.643 | 0.000 | 2.2092 | 1411 | 44.94 .. 45.07 | 4.83 | 2 |
| ff | 85 | 1.98 | 2.245 | 4.788 | 0.000 | 2.2449 | 1487 | 44.95 .. 45.05 | 5.11 | 2 |
| ss | -40 | 1.62 | 1.657 | 3.421 | 1.025 | 1.9911 | 1215 | 45.00 .. 45.00 | 4.16 | 5 |
| ss | -40 | 1.8 | 1.691 | 3.590 | 1.131 | 1.9889 | 1347 | 45.00 .. 45.00 | 4.55 | 5 |
| ss | -40 | 1.98 | 1.716 | 3.724 | 1.241 | 1.9873 | 1462 | 45.00 .. 45.00 | 4.88 | 5 |
| ss | 27 | 1.62 | 1.575 | 3.255 | 1.040 | 1.9981 | 1235 | 45.00 .. 45.00 | 4.28 | 5 |
| ss | 27 | 1.8 | 1.611 | 3.417 | 1.144 | 1.9930 | 1355 | 45.00 .. 45.00 | 4.64 | 5 |
| ss | 27 | 1.98 | 1.635 | 3.534 | 1.254 | 1.9905 | 1460 | 45.00 .. 45.00 | 4.95 | 5 |
| ss | 85 | 1.62 | 1.494 | 3.100 | 1.061 | 2.0116 | 1239 | 45.00 .. 45.00 | 4.35 | 5 |
| ss | 85 | 1.8 | 1.535 | 3.267 | 1.163 | 2.0027 | 1357 | 45.00 .. 45.00 | 4.70 | 5 |
| ss | 85 | 1.98 | 1.557 | 3.379 | 1.272 | 1.9992 | 1457 | 44.99 .. 45.01 | 4.99 | 5 |
| tt | -40 | 1.62 | 1.968 | 4.053 | 0.000 | 1.9681 | 1319 | 44.89 .. 45.11 | 4.22 | 5 |
| tt | -40 | 1.8 | 2.006 | 4.226 | 0.000 | 2.0065 | 1423 | 44.91 .. 45.09 | 4.58 | 2 |
| tt | -40 | 1.98 | 2.038 | 4.378 | 0.000 | 2.0380 | 1516 | 44.93 .. 45.06 | 4.89 | 2 |
| tt | 27 | 1.62 | 1.878 | 3.878 | 0.917 | 1.9347 | 1377 | 45.00 .. 45.00 | 4.36 | 5 |
| tt | 27 | 1.8 | 1.915 | 4.035 | 1.012 | 1.9377 | 1495 | 45.00 .. 45.00 | 4.69 | 5 |
| tt | 27 | 1.98 | 1.944 | 4.167 | 1.122 | 1.9595 | 1588 | 45.00 .. 45.01 | 4.99 | 5 |
| tt | 85 | 1.62 | 1.790 | 3.711 | 0.949 | 1.9560 | 1384 | 45.00 .. 45.00 | 4.43 | 5 |
| tt | 85 | 1.8 | 1.827 | 3.866 | 1.046 | 1.9472 | 1511 | 45.00 .. 45.00 | 4.76 | 5 |
| tt | 85 | 1.98 | 1.854 | 3.988 | 1.147 | 1.9428 | 1620 | 44.99 .. 45.01 | 5.05 | 5 |

| row | limit | on the schematic |
|---|---|---|
| reach_2g | 1.99 to 2.01 GHz | met at 7 of 27 points. At the nine ff points and at tt, -40 C, 1.98 V, f_lo is above the window (2.038 to 2.467 GHz). At the ten other misses the search started at the extracted ring's lock vctl, more than 100 mV above the schematic's lock point, spent its steps at the 100 mV step limit and ended 0.6 to 3.3 % off |
| idd | at most 5 mA (tt, 27 C, 1.8 V) | 4.69 mA |
| swing | at least 400 mVpp | 1179 mVpp at the least (ff, -40 C, 1.62 V) |
| spacing_lo, spacing_hi | 41 to 49 degrees (tt, 27 C, 1.8 V) | 45.00 .. 45.00 |
| tune_margin_lo | at most 1.8 GHz (stretch) | 17 of 27 points over |
| tune_margin_hi | at least 2.2 GHz (stretch) | met, 3.100 GHz at the least |

The schematic misses reach_2g for the reason the seeds avoid it: without
wiring its tuning range lies 35 to 40 % higher, so the target falls on the
foot of f(vctl) or below it, far from the extracted ring's lock point. The
rows are judged on extracted netlists; the schematic run shows that the bench,
its post script and the bias work on the whole ring. The search's reach from a
seed that far off is a known weakness (signoff/pending, veering:tune_far_seed).

## Results on the extracted leaf cells

`make tune-extracted` (`signoff sim signoff/mpro4_cells.toml tune`,
2026-12-25): cells/mpro4.spice over the extracted mpro_stage, mpro_tail and
mpro_bias, with no routes between them, at the 27 grid points. 81 transients,
84 s wall on 8 cores (9.2 CPU-minutes). Every point locked at its seed, in the
third transient, because this ring is the stage configuration's ring4 with the
same bias, whose lock points the seeds are.

| corner | temp (C) | vdd (V) | f_lo (GHz) | f_hi (GHz) | vctl_lock (V) | f_lock (GHz) | swing (mVpp) | spacing (deg) | idd (mA) | transients |
|---|---|---|---|---|---|---|---|---|---|---|
| ff | -40 | 1.62 | 1.689 | 3.519 | 1.024 | 1.9999 | 1068 | 44.16 .. 45.90 | 4.48 | 3 |
| ff | -40 | 1.8 | 1.727 | 3.672 | 1.133 | 2.0008 | 1169 | 44.09 .. 45.89 | 4.83 | 3 |
| ff | -40 | 1.98 | 1.760 | 3.812 | 1.243 | 2.0029 | 1261 | 44.08 .. 45.91 | 5.15 | 3 |
| ff | 27 | 1.62 | 1.607 | 3.364 | 1.028 | 2.0002 | 1082 | 44.18 .. 45.79 | 4.59 | 3 |
| ff | 27 | 1.8 | 1.644 | 3.502 | 1.136 | 2.0000 | 1178 | 44.16 .. 45.83 | 4.92 | 3 |
| ff | 27 | 1.98 | 1.674 | 3.625 | 1.245 | 2.0001 | 1265 | 44.16 .. 45.88 | 5.22 | 3 |
| ff | 85 | 1.62 | 1.532 | 3.221 | 1.041 | 2.0004 | 1090 | 44.26 .. 45.75 | 4.67 | 3 |
| ff | 85 | 1.8 | 1.568 | 3.353 | 1.147 | 2.0003 | 1185 | 44.21 .. 45.78 | 4.99 | 3 |
| ff | 85 | 1.98 | 1.597 | 3.466 | 1.256 | 2.0000 | 1270 | 44.21 .. 45.81 | 5.28 | 3 |
| ss | -40 | 1.62 | 1.199 | 2.457 | 1.145 | 2.0004 | 896 | 44.34 .. 45.69 | 4.10 | 3 |
| ss | -40 | 1.8 | 1.233 | 2.584 | 1.249 | 2.0005 | 995 | 44.28 .. 45.71 | 4.46 | 3 |
| ss | -40 | 1.98 | 1.257 | 2.687 | 1.359 | 2.0005 | 1082 | 44.28 .. 45.75 | 4.78 | 3 |
| ss | 27 | 1.62 | 1.134 | 2.337 | 1.175 | 2.0001 | 915 | 44.38 .. 45.61 | 4.23 | 3 |
| ss | 27 | 1.8 | 1.170 | 2.457 | 1.276 | 2.0001 | 1006 | 44.33 .. 45.63 | 4.57 | 3 |
| ss | 27 | 1.98 | 1.192 | 2.548 | 1.383 | 2.0006 | 1086 | 44.34 .. 45.70 | 4.86 | 3 |
| ss | 85 | 1.62 | 1.076 | 2.226 | 1.212 | 1.9964 | 920 | 44.39 .. 45.61 | 4.30 | 3 |
| ss | 85 | 1.8 | 1.114 | 2.347 | 1.306 | 2.0003 | 1011 | 44.39 .. 45.61 | 4.63 | 3 |
| ss | 85 | 1.98 | 1.137 | 2.433 | 1.411 | 2.0001 | 1088 | 44.36 .. 45.65 | 4.91 | 3 |
| tt | -40 | 1.62 | 1.409 | 2.915 | 1.087 | 2.0006 | 985 | 44.23 .. 45.77 | 4.29 | 3 |
| tt | -40 | 1.8 | 1.444 | 3.050 | 1.196 | 2.0001 | 1085 | 44.19 .. 45.79 | 4.64 | 3 |
| tt | -40 | 1.98 | 1.471 | 3.167 | 1.306 | 2.0006 | 1178 | 44.17 .. 45.81 | 4.96 | 3 |
| tt | 27 | 1.62 | 1.339 | 2.782 | 1.106 | 2.0006 | 1001 | 44.32 .. 45.71 | 4.41 | 3 |
| tt | 27 | 1.8 | 1.373 | 2.905 | 1.212 | 2.0010 | 1095 | 44.27 .. 45.73 | 4.74 | 3 |
| tt | 27 | 1.98 | 1.398 | 3.007 | 1.322 | 2.0007 | 1179 | 44.25 .. 45.75 | 5.03 | 3 |
| tt | 85 | 1.62 | 1.274 | 2.657 | 1.128 | 2.0003 | 1008 | 44.34 .. 45.63 | 4.49 | 3 |
| tt | 85 | 1.8 | 1.310 | 2.777 | 1.233 | 2.0006 | 1101 | 44.32 .. 45.68 | 4.81 | 3 |
| tt | 85 | 1.98 | 1.334 | 2.873 | 1.342 | 2.0009 | 1182 | 44.30 .. 45.69 | 5.09 | 3 |

| row | limit | worst | where |
|---|---|---|---|
| reach_2g | 1.99 to 2.01 GHz | 1.9964 GHz, met at 27 of 27 | ss, 85 C, 1.62 V |
| idd | at most 5 mA | 4.74 mA | tt, 27 C, 1.8 V |
| swing | at least 400 mVpp | 896 mVpp | ss, -40 C, 1.62 V |
| spacing_lo | at least 41 degrees | 44.27 degrees | tt, 27 C, 1.8 V |
| spacing_hi | at most 49 degrees | 45.73 degrees | tt, 27 C, 1.8 V |
| tune_margin_lo (stretch) | at most 1.8 GHz | 1.760 GHz | ff, -40 C, 1.98 V |
| tune_margin_hi (stretch) | at least 2.2 GHz | 2.226 GHz | ss, 85 C, 1.62 V |

The spacings spread by up to 0.9 degrees on the extracted cells against 0.01
on the schematic. Which of the extracted cells' capacitances causes it was not
traced. The tiler's routes will move every
figure here: the reach margins of 0.026 GHz on the high side and 0.040 GHz on
the low side are what the routes may use up before the trim must shrink.


## Supply current

The idd row's limit is 5 mA at tt, 27 C, 1.8 V. The project aims at 1.5 mA
there, which this ring cannot reach: each stage's tail carries 0.70 mA and its
steering pair and mirrors another 0.30 mA, so the four tails draw about
4.0 mA before the bias. mpro_bias adds 0.63 mA (doc/bias.md), and the tune runs give 4.74 mA at tt, 27 C, 1.8 V on the extracted leaf cells. A lower tail
current needs the tail's template to take fewer units (signoff/pending,
veering:sizer_tail_units) and a bias with less divider current.
