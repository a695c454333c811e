# Review table

Each finding of the design review of the plan ("veering: design review of the
plan", its table), and each case of the second review of the plan (the issue
"Cases from a second review of the plan"), with the test or run that shows it
and its result now. A figure names the run that made it; "not built yet" names
the step of the plan's order of work (architecture, section 17) that builds it.

## Design review findings

| ID | what is guarded | test or run | result now |
|---|---|---|---|
| DR1 | alpha bounded by construction: a_lo at vctl = 0, a_hi at vctl = vdd, monotonic | rows tail_alpha_lo, tail_alpha_hi, tail_monotonic of signoff/mpro_stage.toml (bench tail_dc on the extracted mpro_tail, 3 corners x 3 temperatures x 3 supplies); ring4 rail runs f_lo_ghz, f_hi_ghz | met (sign-off run of 2026-12-25 with the repaired tail): alpha at vctl = 0 at most 8.7e-5, at vctl = vdd 0.4816 to 0.5139 (a_hi 0.5), monotonic at all 27 points; every ring4 rail run oscillates (f_lo 1.165 to 1.857 GHz, f_hi 2.360 to 3.956 GHz) |
| DR2 | differential trim sized (C_L - C_par)/2 | hand sizing in "mpro_stage and mpro_tail: hand sizing and measured figures", section 7 against stage_ac's f0 on the extracted stage; the sizer's test is not built yet (step 4) | hand check at tt: C_L 100.5 fF from stage_ac's f0 of 1.114 GHz, C_par 74.9 fF after the trim's 2 x 12.8 fF, against 73 fF in a hand count (3 %); the sizer's 5 % test is not built yet |
| DR3 | gain at every process and temperature, worst ss/85 C; headroom at 1.62 V, ss, -40 C | rows gain_a0, gain_a20, gain_ahi (stage_ac, 27 points, at least 1.3 A_min); row tail_current and ring4 at 1.62 V, -40 C of every corner | met: least gain at a_hi = 14/28 is 3.96 against 3.677, at ff, 85 C (the resistor's low corner, not ss, 85 C, is the worst); tail_current within 4.4 %; ring4 at 1.62 V, -40 C locks at every corner |
| DR4 | swing sized from the tanh estimate, 480 mVpp at the point with the highest alpha | row ring4_swing (at least 480 mVpp at 27 points); estimate against ring4 at one point in "mpro_stage and mpro_tail: hand sizing and measured figures", section 4 | met: least ring4 swing 971 mVpp (ss, 85 C, 1.62 V) against 480; the tanh estimate is 19 % above ring4 at tt (same document, section 4), outside the plan's 15 %: listed with the sizer (veering:sizer) |
| DR5 | mode classifier measures both amplitudes before calling a ring dead | not built yet: the mode classifier (step 5); listed as veering:mode_classifier | not built yet |
| DR6 | cut_res plants a real cut: erases a strip after the generator; its build fails on the clamp or an unchanged GDS | fault cut_res of signoff/mpro_stage.toml (fails = "lvs"), build tests/faults/cut_res_build.sh | met: cut_res fails lvs (XRP0 W=1.05 in the layout against 1.4 in the schematic, three units left of four); the build script refuses a clamp message or an unchanged GDS (its failure paths were run once in scratch copies, not in a test) |
| DR7 | common-mode kick pulls the outputs down, 1.5 mA for 300 ps, proven on a marginal fixture | not built yet: startup bench (step 5); listed as mpro4:spec:startup | not built yet |
| DR8 | 100 CPU-minutes of ngspice for the whole sign-off; counts and ms per time point | "Simulation budget" (ring4, the first extracted ring); .ci/run wall time in the closing note | ring4: 27 points x 1 sample x at most 5 transients x 10 ns, 3.5 ms a time point on the extracted ring ("Simulation budget"); the whole stage sign-off took 5 min 56 s wall on 8 cores |
| DR9 | mpro_tail has a netlist, a layout script and a tiler slot | cells/mpro_tail.spice and layout/mpro_tail.tcl pass lvs in signoff/mpro_stage.toml; the tiler slot and mpro4's lvs are not built yet (step 6) | mpro_tail: lvs passes (14 devices, 7 ports); the tiler slot and mpro4's lvs are not built yet |
| DR10 | the search converges within 5 transients; a steering slope that makes the 1 % window wide | ring4's search (at most 5 transients, n_tran printed) at 27 points; the fixture tests of the deck (tests/benches/ring4_test.py); tail_dc prints vctl_a10 and vctl_a90 | met: every ring4 point locks within 1.99 .. 2.01 GHz in 4 or 5 transients (n_tran); 12 of 12 fixture cases of the deck pass; alpha spans 10 % to 90 % over 0.31 V of vctl at tt (about 4 GHz/V), steeper than the plan's 1 GHz/V: the repaired tail has no degeneration resistor, whose drop took the pair's headroom at 1.62 V ("mpro_stage and mpro_tail: hand sizing and measured figures", section 9) |
| DR11 | R_L from long resistor units | loads of four res_high_po_0p35 units of l = 4.75 um in parallel per side (cells/mpro_stage.spice); ring4_reach at ss and ff; the sizer's test on the spread is not built yet (step 4) | met for this stage: ring4_reach holds at ss and ff at every temperature and supply; the sizer's test of the spread is not built yet |
| DR18 | the tail's split and current settle within 5 ns of a supply ramp with vtail stepped | bench tail_tran (benches/tail_tran.sp): four extracted stage and tail pairs, 1 ns ramp from all nodes at 0, vctl at 0, at the ring4 lock vctl and at vdd; row tail_settle_ns (at most 5 ns) of signoff/mpro_stage.toml at 27 points; deck tests tests/benches/tail_tran_test.py | held, then fixed: the first tail never settled within the 20 ns run at the three schematic points tried (19 ns, the run's length). The repaired tail (lvt steered groups, six steering units, 1:1 PMOS W 13.5 L 0.9, no degeneration, a_hi 14/28) settles in 2.56 to 4.32 ns at the 27 points (sign-off run of 2026-12-25); 28 of 28 deck cases pass |

## Second review of the plan

| case | what it found | what was run | result and action |
|---|---|---|---|
| 1 | the steering pair stacked under the stage pairs has no headroom at 1.62 V, ss, -40 C | benches/review/stacked_tail.sp (`make review-stacked-tail`): the plan's stacked tail with sm and sf held at 0.40 V | held: total tail current 494 uA at vctl = 0 and 572 uA at 1.6 V against 600 uA (17.6 % short), alpha 0.33 of 0.417 at 1.6 V. Fixed: the steering pair moved beside the stage (PMOS mirrors into the steered units' diodes); sm and sf see one unit device each. Kept as rows tail_current, tail_alpha_hi and ring4 at 1.62 V, -40 C of signoff/mpro_stage.toml |
| 2 | the start-up bench does not set vctl, so it can pass at the easiest setting only | nothing yet: the startup bench is not built (step 5) | not built yet: the rule (startup at the grid point's 2.0 GHz vctl and again at vctl = vdd, diff_mode = 1 only if both pass) stands in signoff/pending as veering:startup_vctl |
| 3 | sign-off tests 2.0 GHz whatever target the user asked for | nothing yet: the sizer and the tune bench are not built (steps 4 and 5) | not built yet: the rule (a target other than 2.0 GHz gets its own block specification and tune bench, same relative window and other limits; the mpro4 result is never shown as sign-off for it) stands in signoff/pending as veering:target_spec |
