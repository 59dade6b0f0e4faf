# ==============================================================================
# Makefile   aboard-mixer benches, tests and signoff
# ==============================================================================

CONFIG  := signoff/aboard_mixer.toml
PYTHON  ?= python3

.PHONY: check test signoff demo lock clean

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
