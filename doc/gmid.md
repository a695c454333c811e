# gm/ID tables and gamma

The sizer maps the gain-bandwidth each stage needs onto devices through gm/ID
tables of sky130_fd_pr__nfet_01v8, the pair device. We sweep one finger of
the signed-off pair (W 3.5 um, nf 1, no junction areas, as in the schematic
netlists) in ngspice through the kit's combined model library, at tt, ss and ff,
each at -40, 27 and 85 C. Gain must be checked hot and headroom cold (design
review DR3), which is why the tables carry temperature.

## Tables

`make gmid` runs `veering gmid` and then `veering gmid-plot`. The sweep covers:

| variable | values |
|---|---|
| L | 0.15, 0.18, 0.25, 0.5, 1.0 um |
| VGS | 0 to 1.8 V in 10 mV |
| VDS | 0.3, 0.6, 0.9 V |
| VSB | 0, 0.3, 0.6, 0.9 V (the pairs' sources sit at 0.5 to 0.9 V) |

Each corner, temperature and L is one ngspice run in its own folder under
build/gmid/, with one thread, and the runs share the cores (`--workers N`, the
cores by default). A run does a DC sweep of VGS and VSB at each VDS and writes
the device's own vectors (`@m.xm1.msky130_fd_pr__nfet_01v8[gm]` and the like)
with wrdata, so no figure comes from a finite difference. The tables are
written only once every run has passed.

tables/nfet_01v8_CORNER_TEMP.csv (TEMP is n40, 27 or 85) holds one row a bias
point. Its first lines name the generator, the device and the models.

| column | unit | from ngspice |
|---|---|---|
| l_um, vgs_v, vds_v, vsb_v | um, V | the bias |
| id_per_w_a_um | A/um | id / W |
| gm_id_per_v | 1/V | gm / id |
| gds_id_per_v | 1/V | gds / id |
| cgg_per_w_f_um | F/um | (cgg + cgso + cgdo + cgbo) / W |
| cdd_per_w_f_um | F/um | (cdd + cgdo + capbd) / W |
| ft_hz | Hz | gm / (2 pi (cgg + cgso + cgdo + cgbo)) |

Note that ngspice's cgg and cdd for BSIM4 are the intrinsic parts only. The
overlap and junction terms are added so that the columns are the capacitance a
node sees, which is what the sizer's C_par needs.

Figures at a gm/ID come from `veering gmid-lookup`, which walks the falling part
of each curve (from the highest VGS down to where gm/ID stops rising; deep in
weak inversion it is flat to the table's six digits) and interpolates linearly
in VGS, gm/ID and the capacitances and logarithmically in id/W. Between the
grid's VDS and VSB values it interpolates too; L must be one of the table's.
A query outside the table is an error that names the table, the bias and the
range it does span.

    veering gmid-lookup --table tables/nfet_01v8_tt_27.csv --length 0.15 --vds 0.9 --vsb 0.6 --gm-id 10

gives VGS 0.919 V, id/W 27.3 uA/um and fT 35.1 GHz. The same query on every
table shows how the device moves with process and temperature (L 0.15 um,
VDS 0.9 V, VSB 0.6 V, gm/ID 10 /V):

| corner | temp | VGS (V) | id/W (uA/um) | fT (GHz) |
|---|---|---|---|---|
| tt | -40 | 0.965 | 33.9 | 42.6 |
| tt | 27 | 0.919 | 27.3 | 35.1 |
| tt | 85 | 0.884 | 22.8 | 29.9 |
| ss | -40 | 1.009 | 31.8 | 40.2 |
| ss | 27 | 0.960 | 25.0 | 32.4 |
| ss | 85 | 0.924 | 20.9 | 27.7 |
| ff | -40 | 0.915 | 38.0 | 47.4 |
| ff | 27 | 0.872 | 30.5 | 39.0 |
| ff | 85 | 0.837 | 25.0 | 32.6 |

At a fixed gm/ID the device carries about a third less current at 85 C than
at -40 C, so at a fixed tail current it sits at a lower gm/ID when hot. The
same gm/ID needs 90 mV more VGS at ss, -40 C than at tt, 27 C, which is where
headroom binds.

## Plots

Made by `veering gmid-plot` from the tt, 27 C table at VDS 0.9 V and VSB 0.6 V,
from 1 nA/um up:

![gm/ID against id/W](img/gmid_vs_idw.svg)

![fT against gm/ID](img/ft_vs_gmid.svg)

## gamma

The paper writes the stage's gain-bandwidth as A_DC f0 = gm / (2 pi C_L),
growing as the gamma-th root of the current, and reads gamma = 1.4 off its
65 nm process (section III.2, Fig. 5). `veering gamma` fits gamma as the
least-squares slope of ln I against ln gm for a device of the pair's size
(W 14 um, L 0.15 um) along one table curve, over a decade each side of a
design current. The default design current is 175 uA, a pair device in balance
at a_hi (I_T/4 of the signed-off stage, 0.70 mA), where the gain requirement is
highest. `veering gamma` at VDS 0.9 V and VSB 0.6 V:

| corner | temp | gamma | fitted from (uA) | to (uA) | points | RMS error of ln I |
|---|---|---|---|---|---|---|
| tt | -40 | 1.662 | 19.1 | 1703 | 41 | 0.22 |
| tt | 27 | 1.630 | 18.3 | 1748 | 47 | 0.24 |
| tt | 85 | 1.578 | 18.2 | 1730 | 51 | 0.25 |
| ss | -40 | 1.690 | 21.5 | 1706 | 42 | 0.22 |
| ss | 27 | 1.677 | 20.1 | 1720 | 48 | 0.24 |
| ss | 85 | 1.644 | 19.4 | 1736 | 53 | 0.26 |
| ff | -40 | 1.655 | 19.2 | 1719 | 39 | 0.23 |
| ff | 27 | 1.593 | 18.7 | 1704 | 44 | 0.23 |
| ff | 85 | 1.535 | 18.9 | 1691 | 48 | 0.23 |

gamma is 1.54 to 1.69 here against the paper's 1.4. The fit is poor, though
(an RMS error of about 0.24 in ln I), because two decades of current take the
device from moderate inversion into velocity saturation, and gamma is not
constant over them. The design current moves it a lot. At tt, 27 C,
`veering gamma --current C` gives:

| design current | gamma | RMS error of ln I |
|---|---|---|
| 50 uA | 1.262 | 0.09 |
| 100 uA | 1.429 | 0.16 |
| 175 uA | 1.630 | 0.24 |
| 350 uA | 2.112 | 0.34 |

So this process matches the paper's 1.4 near 100 uA a device (7 uA/um), and
gamma grows with the current above it. The sizer should read gm from the
tables at its own operating point rather than scale it with a single gamma.

## Checks

These run in `make test-model` (cargo test):

- A table against a second simulation (tests/gmid_tables.rs). At tt, 27 C
  (L 0.15, VGS 0.8, VDS 0.6, VSB 0.3) and at ss, -40 C (L 0.5, VGS 0.9,
  VDS 0.9, VSB 0.6) an op analysis gives id, gm and gds, and two AC runs at
  1 MHz give the gate's and the drain's capacitance from the imaginary part of
  the source current. Every column agrees within 1 %. In the run on the commit
  that added this note, id/W, gm/ID and gds/ID agree to 0.001 %, cdd/W to
  0.05 % and cgg/W and fT to 0.32 % (the overlap capacitance is bias
  dependent, which the op vectors leave out).
- gamma against the slope between the two table rows nearest the ends of the
  fit's range, computed in the test, within 2 %: 1.6298 against 1.6297 at tt,
  27 C.
- Every table has 5 x 3 x 4 curves of 181 rows.
- The lookup and the fit have their own cases in src/gmid.rs and src/gamma.rs:
  a gm/ID, VDS and VSB just inside and just outside a made-up table, a length
  not in it, an empty, headless, garbled, short or out-of-order table (each
  error names the file and line), a missing file, and a fit whose points are
  given in both orders and whose range has points just inside and just outside
  each end. tests/cli.rs runs the same errors through the command line.

## Run time

`/usr/bin/time -v make gmid` on this 8-core machine (2026-12-25): the 45 runs
took 35.5 s on 8 workers, 257 s of CPU in all, with at most 79 MB resident in
one process. The nine tables (8.5 MB) and both plots came out byte for byte
the same as the committed ones (`git diff` empty afterwards); the runs before
it used 4 workers. CI does not regenerate the tables, it only reads them.
