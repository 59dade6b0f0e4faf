# ==============================================================================
# Makefile   aboard-mixer benches, tests and signoff
# ==============================================================================

CONFIG  := signoff/aboard_mixer.toml
PYTHON  ?= python3

.PHONY: check test signoff demo results design lock clean layout overdrive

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

# ------------------------------------------------------------------------------
# Drawn blocks, written to build/gds
# ------------------------------------------------------------------------------
DRAWN      := rf_balun gilbert_core
KLAYOUT_PY ?= $(or $(PYTHON_EXE),python3)

layout: $(DRAWN:%=build/gds/%.gds)

build/gds/%.gds: layout/%.py
	mkdir -p build/gds
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT_PY) layout/$*.py $@

# ------------------------------------------------------------------------------
# Overdrive sweep of the headroom bench, written to doc/overdrive.csv
# ------------------------------------------------------------------------------
OVERDRIVE_RUN := signoff sim $(CONFIG) headroom --corner slow_cold,fast_hot --at frf=1e9,8e9 --at prf=-18,-10,0,5

# The sweep runs past the row's RF level on purpose, so a missed vce_breakdown
# (exit 1) must not stop the record.
overdrive:
	-$(OVERDRIVE_RUN) -j 2 --out build/overdrive
	{ echo "# $(OVERDRIVE_RUN)"; \
	  echo "# Whole chain as schematic, LO -5 dBm. Largest VCE and forward VBC over the transient, smallest VCB at DC."; \
	  echo "corner,frf_hz,prf_dbm,vce_max_v,vce_device,vbc_peak_v,vbc_device,vcb_dc_min_v,vcb_device"; \
	  for run in build/overdrive/spec/headroom/*/; do \
	    where=$$(basename $$run); rest=$${where#*_frf_}; \
	    awk -v corner=$${where%%_frf_*} -v frf=$${rest%%_prf_*} -v prf=$${rest#*_prf_} \
	      '/^largest VCE in/ { gsub(";", ""); vce_dev = $$4; vbc_dev = $$9; vcb_dev = $$15 } \
	       /^vce_max_v/ { vce = $$3 } /^vbc_peak_v/ { vbc = $$3 } /^vcb_dc_min_v/ { vcb = $$3 } \
	       END { print corner "," frf "," prf "," vce "," vce_dev "," vbc "," vbc_dev "," vcb "," vcb_dev }' \
	      $$run/post.log; \
	  done | sort -t, -k1,1 -k2,2g -k3,3g; } > doc/overdrive.csv
	cat doc/overdrive.csv
