# Jeweltx

SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SHARED_LOCK := ../shared/lock

.PHONY: sim test pytest signoff window buffer attenuator mc crossed loadpull switching layout extract lock clean

# Whole circuit at the typical corner
sim:
	$(SIGNOFF) sim signoff/jeweltx.toml tx --corner tt

# Tests and sign-off, as CI runs them
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -v tests

signoff: extract
	@status=0; \
	for config in $(CONFIGS); do \
	  echo "make: signoff run $$config"; \
	  $(SIGNOFF) run $$config || status=1; \
	done; \
	echo "make: open items in signoff/pending"; \
	cat signoff/pending; \
	exit $$status

# Block benches at the typical corner
window buffer attenuator:
	$(SIGNOFF) sim signoff/jeweltx.toml $@ --corner tt

# Twelve mismatch samples at the corner of the mismatch row
mc:
	$(SIGNOFF) sim signoff/jeweltx.toml mc --corner slow_cold

# Layouts of the drawn blocks
layout:
	$(PYTHON) layout/draw.py

# Extract the drawn blocks and merge each transistor's fingers for the whole-circuit benches
# The attenuator's configuration simulates the merged netlist, so its extraction
# clears that key and takes Magic's netlist.
extract: layout
	$(SIGNOFF) extract signoff/output_stage.toml output_stage
	$(SIGNOFF) extract -D merged= signoff/range_attenuator.toml range_attenuator
	mkdir -p build/merged
	$(PYTHON) tools/merge_fingers.py build/extracted/output_stage.spice build/merged/output_stage.spice
	$(PYTHON) tools/merge_fingers.py build/extracted/range_attenuator.spice build/merged/range_attenuator.spice

# Block benches where the corners cross, run by hand and recorded in doc/design_notes.md
CROSSINGS := sf_cold_low,fs_cold_low,sf_hot_high,fs_hot_high,ff_hot_low,ss_cold_high,ss_passives_fast,ff_passives_slow
crossed:
	$(SIGNOFF) sim signoff/crossed/crossings.toml window buffer attenuator ratio balance --corner $(CROSSINGS)

# Records on the extracted core, run by hand and committed in doc/records
# Each run takes tens of minutes a corner, so CI leaves them out.
RECORDS := signoff/records/robustness.toml
CORE := the extracted core (merged extraction of output_stage and range_attenuator with the schematic of lo_buffer and cascode_bias)

# Device peaks with the antenna at VSWR 2:1 at four phases and the largest VSWR that every device holds
loadpull: extract
	$(SIGNOFF) sim $(RECORDS) loadpull --corner fast_cold,tt -j 2 --out build/records/loadpull
	mkdir -p doc/records
	$(PYTHON) tools/record.py build/records/loadpull loadpull doc/records/load_pull.csv --post \
	  --corner fast_cold --corner tt \
	  --title "made by make loadpull from signoff sim $(RECORDS) loadpull --corner fast_cold,tt on $(CORE) and written by tools/record.py"

# Settling and device peaks while EN and RANGE change in one run
switching: extract
	$(SIGNOFF) sim $(RECORDS) switching --corner fast_cold,slow_hot -j 2 --out build/records/switching
	mkdir -p doc/records
	$(PYTHON) tools/record.py build/records/switching switching doc/records/switching.csv --post \
	  --corner fast_cold --corner slow_hot \
	  --title "made by make switching from signoff sim $(RECORDS) switching --corner fast_cold,slow_hot on $(CORE) and written by tools/record.py"

# Copy the locked limits; CI never runs this
lock:
	rsync -rl --exclude pending $(SHARED_LOCK)/ .

clean:
	rm -rf build tests/cases/out
