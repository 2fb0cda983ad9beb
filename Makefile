SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BENCHES := sparam power_high power_low dc

.PHONY: all typical check test signoff loadpull

all: typical

typical:
	$(SIGNOFF) sim signoff/pa60.toml $(BENCHES) --corner tt --samples 0

check: test signoff

test:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

signoff:
	@for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

loadpull:
	$(PYTHON) loadpull/sweep.py --out runs/loadpull
