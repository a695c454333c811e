# The tiler and the layout of mpro4

`veering tile` draws mpro4 from the Magic leaves: the four stage and tail pairs,
mpro_bias, and the small leaves that carry every via, tap and poly shape the block
needs beyond its cells. The tiler itself writes only metal rectangles, labels and
instances, through gds21, into build/gds/mpro4.gds. `make layout` builds the leaves
and then runs it.

![mpro4](img/mpro4.png)

The picture is written by layout/mpro4_png.py (`make layout-png`) from the GDS of
`make layout`.

## Floorplan

The four stages form a cluster at the centre, mirrored about both axes: S0 top left
as drawn, S1 mirrored about the vertical axis, S2 about both, S3 about the
horizontal one. Every stage has outn on its inner side, facing the 20 um channel
between the two stage columns, where the eight phase buses run. The two rows keep
0.4 um between their vss edges, because the stages' substrate taps need 0.27 um
(difftap.3); the tiler fills the gap with metal 1 and 2, so the vss straps of a
column are one piece.

Each tail sits outside its stage on the same row, 5 um away, upside down in the top
row, so that sm and sf leave every tail towards the centre line. mpro_bias sits on
the vertical centre line below the cluster. Dummy strips of poly lines tied to vss
run along the top and bottom of the cluster, 1 um from the loads. A p-tap guard ring
of 5 um segments, tied to vss, closes the block.

| cell | placed at (lower left, um) | mirrored |
|---|---|---|
| X0 (S0) | (45.02, 44.89) | no |
| X1 (S1) | (75.00, 44.89) | about the vertical axis |
| X2 (S2) | (75.00, 24.29) | about both axes |
| X3 (S3) | (45.02, 24.29) | about the horizontal axis |
| XT0 | (6.15, 46.49) | about the horizontal axis |
| XT1 | (89.98, 46.49) | about both axes |
| XT2 | (89.98, 17.64) | about the vertical axis |
| XT3 | (6.15, 17.64) | no |
| XB | (54.13, 4.37) | no |

The instances carry the schematic's names (GDS property 61, which Magic reads), so
the extracted block keeps X0 .. X3, XT0 .. XT3 and XB and the benches' probes of
inner nets (xdut.xt0.dm) find them.

The block is 130.00 x 76.00 um (9880 um2 inside the ring). signoff's area figure is
9931.6 um2, because it measures the shapes, and the guard ring's p implant reaches
0.125 um past the ring.

## Phase routes

Both outputs of a stage reach its inner side on metal 4 over the stage itself. outp
enters metal 4 through a via on its own metal 3 stub 0.75 um from the outer side,
drops to 2.6 um above the vss edge, below the MIM, and crosses the stage. outn
climbs its own side to 8.4 um, above the MIM, through a hairpin of 1.14 um. The
hairpin is sized so that each exit's length plus its height is the same (14.53 um),
and from there on a route only moves away from its exit, so the p and n exits of a
stage leave every route with the same length.

In the channel, each net has one vertical metal 3 bus, 2.4 um from the next. The
order, left to right, is p6 p7 p2 p3 p1 p0 p5 p4, so no bus runs beside its
complement and p1, p3, whose main segment is short, sit next to the centre. Stubs
from the stages' sides reach the buses on metal 2. Where two stubs at one height
would meet, the right one runs on metal 4 instead. A stage's two inputs of one pair
(inp and inn, fp and fn) sit on tracks 0.42 um apart, so their stubs would run p
beside n for as long as they overlap; the longer of the two goes up to metal 4,
where no other metal 4 stub runs within 0.8 um of its height, and comes down
through a via stack 0.58 um inside the stage. A bus ends at the forward tap.
`veering tile` prints how many stubs run on metal 4 (12 of the 24 on the drawn
block) and how long each pair runs side by side within 1 um on one layer (none).

