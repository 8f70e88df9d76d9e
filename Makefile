# troughfree-buffer

SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/troughfree.toml
CORE_CONFIG := signoff/tfb_core.toml
BENCHES := quiescent loop thd drive startup powerdown follow
CORE_BENCHES := core_quiescent core_distortion
CORNER ?= tt

.PHONY: all sim test check signoff pending clean

all: sim

# run every bench once at one corner
sim:
	@for bench in $(BENCHES); do \
		echo "== $$bench at $(CORNER)"; \
		$(SIGNOFF) sim $(CONFIG) $$bench --corner $(CORNER) || exit 1; \
	done
	@for bench in $(CORE_BENCHES); do \
		echo "== $$bench at $(CORNER)"; \
		$(SIGNOFF) sim $(CORE_CONFIG) $$bench --corner $(CORNER) || exit 1; \
	done

test:
	$(PYTHON) -m pytest -q -p no:cacheprovider --junitxml=build/tests.xml tests

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

signoff: pending
	$(SIGNOFF) run $(CONFIG)
	$(SIGNOFF) run $(CORE_CONFIG)

check: test signoff

clean:
	rm -rf build
