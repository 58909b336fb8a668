# ----------------------------------------------------------------------------
# Makefile   layouts, sign-off and tests
# ----------------------------------------------------------------------------
PYTHON  ?= python3
CONFIGS  = primitives pixel rowdrv pump

.PHONY: all gds signoff check clean

all: signoff

gds:
	$(PYTHON) -m licop.build --out build/gds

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

check:
	$(PYTHON) -m pytest -q

clean:
	rm -rf build
