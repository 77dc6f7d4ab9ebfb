# futlib builds

CELLS ?= clkinv_8
AGE ?= 16
PERCENTILE ?= 99
ETA ?= 10
BETA ?= 2
SAMPLES ?= 100
SEED ?= 1
JOBS ?=

VENV ?= $(if $(HOME),$(HOME),/tmp)/.cache/futlib/venv
PYTHON ?= $(VENV)/bin/python
FUTLIB = $(PYTHON) -m futlib.cli
JOB_FLAG = $(if $(JOBS),--jobs $(JOBS),)
AGED = --cells $(CELLS) --age $(AGE) --percentile $(PERCENTILE)

.PHONY: library fresh check test signoff netlists check-structure readback hand-values install clean

$(VENV)/.installed:
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --upgrade pip
	$(VENV)/bin/python -m pip install --quiet -e '.[test]'
	touch $@

install: $(VENV)/.installed

library: install
	$(FUTLIB) lib $(AGED) --eta $(ETA) --beta $(BETA) --samples $(SAMPLES) --seed $(SEED) $(JOB_FLAG)

fresh: install
	$(FUTLIB) fresh --cells $(CELLS) --eta $(ETA) --beta $(BETA) $(JOB_FLAG)

netlists: install
	$(FUTLIB) netlists $(AGED)

check-structure: install
	$(FUTLIB) check-structure $(AGED)

readback: install
	$(FUTLIB) readback $(AGED)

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

check: fresh library check-structure readback test signoff

clean:
	rm -rf build
