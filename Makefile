# ==============================================================================
# Makefile   aboard-mixer benches, tests and signoff
# ==============================================================================

CONFIG  := signoff/aboard_mixer.toml
PYTHON  ?= python3

.PHONY: check test signoff demo results design lock clean layout

# ------------------------------------------------------------------------------
# Test command
# ------------------------------------------------------------------------------
check: test signoff

test:
	$(PYTHON) -m pytest -q tests

signoff: layout
	@echo "open items (signoff/pending):"
	@sed 's/^/  /' signoff/pending
	signoff run $(CONFIG)
	for block in $(DRAWN); do signoff run signoff/$$block.toml || exit 1; done

# ------------------------------------------------------------------------------
# Main job: whole chain, RF 5 GHz, typical corner
# ------------------------------------------------------------------------------
demo:
	signoff sim $(CONFIG) conversion --corner tt --at frf=5e9
	signoff sim $(CONFIG) current --corner tt

lock:
	signoff lock

clean:
	rm -rf build

results:
	$(PYTHON) -m aboardmix.results signoff/aboard_mixer.limits.toml build/signoff/aboard_mixer/spec/values.csv

# ------------------------------------------------------------------------------
# Single-block design benches, run in a copy under build/design
# ------------------------------------------------------------------------------
# make design DECK=rf_front_ac
design:
	@test -n "$(DECK)" || { echo "usage: make design DECK=name (a deck of bench/design)"; exit 2; }
	mkdir -p build/design
	cp -r bench/design/. build/design/
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/design/
	cd build/design && PDK=ihp-sg13g2 ngspice -b $(DECK).sp

# ------------------------------------------------------------------------------
# Drawn blocks, written to build/gds
# ------------------------------------------------------------------------------
# Every layout script but the plot script draws one block of its own name.
DRAWN      := $(filter-out plot,$(basename $(notdir $(wildcard layout/*.py))))
KLAYOUT_PY ?= $(or $(PYTHON_EXE),python3)

layout: $(DRAWN:%=build/gds/%.gds)

build/gds/%.gds: layout/%.py
	mkdir -p build/gds
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT_PY) layout/$*.py $@
