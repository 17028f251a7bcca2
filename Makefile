PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all deps gmid run check test signoff clean

all: check

deps: build/.deps

build/.deps: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

gmid: deps
	$(PYTHON) tools/gmid.py

# chopped typical-corner transient of the whole amplifier, mismatch off
run: deps
	$(SIGNOFF) sim signoff/chopamp.toml offset gain power --corner tt --samples 0 --out build/run

test: deps
	$(PYTHON) -m pytest -q tests

signoff: deps
	@set -e; for config in $(CONFIGS); do $(SIGNOFF) run $$config; done
	@echo "open items (signoff/pending):"
	@cat signoff/pending

check: test signoff

clean:
	rm -rf build
