# ==============================================================================
# Makefile   aboard-mixer benches, tests and signoff
# ==============================================================================

CONFIG  := signoff/aboard_mixer.toml
PYTHON  ?= python3
PIP     := $(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore

.PHONY: check test signoff demo results design lock clean layout setup

# ------------------------------------------------------------------------------
# Test command
# ------------------------------------------------------------------------------
check: setup test signoff

# Python packages pinned in pyproject.toml, installed once per checkout
setup: build/setup.stamp

build/setup.stamp: pyproject.toml
	$(PIP) -e ".[test]"
	mkdir -p build && touch $@

test: setup
	$(PYTHON) -m pytest -q tests

# drawn blocks first, so that the whole mixer's verdict is the last line
BLOCKS  := $(filter-out $(CONFIG) %.limits.toml,$(wildcard signoff/*.toml))

signoff: setup layout
	@echo "open items (signoff/pending):"
	@sed 's/^/  /' signoff/pending
	@status=0; for config in $(BLOCKS) $(CONFIG); do \
	  echo "signoff run $$config"; signoff run $$config || status=1; \
	done; exit $$status

# ------------------------------------------------------------------------------
# Main job: whole chain, RF 5 GHz, typical corner
# ------------------------------------------------------------------------------
demo: setup layout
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
DRAWN      := rf_balun gilbert_core
KLAYOUT_PY ?= $(or $(PYTHON_EXE),python3)

layout: $(DRAWN:%=build/gds/%.gds)

build/gds/%.gds: layout/%.py
	mkdir -p build/gds
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT_PY) layout/$*.py $@
