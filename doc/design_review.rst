Review table
============

The findings come from "veering: design review of the plan" (its first table
and its sections "Review of the changed plan" and "Review of the tiler, the
route loop and the start-up bench") and from the cases of the issue
"Cases from a second review of the plan", and, in the last table, gaps
found after the reviews. Every finding and case has a row below with the failing case,
its severity, the fix or the reason for none, the test or run that covers it
and its result now. A figure names the run that made it. "Not built yet"
names the step of the plan's order of work ("veering: architecture",
section 17) that builds the part, and the part's row in signoff/pending.

Severity follows the kind of failure the review named and what it would do
to the block:

- high: a binding row fails, or a binding check would pass a ring that fails
- medium: a check fails without passing a bad ring, or a stretch row would pass wrongly
- low: a bad input gives a result that looks valid, with no effect on a valid design

Design review of the plan
-------------------------

The first round read the requirements, the plan, the locked specification and
the paper before any work. Its figures are hand estimates unless the row says
it ran something.

.. list-table::
   :header-rows: 1
   :widths: 6 26 14 18 18 26

   * - ID
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
     - Result now
   * - DR1
     - A plain vctl/vref steering pair carries alpha from 0 to about 1, where
       the ring cannot oscillate (paper, eq. 10). At tt, vctl = vdd gives alpha
       near 0.99 and A_min near 140, so the top rail is dead, the search has no
       bracket and reach_2g fails at 27 of 27 points.
     - high (all three passes): the binding row fails at every point.
     - alpha bounded by construction: a_lo at vctl = 0, a_hi at vctl = vdd,
       monotonic
     - rows tail_alpha_lo, tail_alpha_hi, tail_monotonic of
       signoff/mpro_stage.toml (bench tail_dc on the extracted mpro_tail,
       3 corners x 3 temperatures x 3 supplies); ring4 rail runs f_lo_ghz,
       f_hi_ghz
     - met (sign-off run of 2026-12-25 with the repaired tail): alpha at
       vctl = 0 at most 8.7e-5, at vctl = vdd 0.4816 to 0.5139 (a_hi 0.5),
       monotonic at all 27 points. Every ring4 rail run oscillates (f_lo 1.165
       to 1.857 GHz, f_hi 2.360 to 3.956 GHz).
   * - DR2
     - The pole trim is drawn between outp and outn but was sized as
       C_L - C_par, as if to ground, so each node sees twice it. With C_L
       400 fF and C_par 250 fF, f0 is 0.905 GHz instead of 1.245 GHz and
       2.0 GHz is out of reach at tt.
     - high (all three passes): reach_2g fails at tt.
     - differential trim sized (C_L - C_par)/2
     - the sizer sizes the trim as (C_L - C_par)/2 from its own C_par
       (src/size.rs); ``make size-bench-check`` holds its f0 to stage_ac on
       the same extracted cells at tt, 27 C, 1.8 V and ss, 85 C, 1.62 V
       within 5 %, and its wiring share of C_par to the extracted outputs
       within 10 %
     - met: on the stage sized for the drawn routes (trim 2.6 um, balanced
       p and n pins) the sizer's f0 is -2.8 to +0.5 % off stage_ac at both
       points, with the routes' 6.64 fF on both sides, and its 14.1 fF of
       wiring is 1.0 % under the extraction's (``make size-bench-check`` on
       the stage sign-off run of 2026-12-26, "The sizer and the netlister",
       section Checks against the benches). The wiring figure had been the
       hand-sized stage's 16.4 fF, which the check failed at +16 % once the
       stage leaf was balanced; the sizer now holds the balanced leaf's.
       On the 1.6 GHz study's cells f0 is within 2.2 % and the wiring 7.9 %
       under the extraction (2026-12-25, earlier leaf).
   * - DR3
     - Gain was checked at ss cold and headroom from 27 C tables. With a fixed
       tail current gm/ID falls about 30 % from -40 to 85 C, so at ss, 85 C the
       gain is about 2.5 against an A_min of about 2.4 at the alpha needed, and
       swing and start-up fail.
     - high (limits, ordinary, budgets): the binding swing and startup rows
       fail at ss, 85 C.
     - gain at every process and temperature, worst ss/85 C; headroom at
       1.62 V, ss, -40 C
     - rows gain_a0, gain_a20, gain_ahi (stage_ac, 27 points, at least
       1.3 A_min); row tail_current and ring4 at 1.62 V, -40 C of every corner
     - met: least gain at a_hi = 14/28 is 3.96 against 3.677, at ff, 85 C (the
       resistor's low corner, not ss, 85 C, is the worst). tail_current within
       4.4 %. ring4 at 1.62 V, -40 C locks at every corner. The gm/ID tables
       now carry -40, 27 and 85 C and VSB to 0.9 V at tt, ss and ff
       (tables/, ``make gmid``); at a fixed gm/ID of 10 /V the device carries
       about a third less current at 85 C than at -40 C ("gm/ID tables and
       gamma", section Tables). The sizer that reads them is not built yet
       (step 4, veering:sizer).
   * - DR4
     - Swing was sized as 2 I_T R_L, but the ring runs above the stage pole,
       where the swing is at most 2 V_sw tanh(pi/(2x)). V_sw 0.30 V gives
       386 mVpp at tt, below the 400 mVpp row. The review's run (schematic
       ring, ideal tails and R, tt, I_T R_L 0.5 V) gave 0.76 Vpp at alpha 0,
       0.48 at 0.3 and 0.36 at 0.4.
     - high (ordinary, budgets): the binding swing row fails at tt.
     - swing sized from the tanh estimate, 480 mVpp at the point with the
       highest alpha
     - row ring4_swing (at least 480 mVpp at 27 points); estimate against ring4
       at one point in "mpro_stage and mpro_tail: hand sizing and measured
       figures", section 4
     - met: ring4's least swing is above 480 mVpp at every point of the
       stage sign-off. The sizer's estimate takes R_L in parallel with the
       pairs' output resistance instead of R_L alone (19 % high at tt), and
       ``make size-bench-check`` holds it to ring4 at tt, 27 C, 1.8 V within
       15 %: 3.5 % under in the run of 2026-12-25; over the 27 points it is
       -17.1 to +11.7 % ("The sizer and the netlister", section Checks against
       the benches).
   * - DR5
     - The classifier tested "dead" (differential swing under 100 mV) before
       common mode, so a pure common-mode oscillation (differential 0, common
       mode 300 mVpp) was called dead.
     - medium (limits): the classifier's own test fails and the wrong mode is
       reported. diff_mode is 0 either way.
     - mode classifier measures both amplitudes before calling a ring dead
     - ``veering measure mode``'s unit tests (src/mode.rs): differential 0
       with 300 mVpp of common mode, each threshold just inside and just
       past; the common-mode fixtures of tests/benches/startup_test.py
     - met: the DR5 case is common-mode, and so are all 33 common-mode
       fixture runs (five loop gains and three seeds, with the differential
       loop under and over its threshold, and a slow common-mode ring at three
       seeds). The slow ring was called dead at two seeds until the classifier
       counted its cycles on the common mode (doc/ring.md, section Fixtures)
   * - DR6
     - Magic's generator clamps res_high_po_0p35 to w = 0.35 um, so a patch
       asking for 0.30 um draws the same GDS, cut_res plants nothing and the
       faults check fails.
     - medium (limits): the faults check fails, and no ring is passed by it.
     - cut_res plants a real cut: erases a strip after the generator; its
       build fails on the clamp or an unchanged GDS
     - fault cut_res of signoff/mpro_stage.toml (fails = "lvs"), build
       tests/faults/cut_res_build.sh
     - met: cut_res fails lvs (XRP0 W=1.05 in the layout against 1.4 in the
       schematic, three units left of four). The build script refuses an
       unchanged GDS (that failure path was run once in a scratch copy, not in
       a test), and the layout rule itself refuses a clamp message (DR13).
   * - DR7
     - The common-mode kick pushed the outputs up (200 uA into the pins), the
       safe direction, and its 40 fC moved them only 0.05 to 0.2 V. Tail
       triode, which causes common-mode oscillation (paper, section III.2),
       needs them pulled down.
     - high (ordinary): the binding startup row would pass a ring whose
       common-mode loop can take over.
     - common-mode kick pulls the outputs down, 1.5 mA for 300 ps, proven on a
       marginal fixture
     - benches/startup.sp draws 1.5 mA out of every phase pin from 20.0 to
       20.3 ns; the marginal fixture of tests/benches/startup_test.py with
       the deck's kick, with the kick reversed and with 0.2 mA
     - met: the marginal ring flips into common mode after the deck's kick at
       three seeds and stays wanted with the kick reversed or at 0.2 mA. It
       needs about 0.35 mA to flip (development runs). mpro4 itself comes back
       after the kick in all 160 runs on the schematic and on the ring of
       extracted leaf cells (doc/ring.md)
   * - DR8
     - About 200 runs and 9 us of simulated time at 2 to 4 ms a point is 220 to
       420 CPU-minutes, that is 28 to 52 min on 8 cores and 110 to 210 min on
       2, past CI's 120 min.
     - high (budgets): CI would not finish on a 2-core machine.
     - 100 CPU-minutes of ngspice for the whole sign-off; counts and ms per
       time point
     - "Simulation budget" (ring4, the first extracted ring); .ci/run wall time
       in the closing note
     - ring4: 27 points x 1 sample x at most 5 transients x 10 ns, 3.5 ms a
       time point on the extracted ring ("Simulation budget"). The whole stage
       sign-off took 5 min 56 s wall on 8 cores.
   * - DR9
     - mpro_tail had no netlist, layout script or tiler slot, so mpro4's layout
       would have no tails and fail LVS.
     - high (ordinary): mpro4's lvs fails.
     - mpro_tail has a netlist, a layout script and a tiler slot
     - cells/mpro_tail.spice and layout/mpro_tail.tcl pass lvs in
       signoff/mpro_stage.toml. The tiler slot and mpro4's lvs are not built
       yet (step 6).
     - mpro_tail: lvs passes (14 devices, 7 ports). The tiler places four
       tails (XT0 to XT3) beside their stages, and mpro4's lvs passes on the
       drawn block (``signoff run signoff/mpro4.toml``, 2026-12-25; doc/tiler.md).
   * - DR10
     - With alpha moving over 0.2 V of vctl the slope is 10 to 20 GHz/V, so the
       1 % window is about 1 mV either side and four bisections still reach
       110 mV. The spacing bench at vctl = vdd/2 landed at an arbitrary alpha.
     - high (ordinary, budgets): the search cannot lock within 5 transients,
       so reach_2g fails.
     - the search converges within 5 transients; a steering slope that makes
       the 1 % window wide
     - ring4's search (at most 5 transients, n_tran printed) at 27 points; the
       deck tests on stand-in cells (tests/benches/ring4_test.py), including
       the search's 0.2 % stop just past and just inside; tail_dc prints
       vctl_a10 and vctl_a90
     - met: every ring4 point locks within 1.99 .. 2.01 GHz in 4 or 5
       transients (n_tran), and 16 of 16 deck cases pass. Alpha
       spans 10 % to 90 % over 0.31 V of vctl at tt (about 4 GHz/V), steeper
       than the plan's 1 GHz/V, because the repaired tail has no degeneration
       resistor, whose drop took the pair's headroom at 1.62 V ("mpro_stage
       and mpro_tail: hand sizing and measured figures", section 9).
   * - DR11
     - res_high_po_0p35 spreads about 32 % either way in 0.5 um units but 16 %
       in long units. With short units the f0 spread (about 2.3) exceeds the
       tuning range x(0.45)/x(0) = 2.16.
     - high (budgets): reach_2g fails at ss or ff.
     - R_L from long resistor units
     - loads of four res_high_po_0p35 units of l = 4.75 um in parallel per side
       (cells/mpro_stage.spice, written by the sizer); ring4_reach at ss and
       ff; the sizer's rails at every grid point against ring4
     - met: ring4_reach holds at every point. The sizer models the long
       units' spread from ngspice runs of the kit's resistor (body +10.1 /
       -11.8 %, heads +10.0 / -10.8 %) and predicts the rails within -3.1 to
       +4.9 % (f_lo) and -5.2 to +4.4 % (f_hi) of ring4 over the 27 points
       (stage sign-off run of 2026-12-25).

Review of the changed plan
--------------------------

The second round read the parts that changed (the tail's steering beside the
stage) and the next steps (mpro_bias, the ring, its tune and start-up
benches, the tiler's routes). DR12 and DR18 were run as schematic transients
(ss, -40 C, 1.62 V, the signed-off cells, vctl 1.34 V), and the other
figures of this round are hand estimates.

.. list-table::
   :header-rows: 1
   :widths: 6 26 14 18 18 26

   * - ID
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
     - Result now
   * - DR12
     - vtail carries 64 unit gates (about 1.5 pF). Fed by a 25 uA unit diode
       after a 1 ns supply ramp, the first tail carries 2 % of its current at
       20 ns and 95 % only at 46 ns, so no sample can be in the wanted mode at
       20 ns.
     - high (limits, mode change): the binding startup row fails for every
       sample.
     - mpro_bias settles vtail and vref within 3 ns, inside a start-up budget
       of 20 ns (architecture, section 1). An 8-unit vtail diode at 200 uA
       settled vtail by 10 ns in the same run.
     - a power-up transient of mpro_bias with four tails at ss, -40 C, 1.62 V,
       printing the settling time; then startup on the schematic ring
     - fixed for mpro_bias, open for startup: the bench bias_tran
       (benches/bias_tran.sp) powers mpro_bias up with the four extracted
       stage and tail pairs as load at vctl 0, the ring4 lock vctl and vdd,
       and the rows bias_vtail_settle and bias_vref_settle of
       signoff/mpro_stage.toml hold vtail within 2 % and vref within 5 mV
       from 3 ns after the ramp at the 27 grid points: at most 2.73 and
       2.72 ns (stage sign-off run of 2026-12-25, "mpro_bias"). The deck's
       tests (tests/benches/bias_tran_test.py) put each band just inside and
       just past its edge. The startup bench is not built yet (step 5,
       mpro4:spec:startup). The tails' own share of the budget is DR18.
   * - DR13
     - Magic clamps cap_mim_m3_1 to 2.00 x 2.00 um, so the 2.35 um trim can
       absorb only 6.6 fF of route a node, not 25.6 fF. 8 fF of route would
       leave f_hi near 1.99 GHz at ss, 85 C, 1.62 V.
     - high (limits): reach_2g fails at the high rail's worst point once the
       tiler's routes are in, and a clamped device differs from the netlist.
     - The trim's room is 2 x (C_mim - C_mim,min). Past it the sizer lowers
       R_L and checks the gain again, and every layout build fails on a clamp
       message (architecture, section 6).
     - a sizer case with 8 fF of route a node; a layout build with a trim under
       2 um, which must fail; tune on extracted mpro4 at both rails' worst
       points
     - sizer: the Rust test size::tests::default_target_sizes_and_bad_targets_fail
       sizes the default target with 8 fF of route a node (the trim shrinks
       from 2.8 to 2.4 um) and fails at 40 fF with a message naming
       C_par, the C_L needed and the trim's minimum; the layout scripts
       refuse a trim under 2.0 um before Magic draws it
       (tests/layout/params_test.sh). On the drawn block the loop of
       ``make design`` moved the trim from 2.8 to 2.5 um for 6.63 fF of
       route a node, and to 2.6 um once the sizer's wiring followed the
       balanced leaf; tune on extracted mpro4 meets reach_2g at all 27
       points with f_hi at least 2.263 GHz (ss, 85 C, 1.62 V) and f_lo at
       most 1.756 GHz (ff, -40 C, 1.98 V) (``signoff run
       signoff/mpro4.toml``, 2026-12-26). The layout part is met: every leaf build fails when Magic's log shows
       one of the kit generators' limit messages (layout/clamp_messages.txt),
       and tests/layout/clamp_test.sh (`make test-layout`) builds copies of
       layout/mpro_stage.tcl with a 1.9 and a 1.99 um trim, loads of 0.34 and
       0.36 um and a tail PMOS of L 0.3 um through the Makefile's own rule;
       each fails and names the clamp, and the clean scripts and a 2.0 um trim
       pass (12 passed, 0 failed).
   * - DR14
     - A seed table from the schematic ring, which runs at least 12 % fast with
       no wiring, puts every ff, -40 C seed on the vctl = 0 rail. mpro4 has no
       sm or sf pins for ring4's alpha map, and two runs remain after the
       rails.
     - high (limits): the search at the three ff, -40 C points starts on a
       rail with two transients left, so reach_2g can miss there.
     - Seeds from the extracted ring's lock points, the generator fails on a
       rail entry, and on mpro4 the search works in vctl on a bracket around
       the seed (architecture, section 7).
     - tune on extracted mpro4 at the three ff, -40 C points; a seed table with
       a rail entry, which must fail
     - fixed on the extracted leaf cells: benches/tune_seed.py writes the
       seeds from the stage sign-off's ring4 runs and refuses a point within
       5 mV of either rail (tests/benches/tune_seed_test.py, just inside and
       just past at both rails, 31 cases). The tune bench on mpro4's ring of
       extracted leaf cells (make tune-extracted, 2026-12-25) locked all 27
       points, the three ff, -40 C points at 1.9999, 2.0008 and 2.0029 GHz,
       each at its seed ("mpro4: the ring and its tune bench"). On the
       schematic the finding holds and is larger than the review's 12 %: the
       range lies 35 to 40 % higher, all nine ff points start above
       2.000 GHz at vctl = 0, and seeds more than 100 mV away end 0.6 to 3.3 %
       off (signoff/pending, veering:tune_far_seed). On extracted mpro4 the
       seeds now come from the block's own tune runs (``make tune-seed`` on
       build/signoff/mpro4/spec/tune); seeded from the stage sign-off's
       ring4, whose benches carry the routes' load, the block locked all 27
       points, the three ff, -40 C points at 2.0000 and 2.0001 GHz, and with
       its own seeds every point locked at the seed in three transients,
       1.9981 to 2.0033 GHz (signoff runs of 2026-12-26). A seed 300 mV off
       locks the deck's stand-in but ends up to 1.2 % off on the extracted
       ring (veering:tune_far_seed).
   * - DR15
     - A vref filter with its corner under 577 kHz has a time constant over
       276 ns and holds vref near 0.13 V at the end of the start-up run, so
       the run at the lock vctl is one more run at alpha = a_hi.
     - high (mode change): the startup row would not test the working
       setting, the hole of the second review's case 2.
     - vref from a low-impedance, large-area source, settled within 5 mV by
       5 ns, under 35 nV/rtHz at 1 MHz (architecture, sections 1 and 9)
     - startup on the schematic ring at ss, 85 C, 1.62 V, printing vref and
       stage 0's split at 20 ns against the operating point
     - met on the schematic and on the ring of extracted leaf cells: vref
       comes from a 1.5 kOhm divider with no filter, within 5 mV of its final
       value at most 2.72 ns after the ramp and at most 5.8 nV/rtHz at 1 MHz
       (rows bias_vref_settle and bias_vref_noise, stage sign-off run of
       2026-12-25). In the startup bench's 160 runs on each netlist, vref over
       16 to 20 ns is within 0.44 mV of its operating point, and tail 0's
       steered gates within 0.25 mV except the main group's gate at
       vctl = vdd, which is off (``make startup-schematic`` and ``make
       startup-extracted``, 2026-12-25). Stage 0's split at 16 to 20 ns is
       within 0.003 of its operating point in both runs at -40 and 85 C (``make
       review-startup-split``, nominal schematic). The split is printed only
       where the deck's startup_split variable is set, never in the sign-off's
       runs (veering:startup_split).
   * - DR16
     - A half_tail patch on a unit shared with mpro_bias's diode halves the
       diode too, so the current per unit and the swing stay (about 939 mVpp
       at ss, 85 C, 1.62 V) and the fault is missed.
     - medium (fault): the faults check fails, and no ring is passed by it.
     - The patch changes mpro_tail only, mpro_bias's reference devices are its
       own entries, and the fault's build checks that cells/mpro_bias.spice is
       unchanged (architecture, section 12).
     - half_tail on the schematic mpro4, swing near 330 mVpp at ss, 85 C,
       1.62 V; then on extracted mpro4
     - met: the patch
       changes the tail's unit length in designs/mpro4/design.toml and
       cells/mpro_tail.spice only, mpro_bias's devices are entries of their
       own ([bias] in the design file), and the fault's build
       (tests/faults/half_tail_build.sh) fails when the patched design file
       gives another cells/mpro_bias.spice or another mpro_tail than the
       patched one; its cases (tests/faults/half_tail_build_test.sh,
       ``make test-layout``) plant both and pass a clean patch. The fault
       fails ring4_swing at 10 of 27 points, least 363 mVpp at ss, 85 C,
       1.62 V, with mpro_bias in the ring (stage sign-off run of
       2026-12-25). On the schematic mpro4 the fault leaves the least swing
       at 589 mVpp at the same point, above mpro4's 400 mVpp, so the
       review's 330 mVpp does not hold there (a fault run of signoff run
       signoff/mpro4.toml, 2026-12-25). On extracted mpro4 it is caught: the
       fault entry judges the swing at ss, 1.62 V, -40 and 85 C (the row
       swing_ss_1v62 of signoff/mpro4.toml), where the least swing falls to
       368.69 mVpp at 85 C against 400 (470.51 mVpp at -40 C), and against
       the stage it fails ring4_swing at 10 of 27 points, least 367.57 mVpp
       (signoff runs of both configurations, 2026-12-26).
   * - DR17
     - The admissibility rule keeps roots for alpha = -0.01 (x 0.986), 1.01
       (x 144, A_min 141) and 1.5 (x 5.24), which look like results.
     - low (bad input, minor): only an alpha outside [0, 1] gives one.
     - An alpha outside [0, 1] is an error naming the input, raised before any
       root is taken (architecture, section 3).
     - solver tests at -0.01 and 1.01, which must fail: the Rust tests
       model::tests::alpha_outside_range_fails (also 1.5, 1 + 1e-12, -1e-12,
       NaN and infinity) and tests/cli.rs, which runs ``veering model --alpha
       1.01`` and ``--alpha -0.01``
     - fixed: both are refused with exit code 2, nothing on stdout and a
       message naming the alpha (``make test-model``). The solver's own check
       runs before the roots are taken, so a library caller is refused too.
   * - DR18
     - With an ideal vtail step, the tail's lvt PMOS mirrors (W 40 L 2, about
       1.3 pF of gate a node), fed by one or two units, leave the forward
       current near 0 at 10 ns and at 94 % at 20 ns.
     - high (mode change): the binding startup row fails, because the split
       is not settled when the ring must be in its wanted mode.
     - the tail's split and current settle within 5 ns of a supply ramp with
       vtail stepped
     - bench tail_tran (benches/tail_tran.sp): four extracted stage and tail
       pairs, 1 ns ramp from all nodes at 0, vctl at 0, at the ring4 lock vctl
       and at vdd; row tail_settle_ns (at most 5 ns) of
       signoff/mpro_stage.toml at 27 points; deck tests
       tests/benches/tail_tran_test.py
     - held, then fixed: the first tail never settled within the 20 ns run at
       the three schematic points tried (19 ns, the run's length). The
       repaired tail (lvt steered groups, six steering units, 1:1 PMOS W 13.5
       L 0.9, no degeneration, a_hi 14/28) settles in 2.56 to 4.32 ns at the
       27 points (sign-off run of 2026-12-25). With vtail and vref stepped
       to mpro_bias's levels it settles in 2.43 to 3.88 ns (stage sign-off
       run of 2026-12-25, after mpro_bias). 28 of 28 deck cases pass.

