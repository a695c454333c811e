# The sizer and the netlister

`veering size` turns a target (designs/NAME/target.toml: frequency, supply,
load a phase, route capacitance a node and the grid of corners, temperatures
and supplies) into designs/NAME/design.toml, and `veering netlist` turns that
into the cell netlists and the sizes the Magic scripts draw. For the default
target, 2.0 GHz at 1.8 V, `make design` writes designs/mpro4/design.toml,
the cell netlists in cells/ and build/design/params.tcl, closing the trim on the
drawn routes (below), and `make design-check` (in `make test`) fails if the
committed files differ from what the tools write now.

## What is sized

The stage keeps its layout template: four nf = 1 units a pair device at
L 0.15 um, four long res_high_po_0p35 units a side and one differential MIM.
The sizer chooses the pair's finger width, the load length and the trim. The
tail is the steering template of the signed-off tail ("mpro_stage and
mpro_tail: hand sizing and measured figures", section 9), 28 units of 25 uA
with a_lo = 0 and a_hi = 14/28, carried into the design file as it is. Its
layout script draws 28 units only, so the tail current is not searched yet
(listed in signoff/pending). The bias's reference devices are entries of their
own in the design file (design review DR16).

At every grid point the sizer works out the stage at alpha 0 and at a_hi:

- R_L from the resistor units, with the kit's corners and temperature
  coefficients (ngspice op runs of res_high_po_0p35 at l = 2 and 10 um: the
  high corner moves the body by +10.1 % and the heads by +10.0 %, the low one by
  -11.8 and -10.8 %; the body drifts by 0.50e-3/K and the heads by 0.12e-3/K).
- Each conducting pair device from the gm/ID tables ("gm/ID tables and
  gamma"), looked up by current density at the VDS and VSB the output common
  mode vdd - I_T R_L/2 leaves it, iterated until VGS settles.
- The gain (gm_main + gm_forward) R_eff, where R_eff is R_L in parallel with
  both devices' output resistance.
- C_L: the two loading gates (the next stage's main pair and the forward pair
  two stages on) with their gate-drain overlap times the stage's gain, both
  drains, 10 fF of load, the route, twice the trim, the output's wiring
  (16.4 fF, extracted from the hand-sized stage) and a constant 30.1 fF for the
  rest (junction area and what the device model leaves out). The rest was
  fitted once so that the f0 at alpha 0 matches stage_ac on the hand-sized
  extracted stage at tt, 27 C, 1.8 V (1.1175 GHz).
- f0 = 1/(2 pi R_eff C_L), and the ring's rails f_lo = k_lo f0(0) and
  f_hi = k_hi x(a_hi) f0(a_hi). The large-signal ring runs faster than the
  small-signal model by a share of the devices' part of C_L, which a switching
  stage does not see whole: k_lo = 1 + 0.845 C_dev/C_L at alpha 0 and
  k_hi = 1 + 0.343 C_dev/C_L at a_hi. The two slopes are a least-squares fit
  through the origin on three stages at tt, 27 C, 1.8 V (table below), so they
  are not yet tested on a design outside the fit.
- The lock alpha, by bisection, and the swing there: twice the tail current
  into R_eff, filtered as 2 V_sw tanh(pi/(2x)) with x = f_target/f0. The plan's
  form with R_L in place of R_eff was 19 % above ring4 at tt (design review
  DR4); with the devices' output resistance it comes within 15 %.
- The pair's fT at a_hi, printed against the target. The plan's speed step
  (fT at least (C_L/C_gate) A f0) is an identity in this model, where
  A f0 = gm/(2 pi C_L), so it is not a rule; the sized pair has 21.0 to
  27.4 GHz over the grid, at least 10.5 times the target.
- The headroom at the pairs' source: vdd - I_T R_L/2 - VGS - (2/(gm/ID) of a
  tail unit + 50 mV).

| stage | C_dev/C_L at alpha 0 | f_lo / f0(0) | C_dev/C_L at a_hi | f_hi / (x(a_hi) f0(a_hi)) |
|---|---|---|---|---|
| hand-sized (W 14, trim 2.35 um) | 0.369 | 1.309 | 0.424 | 1.147 |
| sized, second version (W 13, trim 2.85 um) | 0.322 | 1.269 | 0.375 | 1.122 |
| 1.6 GHz study, first version (W 13, trim 4.05 um) | 0.257 | 1.226 | 0.304 | 1.110 |

(f0 from stage_ac and the rails from ring4 in the stage sign-off runs of
2026-12-25; C_dev/C_L from the sizer's model.) A first version took the
hand-sized stage's factors as constants. They fall with the trim, so on the
sized stage its rails were up to 8 % high and on the study 7 to 10 % high, and
the target sat off the middle of the range (see the study below).

The rules, at every grid point: gain at least 1.3 A_min at alpha 0 and a_hi,
the predicted range holding the target with 5 % to spare each side (the rails'
prediction is 4 % off at ff, -40 C, 1.98 V on the hand-sized stage), and the
swing at least 480 mVpp. The choice runs in this order:

1. The finger width is the least with gm/ID of at least 13 for a pair device
   at a_hi (I_T/4) at tt, 27 C, which keeps the pair near moderate inversion.
2. The load length is the shortest that meets the rules with another 5 % of
   gain on top for the estimate's error, or, if none does, the shortest that
   meets them without it.
3. The trim puts the target at the geometric middle of the predicted range,
   in 0.05 um steps and never under Magic's 2.0 um (design review DR13). A
   route load takes its share from the trim first; past the trim's room the
   search moves to a shorter load (a lower R_L) and checks the gain again, and
   when nothing closes the error names C_par, the C_L the target needs and the
   trim's least capacitance.

Headroom is printed, with every grid point below zero counted, but it does not
stop the sizer (see Headroom below).

## The default target

`veering size` on designs/mpro4/target.toml (designs/mpro4/design.toml):

| size | hand-sized cells | sizer | what sets it |
|---|---|---|---|
| pair W (L 0.15 um) | 14 um (4 x 3.5) | 13 um (4 x 3.25) | gm/ID at a_hi 13.12 at 3.25 um, 12.78 at 3.0 um, against 13 |
| load length (4 a side) | 4.75 um | 4.75 um | at 4.5 um the gain at a_hi is 3.785 against 3.861 (3.677 and 5 %) at ff, 85 C, 1.98 V |
| trim | 2.35 um | 2.6 um | 2.0 GHz in the middle of the predicted range 1.756 .. 2.268 GHz, with the drawn routes' 6.64 fF a node (below) |
| tail | 28 units of 25 uA | the same | the tail's template |

The pair is one step narrower and the trim larger. The hand-sized trim left
the ring's low rail 7.7 % under 2.0 GHz at ff, -40 C, 1.98 V and the high rail
18 % over it at ss, 85 C, 1.62 V. The centred trim balances the two, which is
what the stretch rows ring4_margin_lo and ring4_margin_hi ask. The generated
cells are the signed-off ones now: `signoff run signoff/mpro_stage.toml` on
them, with the 2.6 um trim, the balanced stage leaf and the routes' load in
the ring benches (part-by-part CI run of 2026-12-26, doc/budget.md), ended
SIGNOFF PASS, with every binding row met at the 27 points: least gain at a_hi
3.91 against 3.677, ring4 reach 1.9961 to 2.0010 GHz, least swing 900 mVpp,
and both planted faults caught (half_tail fails ring4_swing at 10 of 27
points, least 368 mVpp). Every stretch row of the stage configuration is met
but the mismatch row tail_alpha_hi_mc, which is the tail's: ring4_margin_lo
(greatest f_lo 1.759 GHz against 1.8), ring4_margin_hi (least f_hi 2.268 GHz
against 2.2) and pole_hi (2.032 GHz against 2.0), in the stage sign-off run of
2026-12-26 on the same cells.

Two sized stages came before this one on the same day. The first (load 5.0 um,
trim 2.65 um) used the kit's documented resistor spread, which put the gain at
ss, 85 C, 1.62 V 6.2 % over stage_ac; ngspice runs of the resistor replaced it.
The second (trim 2.85 um) took the ring's large-signal factors as constants and
missed ring4_margin_hi by 2 MHz; the factors' dependence on the devices' share
of C_L replaced them. Both were signed off, SIGNOFF PASS, before being
replaced.

## The routes' load

The drawn routes load every phase node, so the trim is sized last, from a
C_par that includes them. `make design` (layout/design_loop.sh) closes the
loop: it sizes, writes the netlists, draws the leaves, tiles mpro4, extracts
it with `signoff extract signoff/mpro4.toml mpro4 mpro_stage`, and measures
the routes' load with layout/route_load.py. That load, c_route_ff, is the
mean over the eight phase nets of the extracted block's load minus the ring of
extracted leaves', each capacitor weighted as it loads the node in the wanted
mode: once to a supply or the substrate, (1 - cos dtheta) times between two
phase nets dtheta apart (twice for a p-n pair, 0.29 times at 45 degrees;
design review DR22). The sizer then sizes again with it (`veering size --route`),
and the loop stops when the sizes no longer change, after at most three rounds.
The committed designs/mpro4/route.toml is the load measured on the committed
layout, and the design file records the c_route_ff it was sized with, so
`make design-check` reproduces both. `make route-closure` (in `make test`)
sizes again from the sign-off's own extraction and fails if the sizes move.

The loop also closes on frequency. The stage configuration's ring benches
(stage_ac, ring4, tail_tran, bias_tran and the f(vctl) scan) load every phase
node with c_route beside the 10 fF, from cells/route_load.inc, which `veering
netlist` writes from the design file. Once the sizes settle, the loop runs tune
on extracted mpro4 and ring4 at tt, 27 C, 1.8 V and fails unless both rails
agree within 2 % (benches/rails_match.py). The same comparison runs in
`make test` on the two sign-off runs (`make rails-match`).

| run | rounds | c_route_ff | trim | f_lo mpro4 / ring4 | f_hi mpro4 / ring4 |
|---|---|---|---|---|---|
| first loop, earlier stage leaf | 2 | 6.629 fF | 2.8 to 2.5 um | 1.380 / 1.383 GHz (-0.17 %) | 2.938 / 2.943 GHz (-0.14 %) |
| balanced stage leaf | 1 | 6.638 fF | 2.5 um | 1.406 / 1.408 GHz (-0.17 %) | 2.989 / 2.994 GHz (-0.15 %) |

(`make design`, 2026-12-26, 1 min 17 s wall for the second.) The first loop
started from the design sized for no route and moved the trim one step per
3.3 fF of route load, as C_mim = (C_L - C_par)/2 asks. The second started from
the committed route load after the stage leaf was redrawn so that its p and n
pins carry equal loads (2.5 fF less on every phase node), which the sizer's
wiring figure does not follow, so the trim stayed. The trim's room for routes
fell from 16.58 to 9.76 fF a node with the shrink, and the drawn routes take
6.3 to 7.2 fF of it.

## Checks against the benches

`make size-bench-check` (in `make test`, after the stage sign-off) holds the
design file's figures to the sign-off run of the same cells, and fails past
5 % on f0 and gain, past 15 % on the swing and past 10 % on the wiring, which it
sums from every extracted capacitor on outp and on outn in the sign-off's
netlist of the stage (tests/crosscheck/sizer_bench.py, with its own cases in
sizer_bench_test.py). On the stage sign-off run of 2026-12-26 (2.6 um trim,
balanced leaf, the routes' 6.64 fF on both sides of the comparison):

| bench | point | figure | sizer | bench | difference |
|---|---|---|---|---|---|
| stage_ac | tt, 27 C, 1.8 V | f0 at alpha 0 | 1.062 GHz | 1.078 GHz | -1.5 % |
| stage_ac | tt, 27 C, 1.8 V | f0 at a_hi | 1.034 GHz | 1.064 GHz | -2.8 % |
| stage_ac | tt, 27 C, 1.8 V | gain at alpha 0 | 3.864 | 3.771 | +2.5 % |
| stage_ac | tt, 27 C, 1.8 V | gain at a_hi | 4.777 | 4.699 | +1.7 % |
| stage_ac | ss, 85 C, 1.62 V | f0 at alpha 0 | 0.858 GHz | 0.854 GHz | +0.5 % |
| stage_ac | ss, 85 C, 1.62 V | f0 at a_hi | 0.832 GHz | 0.842 GHz | -1.1 % |
| stage_ac | ss, 85 C, 1.62 V | gain at alpha 0 | 4.092 | 3.951 | +3.6 % |
| stage_ac | ss, 85 C, 1.62 V | gain at a_hi | 5.099 | 4.964 | +2.7 % |
| ring4 | tt, 27 C, 1.8 V | swing at the lock | 981 mVpp | 1094 mVpp | -10.3 % |
| extraction | outp and outn | wiring (mean) | 14.1 fF | 14.2 fF | -1.0 % |

The sizer's wiring was the hand-sized stage's 16.4 fF until the stage leaf
was redrawn with equal loads on its p and n pins; the check then failed at
+16 % (14.1 fF extracted), and the sizer took the balanced leaf's figure.

ring4 runs on mpro_bias instead of the bench's ideal sources, which is why its
swing lies 10.3 % over the sizer's, inside the check's 15 %. The stage_ac and
wiring figures do not depend on the bias.

Over the whole grid, the predicted rails against ring4 in the stage sign-off run
of 2026-12-25 (2.8 um trim, earlier leaf, no route load):

| corner | temp (C) | vdd (V) | f_lo sizer | f_lo ring4 | f_hi sizer | f_hi ring4 | swing sizer (mVpp) | swing ring4 (mVpp) |
|---|---|---|---|---|---|---|---|---|
| tt | 27 | 1.8 | 1.351 | 1.362 | 2.816 | 2.868 | 980 | 1016 |
| ss | -40 | 1.62 | 1.181 | 1.200 | 2.448 | 2.456 | 966 | 908 |
| ss | 85 | 1.62 | 1.085 | 1.077 | 2.255 | 2.221 | 1002 | 898 |
| ff | -40 | 1.98 | 1.760 | 1.733 | 3.633 | 3.731 | 929 | 1120 |

Over all 27 points the sizer's f_lo is -3.1 to +4.9 % off ring4, its f_hi -5.2
to +4.4 % and its swing -17.1 to +11.7 %. The predicted range over the grid,
1.760 .. 2.255 GHz, is 1.6 and 1.5 % above the ring's 1.733 .. 2.221 GHz. The
swing is checked at one point only; elsewhere the tail's own current, which the
sizer takes as 0.70 mA, moves it (see Headroom).

## Crossings

The sized cells also ran once, outside CI, at the crossings of the passives
against the transistors (`signoff run signoff/mpro_stage_crossings.toml`, ss with
resistors and capacitors low and ff with both high, each at -40, 27 and 85 C and
1.62, 1.8 and 1.98 V, and tt; 2026-12-25, 6 min 15 s wall): SIGNOFF PASS, every
binding row met. The least gain at a_hi is 3.93 (ss with RC low, 85 C, 1.98 V)
against 3.677, reach is 1.9969 .. 2.0013 GHz, the least swing 941 mVpp, the
greatest tail_settle_ns 3.95 ns, and both tuning margins hold (greatest f_lo
1.700 GHz, least f_hi 2.406 GHz).

## Headroom

By the plan's rule the pairs' source at the crossing (both devices at I_T/2,
gates at the output common mode) must leave the tail unit its VDSAT and 50 mV.
For these cells the rule fails at 7 grid points (tt and ss at 1.62 V, and ss,
85 C, 1.8 V), least -0.177 V at ss, 85 C, 1.62 V: the tail unit (W 2 L 0.5 at
25 uA, VDSAT about 0.2 to 0.3 V by 2/(gm/ID)) needs more than the pair leaves.
ring4 now prints the source node of stage 0 over the last 4 ns and its tail
current at the lock point: at 1.62 V the source dips to 0.25 to 0.38 V and the
tail gives 616 to 665 uA against its 0.70 mA, while at 1.98 V it gives 663 to
703 uA (sign-off run of 2026-12-25, ring4's sm_min_v, sm_avg_v and itail_ua).
The binding rows hold at every point, so the tail's compression at 1.62 V
costs current but no row. The fix would be a wider tail unit, which the
settling study traded away; it is listed in signoff/pending. With mpro_bias
in ring4 the tail gives 611 to 703 uA at 1.62 V (stage sign-off run of
2026-12-25 with mpro_bias).

## A second target: 1.6 GHz

designs/mpro4_1g6/ was sized, netlisted and laid out with the same tools
(`veering size designs/mpro4_1g6/target.toml`, `veering netlist
designs/mpro4_1g6/design.toml`, `make layout
DESIGN_FILE=designs/mpro4_1g6/design.toml PARAMS=build/mpro4_1g6/params.tcl
GDS_DIR=build/mpro4_1g6/gds`), and `veering limits` wrote
signoff/mpro4_1g6.limits.toml from the locked file with every GHz row moved by
0.8 (reach 1.592 .. 1.608 GHz, margins 1.44 and 1.76 GHz), never mpro4's rows.
The sizer keeps the devices and the load and grows the trim to 3.85 um.

The stage configuration's benches ran on it once, outside CI, with
`signoff run signoff/mpro4_1g6_stage.toml` (its rows moved to 1.6 GHz; tail_tran
left out because its lock table holds mpro4's lock points): SIGNOFF PASS
(2026-12-25, 7 min 51 s wall), all 12 binding rows met at the 27 points, and
every stretch row but the tail's mismatch row met.

| figure | sizer | study run | difference |
|---|---|---|---|
| trim | 3.85 um | | |
| f0 at alpha 0, tt, 27 C, 1.8 V | 0.872 GHz | 0.869 GHz (stage_ac) | +0.3 % |
| gain at a_hi, ss, 85 C, 1.62 V | 5.099 | 4.964 (stage_ac) | +2.7 % |
| greatest f_lo over the grid | 1.415 GHz | 1.382 GHz (ring4, ff, -40 C, 1.98 V) | +2.4 % |
| least f_hi over the grid | 1.820 GHz | 1.781 GHz (ring4, ss, 85 C, 1.62 V) | +2.2 % |
| swing at tt, 27 C, 1.8 V | 1007 mVpp | 992 mVpp (ring4) | +1.5 % |
| wiring of an output | 16.4 fF | 17.8 fF (extraction) | -7.9 % |
| reach | 1.6 GHz at every point | 27 of 27 inside 1.592 .. 1.608 GHz | |

Every check of `sizer_bench.py` passes on the study's run too. The first
version of the study (trim 4.05 um, sized with the constant factors) came in 7
to 10 % under its predicted rails and missed ring4_margin_hi (1.705 against
1.76 GHz); that miss, with the second mpro4 stage's, is what moved the sizer to
factors that follow the devices' share of C_L. Note that both the study's
first run and mpro4's are inside that fit, so the figures above are the first
runs of the factors on cells they were not fitted on. The larger trim also
brings more wiring onto the outputs (17.8 fF against the 16.4 fF the sizer
holds), inside the check's 10 %.

## Run time

`make bench-design` runs `veering size` and `veering netlist` on the default
target five times: 609 ms a run (2026-12-25, on this 8-core machine, while
nothing else ran), against the plan's one minute for size, netlist and tile
with Magic. The sizer tries the 33 load lengths at one tail size, and for each
it bisects the trim in 30 steps over the 27 grid points.
