PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all deps gmid run check test signoff clean gds layout-png crossings

all: check

deps: build/.deps

build/.deps: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

gmid: deps
	$(PYTHON) tools/gmid.py

gds: deps
	$(PYTHON) layout/chop_stage.py build/gds/chop_stage.gds

layout-png: gds
	$(PYTHON) layout/plot.py build/gds/chop_stage.gds doc/chop_stage.png

# chopped typical-corner transient of the whole amplifier, mismatch off
run: gds
	$(SIGNOFF) sim signoff/chopamp.toml offset gain power --corner tt --samples 0 --out build/run

# shortest bench of each block at the crossings, outside check
crossings: gds
	SIGNOFF=$(SIGNOFF) $(PYTHON) tools/crossings.py

test: deps
	$(PYTHON) -m pytest -q tests

signoff: gds
	@set -e; for config in $(CONFIGS); do $(SIGNOFF) run $$config; done
	@echo "open items (signoff/pending):"
	@cat signoff/pending

check: test signoff

clean:
	rm -rf build
