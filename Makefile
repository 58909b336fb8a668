# ----------------------------------------------------------------------------
# Makefile   layouts, sign-off and tests
# ----------------------------------------------------------------------------
VENV     = build/venv
CONFIGS  = primitives sweep pixel rowdrv pump

# PYTHON given on the command line is used as it is. Otherwise the clone's
# own venv is built on first use and its bin folder is put first on PATH, so
# the command benches of signoff import the same licop.
ifeq ($(origin PYTHON),command line)
SETUP    =
else
PYTHON   = $(VENV)/bin/python
SETUP    = $(VENV)/.installed
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
endif

.PHONY: all gds signoff check doc clean

all: signoff

# ============================================================================
# Python environment
# ============================================================================

# pip keeps no cache, because CI may run with an empty HOME
$(VENV)/.installed: pyproject.toml
	python3 -m venv $(VENV)
	PIP_NO_CACHE_DIR=1 $(VENV)/bin/python -m pip install --quiet -e '.[test]'
	touch $@

# ============================================================================
# Layouts and sign-off
# ============================================================================

# the sweep's netlists go to build/sweep, where signoff compares them with
# the committed schematics
gds: $(SETUP)
	$(PYTHON) -m licop.build --out build/gds
	$(PYTHON) -m licop.sweep --gds build/gds --netlists build/sweep

# every configuration runs, then any FAIL or ERROR fails the target
signoff: gds
	@mkdir -p build
	@status=0; \
	for config in $(CONFIGS); do \
	  signoff run signoff/$$config.toml > build/signoff-$$config.txt 2>&1 || status=1; \
	  tail -n 1 build/signoff-$$config.txt; \
	done; \
	if [ $$status -ne 0 ]; then \
	  for config in $(CONFIGS); do \
	    grep -q '^SIGNOFF \(PASS\|OPEN\)' build/signoff-$$config.txt || cat build/signoff-$$config.txt; \
	  done; \
	fi; \
	exit $$status

# ============================================================================
# Plots of the datasheets
# ============================================================================

# matplotlib is needed for the plots alone, so it is a separate extra
doc: gds
	PIP_NO_CACHE_DIR=1 $(PYTHON) -m pip install --quiet -e '.[doc]'
	signoff sim signoff/pixel.toml s2model --corner tt --at temp=27 --out build/study/s2model
	$(PYTHON) doc/plot_s2model.py build/study/s2model
	signoff sim signoff/rowdrv.toml psc_shared --corner tt --at temp=27 --out build/study/psc_shared
	signoff sim signoff/rowdrv.toml psc_split --corner tt --at temp=27 --out build/study/psc_split
	$(PYTHON) doc/plot_rowdrv.py build/study
	$(PYTHON) doc/plot_pump.py build/gds/pump_boost.gds

# ============================================================================
# Tests
# ============================================================================

check: $(SETUP)
	$(PYTHON) -m pytest -q

clean:
	rm -rf build
