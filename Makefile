# veering: make targets
SHELL := /bin/bash
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
SMALL_LEAVES := mpro_via1 mpro_via2 mpro_via3 mpro_guard mpro_guardv mpro_dummy
LEAVES := mpro_stage mpro_tail mpro_bias $(SMALL_LEAVES)

.PHONY: all ring rails-match crossings veering stage layout signoff signoff-stage signoff-mpro4 test test-model test-macromodel bench-model gmid design design-check bench-design size-bench-check test-benches test-layout ring4-table ring4-lock ring4-lock-check tune-seed tune-seed-check tune-schematic tune-extracted startup-schematic startup-extracted startup-check review-startup-split pending clean review-stacked-tail route-check layout-png
all: layout

# the design the layouts are drawn from; a study overrides all three
DESIGN_FILE ?= designs/mpro4/design.toml
PARAMS ?= build/design/params.tcl
GDS_DIR ?= build/gds

layout: $(GDS_DIR)/mpro4.gds

# mpro4 from the leaves (veering tile refuses unequal routes and routes past the trim's room)
$(GDS_DIR)/mpro4.gds: $(foreach c,$(LEAVES),$(GDS_DIR)/$(c).gds) $(DESIGN_FILE) veering
	target/release/veering tile $(DESIGN_FILE) --gds $(GDS_DIR) --out $@ > $(GDS_DIR)/mpro4.log 2>&1 || { cat $(GDS_DIR)/mpro4.log; rm -f $@; exit 1; }
	@grep -E '^tile: (main|forward) routes|estimate|mpro4 ' $(GDS_DIR)/mpro4.log

# the tool (cargo decides what to rebuild)
veering:
	cargo build --release --locked

# sizes for the layout scripts, from the committed design file
$(PARAMS): $(DESIGN_FILE) | veering
	target/release/veering netlist $(DESIGN_FILE) --cells $(dir $(PARAMS))cells --params $(PARAMS)

# leaf layouts from Magic
$(GDS_DIR)/%.gds: layout/%.tcl layout/lib.tcl layout/clamp_messages.txt $(PARAMS)
	@mkdir -p $(GDS_DIR)
	cd $(GDS_DIR) && VEERING_PARAMS=$(abspath $(PARAMS)) $(MAGIC) $(abspath layout/$*.tcl) > $*.log 2>&1 < /dev/null; \
	  rc=$$?; clamps=$(abspath layout/clamp_messages.txt); \
	  if [ ! -s $$clamps ]; then echo "layout $*: no messages in $$clamps"; rm -f $*.gds; exit 1; fi; \
	  found=$$(grep -n -F -f $$clamps $*.log); grep_rc=$$?; \
	  if [ $$grep_rc -eq 0 ]; then echo "$$found" | sed 's/^\([0-9]*\):/layout $*: generator clamp, $*.log line \1: /'; \
	    echo "layout $*: the kit's generator drew another size than the script asks"; rm -f $*.gds; exit 1; fi; \
	  if [ $$grep_rc -ne 1 ]; then echo "layout $*: grep failed on $*.log (rc $$grep_rc)"; rm -f $*.gds; exit 1; fi; \
	  if [ $$rc -ne 0 ] || [ ! -s $*.gds ]; then tail -20 $*.log; echo "layout $*: magic failed (rc $$rc)"; rm -f $*.gds; exit 1; fi

stage: layout signoff-stage

signoff-stage: layout
	signoff run signoff/mpro_stage.toml

signoff-mpro4: layout veering
	signoff run signoff/mpro4.toml

signoff: signoff-stage signoff-mpro4

# everything CI runs
# A signoff run fails the target on SIGNOFF FAIL or ERROR (exit 1 or 2). SIGNOFF
# OPEN exits 0, with every failure listed on signoff/pending.
test: test-model design-check layout test-layout test-benches
	@$(MAKE) --no-print-directory route-check
	signoff run signoff/mpro_stage.toml
	@$(MAKE) --no-print-directory ring4-lock-check
	@$(MAKE) --no-print-directory size-bench-check
	signoff run signoff/mpro4.toml
	@$(MAKE) --no-print-directory tune-seed-check
	@$(MAKE) --no-print-directory rails-match
	@$(MAKE) --no-print-directory startup-check
	@$(MAKE) --no-print-directory route-cap
	@$(MAKE) --no-print-directory phase-loads
	@$(MAKE) --no-print-directory route-closure
	@$(MAKE) --no-print-directory pending

# the default design from its target, closed on the drawn routes: size, netlist, leaves, tile,
# extract and route load until the sizes stop changing (at most three rounds), then extracted
# mpro4's rails against ring4's at tt, 27 C, 1.8 V; writes design.toml, route.toml and cells/
design: veering
	bash layout/design_loop.sh

