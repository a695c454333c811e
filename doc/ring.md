# mpro4: the ring and its tune and startup benches

mpro4 is four mpro_stage and four mpro_tail instances and one mpro_bias.
`veering netlist` writes its schematic, cells/mpro4.spice, from the design
file, with the pins in the order every view uses.

| pin | kind | meaning |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| ibias | analog in | 20 uA sunk into the block, on the pin from power-up; capacitance added on the ibias line delays start-up (see The startup bench) |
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
vctl. The tiler draws mpro4 (doc/tiler.md), and its rows are judged on the
extracted block (Extracted mpro4 below); the schematic and the ring of
extracted leaf cells are run beside it.

## The tune bench

benches/tune.sp holds mpro4 under the specification's bench conditions: an
ideal 20 uA into ibias, 10 fF on every phase pin, ideal vdd and vctl. Each
transient is 10 ns from a full-swing differential start in the wanted mode.

1. The first two runs are the rails, vctl = 0 and vctl = vdd, which give
   f_lo_ghz and f_hi_ghz. When 2.000 GHz is outside them the bench stops
   there, and the nearer rail's frequency is the figure, which fails the row.
2. The third run is at the seed, the vctl at which extracted mpro4 locked at
   this grid point in its last sign-off.
3. The fourth and fifth runs are secant steps on z = ln(y / (1 - y)), where y
   is the frequency's place between the two rails. The tails' split makes
   f(vctl) an S-curve, which is close to a straight line in z. The first step
   takes 15 per volt, from the 13 to 23 per volt of ring4 at its lock points,
   and no step is larger than 300 mV or leaves the bracket of runs below and
   above the target. A run within 1 % of the span from a rail sits on the
   S-curve's flat foot or top, where the extracted ring's f dips or creeps, so
   no secant is drawn through it and the next step keeps 15 per volt.

The bench stops inside 0.2 % of the target, and after five transients in any
case, and keeps the run nearest the target. Its frequency comes from the
rising zero crossings of p0 - p4 from 4 ns to 10 ns, and a ring with less than
50 mV of differential swing has f = 0, never an error. idd_ma is the mean
supply current over whole cycles of that window, the 20 uA included. The kept
run's waveforms go to tune_waves.txt, and `veering measure` reads them as the
bench's post script. It gives the least differential swing of the four phase
pairs and the eight spacings from the rising mid-level crossings of adjacent
phases (p8 = p0), averaged over the 10 to 14 cycles from 4 ns. It needs at least
five cycles of p0 there, so a ring far off its target (near 1 GHz) still gives its
figures and fails its rows instead of voiding the run.

The specification's corners carry no grid index, so the deck reads the corner
from the kit's oxide thickness parameter (sw_tox_lv_corner: thicker at ss,
thinner at ff) and looks its seed up in benches/tune_seed.inc. Between grid
points the seed is interpolated in temperature and supply from the four grid
points around it (at 50 C and 1.7 V, for example), and exact on them. A
temperature or supply outside the grid's span, or a corner that is not a grid
corner, has no seed, which is an error of the deck and voids the run.

### Seeds

