# ==============================================================================
# Makefile   aboard-mixer benches, tests and signoff
# ==============================================================================

CONFIG  := signoff/aboard_mixer.toml
space   := $(subst ,, )

# ------------------------------------------------------------------------------
# Python environment of the clone, first on PATH for every recipe
# ------------------------------------------------------------------------------
# signoff's posts and commands call a bare python3, so the environment must
# come first on PATH rather than be named in each recipe. It is made from the
# python3 that PATH gives before it, which may refuse system-wide installs.
VENV          := build/venv
SYSTEM_PYTHON := $(shell command -v python3)
PYTHON        := $(CURDIR)/$(VENV)/bin/python3
PIP           := $(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check
export PATH   := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: check test signoff demo results design lock clean layout layout-plots setup overdrive model curves

# ------------------------------------------------------------------------------
# Test command
# ------------------------------------------------------------------------------
check: setup test signoff

# packages pinned in pyproject.toml, installed once per clone
setup: $(VENV)/setup.stamp

$(VENV)/setup.stamp: pyproject.toml
	@test -n "$(SYSTEM_PYTHON)" || { echo "no python3 on PATH"; exit 1; }
	rm -rf $(VENV)
	$(SYSTEM_PYTHON) -m venv $(VENV)
	$(PIP) -e ".[test]"
	touch $@

test: setup
	$(PYTHON) -m pytest -q tests

# The drawn blocks run first, so the whole mixer's verdict is the last line.
BLOCKS  := $(filter-out $(CONFIG) %.limits.toml signoff/corners.toml,$(wildcard signoff/*.toml))

signoff: setup layout model
	@echo "open items (signoff/pending):"
	@sed 's/^/  /' signoff/pending
	@status=0; for config in $(BLOCKS) $(CONFIG); do \
	  echo "signoff run $$config"; signoff run $$config || status=1; \
	done; exit $$status

# ------------------------------------------------------------------------------
# Verilog-A model, compiled for ngspice
# ------------------------------------------------------------------------------
model: build/model/aboard_mixer.osdi

build/model/aboard_mixer.osdi: model/aboard_mixer.va
	mkdir -p build/model
	openvaf $< -o $@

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

# tables of the locked rows and of the project's own rows, from the last whole run
RESULTS ?= build/signoff/aboard_mixer/spec/values.csv

results: setup
	$(PYTHON) -m aboardmix.results signoff/aboard_mixer.limits.toml extracted=$(RESULTS)
	$(PYTHON) -m aboardmix.results $(CONFIG) extracted=$(RESULTS)

# ------------------------------------------------------------------------------
# Typical curves of a whole run, written to doc/plots
# ------------------------------------------------------------------------------
# Every figure names COMMIT as the commit of its run, so COMMIT must be the
# commit that RUN was made at; HEAD is right only for a run of this checkout.
RUN    ?= build/signoff/aboard_mixer
COMMIT ?= $(shell git rev-parse --short HEAD)

curves: setup
	$(PYTHON) -m aboardmix.curves $(RUN) doc/plots "$(COMMIT)"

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
# Every layout script but the plot and shared steps draws one block of its own name.
DRAWN      := $(filter-out plot steps,$(basename $(notdir $(wildcard layout/*.py))))
KLAYOUT_PY ?= $(or $(PYTHON_EXE),python3)

layout: $(DRAWN:%=build/gds/%.gds)

build/gds/%.gds: layout/%.py layout/steps.py
	mkdir -p build/gds
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT_PY) layout/$*.py $@ > build/gds/$*.density.md
	cat build/gds/$*.density.md

# layout pictures for the docs
layout-plots: setup $(DRAWN:%=doc/plots/%_layout.png)

doc/plots/%_layout.png: build/gds/%.gds layout/plot.py
	$(PYTHON) layout/plot.py $< $@

# ------------------------------------------------------------------------------
# Records outside CI, written to doc/records
# ------------------------------------------------------------------------------
# Each record keeps signoff's own lines of the run, failures too, under a head
# that names the target, the commit and the date.
BENCHES    := conversion noise s11 compression isolation current startup headroom bias_loop
CROSSINGS  := ss_3v6_cold,ff_3v0_hot,ss_3v0_hot,ss_fast_passives_cold,ff_slow_passives_hot
RECORD      = { echo "Made by 'make $@' at commit $$(git rev-parse --short HEAD) on $$(date -u +%F)."; \
                echo "$(subst $(space), and ,$(DRAWN)) are simulated from their extracted layouts, the other blocks from"; \
                echo "their schematics; signoff's lines say 'schematic' for such a mixed run."; \
                echo; echo '```'; cat $(1); echo '```'; } > doc/records/$@.md

.PHONY: crossings power-down-crossings startup-mismatch wakeup-mismatch short-sleep cold-ramps schematic quad-noise iip3

crossings: setup layout
	mkdir -p build/crossings doc/records
	signoff sim bench/records/crossings.toml conversion --corner $(CROSSINGS) --at frf=5e9 \
	  --out build/crossings/conversion > build/crossings/conversion.log 2>&1; \
	  echo "exit status $$?" >> build/crossings/conversion.log
	signoff sim bench/records/crossings.toml s11 noise current startup headroom bias_loop \
	  --corner $(CROSSINGS) --out build/crossings/others > build/crossings/others.log 2>&1; \
	  echo "exit status $$?" >> build/crossings/others.log
	$(call RECORD,build/crossings/conversion.log build/crossings/others.log)

# The power-down benches at the same crossings, the enable cell's thresholds included
POWER_DOWN := standby wakeup sleep en_thresholds

power-down-crossings: setup layout
	mkdir -p build doc/records
	signoff sim bench/records/crossings.toml $(POWER_DOWN) --corner $(CROSSINGS) -j 3 \
	  --out build/power_down_crossings > build/power_down_crossings.log 2>&1; \
	  echo "exit status $$?" >> build/power_down_crossings.log
	$(call RECORD,build/power_down_crossings.log)

startup-mismatch: setup layout
	mkdir -p build doc/records
	signoff sim bench/records/startup_mismatch.toml startup --corner tt,slow_cold \
	  --out build/startup_mismatch > build/startup_mismatch.log 2>&1; \
	  echo "exit status $$?" >> build/startup_mismatch.log
	$(call RECORD,build/startup_mismatch.log)

wakeup-mismatch: setup layout
	mkdir -p build doc/records
	signoff sim bench/records/wakeup_mismatch.toml wakeup --corner tt,slow_cold -j 3 \
	  --out build/wakeup_mismatch > build/wakeup_mismatch.log 2>&1; \
	  echo "exit status $$?" >> build/wakeup_mismatch.log
	$(call RECORD,build/wakeup_mismatch.log)

# The HBT of each run's largest VCE, from the posts of one bench's runs
VCE_DEVICES = grep -H "largest vce" $(1)/*/post.log | sed 's|^$(1)/||; s|/post.log:|: |'

cold-ramps: setup layout
	mkdir -p build doc/records
	signoff sim bench/records/cold_ramps.toml startup --corner tt,slow_cold,fast_hot \
	  --at vdd=3.6 --at temp=-40 --at trise=3e-8,6e-8,1e-7,1.5e-7 -j 3 \
	  --out build/cold_ramps > build/cold_ramps.log 2>&1; \
	  echo "exit status $$?" >> build/cold_ramps.log
	$(call VCE_DEVICES,build/cold_ramps/spec/startup) > build/cold_ramps_devices.log
	$(call RECORD,build/cold_ramps.log build/cold_ramps_devices.log)

short-sleep: setup layout
	mkdir -p build doc/records
	signoff sim bench/records/short_sleep.toml wakeup --at tsleep=3e-7 -j 3 \
	  --out build/short_sleep > build/short_sleep.log 2>&1; \
	  echo "exit status $$?" >> build/short_sleep.log
	$(call VCE_DEVICES,build/short_sleep/spec/wakeup) > build/short_sleep_devices.log
	$(call RECORD,build/short_sleep.log build/short_sleep_devices.log)

# The bench prints its own figures and phases to each run's command.log, which
# the record keeps below signoff's lines. A failed run still writes the record,
# then fails the target.
QUAD_NOISE := build/quad_noise/spec/quad_noise

quad-noise: setup layout
	mkdir -p build doc/records
	signoff sim bench/records/quad_noise.toml quad_noise -j 2 --corner tt,slow_cold,fast_hot \
	  --out build/quad_noise > build/quad_noise.log 2>&1; \
	  echo "exit status $$?" >> build/quad_noise.log
	for corner in tt slow_cold fast_hot; do \
	  echo; echo "quad_noise $$corner, command.log:"; \
	  cat $(QUAD_NOISE)/$$corner/command.log 2>/dev/null || echo "no command.log"; \
	done >> build/quad_noise.log
	$(call RECORD,build/quad_noise.log)
	grep -qx "exit status 0" build/quad_noise.log

# ------------------------------------------------------------------------------
# Two-tone IIP3 at tt, written to doc/records/iip3.md and build/iip3/iip3.csv
# ------------------------------------------------------------------------------
IIP3_RUN    := signoff sim bench/records/iip3.toml two_tone --corner tt --at prf=-30,-24 -j 2

# The spacing check runs the same bench with the tones 100 MHz apart, where
# the IM3 products share their bins with second-order IF products.
iip3: setup layout
	mkdir -p build doc/records
	$(IIP3_RUN) --at frf=1e9,5e9,8e9 --out build/iip3 > build/iip3.log 2>&1; \
	  echo "exit status $$?" >> build/iip3.log
	$(IIP3_RUN) --at frf=5e9 --at fsep=100e6 --out build/iip3_spacing > build/iip3_spacing.log 2>&1; \
	  echo "exit status $$?" >> build/iip3_spacing.log
	$(PYTHON) -m aboardmix.two_tone summary build/iip3 --log build/iip3.log \
	  --spacing build/iip3_spacing --spacing-log build/iip3_spacing.log \
	  --record doc/records/$@.md --csv build/iip3/iip3.csv --target $@ --commit $$(git rev-parse --short HEAD)

# every bench on the schematics
schematic: setup
	signoff sim $(CONFIG) $(BENCHES) --schematic --out build/schematic

# ------------------------------------------------------------------------------
# Model maps and the block product
# ------------------------------------------------------------------------------
# The maps take the model as the model bench fits it at each corner. VALUES,
# a signoff values.csv, adds the transistors' gain rows, and VALUES_RUN names
# the run that wrote it.
VALUES     ?=
VALUES_RUN ?= the run in $(VALUES)

.PHONY: maps block-product

maps: setup layout model
	mkdir -p build/maps doc/records
	signoff sim $(CONFIG) model --corner tt,slow_cold,fast_hot --out build/maps/fit > build/maps/fit.log 2>&1; \
	  status=$$?; cat build/maps/fit.log; test $$status = 0
	$(PYTHON) -m aboardmix.maps build/maps/fit/spec/model build/maps/work doc/records/maps.csv doc/plots \
	  $$(git rev-parse --short HEAD) $(if $(VALUES),$(VALUES) "$(VALUES_RUN)")

# The model, a product of the loaded blocks, against the transistor chain at RF 1
# and 8 GHz.
block-product: setup layout model
	mkdir -p build doc/records
	signoff sim $(CONFIG) model --corner tt --at frf=1e9,8e9 --out build/block_product \
	  > build/block_product.log 2>&1; echo "exit status $$?" >> build/block_product.log
	$(call RECORD,build/block_product.log)

.PHONY: block-currents

block-currents: setup layout
	mkdir -p build doc/records
	signoff sim bench/records/block_currents.toml block_currents --corner tt,slow_cold,fast_hot \
	  --out build/block_currents > build/block_currents.log 2>&1; echo "exit status $$?" >> build/block_currents.log
	$(call RECORD,build/block_currents.log)

# ------------------------------------------------------------------------------
# Overdrive sweep of the headroom bench, written to doc/records/overdrive.csv
# ------------------------------------------------------------------------------
OVERDRIVE_RUN := signoff sim $(CONFIG) headroom --corner slow_cold,fast_hot --at frf=1e9,8e9 --at prf=-18,-10,0,5

# The sweep runs past the row's RF level on purpose, so a missed vce_breakdown
# (exit 1) must not stop the record.
overdrive: setup layout
	mkdir -p doc/records
	-$(OVERDRIVE_RUN) --out build/overdrive
	{ echo "# $(OVERDRIVE_RUN)"; \
	  echo "# Whole chain, LO -5 dBm, at commit $$(git rev-parse --short HEAD). Largest VCE, forward VBC and sg13_lv terminal pair over the transient, smallest VCB at DC."; \
	  echo "corner,frf_hz,prf_dbm,vce_max_v,vce_device,vbc_peak_v,vbc_device,vcb_dc_min_v,vcb_device,mos_max_v,mos_device,netlist"; \
	  for run in build/overdrive/spec/headroom/*/; do \
	    where=$$(basename $$run); rest=$${where#*_frf_}; \
	    awk -v corner=$${where%%_frf_*} -v frf=$${rest%%_prf_*} -v prf=$${rest#*_prf_} \
	      '/^largest VCE in/ { gsub(";", ""); vce_dev = $$4; vbc_dev = $$9; vcb_dev = $$15 } \
	       /^vce_max_v/ { vce = $$3; netlist = $$0; sub(/.*[(]V, /, "", netlist); sub(/[)].*/, "", netlist); \
	                      gsub(", ", "+", netlist) } \
	       /^vbc_peak_v/ { vbc = $$3 } /^vcb_dc_min_v/ { vcb = $$3 } \
	       /^largest lv:/ { mos_dev = $$7 } /^mos_max_v/ { mos = $$3 } \
	       END { print corner "," frf "," prf "," vce "," vce_dev "," vbc "," vbc_dev "," vcb "," vcb_dev "," mos "," mos_dev "," netlist }' \
	      $$run/post.log; \
	  done | sort -t, -k1,1 -k2,2g -k3,3g; } > doc/records/overdrive.csv
	cat doc/records/overdrive.csv
