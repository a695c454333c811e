# veering

veering turns a target frequency into a signed-off four-stage CML multipath ring
oscillator on SKY130, with eight phases for a phase interpolator: a Rust
command-line tool and library, and the block it makes (mpro4). The model behind
it is the paper "The Oscillation Frequency of CML-based Multipath Ring
Oscillators" (Song, Kim, Xiong). Everything drawn is the project's own circuit:
SKY130 devices from the kit's models and Magic's device generators.

This release holds the three leaf cells of the ring, **mpro_stage** (the summer
and its pole), **mpro_tail** (the stage's tail current, steered by vctl between
the main and forward pairs) and **mpro_bias** (vtail and vref from the 20 uA into
ibias), with their layouts, benches and sign-off, and the drawn ring,
**mpro4**, with its layout and its tune and startup benches. Of the Rust tool, the solver of the paper's model
is built (`veering model`, described in doc/model.md), and so are the gm/ID
tables of the pair device with the gamma fit (`veering gmid`, `veering gamma`,
described in doc/gmid.md), the sizer and netlister (`veering size`, `veering
netlist`, `veering limits`, described in doc/sizer.md) and `veering measure`,
which the tune bench runs on its waveforms, with `veering measure mode`, the
start-up mode classifier of the startup bench (doc/ring.md). The cell netlists in cells/ and the
layouts' sizes come from designs/mpro4/design.toml, which the sizer writes from
designs/mpro4/target.toml and the routes' load measured on the drawn block.
`veering tile` draws mpro4 from its leaf layouts (doc/tiler.md), and `signoff
run signoff/mpro4.toml` judges the drawn block after extraction. The spacing,
noise and alpha benches are not built yet, and `signoff/pending` lists every
open step.

## What you need

- ngspice, Magic, netgen and KLayout on PATH, `$PDK_ROOT` holding sky130A, and
  `$PYTHON_EXE` naming a Python with KLayout's module.