# the README's first command: the default target to mpro4's sign-off on the drawn block
ring: design
	signoff run signoff/mpro4.toml

# The committed design file and netlists must be what the sizer and netlister write now, from
# the target and the committed route load.
ROUTE_FILE := designs/mpro4/route.toml
design-check: veering
	@mkdir -p build/design/check
	target/release/veering size $(if $(wildcard $(ROUTE_FILE)),--route $(ROUTE_FILE)) --out build/design/check/design.toml
	target/release/veering netlist build/design/check/design.toml --cells build/design/check/cells --params build/design/check/params.tcl
	@failed=""; \
	  sed 1d designs/mpro4/design.toml > build/design/check/committed.toml; sed 1d build/design/check/design.toml > build/design/check/new.toml; \
	  cmp -s build/design/check/committed.toml build/design/check/new.toml || failed="$$failed designs/mpro4/design.toml"; \
	  for c in mpro_stage.spice mpro_tail.spice mpro_bias.spice mpro4.spice $(SMALL_LEAVES:=.spice) route_load.inc; do \
	    sed 's|build/design/check/design.toml|designs/mpro4/design.toml|' build/design/check/cells/$$c | cmp -s - cells/$$c || failed="$$failed cells/$$c"; done; \
	  if [ -n "$$failed" ]; then echo "design-check: differs from the sizer's output:$$failed (run make design)"; exit 1; fi; \
	  echo "design-check: design file and netlists are the sizer's"

# the tool: Rust tests (solver, gm/ID tables, gamma), the numpy cross-check and the macromodel
test-model: veering
	cargo test --release --locked
	python3 tests/crosscheck/det.py target/release/veering
	cd tests/crosscheck && python3 det_test.py
	@$(MAKE) --no-print-directory test-macromodel

# macromodel deck against the solver, alpha 0 to 0.5
# The comparison and the tests of its checker both run, and the target fails at the end if either did.
test-macromodel: veering
	@mkdir -p build/macromodel && cd build/macromodel && printf 'set num_threads=1\n' > .spiceinit && \
	  ngspice -b ../../models/macromodel.sp > macromodel.log 2>&1; \
	  rc=$$?; if [ $$rc -ne 0 ]; then tail -20 macromodel.log; echo "test-macromodel: ngspice failed (rc $$rc)"; exit 1; fi
	target/release/veering model --sweep 0:0.5:0.05 --json > build/macromodel/solver.json
	@failed=""; \
	  python3 tests/crosscheck/macromodel.py build/macromodel/macromodel.log build/macromodel/solver.json || failed="$$failed comparison"; \
	  python3 tests/crosscheck/macromodel_test.py || failed="$$failed checker-tests"; \
	  if [ -n "$$failed" ]; then echo "test-macromodel: failed:$$failed"; exit 1; fi

# gm/ID tables and their plots (generated; commit the result)
# A run takes a few minutes on every core. Afterwards `git diff tables doc/img` must be
# empty unless the models or the sweep changed.
gmid: veering
	target/release/veering gmid
	target/release/veering gmid-plot

# sizer and netlister benchmark, five runs of the default design (not a test)
bench-design: veering
	@mkdir -p build/bench
	@start=$$(date +%s%N); \
	  for run in 1 2 3 4 5; do \
	    target/release/veering size --out build/bench/design.toml > /dev/null || exit 1; \
	    target/release/veering netlist build/bench/design.toml --cells build/bench/cells --params build/bench/params.tcl > /dev/null || exit 1; \
	  done; \
	  echo "bench-design: veering size and netlist, $$(( ($$(date +%s%N) - start) / 5000000 )) ms a run (mean of 5)"

# solver benchmark, 1000 alphas (not a test)
bench-model:
	cargo bench --locked --bench solver

# bench measurement code on stand-in cells
# Every script runs even after one fails, and the target fails at the end if any did.
BENCH_TESTS := ring4_test tail_dc_test stage_ac_test ring4_table_test tail_tran_test ring4_lock_test tune_seed_test tune_test bias_tran_test bias_noise_test startup_test rails_match_test
test-benches: veering
	@test -n "$(strip $(BENCH_TESTS))" || { echo "test-benches: no scripts listed"; exit 1; }
	@cd tests/benches && failed=""; \
	  for script in $(BENCH_TESTS); do echo "== $$script.py"; python3 $$script.py || failed="$$failed $$script.py"; done; \
	  if [ -n "$$failed" ]; then echo "test-benches: failed:$$failed"; exit 1; fi; echo "test-benches: all passed"

test-layout: veering
	bash tests/layout/clamp_test.sh
	bash tests/layout/params_test.sh
	bash tests/layout/small_leaves_test.sh
	bash tests/faults/half_tail_build_test.sh