benches/tune_seed.csv and tune_seed.inc are written by benches/tune_seed.py
from the tune runs of mpro4's last sign-off (`make tune-seed`), and
`make tune-seed-check` (part of `make test`, after the mpro4 sign-off) holds
them to that run within 5 mV. After a change of the leaves or the routes the
first table comes from the stage sign-off's ring4 runs (`make tune-seed
TUNE_RUNS=build/signoff/mpro_stage/spec/ring4`), which load every phase node
with the routes' share and so lock within about 20 mV of the block. The seeds
come from an extracted ring and never from the schematic. The generator
refuses a point within 5 mV of a rail, an unlocked point, a missing point and
a duplicate, and writes nothing then.

A seed far from the lock point is the search's weak spot. From the table's
seed moved by 300 mV the deck locks the stand-in of its tests, but on the ring
of extracted leaf cells it ended at 2.0041 and 2.0075 GHz (tt, 27 C, 1.8 V),
2.0016 GHz (ss, 85 C, 1.62 V) and 1.975 to 1.987 GHz (tt and ss, -40 C, 1.98 V)
(signoff sim runs of 2026-12-26). A seed on the flat foot of f(vctl) tells the
search nothing in the three transients left after the rails, so seeds are kept
from the block's own runs and the case stays on signoff/pending.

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
traced. This ring has no routes between its cells; Extracted mpro4 below
gives the figures of the drawn block, with its routes.


## The startup bench

benches/startup.sp holds mpro4 under the same bench conditions as tune and
runs it twice a sample, at the grid point's 2.0 GHz vctl from
benches/tune_seed.inc and at vctl = vdd, where the loop gain margin is least.
Each run starts from every node at 0 (uic) and ramps vdd and vctl from 0 in
1 ns. The 20 uA flows into ibias from t = 0, before the supply, and nothing
else loads the pin. When ibias rises with vdd, the 20 uA alone must charge the
ibias line to the diode's voltage before the tails turn on. A long or
decoupled bias line then delays the start and can miss the 20 ns of the
start-up row, so such a line needs ibias up before vdd. At 20 ns a current
source on every phase pin draws 1.5 mA for 300 ps, which pulls all eight
outputs to about 0.1 V and puts the tails in triode, and the run ends at
25.3 ns. The time step is at most 10 ps. The deck writes p0 .. p7 of each run
to startup_lock.txt and startup_vdd.txt, and `veering measure mode` classifies
them as the bench's post script.

The classifier looks at two windows a run: the last four cycles of p0 - p4
before the kick (searched over the 3 ns before it) and the last four before
the end (searched after the kick). Over a window it takes the greatest
peak-to-peak of the four differential outputs pk - p(k+4) and of the four
common modes (pk + p(k+4))/2, and decides in this order:

| mode | code | rule |
|---|---|---|
| common-mode | 3 | common-mode pp above max(50 mV, half the differential pp) |
| dead | 0 | both below 100 mV (a flat window is a figure, never an error) |
| other differential | 2 | fewer than four cycles in the window |
| wanted differential | 1 | every adjacent spacing pk -> p(k+1) within 45 +- 15 degrees, and each stage's per-cycle pp within 10 % over the four cycles |
| other differential | 2 | anything else (for example 135 degrees a stage) |

Common mode is tested first, so a pure common-mode oscillation with no
differential signal is never called dead. The common-mode threshold scales
with the differential amplitude because a wanted ring carries about 90 mVpp
of common mode from its second harmonic at 920 mVpp differential (the ring of
extracted leaf cells below, 82 to 118 mVpp). diff_mode is 1 only when all
four windows of the two runs are wanted differential, and mode gives the code
of the first window that is not. settle_ns is the time from the end of the
ramp to the start of the first four-cycle window after which every window up
to the kick is wanted, the greater of the two runs.

The deck also prints vref and tail 0's steered gate nodes (dm and df),
averaged over 16 to 20 ns, against the operating point at the run's final
supply and vctl. These are inner nets of the schematic and of the extracted
leaves, which keep their labels. Stage 0's tail split needs the pair devices
by name, which only the schematic has, and a device probe on an extracted
netlist is an ngspice error that voids the run. The deck therefore prints the
split only when the ngspice variable startup_split is set, which
`make review-startup-split` does on the schematic at ss, 1.62 V, -40 and
85 C. The signoff runs never set it.

### Fixtures

tests/benches/startup_test.py runs the deck unchanged on behavioural stand-ins
of mpro4 (tests/cases/startup_ring.sp and startup_marginal.sp, test circuits,
never the design) and classifies what it wrote. Each stand-in stage is a
tanh-limited summer behind 800 Ohm into its pin, so the 10 fF loads and the
kick act on real nodes, with a differential path and a separate inverting
common-mode path. A seed sets a few mV of input offset a stage, because a
symmetric macromodel never leaves its balanced point.

| fixture | build | hand figure | result (53 cases, `make test-benches`) |
|---|---|---|---|
| common-mode rings | a = 0.5, common-mode gain 1.05, 1.2, 1.5, 2 and 3 times its threshold, differential gain 1.5 (threshold 2.83), three seeds | the common-mode loop has no p/n swap, so its mode puts each stage 90 degrees ahead of the one before at f/f0 = (1-a)/a and needs a gain of 1/a, 2.0 at 2.000 GHz | all 15 common-mode in both runs; 1.997 GHz; 0.95 times the threshold is dead |
| the same with the differential loop oscillating | differential gain 4.0 | both loops grow | all 15 common-mode |
| slow common-mode ring | 85 mVpp at 0.5 GHz, differential outputs flat, three seeds | under 1.5 cycles in the 3 ns span | all 3 common-mode |
| 135 degrees a stage | both inputs of every stage crossed, a = 0.6 | p(k+1) lags pk by 135 degrees at f0 (sqrt(2) a/(1-a) - 1) | other differential, 133.6 to 136.5 degrees |
| dead ring | both gains under their thresholds | no oscillation | dead, no error |
| wanted ring | a = 0.3, gain 3 against 2.02 | 2.000 GHz | wanted, 2.038 GHz, 44.7 to 45.3 degrees |
| marginal ring | wanted at its operating point (common-mode gain 1 against 2), common-mode gain 12 and differential gain 0 while a stage's inputs sit 50 mV under vref | | wanted before the kick and common-mode after it, three seeds |
| marginal ring, kick reversed or 0.2 mA | the kick's lines swapped in a copy of the deck | | wanted in every window, three seeds |

The marginal ring proves the kick's size and direction (design review DR7).
It needs about 0.35 mA a pin drawn out for 300 ps to flip (development runs,
not in the test), so the bench's 1.5 mA has a factor of four, and the same
charge pushed into the pins leaves it wanted. The slow common-mode ring was
first classified dead at two of its three seeds, because the window was
taken from the crossings of p0 - p4, which in a pure common-mode ring carries
only numerical noise, so the window was shorter than one common-mode cycle.
The classifier now counts cycles on the common mode of the stage that swings
most whenever it swings more than p0 - p4, and a unit test holds that case.

A weakness of the rule itself stays: a common-mode oscillation smaller than
half the differential swing is not seen. A probe with 54 mVpp of common mode
at 2 GHz beside a 335 mVpp wanted ring at 4.84 GHz gave diff_mode 1. This is
the rule as the plan writes it (section 8), so no case holds it.

### Start-up results

The locked row asks for a mean diff_mode of at least 0.95 over 40 mismatch
samples at ss, 1.62 V, -40 and 85 C. Every sample of both runs started in the
wanted mode and came back after the kick.

| netlist | run | temp (C) | diff_mode | settle_ns (greatest) | differential pp before the kick (mVpp) | common-mode pp (mVpp) | f at the lock vctl (GHz) |
|---|---|---|---|---|---|---|---|
| schematic | `make startup-schematic` | -40 | 40 of 40 | 4.23 | 843 .. 1017 | 89 .. 107 | 2.48 .. 2.93 |
| schematic | `make startup-schematic` | 85 | 40 of 40 | 4.09 | 881 .. 1005 | 88 .. 103 | 2.59 .. 2.86 |
| extracted leaf cells | `make startup-extracted` | -40 | 40 of 40 | 4.88 | 791 .. 1033 | 86 .. 118 | 1.77 .. 2.16 |
| extracted leaf cells | `make startup-extracted` | 85 | 40 of 40 | 4.43 | 837 .. 1014 | 82 .. 105 | 1.86 .. 2.07 |

Both runs were made on 2026-12-25 with `signoff sim` (schematic:
`signoff sim signoff/mpro4.toml startup --schematic`, 160 transients, 30 s
wall on 8 cores, 3.4 CPU-minutes; extracted leaf cells: `signoff sim
signoff/mpro4_cells.toml startup`, 160 transients, 4 min 9 s wall on 8
cores, 22.6 CPU-minutes). The least spacing before the kick is 40.6 degrees
on the schematic and 38.6 degrees on the extracted leaves, both inside the
classifier's 30 to 60 degrees. The vctl = vdd run settles faster (at most
2.24 ns on the schematic and 3.09 ns on the extracted leaves) because it
has the ring's full forward weight from the start.

The budget of the start-up row, from the ramp to the wanted mode at 20 ns,
held 6 ns for the tails, the ring's growth and the mode to settle. The
slowest sample settled 4.88 ns after the ramp, so the pre-kick window sees a
ring that has been in the wanted mode for at least 14 ns.

The schematic runs at 2.5 to 2.9 GHz at the lock vctl because the seed is the
extracted ring's and the schematic has no wiring (see the tune results
above). Mismatch moves the extracted ring's frequency at a fixed vctl by
about -11 to +8 % (1.77 to 2.16 GHz at -40 C), which the tune bench would
take out by its search. The startup row is judged at the seed's vctl and does
not depend on it.

vref at 16 to 20 ns is within 0.005 mV of its operating point in the lock run
and within 0.44 mV in the vdd run. Tail 0's gates dm and df are within
0.25 mV of theirs in the lock run. In the vdd run the main group's gate dm
sits 25 to 393 mV below its operating point, because at vctl = vdd its diode
carries no current and its node only charges through leakage from 0 V. That
group is off at vctl = vdd in either case, so the split does not move: stage
0's split at 16 to 20 ns is 0.4823 against 0.4826 at the operating point at
-40 C, and 0.4900 against 0.4876 at 85 C, with 0.3524 against 0.3520 and
0.4171 against 0.4175 in the lock runs (`make review-startup-split`,
nominal schematic, 2026-12-25). The pairs' total current is 1.4 to 2.2 %
above the operating point's (625 against 614 uA in the lock run at -40 C),
because the swinging ring moves the pairs' common source.

### Second measurement

`make startup-check` (part of `make test`) holds the classifier to a second
reading on the first sample at ss, 85 C, 1.62 V of the mpro4 sign-off's
schematic runs. tests/crosscheck/startup_check.py cuts each waveform at the
kick and runs `veering measure` on it from 14 ns, and its frequency and least
and greatest spacing must agree with the classifier's pre-kick window within
0.2 % and 1 degree. It also reads the settle time with its own numpy code,
which counts cycles on the zero crossings of p0 - p4 and checks the stages'
lags on the differential zero crossings, and the two settle times must agree
within 1.5 cycles. Over all 160 startup runs of the two netlists above, the
largest differences are 0.15 % in frequency, 0.36 degrees in spacing and
0.56 ns in settle time, with 472 of 480 settle times on the same window
(sweep of startup_check.py over `make startup-schematic` and `make
startup-extracted`, 2026-12-25). The eight that differ by one window are
vdd runs where a window sits at the 10 % band or where a single-ended spacing
leaves 30 to 60 degrees while the differential lags stay inside.

## Supply current

The idd row's limit is 5 mA at tt, 27 C, 1.8 V. The project aims at 1.5 mA
there, which this ring cannot reach: each stage's tail carries 0.70 mA and its
steering pair and mirrors another 0.30 mA, so the four tails draw about
4.0 mA before the bias. mpro_bias adds 0.63 mA (doc/bias.md), and the tune runs give 4.74 mA at tt, 27 C, 1.8 V on the extracted leaf cells. A lower tail
current needs the tail's template to take fewer units (signoff/pending,
veering:sizer_tail_units) and a bias with less divider current.

## Extracted mpro4

Since the tiler draws mpro4 (doc/tiler.md), the tune and startup rows run on the
extracted block in `signoff run signoff/mpro4.toml`. The trim is sized for the
drawn routes (c_route_ff 6.639 fF, trim 2.6 um; "The sizer and the netlister",
section The routes' load), and the stage leaf carries equal loads on its p and
n pins. On that block every binding row passed (`signoff run
signoff/mpro4.toml`, 2026-12-26, 5 min 57 s wall, 39.9 CPU-minutes with its
faults):

| row | figure | where |
|---|---|---|
| reach_2g | 1.9983 to 2.0034 GHz over the 27 points | least at ff, 85 C, 1.62 V |
| idd | 4.738 mA | tt, 27 C, 1.8 V |
| swing | least 902.58 mVpp | ss, -40 C, 1.62 V |
| spacing_lo, spacing_hi | 43.51 and 46.38 degrees | tt, 27 C, 1.8 V |
| startup | 40 of 40 samples wanted at -40 and at 85 C | ss, 1.62 V |
| area | 9931.6 um2 | |
| tune_margin_lo (stretch) | greatest f_lo 1.756 GHz against 1.8 | ff, -40 C, 1.98 V |
| tune_margin_hi (stretch) | least f_hi 2.263 GHz against 2.2 | ss, 85 C, 1.62 V |

Both tuning margins are met now; before the trim followed the routes, f_hi at
ss, 85 C, 1.62 V was 2.145 GHz. The tune runs of that sign-off, seeded from
the stage sign-off's ring4 runs:

| corner | temp (C) | vdd (V) | f_lo (GHz) | f_hi (GHz) | vctl_lock (V) | f_lock (GHz) | swing (mVpp) | spacing (deg) | idd (mA) | transients |
|---|---|---|---|---|---|---|---|---|---|---|
| ff | -40 | 1.62 | 1.686 | 3.541 | 1.024 | 2.0000 | 1064 | 43.82 .. 46.01 | 4.48 | 5 |
| ff | -40 | 1.8 | 1.724 | 3.696 | 1.133 | 2.0001 | 1165 | 43.83 .. 45.97 | 4.83 | 5 |
| ff | -40 | 1.98 | 1.756 | 3.838 | 1.243 | 2.0001 | 1258 | 43.79 .. 45.98 | 5.15 | 5 |
| ff | 27 | 1.62 | 1.605 | 3.383 | 1.028 | 2.0008 | 1079 | 43.80 .. 46.06 | 4.59 | 4 |
| ff | 27 | 1.8 | 1.641 | 3.522 | 1.136 | 2.0015 | 1174 | 43.81 .. 46.04 | 4.92 | 4 |
| ff | 27 | 1.98 | 1.671 | 3.646 | 1.246 | 2.0022 | 1260 | 43.81 .. 46.01 | 5.22 | 4 |
| ff | 85 | 1.62 | 1.531 | 3.237 | 1.041 | 1.9983 | 1089 | 43.80 .. 46.11 | 4.67 | 4 |
| ff | 85 | 1.8 | 1.567 | 3.370 | 1.147 | 1.9985 | 1183 | 43.79 .. 46.11 | 4.99 | 4 |
| ff | 85 | 1.98 | 1.595 | 3.485 | 1.256 | 1.9988 | 1267 | 43.79 .. 46.09 | 5.28 | 4 |
| ss | -40 | 1.62 | 1.210 | 2.501 | 1.139 | 2.0016 | 903 | 43.26 .. 46.55 | 4.10 | 4 |
| ss | -40 | 1.8 | 1.243 | 2.631 | 1.244 | 2.0018 | 1002 | 43.25 .. 46.56 | 4.46 | 4 |
| ss | -40 | 1.98 | 1.267 | 2.737 | 1.354 | 2.0018 | 1090 | 43.22 .. 46.57 | 4.78 | 4 |
| ss | 27 | 1.62 | 1.145 | 2.377 | 1.167 | 2.0004 | 922 | 43.25 .. 46.48 | 4.23 | 4 |
| ss | 27 | 1.8 | 1.180 | 2.499 | 1.269 | 2.0001 | 1014 | 43.27 .. 46.50 | 4.57 | 4 |
| ss | 27 | 1.98 | 1.203 | 2.592 | 1.377 | 2.0000 | 1095 | 43.26 .. 46.51 | 4.86 | 4 |
| ss | 85 | 1.62 | 1.087 | 2.263 | 1.203 | 2.0000 | 926 | 43.27 .. 46.47 | 4.30 | 4 |
| ss | 85 | 1.8 | 1.125 | 2.387 | 1.298 | 1.9997 | 1019 | 43.27 .. 46.45 | 4.63 | 4 |
| ss | 85 | 1.98 | 1.147 | 2.474 | 1.403 | 1.9995 | 1098 | 43.27 .. 46.49 | 4.91 | 4 |
| tt | -40 | 1.62 | 1.414 | 2.951 | 1.085 | 2.0023 | 987 | 43.49 .. 46.37 | 4.29 | 4 |
| tt | -40 | 1.8 | 1.448 | 3.088 | 1.194 | 2.0028 | 1087 | 43.47 .. 46.40 | 4.64 | 4 |
| tt | -40 | 1.98 | 1.475 | 3.209 | 1.305 | 2.0034 | 1179 | 43.46 .. 46.40 | 4.96 | 4 |
| tt | 27 | 1.62 | 1.344 | 2.813 | 1.102 | 1.9994 | 1005 | 43.51 .. 46.34 | 4.41 | 4 |
| tt | 27 | 1.8 | 1.378 | 2.938 | 1.209 | 1.9994 | 1099 | 43.51 .. 46.38 | 4.74 | 4 |
| tt | 27 | 1.98 | 1.403 | 3.043 | 1.319 | 1.9994 | 1183 | 43.47 .. 46.41 | 5.03 | 4 |
| tt | 85 | 1.62 | 1.280 | 2.686 | 1.124 | 1.9988 | 1013 | 43.50 .. 46.31 | 4.49 | 4 |
| tt | 85 | 1.8 | 1.315 | 2.808 | 1.229 | 1.9984 | 1105 | 43.50 .. 46.38 | 4.81 | 4 |
| tt | 85 | 1.98 | 1.339 | 2.906 | 1.338 | 1.9983 | 1187 | 43.49 .. 46.41 | 5.09 | 4 |

Off the grid, at 50 C and 1.7 V, the seed comes from the four grid points
around it, and the search locked at every corner in four transients (`signoff
sim signoff/mpro4.toml tune --corner C --at vdd=1.7 --at temp=50`, 2026-12-26):

| corner | seed (V) | vctl_lock (V) | f at the seed (GHz) | f_lock (GHz) | f_lo, f_hi (GHz) | swing (mVpp) | spacing (deg) |
|---|---|---|---|---|---|---|---|
| tt | 1.1582 | 1.1572 | 2.0055 | 2.0005 | 1.336, 2.823 | 1051 | 43.50 .. 46.38 |
| ss | 1.2253 | 1.2223 | 2.0121 | 2.0000 | 1.141, 2.394 | 968 | 43.30 .. 46.47 |
| ff | 1.0811 | 1.0797 | 2.0063 | 2.0002 | 1.593, 3.389 | 1127 | 43.77 .. 46.10 |

The spacings follow one pattern at every point, from about 43.5 degrees
(p6 to p7) to 46.4 degrees (p3 to p4), although the eight phase nets' weighted
loads lie within 1.7 % of their mean (doc/tiler.md). The weighting counts
every capacitor as it loads its own node in the wanted mode, and what moves a
phase is also where the coupling comes from, so the pattern is not explained
by the loads' spread alone; it is inside the spacing rows (41 to 49 degrees).

The planted faults on the block are all caught in the same run: cut_res and
forward_open by mpro4's lvs, forward_open's reach entry at tt, 27 C, 1.8 V
(1.602 GHz), and half_tail by the swing row at ss, 1.62 V, where the least
swing falls to 368.69 mVpp at 85 C (470.51 mVpp at -40 C). On the schematic
mpro4 half_tail had left 589 mVpp at the same point: only the extracted block,
with its wiring, shows it (design review DR16).

### Crossings

The block also ran once, outside CI, at the crossings of the passives against
the transistors: ss with resistors and capacitors low and ff with both high,
each at -40, 27 and 85 C and 1.62, 1.8 and 1.98 V (`make crossings`, that is
`signoff run signoff/mpro4_crossings.toml`, 2026-12-26, 4 min 44 s wall, 34.3
CPU-minutes). DRC and LVS pass, and so do the swing (least 938 mVpp, ss with RC
low, -40 C, 1.62 V), the start-up row (40 of 40 samples at -40 and at 85 C,
ss with RC low, 1.62 V) and both tuning margins (greatest f_lo 1.718 GHz,
least f_hi 2.463 GHz). The reach row fails at 6 of 18 points and the run ends
SIGNOFF FAIL:

| crossing | temp (C) | vdd (V) | seed (V) | f at the seed (GHz) | f_lock (GHz) |
|---|---|---|---|---|---|
| ff, RC high | -40 | 1.62 | 1.024 | 1.463 | 2.0137 |
| ff, RC high | -40 | 1.8 | 1.133 | 1.464 | 2.0193 |
| ff, RC high | -40 | 1.98 | 1.243 | 1.462 | 2.0242 |
| ss, RC low | -40 | 1.62 | 1.139 | 2.659 | 2.0225 |
| ss, RC low | -40 | 1.8 | 1.244 | 2.657 | 2.0264 |
| ss, RC low | -40 | 1.98 | 1.354 | 2.663 | 2.0309 |

The ring reaches 2.0 GHz at every crossing point, since its rails bracket it,
but the search does not find it within five transients. The seed table holds
the grid's corners only, so a crossing starts from the seed of its transistor
corner, 100 to 130 mV from its own lock point, where f(vctl) rises 5 to
6 GHz/V, and the two secant steps left after the rails and the seed end 0.7 to
1.6 % off. The other 12 points lock inside 0.5 %. The case is listed on
signoff/pending (veering:crossings_reach) with the far-seed case it belongs to.