Second review of the plan
-------------------------

These cases were found by reading the plan and the specification, with no
simulation. Case 1 was run with a review deck, case 2 is covered by the
startup bench, and cases 3 and 4 wait for the parts that will cover them.

.. list-table::
   :header-rows: 1
   :widths: 6 26 14 18 18 26

   * - case
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
     - Result now
   * - 1
     - The steering pair stacked under the stage pairs has no headroom at
       1.62 V, ss, -40 C.
     - high: tail current and swing fall at the low supply.
     - The steering pair moved beside the stage (PMOS mirrors into the steered
       units' diodes), and sm and sf see one unit device each.
     - benches/review/stacked_tail.sp (``make review-stacked-tail``): the
       plan's stacked tail with sm and sf held at 0.40 V. Kept as rows
       tail_current, tail_alpha_hi and ring4 at 1.62 V, -40 C of
       signoff/mpro_stage.toml.
     - held: total tail current 494 uA at vctl = 0 and 572 uA at 1.6 V against
       600 uA (17.6 % short), alpha 0.33 of 0.417 at 1.6 V. Fixed as in the
       fix column, and the kept rows pass (DR1, DR3).
   * - 2
     - The start-up bench does not set vctl, so it can pass at the easiest
       setting only.
     - high: the binding startup row can pass a ring that fails to start at
       its working setting.
     - startup at the grid point's 2.0 GHz vctl and again at vctl = vdd,
       diff_mode = 1 only if both pass
     - benches/startup.sp runs both settings in every sample (vctl from
       benches/tune_seed.inc, then vctl = vdd), and ``veering measure mode``
       gives diff_mode = 1 only when all four windows are wanted; its CLI test
       holds a pair of files with one common-mode window to diff_mode 0
     - met: 40 of 40 samples at -40 and at 85 C in both runs, on the
       schematic (item startup/schematic of ``signoff run
       signoff/mpro4.toml``, and ``make startup-schematic``) and on the ring
       of extracted leaf cells (``make startup-extracted``), 2026-12-25.
       The vctl = vdd run settles within 3.09 ns, the lock run within 4.88 ns
   * - 3
     - Sign-off tests 2.0 GHz whatever target the user asked for.
     - high: a ring that cannot reach its target would be shown as signed off.
     - A target other than 2.0 GHz gets its own block specification and tune
       bench, with the same relative window and other limits, and the mpro4
       result is never shown as sign-off for it.
     - the sizer and ``veering limits`` write a study's design and limits
       file (signoff/mpro4_1g6.limits.toml for 1.6 GHz); benches/tune.sp
       searches for 2.000 GHz only
     - open: the locked corners carry no target parameter, so the study has
       no tune bench of its own yet; the rule stands in signoff/pending as
       veering:target_spec
   * - 4
     - The phase-noise figure leaves out tail, mirror and vref noise. The noise
       sources are sized from .noise on one stage, which has no tail, mirror
       or vref. In the ring, vref noise moves alpha in all four stages at
       once: at 1 GHz/V, 80 nV/rtHz on vref alone gives -85 dBc/Hz at 1 MHz,
       the whole limit, so a ring could print -100 dBc/Hz and pass. The hand
       estimate uses the same .noise figures and agrees with it.
     - medium: phase_noise is a stretch row, so it gates nothing, but it
       would pass a ring that misses -85 dBc/Hz.
     - The noise bench also runs .noise on mpro_tail and mpro_bias, adds
       trnoise sources in each tail and shared ones on vref and vtail, and
       the hand estimate counts vref's share (architecture, section 9). DR15
       holds vref under 35 nV/rtHz at 1 MHz.
     - nothing yet: the noise bench is not built (step 9)
     - held for the plan, not built yet: the rule stands in signoff/pending
       as veering:noise_sources. The plan's 35 nV/rtHz was set for about
       2.3 GHz/V. With the repaired tail's 4 GHz/V at tt, K_v^2 v_n^2 /
       (2 f_m^2) gives about -80 dBc/Hz for 35 nV/rtHz, and about 20 nV/rtHz
       for -85 dBc/Hz (the formula evaluated at these figures, no run).

Review of the tiler, the route loop and the start-up bench
----------------------------------------------------------

The third round ("veering: design review of the plan", its section "Review of
the tiler, the route loop and the start-up bench") read the plan after its
sections on the tiler, the route loop and the start-up bench were rewritten.
It worked by reading and hand estimates and ran no simulation.

.. list-table::
   :header-rows: 1
   :widths: 6 26 14 18 18 26

   * - ID
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
     - Result now
   * - DR19
     - Once the trim shrinks for the routes, the stage configuration's
       benches still load each phase node with 10 fF only, so ring4 runs fast:
       at ff, -40 C, 1.98 V its f_lo of 1.733 GHz rises to about 1.99 GHz and
       the lock table and seeds refuse the rail point.
     - high (ordinary): reach_2g fails and the seeds cannot be written.
     - The stage configuration's benches load every phase node with
       c_route_ff beside the 10 fF, from an include generated from the design
       file.
     - the stage sign-off and ``make size-bench-check`` after the first trim
       loop, with ring4's rails against extracted mpro4's at tt within 2 %
     - met: stage_ac, ring4, tail_tran, bias_tran and the f(vctl) scan load
       every phase node with c_route from cells/route_load.inc, which
       ``veering netlist`` writes from the design file. After the loop the
       stage sign-off passed (SIGNOFF PASS, ring4's greatest f_lo 1.759 GHz
       at ff, -40 C, 1.98 V, least f_hi 2.268 GHz at ss, 85 C, 1.62 V),
       ``make size-bench-check`` passed, and extracted mpro4's rails at tt,
       27 C, 1.8 V lie -0.16 % and -0.14 % off ring4's (1.3778 against
       1.3800 GHz and 2.9384 against 2.9423 GHz; ``make design`` and ``make
       rails-match``, 2026-12-26)
   * - DR20
     - Phase pins in a row in the specification's order drag four of the
       eight nets across the block, and the 2 % equal-load rule forces every
       net to the longest, 13 to 27 fF, past the trim's room of about 16.6 fF.
     - high (limits): ``make design`` stops with no block.
     - Each pk, p(k+4) leaves at its own stage's outer edge, and the tiler
       refuses to write past the sizer's room.
     - the tiler's estimate for the drawn block, a case past the room, and
       the estimate against the extracted mpro4
     - met for the drawn block: every pin pad sits on its own net's exit over
       its stage, the estimate is 5.34 to 6.12 fF a net against the 16.58 fF
       room (``make layout``), the Rust test
       tile::tests::routes_just_past_the_room_are_refused holds a case 0.01 fF
       past it, and the extracted routes' share is 6.33 to 7.22 fF, 0.44 to
       1.52 fF above the estimate on every net (``make route-cap``,
       doc/tiler.md, 2026-12-25)
   * - DR21
     - The start-up row costs 160 transients of 31 ns, about 59
       CPU-minutes, and with tune and the faults on all 27 points the mpro4
       sign-off and CI pass their budgets.
     - high (budgets): CI would not end inside 120 minutes on 2 cores.
     - The post-kick interval is 5 ns and the step ceiling 10 ps, and the
       faults on mpro4 run at their fixed points only.
     - doc/budget.md, with the startup bench's counts and CPU time and the
       CPU minutes of each part of CI
     - met for the start-up row: 160 transients of 25.3 ns, 3.4
       CPU-minutes on the schematic and 22.6 on the ring of extracted leaf
       cells (2026-12-25). CI takes 90.8 CPU-minutes in all, 70.6 of them
       the stage sign-off and 6.6 the mpro4 sign-off on the schematic (each
       part of ``make test`` timed on a clean clone, doc/budget.md). On the
       extracted block, with the faults at their fixed points, the mpro4
       sign-off takes 32.4 CPU-minutes with its five faults against its 100,
       and CI 113.3 in all against 180 (part-by-part run at commit 459ffc6,
       2026-12-26, doc/budget.md). signoff's spec items are rows, not
       points, so the faults are judged by two rows of signoff/mpro4.toml
       that hold the locked reach and swing rows at the fault's points:
       forward_open's reach entry runs one tune run (tt, 27 C, 1.8 V) and
       half_tail two (ss, 1.62 V, -40 and 85 C).
   * - DR22
     - c_route_ff as a plain sum counts p-n coupling as capacitance to
       ground, though it loads a node twice, and 45-degree neighbours only
       0.29 times, so about 8 fF a node is left uncompensated.
     - high (ordinary, limits): f_hi at ss, 85 C, 1.62 V falls to about
       2.08 GHz while the loop reports convergence.
     - Each coupling between phase nets dtheta apart counts (1 - cos dtheta)
       on each, and the loop also closes on frequency.
     - a test of the weighting and the rails comparison in the loop's run
     - met: layout/route_load.py weights every capacitor between phase nets
       (1 - cos dtheta) on each; tests/layout/route_load_test.py holds a p-n,
       a 45-degree and a 90-degree capacitor against literal figures (2,
       0.2929 and 1 times) among its 161 cases. ``make design`` sizes the trim
       from the weighted mean (6.639 fF a node), settles in one round and
       fails unless extracted mpro4's rails at tt, 27 C, 1.8 V lie within
       2 % of ring4's; they lie -0.16 and -0.14 % off (2026-12-26).
       ``make route-closure`` and ``make rails-match`` repeat both on the
       sign-off runs in ``make test``.
   * - DR23
     - The start-up bench asked for stage 0's tail split, which needs
       ammeters between the stage and its tail. The extracted block is flat
       and renumbered, so the probe is an ngspice error and every extracted
       start-up run is void.
     - high (mode change): the binding startup row fails as a check that
       cannot run.
     - The split is printed on the schematic only. On extracted netlists the
       bench prints vref and the steered groups' gate nodes against their
       operating point.
     - benches/startup.sp on the ring of extracted leaf cells and on
       extracted mpro4, with no voided run
     - met on the ring of extracted leaf cells: 80 samples, 160 runs, none
       void, with vref and tail 0's dm and df printed in every run (``make
       startup-extracted``, 2026-12-25). The device probe of the split sits
       behind the deck's startup_split variable, which only ``make
       review-startup-split`` sets, on the schematic. Met on extracted mpro4
       as well: 80 samples, 160 runs, none void, 40 of 40 wanted at -40 and
       at 85 C (``signoff run signoff/mpro4.toml``, 2026-12-25). The tiler
       names its instances after the schematic (GDS property 61), so the
       probes of xdut.xt0.dm and xdut.xt0.df find their nets.

Found after the reviews
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 14 18 18 26

   * - ID
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
     - Result now
   * - S1
     - Start-up figures need 20 uA on ibias from power-up; no document said so.
     - low
     - The pin tables and the startup bench name it.
     - none: words only
     - met in doc/ring.md and doc/bias.md
