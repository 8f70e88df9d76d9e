# troughfree-buffer

SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/troughfree.toml
CORE_CONFIG := signoff/tfb_core.toml
BENCHES := quiescent loop thd drive startup powerdown follow chopclk offset offset_range noise psrr
CORE_BENCHES := core_quiescent core_distortion
CORNER ?= tt

.PHONY: all sim test check signoff pending clean layout layout-png crossings iq-spread cload chop-cases datasheet

all: sim

# run every bench once at one corner
sim: layout
	@for bench in $(BENCHES); do \
		echo "== $$bench at $(CORNER)"; \
		$(SIGNOFF) sim $(CONFIG) $$bench --corner $(CORNER) --samples 0 || exit 1; \
	done
	@for bench in $(CORE_BENCHES); do \
		echo "== $$bench at $(CORNER)"; \
		$(SIGNOFF) sim $(CORE_CONFIG) $$bench --corner $(CORNER) || exit 1; \
	done

test:
	$(PYTHON) -m pytest -q -p no:cacheprovider --junitxml=build/tests.xml tests

# draw the core
layout:
	$(PYTHON) layout/tfb_core.py build/layout/tfb_core.gds

layout-png: layout
	$(PYTHON) doc/plot_layout.py build/layout/tfb_core.gds doc/tfb_core_layout.png

# run the shortest benches at every crossing, outside CI
crossings: layout
	$(PYTHON) benches/crossings.py

# IQ over 300 mismatch samples at its two extreme points, outside CI
iq-spread: layout
	$(SIGNOFF) sim $(CONFIG) quiescent --corner ff_hot --samples 300 --at temp=125 --out build/iq_spread/ff_hot
	$(SIGNOFF) sim $(CONFIG) quiescent --corner ss_cold --samples 300 --at temp=-40 --out build/iq_spread/ss_cold

# phase margin against load capacitance at every corner, outside CI
# The 30 pF point misses the 50 degree row at ss_cold_low, so signoff sim exits non-zero there.
cload: layout
	$(SIGNOFF) sim $(CONFIG) loop --samples 0 --at cload=20p,24p,28p,30p --out build/cload

# chclk held high, and run at 0.5 and 4 MHz, outside CI
# The clocked rows miss with chclk running, so the first run exits non-zero and the second still runs.
chop-cases: layout
	-$(SIGNOFF) sim $(CONFIG) loop thd drive quiescent follow --corner tt,ss_cold_low,ff_hot --samples 0 --at chclkhigh=1 --out build/chop_cases/held_high
	$(SIGNOFF) sim $(CONFIG) offset_range --corner tt,ss_cold,ff_hot --at fchop=500k,4meg --out build/chop_cases/clock_rate

# redraw the datasheet's plots from the last sign-off run
datasheet: layout-png
	$(PYTHON) doc/plot_datasheet.py build/signoff/troughfree doc

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

signoff: pending layout
	$(SIGNOFF) run $(CONFIG)
	$(SIGNOFF) run $(CORE_CONFIG)

check: test signoff

clean:
	rm -rf build
