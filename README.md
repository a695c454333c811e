# veering

veering turns a target frequency into a signed-off four-stage CML multipath ring
oscillator on SKY130, with eight phases for a phase interpolator: a Rust
command-line tool and library, and the block it makes (mpro4). The model behind
it is the paper "The Oscillation Frequency of CML-based Multipath Ring
Oscillators" (Song, Kim, Xiong). Everything drawn is the project's own circuit:
SKY130 devices from the kit's models and Magic's device generators.

This first release holds the two central cells of the ring, **mpro_stage** (the
summer and its pole) and **mpro_tail** (the stage's tail current, steered by
vctl between the main and forward pairs), with their layouts, benches and
sign-off. Of the Rust tool, the solver of the paper's model is built
(`veering model`, described in doc/model.md); the gm/ID tables, sizer,
netlister, tiler and measurement are not built yet, and `signoff/pending` lists
every open step.

## What you need

- ngspice, Magic, netgen and KLayout on PATH, and `$PDK_ROOT` holding sky130A.
- Rust (cargo) for the tool, and Python 3 with numpy for the cross-checks.
- **signoff**, the project's sign-off tool (`signoff help`). The project needs
  it: it runs DRC (Magic and KLayout), LVS (Magic and netgen), extraction, every
  specification row at every corner on the extracted netlists, and the planted
  faults. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF
  OPEN` means everything that failed is on `signoff/pending`.

## Commands

    make stage    # lay out mpro_stage and mpro_tail, then sign them off
    make test     # everything CI runs; prints signoff/pending at the end

The tool is built with `make veering` (target/release/veering):

    veering model --alpha 0.341              # fs/f0, A_min and the other modes
    veering model --sweep 0:0.5:0.05 --json  # a table, or JSON
    veering model --check                    # the paper's figures against ours

Other targets: `make test-model` (the solver's Rust tests, the numpy
cross-check and the ngspice macromodel), `make bench-model` (the solver
benchmark), `make layout` (Magic leaf layouts to build/gds/; a build fails
when a kit generator clamps a device), `make signoff` (both configurations),
`make test-benches` and `make test-layout` (the benches' and the layout rule's
own tests), `make ring4-lock` (renews benches/ring4_lock.inc from the last stage
sign-off run). CI runs `.ci/run`, which calls `make test`.

## Files

| folder | what |
|---|---|
| src/ | the Rust tool: model.rs (the solver), sweep.rs (its command-line values), main.rs |
| models/ | macromodel.sp, the ngspice model of the paper's ring (ideal summers and poles) that checks the solver |
| cells/ | schematic netlists of the cells (SPICE subcircuits) |
| layout/ | Magic Tcl leaf-cell layout scripts, parameters at the top; lib.tcl (the helpers every leaf sources); clamp_messages.txt (the kit generators' limit messages that fail a build) |
| benches/ | ngspice decks: stage_ac, tail_dc, tail_tran, ring4; review/ holds decks of the review table and the f(vctl) scan; ring4_table.py prints ring4's figures as a table; ring4_lock.py writes ring4_lock.inc (generated: the ring4 lock vctl of each grid point, which tail_tran reads) |
| signoff/ | mpro_stage.toml (the stage's own configuration), mpro_stage_crossings.toml (the same rows at the crossings of passives against transistors, run outside CI), mpro_stage_scans.toml (the f(vctl) scan, run outside CI), mpro4.toml and the locked specification mpro4.limits.toml, pending |
| tests/ | cli.rs (the command line's Rust tests); bench/solver.rs (the solver benchmark); crosscheck/ (det.py, the numpy determinant check, and macromodel.py, the macromodel comparison, each with its own tests) |
| tests/layout/ | clamp_test.sh: leaf builds with a clamped device must fail (`make test-layout`) |
| tests/faults/ | planted faults (patches applied to a copy, never a switch in the product) |
| tests/benches/, tests/cases/ | tests of the benches' own measurement code (`make test-benches`); tests/cases/ holds their stand-in cells and other inputs written for them |
| doc/ | model.md (the model, the solver and its checks), design_review.rst (the review table: each finding and case, its severity, fix, test or run and result), stage-sizing.md (the hand sizing and measured figures), budget.md (simulation counts and times) |