# the sizer's figures against the stage sign-off's stage_ac and ring4 runs
# The comparison and the tests of its checker both run, and the target fails at the end if either did.
size-bench-check:
	@failed=""; \
	  python3 tests/crosscheck/sizer_bench.py designs/mpro4/design.toml build/signoff/mpro_stage/spec || failed="$$failed comparison"; \
	  (cd tests/crosscheck && python3 sizer_bench_test.py) || failed="$$failed checker-tests"; \
	  if [ -n "$$failed" ]; then echo "size-bench-check: failed:$$failed"; exit 1; fi

# ring4 lock points for tail_tran
# benches/ring4_lock.inc is generated. Renew it from the last stage sign-off run after
# a change of the stage or the tail, and check it.
ring4-lock:
	python3 benches/ring4_lock.py build/signoff/mpro_stage/spec/ring4

ring4-lock-check:
	python3 benches/ring4_lock.py --check build/signoff/mpro_stage/spec/ring4

# tune's seeds, from mpro4's own tune runs in its last sign-off (the extracted block); after a
# change of the leaves or the routes, seed from the stage sign-off's ring4 runs first
# (make tune-seed TUNE_RUNS=build/signoff/mpro_stage/spec/ring4), sign mpro4 off, then seed again
TUNE_RUNS ?= build/signoff/mpro4/spec/tune
tune-seed:
	python3 benches/tune_seed.py $(TUNE_RUNS)

tune-seed-check:
	python3 benches/tune_seed.py --check build/signoff/mpro4/spec/tune

# tune on mpro4 at the 27 grid points, outside CI: on the schematic, and on the schematic
# ring of extracted stage, tail and bias cells (without the routes between them)
tune-schematic: veering
	signoff sim signoff/mpro4.toml tune --schematic --out build/signoff/tune_schematic

tune-extracted: veering layout
	@mkdir -p build/tune_cells
	cat benches/tune.sp cells/mpro4.spice > build/tune_cells/tune.sp
	signoff sim signoff/mpro4_cells.toml tune --out build/signoff/tune_extracted

# startup on mpro4, 40 samples at ss, 1.62 V, -40 and 85 C, outside CI: on the schematic, and on
# the ring of extracted leaf cells
startup-schematic: veering
	signoff sim signoff/mpro4.toml startup --schematic --corner ss --at vdd=1.62 --at temp=-40,85 --out build/signoff/startup_schematic

startup-extracted: veering layout
	@mkdir -p build/startup_cells
	cat benches/startup.sp cells/mpro4.spice > build/startup_cells/startup.sp
	signoff sim signoff/mpro4_cells.toml startup --out build/signoff/startup_extracted

# the classifier's figures against a second measurement, on the first sample of the mpro4
# sign-off's startup runs at ss, 85 C, 1.62 V
# The comparison and the tests of its checker both run, and the target fails at the end if either did.
STARTUP_RUN ?= build/signoff/mpro4/spec/startup/ss_temp_85_vdd_1.62_sample_1
startup-check: veering
	@failed=""; \
	  python3 tests/crosscheck/startup_check.py $(STARTUP_RUN) || failed="$$failed comparison"; \
	  (cd tests/crosscheck && python3 startup_check_test.py) || failed="$$failed checker-tests"; \
	  if [ -n "$$failed" ]; then echo "startup-check: failed:$$failed"; exit 1; fi

# the routes' load on each phase node, extracted mpro4 against the ring of extracted leaves,
# with the tiler's estimate beside it; the tests and the comparison both run, and the target
# fails at the end if either did
.PHONY: route-cap phase-loads route-closure
ROUTE_CAP_NETLISTS ?= build/signoff/mpro4/netlists
route-cap:
	@failed=""; \
	  python3 tests/layout/route_load_test.py > build/route_load_test.log 2>&1 || { cat build/route_load_test.log; failed="$$failed checker-tests"; }; \
	  tail -1 build/route_load_test.log; \
	  python3 layout/route_load.py $(ROUTE_CAP_NETLISTS)/mpro4.spice $(ROUTE_CAP_NETLISTS)/mpro_stage.spice cells/mpro4.spice $(GDS_DIR)/mpro4.log || failed="$$failed comparison"; \
	  if [ -n "$$failed" ]; then echo "route-cap: failed:$$failed"; exit 1; fi

# the eight phase nets' weighted loads in extracted mpro4 within 2 % of their mean; while the
# check fails it must be listed on signoff/pending (veering:phase_loads), where CI prints it
phase-loads:
	@python3 layout/route_load.py --loads $(ROUTE_CAP_NETLISTS)/mpro4.spice || { \
	  grep -q '^veering:phase_loads ' signoff/pending || { echo "phase-loads: failed, and not listed on signoff/pending"; exit 1; }; \
	  echo "phase-loads: failed; listed on signoff/pending as veering:phase_loads"; }