- Rust (cargo) for the tool, and Python 3 with numpy for the cross-checks.
- **signoff**, the project's sign-off tool (`signoff help`). The project needs
  it: it runs DRC (Magic and KLayout), LVS (Magic and netgen), extraction, every
  specification row at every corner on the extracted netlists, and the planted
  faults. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF
  OPEN` means everything that failed is on `signoff/pending`.

## Commands

    make ring     # the default target (2.0 GHz at 1.8 V) to mpro4's sign-off on the drawn block
    make test     # everything CI runs; prints signoff/pending at the end
    make stage    # lay out mpro_stage, mpro_tail and mpro_bias, then sign them off

`make ring` runs `make design`, which sizes the ring from
designs/mpro4/target.toml, writes the netlists, draws the leaves in Magic,
tiles mpro4, extracts it and sizes the trim again for the routes' load until
the sizes settle (at most three rounds), then holds extracted mpro4's tuning
rails against ring4's at tt, 27 C, 1.8 V. It then runs `signoff run
signoff/mpro4.toml`, whose last line is the verdict. On a fresh clone of this
machine (8 cores, commit 459ffc6, 2026-12-26) it took 6 min 10 s wall and
36.4 CPU-minutes, settled in one round, left every committed file as it was,
and ended SIGNOFF OPEN: every check passes but the small leaves' LVS, which
signoff cannot judge on a cell with no device (a tool: row of
signoff/pending). Only a last line SIGNOFF PASS is signed off.

The tool is built with `make veering` (target/release/veering):

    veering model --alpha 0.341              # fs/f0, A_min and the other modes
    veering model --sweep 0:0.5:0.05 --json  # a table, or JSON
    veering model --check                    # the paper's figures against ours
    veering gmid-lookup --table tables/nfet_01v8_tt_27.csv --length 0.15 --vds 0.9 --vsb 0.6 --gm-id 10
    veering gamma                            # gamma at every corner and temperature
    veering size                             # designs/mpro4/design.toml from the default target
    veering netlist                          # cells/*.spice and build/design/params.tcl from it
    veering measure waves.txt --from 5e-9    # frequency, phase spacings and swing of p0 .. p7
    veering measure mode startup_lock.txt startup_vdd.txt   # start-up mode, amplitudes and settle time

Other targets: `make design` (the loop above, which writes the design file,
designs/mpro4/route.toml, the cell netlists and the layout parameters; `make
design-check` fails when the committed ones differ, and `make route-closure`
when the sign-off's extraction would size the trim otherwise), `make bench-design` (the sizer's benchmark),
`make size-bench-check` (the sizer's figures against the last stage sign-off
run), `make test-model` (the solver's Rust tests, the numpy
cross-check and the ngspice macromodel), `make bench-model` (the solver
benchmark), `make gmid` (renews the gm/ID tables and their plots, a few minutes
on every core), `make layout` (Magic leaf layouts and `veering tile`'s mpro4 to
build/gds/; a build fails when a kit generator clamps a device or the tiler refuses
its routes), `make route-check` and `make route-cap` (the route lengths measured
again with KLayout, and the routes' extracted load against the tiler's estimate),
`make phase-loads` (the eight phase nets' extracted loads within 2 % of their
mean), `make rails-match` (extracted mpro4's rails against ring4's from the two
sign-off runs), `make crossings` (mpro4 at the crossings of passives against
transistors, outside CI),
`make layout-png` (doc/img/mpro4.png), `make signoff` (both configurations),
`make test-benches` and `make test-layout` (the benches' and the layout rule's
own tests), `make ring4-lock` (renews benches/ring4_lock.inc from the last stage
sign-off run), `make tune-seed` (renews tune's seeds from mpro4's last
sign-off), `make startup-schematic` and `make startup-extracted` (the
startup row's 40 samples at ss, 1.62 V, -40 and 85 C on the schematic and on
the ring of extracted leaf cells, outside CI), `make startup-check` (the
classifier's figures against a second measurement, on one sample of the mpro4
sign-off) and `make review-startup-split` (stage 0's tail split during
start-up, on the schematic). CI runs `.ci/run`, which calls `make test`.

## Files

| folder | what |
|---|---|
| src/ | the Rust tool: model.rs (the solver), sweep.rs (its command-line values), gmid.rs and gmid_run.rs (the gm/ID sweeps and tables), gamma.rs (the gamma fit), plot.rs (SVG plots), size.rs, design.rs, bias.rs, netlist.rs and limits.rs (the sizer, its design file, mpro_bias's template, the netlister and the limits writer), measure.rs (phase spacings, frequency and swing from waveforms), mode.rs (the start-up mode classifier), kit.rs and fmt.rs (the kit's shared facts and the number format), tile/ (the tiler), main.rs |
| tables/ | gm/ID tables of nfet_01v8 at tt, ss and ff and -40, 27 and 85 C (generated by `make gmid`) |
| models/ | macromodel.sp, the ngspice model of the paper's ring (ideal summers and poles) that checks the solver |
| designs/ | one folder a design: target.toml (input), design.toml (generated by `veering size`) and for mpro4 route.toml (the routes' load, generated by layout/route_load.py in `make design`); mpro4 is the default, mpro4_1g6 a study at 1.6 GHz with its own cells/ |
| cells/ | schematic netlists of mpro4's cells and route_load.inc, the routes' load that the stage configuration's ring benches read (generated by `veering netlist`) |
| layout/ | Magic Tcl leaf-cell layout scripts, which read their sizes from the file VEERING_PARAMS names (build/design/params.tcl, written by `veering netlist`); lib.tcl (the helpers every leaf sources); clamp_messages.txt (the kit generators' limit messages that fail a build); design_loop.sh (`make design`); route_load.py (the routes' load on each phase net and the equal-load check, from the extracted block) |
| benches/ | ngspice decks: stage_ac, tail_dc, tail_tran, ring4, bias_tran and bias_noise (mpro_bias's start-up and vref noise), tune and startup (mpro4); review/ holds decks of the review table and the f(vctl) scan; ring4_table.py prints ring4's figures as a table; ring4_lock.py writes ring4_lock.inc (generated: the ring4 lock vctl of each grid point, which tail_tran, bias_tran and bias_noise read); tune_seed.py writes tune_seed.csv and tune_seed.inc (generated: tune's seeds, from the same runs); tune_table.py prints tune's figures as a table; rails_match.py holds extracted mpro4's rails against ring4's |
| signoff/ | mpro_stage.toml (the leaf cells' own configuration), mpro4_cells.toml (mpro4's tune and startup rows on the ring of extracted leaf cells, run outside CI), mpro_stage_crossings.toml (the same rows at the crossings of passives against transistors, run outside CI), mpro_stage_scans.toml (the f(vctl) scan, run outside CI), mpro4_crossings.toml (the block at the crossings, run outside CI), mpro4.toml and the locked specification mpro4.limits.toml, mpro4_1g6.limits.toml (written by `veering limits` for the 1.6 GHz study) and mpro4_1g6_stage.toml (the study's stage configuration, run outside CI), pending |
| tests/ | cli.rs (the command line's Rust tests); gmid_tables.rs (the tables against a second ngspice simulation, gamma against a two-point slope); bench/solver.rs (the solver benchmark); crosscheck/ (det.py, the numpy determinant check, macromodel.py, the macromodel comparison, sizer_bench.py, the sizer against the stage benches, and startup_check.py, the start-up classifier against veering measure and a settle time of its own, each with its own tests) |
| tests/layout/ | clamp_test.sh: leaf builds with a clamped device must fail; params_test.sh: the layout scripts refuse a missing or garbled parameter file and sizes they cannot draw; small_leaves_test.sh: the tiler's small leaves (`make test-layout`); route_load_test.py: layout/route_load.py's cases (`make route-cap`) |
| tests/faults/ | planted faults (patches applied to a copy, never a switch in the product) |
| tests/benches/, tests/cases/ | tests of the benches' own measurement code (`make test-benches`); tests/cases/ holds their stand-in cells and other inputs written for them |
| doc/ | model.md (the model, the solver and its checks), gmid.md (the gm/ID tables and gamma, with plots in img/), sizer.md (the sizer, the netlister and the 1.6 GHz study), bias.md (mpro_bias), ring.md (mpro4's schematic, the tune and startup benches and their runs), design_review.rst (the review table: each finding and case, its severity, fix, test or run and result), stage-sizing.md (the hand sizing and measured figures), budget.md (simulation counts and times) |
