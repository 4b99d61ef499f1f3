# Jeweltx

SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SHARED_LOCK := ../shared/lock

.PHONY: sim test pytest signoff model window buffer attenuator mc crossed records-model layout extract lock clean

# Whole circuit at the typical corner
sim: extract model
	$(SIGNOFF) sim signoff/jeweltx.toml tx --corner tt

# Tests and sign-off, as CI runs them
test: pytest signoff

pytest: model
	$(PYTHON) -m pytest -v tests

signoff: extract model
	@status=0; \
	for config in $(CONFIGS); do \
	  echo "make: signoff run $$config"; \
	  $(SIGNOFF) run $$config || status=1; \
	done; \
	echo "make: open items in signoff/pending"; \
	cat signoff/pending; \
	exit $$status

# Block benches at the typical corner
window buffer attenuator: extract model
	$(SIGNOFF) sim signoff/jeweltx.toml $@ --corner tt

# Twelve mismatch samples at the corner of the mismatch row
mc: extract model
	$(SIGNOFF) sim signoff/jeweltx.toml mc --corner slow_cold

# Figure model, compiled for ngspice
model: build/model/jeweltx.osdi

build/model/jeweltx.osdi: model/jeweltx.va
	mkdir -p build/model
	openvaf model/jeweltx.va -o $@

# Layouts of the drawn blocks
layout:
	$(PYTHON) layout/draw.py

# Extract the drawn blocks and merge each transistor's fingers for the whole-circuit benches
extract: layout
	$(SIGNOFF) extract signoff/output_stage.toml output_stage
	$(SIGNOFF) extract signoff/range_attenuator.toml range_attenuator
	mkdir -p build/merged
	$(PYTHON) tools/merge_fingers.py build/extracted/output_stage.spice build/merged/output_stage.spice
	$(PYTHON) tools/merge_fingers.py build/extracted/range_attenuator.spice build/merged/range_attenuator.spice

# Block benches where the corners cross, run by hand and recorded in doc/design_notes.md
CROSSINGS := sf_cold_low,fs_cold_low,sf_hot_high,fs_hot_high,ff_hot_low,ss_cold_high,ss_passives_fast,ff_passives_slow
crossed:
	$(SIGNOFF) sim signoff/crossed/crossings.toml window buffer attenuator ratio balance --corner $(CROSSINGS)

# Model over codes, supply and temperature from the model bench's cards, outside CI
records-model: extract model
	$(SIGNOFF) sim signoff/jeweltx.toml model agree --corner tt,slow_cold,slow_hot,fast_cold,fast_hot -j 2 --out build/records/model
	$(PYTHON) tools/model_records.py build/records/model/spec/model --agree build/records/model/spec/agree

# Copy the locked limits; CI never runs this
lock:
	rsync -rl --exclude pending $(SHARED_LOCK)/ .

clean:
	rm -rf build tests/cases/out
