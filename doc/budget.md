# Simulation budget

The plan's budgets (architecture, section 15): 100 CPU-minutes of ngspice for a
whole `signoff run signoff/mpro4.toml`, faults included; one tune run at most
5 transients of 10 ns; .ci/run within 60 min on 8 cores and 120 min on 2.
This table is renewed whenever a bench or the layout changes. The stage
configuration's benches and the tune and startup benches exist; spacing, noise
and alpha are not built (signoff/pending). Since the tiler, mpro4's rows run on
the extracted block.

## Runs per bench (signoff/mpro_stage.toml)

| bench | points | samples | transients a run | ns a transient | other analyses |
|---|---|---|---|---|---|
| stage_ac | 27 (3 corners x 3 temperatures x 3 supplies) | 1 | 0 | - | 3 AC sweeps, 1 MHz .. 100 GHz |
| tail_dc | 27, and tt for the mismatch row | 1, and 40 at tt | 0 | - | 1 DC sweep of vctl, 10 mV steps |
| tail_tran | 27 | 1 | 3 (vctl 0, lock, vdd) | 20, step at most 5 ps | 1 operating point |
| ring4 | 27 | 1 | at most 5 (3 to 5 in the last run) | 10, step at most 5 ps | 1 DC sweep of vctl |
| bias_tran | 27 | 1 | 3 (vctl 0, lock, vdd) | 20, step at most 5 ps | 1 operating point |
| bias_noise | 27 | 1 | 0 | - | 1 noise sweep, 1 kHz .. 1 GHz |
| fault half_tail | 27 (ring4_swing only) | 1 | at most 5 | 10 | as ring4 |
| fault cut_res | - | - | - | - | Magic and netgen only |

## Runs per bench (signoff/mpro4.toml and signoff/mpro4_cells.toml)

| bench | points | samples | transients a run | ns a transient | other analyses |
|---|---|---|---|---|---|
| tune | 27 | 1 | at most 5: the two rails, the seed and two search steps; 2 where 2.000 GHz lies outside the rails | 10, step at most 5 ps | 1 operating point |
| startup | 2 (ss, 1.62 V, -40 and 85 C) | 40 | 2 (the lock vctl and vdd), each from power-up with the kick at 20 ns | 25.3, step at most 10 ps | 2 operating points |
| fault forward_open | - | - | - | - | Magic and netgen only, after `make layout` in signoff's copy |
| fault forward_open_reach | 1 (tt, 27 C, 1.8 V, the row reach_2g_tt) | 1 | at most 5 | 10 | as tune |
| fault half_tail | 2 (ss, 1.62 V, -40 and 85 C, the row swing_ss_1v62) | 1 | at most 5 | 10 | as tune, after `make -B layout` in signoff's copy |
| fault cut_res | - | - | - | - | Magic and netgen only, after the stage leaf and `make layout` in signoff's copy |

The two rows reach_2g_tt and swing_ss_1v62 hold the locked reach and swing rows at
the points where the faults are judged (design review DR21), and their points
are among the grid's tune runs.

## Outside the benches

