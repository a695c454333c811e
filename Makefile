# veering: make targets a designer types.
#   make stage     the first central cells (mpro_stage, mpro_tail): layout, then their sign-off
#   make layout    Magic leaf-cell layouts -> build/gds/<cell>.gds
#   make signoff   signoff run on the stage configuration and on mpro4
#   make test      everything CI runs; prints signoff/pending at the end
SHELL := /bin/bash
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
LEAVES := mpro_stage mpro_tail

.PHONY: all stage layout signoff signoff-stage signoff-mpro4 test test-benches ring4-table ring4-lock ring4-lock-check pending clean review-stacked-tail
all: layout

layout: $(foreach c,$(LEAVES),build/gds/$(c).gds)

# A leaf layout: the Magic Tcl script draws the cell with the kit's device generators
# and writes build/gds/<cell>.gds; Magic's output goes to build/gds/<cell>.log.
build/gds/%.gds: layout/%.tcl
	@mkdir -p build/gds
	cd build/gds && $(MAGIC) ../../layout/$*.tcl > $*.log 2>&1 < /dev/null; \
	  rc=$$?; if [ $$rc -ne 0 ] || [ ! -s $*.gds ]; then tail -20 $*.log; echo "layout $*: magic failed (rc $$rc)"; rm -f $*.gds; exit 1; fi

stage: layout signoff-stage

signoff-stage: layout
	signoff run signoff/mpro_stage.toml

signoff-mpro4: layout
	signoff run signoff/mpro4.toml

signoff: signoff-stage signoff-mpro4

# Everything CI runs. Each signoff run fails the target on SIGNOFF FAIL or ERROR
# (exit 1 or 2); SIGNOFF OPEN (all failures listed on signoff/pending) exits 0.
test: layout test-benches
	signoff run signoff/mpro_stage.toml
	@$(MAKE) --no-print-directory ring4-lock-check
	signoff run signoff/mpro4.toml
	@$(MAKE) --no-print-directory pending

# The benches' own measurement code, on stand-in cells (tests/cases/). Every script
# runs even after one fails, and the target fails at the end if any did.
BENCH_TESTS := ring4_test tail_dc_test stage_ac_test ring4_table_test tail_tran_test ring4_lock_test
test-benches:
	@test -n "$(strip $(BENCH_TESTS))" || { echo "test-benches: no scripts listed"; exit 1; }
	@cd tests/benches && failed=""; \
	  for script in $(BENCH_TESTS); do echo "== $$script.py"; python3 $$script.py || failed="$$failed $$script.py"; done; \
	  if [ -n "$$failed" ]; then echo "test-benches: failed:$$failed"; exit 1; fi; echo "test-benches: all passed"

# The ring4 figures of the last stage sign-off run, as a Markdown table (for "mpro_stage and mpro_tail: hand sizing and measured figures", section 8).
# tail_tran reads the ring4 lock points from benches/ring4_lock.inc (generated): renew it
# from the last stage sign-off run after a change of the stage or the tail, and check it.
ring4-lock:
	python3 benches/ring4_lock.py build/signoff/mpro_stage/spec/ring4

ring4-lock-check:
	python3 benches/ring4_lock.py --check build/signoff/mpro_stage/spec/ring4

ring4-table:
	@python3 benches/ring4_table.py build/signoff/mpro_stage/spec/ring4

pending:
	@echo "== signoff/pending: what is not met or not built yet"; cat signoff/pending

clean:
	rm -rf build

# Review decks (the "Review table"): plain ngspice runs outside sign-off, in build/review/.
review-stacked-tail:
	@mkdir -p build/review && cd build/review && printf 'set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n' > .spiceinit && \
	  { echo '* stacked_tail at ss'; echo '.lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice ss'; sed 1d ../../benches/review/stacked_tail.sp; } > stacked_tail.sp && \
	  ngspice -b stacked_tail.sp > stacked_tail.log 2>&1; grep -E '^(itot|alpha)' stacked_tail.log