# The committed sizes must be those the sizer gives for the route load of the block just
# extracted: the loop of make design is closed on the committed layout.
route-closure: veering
	@bash layout/design_loop.sh --closure $(ROUTE_CAP_NETLISTS)

# veering tile's printed route lengths against a second measurement on mpro4's GDS, through
# KLayout's Python in PYTHON_EXE
# The comparison and the tests of its checker both run, and the target fails at the end if either did.
route-check:
	@test -n "$$PYTHON_EXE" || { echo "route-check: PYTHON_EXE is not set (a Python with the klayout module)"; exit 1; }
	@failed=""; \
	  $$PYTHON_EXE tests/crosscheck/route_lengths.py $(GDS_DIR)/mpro4.gds $(GDS_DIR)/mpro4.log || failed="$$failed comparison"; \
	  (cd tests/crosscheck && $$PYTHON_EXE route_lengths_test.py $(abspath $(GDS_DIR))/mpro4.gds $(abspath $(GDS_DIR))/mpro4.log) || failed="$$failed checker-tests"; \
	  if [ -n "$$failed" ]; then echo "route-check: failed:$$failed"; exit 1; fi

# pictures of mpro4 for the documents (generated; commit the result)
layout-png:
	@test -n "$$PYTHON_EXE" || { echo "layout-png: PYTHON_EXE is not set (a Python with the klayout module)"; exit 1; }
	$$PYTHON_EXE layout/mpro4_png.py $(GDS_DIR)/mpro4.gds --out doc/img

# extracted mpro4's rails against ring4's at tt, 27 C, 1.8 V, from the two sign-off runs: ring4
# stands for the block in the stage configuration only while they agree within 2 %
rails-match:
	python3 benches/rails_match.py build/signoff/mpro4/spec/tune/tt_temp_27_vdd_1.8 build/signoff/mpro_stage/spec/ring4/tt_temp_27_vdd_1.8

# mpro4's crossings of the passives against the transistors, outside CI
crossings: layout veering
	signoff run signoff/mpro4_crossings.toml

# ring4 figures as a Markdown table
ring4-table:
	@python3 benches/ring4_table.py build/signoff/mpro_stage/spec/ring4

pending:
	@echo "== signoff/pending: what is not met or not built yet"; cat signoff/pending

clean:
	rm -rf build target

# review decks, plain ngspice outside sign-off
# stage 0's tail split over 16 to 20 ns against its operating point, on the schematic at ss,
# 1.62 V (the split needs the pair devices by name, which only the schematic keeps); a run that
# fails or prints no split fails the target
COMBINED := $(PDK_ROOT)/sky130A/libs.tech/combined
SS_HIGH := continuous/parameters_fet_ss continuous/parameters_res_high continuous/parameters_cap_high \
  continuous/models_global continuous/models_fet continuous/models_bjt continuous/models_diodes \
  continuous/models_resistors continuous/models_capacitors corners/ss corners/ss/specialized_cells \
  rescap/res_high__cap_high rescap/res_high__cap_high__lin
review-startup-split:
	@for temp in -40 85; do \
	  dir=build/review/startup_split_$$temp; mkdir -p $$dir && \
	  printf 'set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset startup_split\n' > $$dir/.spiceinit && \
	  { echo "* startup split at ss, $$temp C, 1.62 V, resistors and capacitors high"; \
	    echo '.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1'; \
	    for f in $(SS_HIGH); do echo ".include $(COMBINED)/$$f.spice"; done; \
	    echo ".temp $$temp"; echo '.param vdd=1.62'; sed 1d benches/startup.sp | sed 's|benches/tune_seed.inc|../../../benches/tune_seed.inc|'; \
	    cat cells/mpro_stage.spice cells/mpro_tail.spice cells/mpro_bias.spice cells/mpro4.spice; echo '.end'; } > $$dir/startup.sp && \
	  (cd $$dir && ngspice -b startup.sp > startup.log 2>&1) || { tail -20 $$dir/startup.log; echo "review-startup-split: ngspice failed at $$temp C"; exit 1; }; \
	  grep -q '^vdd_split0 = ' $$dir/startup.log || { echo "review-startup-split: no split printed at $$temp C ($$dir/startup.log)"; exit 1; }; \
	  grep -E '^(lock|vdd)_' $$dir/startup.log | sed "s/^/$$temp C: /"; done

review-stacked-tail:
	@mkdir -p build/review && cd build/review && printf 'set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n' > .spiceinit && \
	  { echo '* stacked_tail at ss'; echo '.lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice ss'; sed 1d ../../benches/review/stacked_tail.sp; } > stacked_tail.sp && \
	  ngspice -b stacked_tail.sp > stacked_tail.log 2>&1; grep -E '^(itot|alpha)' stacked_tail.log
