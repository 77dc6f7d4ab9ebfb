# futlib builds

# CI's aged sample, chosen by measured cost; mux2i_2 and fa_1 are aged by make release only
CELLS ?= clkinv_8 a2bb2o_1
AGE ?= 16
PERCENTILE ?= 99
ETA ?= 10
BETA ?= 2
SAMPLES ?= 100
SEED ?= 1
JOBS ?=
# CI's fresh library holds a cell of each arc class that passes and fits, chosen by measured cost (a2bb2o_1 is aged
# in CI, mux2i_2 covers the binate class); the release holds every passing cell at every age. A cell that misses
# the kit median or sign-off's arcs stays out (ebufn_4, see signoff/pending). sdfrtp_1's fresh build does not fit
# CI's budget, so `futlib fresh --cells sdfrtp_1` builds it on its committed grid.
FRESH_CELLS ?= clkinv_8 mux2i_2
RELEASE_CELLS ?= clkinv_8 a2bb2o_1 mux2i_2 fa_1
RELEASE_FRESH_CELLS ?= $(RELEASE_CELLS)
GRID_CELLS ?= clkinv_8 a2bb2o_1 mux2i_2 fa_1 ebufn_4 sdfrtp_1
EXTRACT_CELLS ?= a2bb2o_1 mux2i_2 fa_1 ebufn_4 sdfrtp_1 clkinv_8 inv_1 buf_1 nand2_1
AGES ?= 0.5 1 2 4 8 16

VENV ?= $(if $(HOME),$(HOME),/tmp)/.cache/futlib/venv
PYTHON ?= $(VENV)/bin/python
FUTLIB = $(PYTHON) -m futlib.cli
JOB_FLAG = $(if $(JOBS),--jobs $(JOBS),)
AGED = --cells $(CELLS) --age $(AGE) --percentile $(PERCENTILE)

# make release AGE=4 builds and plays back one age; plain make release builds every age and signs off
RELEASE_AGES = $(if $(filter command line,$(origin AGE)),$(AGE),$(AGES))
corner = tt_nbti_$(subst .,p,$(1))y_p$(subst .,p,$(PERCENTILE))
RELEASE_FLAGS = --cells $(RELEASE_CELLS) --percentile $(PERCENTILE)

.PHONY: library fresh grids capacitance check test signoff netlists check-structure readback playback hand-values states interface \
	install clean release release-fresh release-fresh-steps

$(VENV)/.installed:
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --upgrade pip
	$(VENV)/bin/python -m pip install --quiet -e '.[test]'
	touch $@

install: $(VENV)/.installed

library: install
	$(FUTLIB) lib $(AGED) --eta $(ETA) --beta $(BETA) --samples $(SAMPLES) --seed $(SEED) $(JOB_FLAG)

fresh: install
	$(FUTLIB) fresh --cells $(FRESH_CELLS) $(JOB_FLAG)

# refine on the fresh and strongly aged netlists and write futlib/grids, which is committed
grids: install
	$(FUTLIB) grids --cells $(GRID_CELLS) --eta $(ETA) --beta $(BETA) $(JOB_FLAG)

# every cell of the statement of work and the basis, extracted where needed, against its C-only extraction
capacitance: install
	$(FUTLIB) capacitance --cells $(EXTRACT_CELLS)

netlists: install
	$(FUTLIB) netlists $(AGED)

check-structure: install
	$(FUTLIB) check-structure $(AGED)

readback: install
	$(FUTLIB) readback $(AGED)

playback: install
	$(FUTLIB) playback --cells $(FRESH_CELLS) $(JOB_FLAG)
	$(FUTLIB) playback $(AGED) $(JOB_FLAG)

# every sensitising side state of every written cell, by the check's own reading of the kit's functions
states: install
	$(PYTHON) -m futlib.whencheck --kit build/sky130/lib/*/*.lib

# every written cell's ff, test_cell, pins and functions against the kit's
interface: install
	$(PYTHON) -m futlib.checks.interface build/sky130/lib/*/*.lib

test: install
	$(PYTHON) -m pytest -q

hand-values: install
	$(PYTHON) -m pytest -q tests/test_nbti.py::test_clkinv_8_hand_value tests/test_vtp.py

# Only a last line of SIGNOFF PASS is signed off, so anything else stops the check
signoff:
	@mkdir -p build
	@for name in fresh aged; do \
	  signoff run signoff/$$name.toml | tee build/signoff_$$name.txt; \
	  tail -n 1 build/signoff_$$name.txt | grep -q '^SIGNOFF PASS' || { echo "make: signoff/$$name.toml did not end in SIGNOFF PASS"; exit 1; }; \
	done

check: fresh library capacitance check-structure readback playback states interface test signoff

# GNU time appends each step's wall and core time to the release log, which python3 -m futlib.report release reads
RELEASE_LOG = build/release.log
TIMED = /usr/bin/time -a -o $(RELEASE_LOG) -f

release-fresh: install
	@mkdir -p build
	$(TIMED) "release: fresh: %e s wall, %U s user, %S s system" $(MAKE) --no-print-directory release-fresh-steps

release-fresh-steps:
	$(FUTLIB) fresh --cells $(RELEASE_FRESH_CELLS) $(JOB_FLAG)
	$(FUTLIB) playback --cells $(RELEASE_FRESH_CELLS) $(JOB_FLAG)

# an age builds the fresh tables it needs, and only plain make release plays the fresh library back
release-age-%: install
	@mkdir -p build && echo "release: start age $* cells $(RELEASE_CELLS) at $$(date +%T)" >> $(RELEASE_LOG)
	$(TIMED) "release: time age $* cells $(RELEASE_CELLS): %e s wall, %U s user, %S s system" \
	  $(MAKE) --no-print-directory release-steps-$*

release-steps-%:
	$(FUTLIB) lib $(RELEASE_FLAGS) --age $* --eta $(ETA) --beta $(BETA) --samples $(SAMPLES) --seed $(SEED) $(JOB_FLAG)
	$(FUTLIB) check-structure $(RELEASE_FLAGS) --age $*
	$(FUTLIB) readback $(RELEASE_FLAGS) --age $*
	$(FUTLIB) playback $(RELEASE_FLAGS) --age $* $(JOB_FLAG)
	$(PYTHON) -m futlib.whencheck --kit build/sky130/lib/$(call corner,$*)/*.lib
	$(PYTHON) -m futlib.checks.interface build/sky130/lib/$(call corner,$*)/*.lib

release: $(if $(filter command line,$(origin AGE)),,release-fresh) $(addprefix release-age-,$(RELEASE_AGES))
ifneq ($(origin AGE),command line)
	@mkdir -p build
	signoff run signoff/release.toml | tee build/signoff_release.txt
	@tail -n 1 build/signoff_release.txt | grep -q '^SIGNOFF PASS' || { echo "make: signoff/release.toml did not end in SIGNOFF PASS"; exit 1; }
endif

clean:
	rm -rf build
