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

# one script a block in layout/, each drawing build/gds/BLOCK.gds
BLOCKS := $(basename $(notdir $(filter-out layout/plot.py,$(wildcard layout/*.py))))

gds: deps
	@set -e; for block in $(BLOCKS); do $(PYTHON) layout/$$block.py build/gds/$$block.gds; done

layout-png: gds
	@set -e; for block in $(BLOCKS); do $(PYTHON) layout/plot.py build/gds/$$block.gds doc/$$block.png; done

# chopped typical-corner transient of the whole amplifier, mismatch off
run: gds
	$(SIGNOFF) sim signoff/chopamp.toml offset gain power --corner tt --samples 0 --out build/run

# shortest bench of each block at the crossings, outside check
crossings: gds
	SIGNOFF=$(SIGNOFF) $(PYTHON) tools/crossings.py

# output ripple at tt with the loop disabled and enabled, 20 mismatch samples each, outside check
.PHONY: ripple-modes
ripple-modes: gds
	$(SIGNOFF) sim tools/ripple_modes.toml offset -j 8 --out build/ripple-modes

# model parameters of the first fixed-seed mismatch sample at tt, measured by the model bench
.PHONY: model-params
model-params: gds
	$(SIGNOFF) sim signoff/chopamp.toml model --corner tt --out build/model-sim -j 2
	mkdir -p build/model
	cp build/model-sim/spec/model/tt_sample_1/model_params.txt build/model/params_tt.txt

# long records of the real-number model at the tt parameter sample
RECORDS_PARAMS ?= build/model/params_tt.txt
RECORDS_TB := build/records/verilator/records_tb

.PHONY: spectrum offset-vs-fchop spectrum-loop ripple-settling

$(RECORDS_TB): model/chopamp.sv model/records_tb.sv
	mkdir -p build/records
	verilator --binary --timing --no-sched-zero-delay -O3 --top-module records_tb \
		-Mdir build/records/verilator -o records_tb model/chopamp.sv model/records_tb.sv >build/records/verilator.log

spectrum: deps $(RECORDS_TB) $(RECORDS_PARAMS)
	$(PYTHON) tools/records.py spectrum --simulator $(RECORDS_TB) --params $(RECORDS_PARAMS) \
		--out build/records/spectrum --plot doc/spectrum.png

# phase edges fall on whole model steps, so the sweep takes a 0.125 ns step to keep the
# clock's duty error of about 0.26 ns at 1 MHz
offset-vs-fchop: deps $(RECORDS_TB) $(RECORDS_PARAMS)
	$(PYTHON) tools/records.py offset-vs-fchop --simulator $(RECORDS_TB) --params $(RECORDS_PARAMS) \
		--dt 0.125e-9 --out build/records/offset_fchop --plot doc/offset_fchop.png

# the same records with the ripple-reduction loop enabled
spectrum-loop: deps $(RECORDS_TB) $(RECORDS_PARAMS)
	$(PYTHON) tools/records.py spectrum --simulator $(RECORDS_TB) --params $(RECORDS_PARAMS) --loop 1 \
		--out build/records/spectrum_loop --plot doc/spectrum_loop.png

ripple-settling: deps $(RECORDS_TB) $(RECORDS_PARAMS)
	$(PYTHON) tools/records.py ripple-settling --simulator $(RECORDS_TB) --params $(RECORDS_PARAMS) --loop 1 \
		--out build/records/settling --plot doc/ripple_settling.png

# datasheet curves and electrical characteristics of one signoff run of the amplifier
# PLOT_OPTIONS can take the loop, ac and startup curves from a signoff sim (--curves, --curves-command)
DATASHEET_RUN ?= build/signoff/chopamp
PLOT_OPTIONS ?=

.PHONY: plots characteristics

plots: deps
	$(PYTHON) tools/plots.py $(DATASHEET_RUN) --doc doc $(PLOT_OPTIONS)

characteristics: deps
	$(PYTHON) tools/characteristics.py $(DATASHEET_RUN) --out doc/characteristics.rst

test: deps
	$(PYTHON) -m pytest -q tests

signoff: gds
	@set -e; for config in $(CONFIGS); do $(SIGNOFF) run $$config; done
	@echo "open items (signoff/pending):"
	@cat signoff/pending

check: test signoff

clean:
	rm -rf build