The p/n swap of the inversions (S3 into S0's main pair, S2 into S0's and S3 into
S1's forward pairs) needs no crossing of wires. Every input track runs across its
whole stage, so the swap is only which of the two adjacent tracks each bus's stub
meets, and both nets of a swapped pair take the same kind of stub as an unswapped
pair; the 0.42 um between the two tracks is made up with the rest of the length.

The route kinds are the main route (net pk from its stage to stage k+1's main pair)
and the forward route (to stage k+2's forward pair). Each route is measured along its
centreline from the via on the output stub to the input track. The routes of a kind
differ in their bus positions and destination tracks, so the tiler adds U-shaped
bumps (0.6 to 1.1 um deep, 2 x depth each) on a bus, and jogs up to 0.6 um at a tap,
until every route of a kind is as long as the longest. It refuses to write when two
routes of one kind differ by more than 1 %.

| kind | routes | length (um) | spread |
|---|---|---|---|
| main | main_p0 .. main_p7 | 34.330 to 34.350 | 0.06 % |
| forward | forward_p0 .. forward_p7 | 54.950 to 54.960 | 0.02 % |

The pins of the eight phases are 1.2 um metal 4 pads on each net's own exit over its
stage (p0 over X0's crossing, p4 over X0's outn riser), so every pin has the same
short stub, none at all. The specification's pin order is the logical order of the
netlist; the pads lie where the nets are.

## Route budget

The tiler estimates each phase net's route capacitance from its drawn lengths and
neighbours before any extraction: 0.078 fF/um to the substrate, and the coupling
between parallel wires of two phase nets on one layer from the plan's metal 2
figures (11.4 to 2.2 fF a 100 um at 0.14 to 2 um), counted (1 - cos dtheta) times.
It refuses to write when a net exceeds the room the sizer reports for the trim
(2 x (C_mim(side) - C_mim(2.0 um)), 11.95 fF a node for the 2.6 um trim, which
the routes' 6.6 fF have already shrunk from 2.8 um).

| net | drawn (um) | estimate (fF) |
|---|---|---|
| p0 | 62.2 | 5.70 |
| p1 | 64.3 | 6.01 |
| p2 | 62.2 | 5.34 |
| p3 | 64.5 | 5.60 |
| p4 | 56.9 | 5.49 |
| p5 | 59.0 | 5.54 |
| p6 | 56.9 | 5.57 |
| p7 | 58.9 | 6.12 |

The figures are from `make layout` of 2026-12-25. Before the paired input stubs
went to metal 4, p1 and p5 ran side by side for 15.9 um and p3 and p7 for 15.7 um at
0.16 um, and the estimates spread from 5.38 to 9.99 fF; now no pair runs side by
side, and they spread from 5.34 to 6.12 fF.

The estimate is held against the extracted block by layout/route_load.py
(`make route-cap`, in `make test`), which also gives the sizer its route load
("The sizer and the netlister", section The routes' load). It weights every
capacitor of a phase net in signoff's flat extraction of mpro4 as above (once to
any other net, 1 - cos dtheta to another phase net) and subtracts the same sum
for the ring of extracted leaves, whose nets it joins as cells/mpro4.spice does.
The difference, c_route, is the routes' load on the node in the wanted mode.

| net | leaf ring (fF) | extracted mpro4 (fF) | c_route (fF) | estimate (fF) | estimate / c_route |
|---|---|---|---|---|---|
| p0 | 27.439 | 34.662 | 7.222 | 5.70 | 0.789 |
| p1 | 27.439 | 33.901 | 6.461 | 6.01 | 0.930 |
| p2 | 27.429 | 33.772 | 6.344 | 5.34 | 0.842 |
| p3 | 27.438 | 34.349 | 6.911 | 5.60 | 0.810 |
| p4 | 27.460 | 33.882 | 6.422 | 5.49 | 0.855 |
| p5 | 27.460 | 33.894 | 6.434 | 5.54 | 0.861 |
| p6 | 27.471 | 34.090 | 6.619 | 5.57 | 0.841 |
| p7 | 27.462 | 34.160 | 6.698 | 6.12 | 0.914 |

The extraction is that of `signoff run signoff/mpro4.toml` on the block with the
2.6 um trim (2026-12-26). c_route lies between 6.34 fF (p2) and 7.22 fF (p0),
6.64 fF on the mean. The estimate is low on every net, by 0.44 to 1.52 fF (0.79
to 0.93 of c_route): it counts no coupling between wires on different layers (a
metal 4 stub over a metal 3 bus or a metal 2 track), and c_route also holds what
the routes take from the leaves' own capacitance by shielding it.

## Equal phase loads

Unequal loads on the eight phase nets move the spacings directly, so the
extracted block's weighted loads (the block column above) must lie within 2 %
of their mean. `make phase-loads` (in `make test`, `layout/route_load.py
--loads`) checks it on the sign-off's extraction. On the block above they lie
from -0.93 % (p2) to +1.68 % (p0) around 34.09 fF.

Most of the spread used to come from the stage leaf. With outp on its left
edge and outn on its right, outn and inn carried about 1.1 fF more than outp
and inp, and the block's loads spread from -2.4 % to +1.4 %. The leaf now picks
each unit's drain side by its position, cuts its tracks to their last via, lets
the inner outp track follow the trim and narrows the inn track past the vss
strap; the ring of extracted leaves agrees within 0.08 % for every trim side
from 2.0 to 2.8 um, and every phase node carries about 2.5 fF less. What is left
is the routes' own spread, p0's 0.6 fF above the mean the most.

## DC nets and supplies

sm and sf leave each tail at the centre-line side, run along the 3.6 um gap between
the tail rows on metal 2 and climb a metal 3 column beside the stage to its tracks.
vtail runs in a metal 3 column beside each stage column, joined under the cluster
and fed from the bias's top. vref and vctl use metal 3 columns outside the tails,
joined above the top tails; vref reaches them from the bias's side through a column
beside the right stage column. vdd has metal 2 straps above and below, joined by
columns outside vctl; every stage reaches them from its outer end, every tail and
the bias by metal 1 and a via. vss is the guard ring, reached by metal 1 from the
stage rows' centre line, each tail's corner and the bias.

| pin | metal | where |
|---|---|---|
| vdd | metal 2 | the top strap at the block's left side |
| vss | metal 1 | the guard ring at the left side, on the centre line |
| ibias | metal 3 | bottom side, below the bias's ibias pin |
| vctl | metal 3 | top side, above the left vctl column |
| p0 .. p7 | metal 4 | pads over the stages |

## Checks and results

`veering tile` checks the route lengths and the route budget (its own tests in
src/tile/). tests/crosscheck/route_lengths.py measures the routes again on the written
GDS with KLayout (`make route-check`, in `make test`). `signoff run
signoff/mpro4.toml` judges the layout.

`signoff run signoff/mpro4.toml` on the block with the 2.6 um trim (2026-12-26)
passed drc (Magic and the KLayout deck) and lvs (netgen) on mpro4 and every
binding row on the extracted block; the figures are in "mpro4: the ring and its
tune and startup benches", section Extracted mpro4. Both tuning margins are met
there (greatest f_lo 1.756 GHz, least f_hi 2.263 GHz). On the first drawn block,
with the trim still sized for no route, f_hi had fallen to 2.145 GHz at ss,
85 C, 1.62 V.

The faults on the block are caught in the same run. forward_open, the tiler
patched to draw no forward route, fails mpro4's lvs (the forward pairs' gates
are on no net) and the reach row at tt, 27 C, 1.8 V (1.602 GHz). cut_res, one
load resistor of the stage leaf cut, fails mpro4's lvs in all four stages. The
tune bench's post script needs five cycles of p0 in its 6 ns window; with ten,
as it first did, the faulty ring's 9 cycles at tt, 27 C, 1.8 V voided the runs
and the row could not fail.

## Time

`make layout` from no GDS, the nine leaves in Magic and `veering tile`, took 13.7 s
wall (9.4 s CPU) on this machine, and `veering size` with `veering netlist` 0.85 s,
so size, netlist and tile stay well inside the plan's minute (2026-12-25). The tiler
alone takes about 10 ms.
