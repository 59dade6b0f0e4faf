# ==============================================================================
# Makefile   aboard-mixer benches, tests and signoff
# ==============================================================================

CONFIG  := signoff/aboard_mixer.toml
PYTHON  ?= python3

.PHONY: check test signoff demo results design lock clean

# ------------------------------------------------------------------------------
# Test command
# ------------------------------------------------------------------------------
check: test signoff

test:
	$(PYTHON) -m pytest -q tests

signoff:
	@echo "open items (signoff/pending):"
	@sed 's/^/  /' signoff/pending
	signoff run $(CONFIG)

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