| run | points | transients | ns a transient | figure |
|---|---|---|---|---|
| macromodel (`make test-macromodel`) | 11 alphas | 15 a point, 165 in all | 32, fixed step 2 ps | about 20 s on one thread (run of 2026-12-25) |
| fault h3_sign (`make test-model` in signoff's copy) | - | as the macromodel | - | 29 s for the faults check of `signoff run signoff/mpro4.toml`, 2026-12-25 |
| gm/ID tables (`make gmid`) | 9 corners and temperatures x 5 lengths | 45 DC runs | - | 35.5 s wall on 8 workers, 257 CPU-s (2026-12-25) |
| sizer and netlister (`make bench-design`) | 27 grid points | none | - | 609 ms a run (2026-12-25) |

## Measured

| what | figure | run |
|---|---|---|
| ms per time point, ring of four extracted stage and tail pairs with the extracted mpro_bias | 3.54 ms (21.33 s of transient analysis over 6027 time points, 3 transients) | ngspice with `rusage all` added on signoff's tune deck for tt, 27 C, 1.8 V of `make tune-extracted` (build/signoff/tune_extracted/spec/tune/tt_temp_27_vdd_1.8/run.sp), 2026-12-25, on an idle machine |
| tune on the ring of extracted leaf cells, 27 points | 81 transients (3 a point), 84 s wall on 8 cores, 9.2 CPU-minutes | `make tune-extracted`, 2026-12-25 |
| tune on the schematic, 27 points | 102 transients (2 at the ten points whose f_lo is above 2.000 GHz, 5 elsewhere), 52 s wall on 3 cores, 1.8 CPU-minutes | `make tune-schematic`, 2026-12-25 |
| whole mpro4 sign-off on the extracted block, faults included | 4 min 44 s wall on 8 cores, 32.4 CPU-minutes (spec 224 s, faults 60 s) | the part-by-part run below, 2026-12-26 (SIGNOFF OPEN: only the small leaves' lvs on signoff/pending) |
| the same on the first drawn block, before the faults were held to their points | 7 min 13 s wall, 40.4 CPU-minutes (spec 254 s, faults 178 s) | part-by-part run of 2026-12-25 |
| tune on extracted mpro4, 27 points, seeded from its own runs | 81 transients (3 a point), 81 s wall on 8 cores, 9.2 CPU-minutes | `signoff sim signoff/mpro4.toml tune`, 2026-12-26 |
| `make design`, one round and the rails comparison | 1 min 7 s wall, 1.1 CPU-minutes | `time make design`, 2026-12-26 |
| mpro4 at the crossings (`make crossings`) | 4 min 44 s wall, 34.3 CPU-minutes | 2026-12-26 |
| `make layout` from no GDS (nine Magic leaves and `veering tile`) | 13.7 s wall, 9.4 s CPU | `time make layout GDS_DIR=build/bench_layout`, 2026-12-25 |
| whole stage sign-off with mpro_bias, faults included | 13 min 5 s wall, 73.5 CPU-minutes (spec 476 s, faults 308 s) | `time signoff run signoff/mpro_stage.toml`, 2026-12-25 (SIGNOFF PASS) |
| time points of one ring4 run | 10045 (5 transients of 2009) | ngspice on signoff's deck for tt, 27 C, 1.8 V (build/signoff/mpro_stage/spec/ring4/tt_temp_27_vdd_1.8/run.sp), with `rusage all` added, first extracted layout of 2026-12-25 |
| ngspice analysis time of that run | 35.1 s | same |
| ms per time point, extracted ring of four stage and tail pairs | 3.5 ms | same: 35.1 s / 10045 |
| ring4, all 27 points | about 16 CPU-minutes (27 x 36 s) | estimate from the figures above |
| whole stage sign-off of the sized cells, faults included | 14 min 18 s wall | `time signoff run signoff/mpro_stage.toml`, 2026-12-25, sharing the 8 cores with the 1.6 GHz study's run (SIGNOFF PASS; spec 594 s, faults 263 s) |
| the 1.6 GHz study's stage configuration, no faults | 7 min 51 s wall | `time signoff run signoff/mpro4_1g6_stage.toml`, the same day and machine (SIGNOFF PASS) |
| whole stage sign-off of the hand-sized cells, faults included | 11 min 40 s wall on 8 cores, 406 MB peak | `/usr/bin/time -v signoff run signoff/mpro_stage.toml`, 2026-12-25, with the repaired tail and the tail_tran bench (SIGNOFF PASS) |
| spec check alone | 394 s wall | the same run's spec line |
| faults check | 305 s wall | the same run's faults line |
| the first tail's whole stage sign-off | 5 min 56 s wall (spec 138 s, faults 217 s) | the same command before the repair, without tail_tran |

The ms per time point was measured on the layout before the last change of
the trim (2.0 um MIM; the signed-off one is 2.35 um); the netlist differs in
one capacitor's value only.

## The startup bench

| netlist | runs | transients | CPU time | run |
|---|---|---|---|---|
| schematic | 40 samples x 2 temperatures | 160 of 25.3 ns (2 a sample), about 2560 time points each | 3.4 CPU-minutes, 30 s wall on 8 cores | `make startup-schematic`, 2026-12-25 |
| ring of extracted leaf cells | 40 samples x 2 temperatures | 160 of 25.3 ns | 22.6 CPU-minutes (8.5 s a transient, about 3.3 ms a time point with the operating points and the post script), 4 min 9 s wall on 8 cores | `make startup-extracted`, 2026-12-25 |

The plan's estimate for the start-up row was 160 transients of 31 ns and about
59 CPU-minutes on the extracted ring. With the 5 ns after the kick and the
10 ps step ceiling of design review DR21, the ring of extracted leaf cells
takes 22.6. On extracted mpro4, with its routes, the row runs inside the whole
mpro4 sign-off above.

## CI, part by part

Each part of `make test` was timed on its own with `/usr/bin/time`, in the
order `make test` runs them, on a clean clone with an empty HOME on this
8-core machine (commit 459ffc6, 2026-12-26). CPU time is user plus system of
the part and its children.

| part | wall (s) | CPU (min) |
|---|---|---|
| `make test-model` (cargo build and tests, numpy cross-check, macromodel) | 53 | 2.8 |
| `make design-check` | 0.7 | 0.0 |
| `make layout` (nine Magic leaves and `veering tile`) | 7.3 | 0.1 |
| `make test-layout` | 100 | 2.4 |
| `make test-benches` (startup_test among them) | 251 | 10.3 |
| `make route-check` | 0.7 | 0.0 |
| `signoff run signoff/mpro_stage.toml` | 623 | 65.2 |
| ring4-lock-check, size-bench-check | 0.4 | 0.0 |
| `signoff run signoff/mpro4.toml` (tune and startup on extracted mpro4, h3_sign, forward_open, forward_open_reach, cut_res, half_tail) | 284 | 32.4 |
| tune-seed-check, rails-match, startup-check, route-cap, phase-loads, route-closure | 4.2 | 0.1 |
| total | 1328 | 113.3 |

CI needs about 113 CPU-minutes, under the 180 of the budget. On a 2-core
machine the parallel parts take at least half their CPU time, about 57
minutes, and the serial ones (Magic's layout tests, the cargo build) a few
minutes more, so CI ends inside its 120 minutes. The mpro4 sign-off, faults
included, takes 32.4 CPU-minutes against its budget of 100. It fell from 40.4
when forward_open's reach entry moved from the whole grid to its one point,
although cut_res and half_tail joined it; its tune runs now take three
transients a point, because every seed comes from the block's own last run.
