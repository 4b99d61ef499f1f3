# Jeweltx

SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SHARED_LOCK := ../shared/lock

.PHONY: sim test pytest signoff model window buffer attenuator mc crossed layout extract lock clean
.PHONY: records-transistors records-codes records-supply records-temperature
.PHONY: records-mismatch records-buffer records-stage records-mc records-model loadpull switching plots
.PHONY: records-band records-spectrum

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
# The attenuator's configuration simulates the merged netlist, so its extraction
# clears that key and takes Magic's netlist.
extract: layout
	$(SIGNOFF) extract signoff/output_stage.toml output_stage
	$(SIGNOFF) extract -D merged= signoff/range_attenuator.toml range_attenuator
	$(SIGNOFF) extract signoff/hd3_trap.toml hd3_trap
	mkdir -p build/merged
	$(PYTHON) tools/merge_fingers.py build/extracted/output_stage.spice build/merged/output_stage.spice
	$(PYTHON) tools/merge_fingers.py build/extracted/range_attenuator.spice build/merged/range_attenuator.spice

# Block benches where the corners cross, run by hand and recorded in doc/design_notes.md
CROSSINGS := sf_cold_low,fs_cold_low,sf_hot_high,fs_hot_high,ff_hot_low,ss_cold_high,ss_passives_fast,ff_passives_slow
crossed:
	$(SIGNOFF) sim signoff/crossed/crossings.toml window buffer attenuator ratio balance --corner $(CROSSINGS)

# Datasheet records on the transistors, run by hand and committed under doc/records
# Run one target at a time, because each starts up to RECORD_JOBS simulations of its own.
# A single record target takes the netlists of the last make extract.
comma := ,
RECORD_CONFIG := signoff/records/records.toml
RECORD_CORNERS := tt,slow_cold,slow_hot,fast_cold,fast_hot
RECORD_JOBS ?= 3
RECORDS := build/records
SUPPLY_POINTS := 1.08,1.14,1.20,1.26,1.32
TEMPERATURE_POINTS := -40,0,27,85
MISMATCH_SAMPLES := 100
MC_SAMPLES := 12
COLLECT = $(PYTHON) tools/collect_records.py

CODES_RUN = $(SIGNOFF) sim $(RECORD_CONFIG) tx codes --corner $(RECORD_CORNERS) -j $(RECORD_JOBS) --out $(RECORDS)/codes
SUPPLY_RUN = $(SIGNOFF) sim $(RECORD_CONFIG) point --corner tt --at vdd=$(SUPPLY_POINTS) -j $(RECORD_JOBS) --out $(RECORDS)/supply
TEMPERATURE_RUN = $(SIGNOFF) sim $(RECORD_CONFIG) point --corner tt --at temp=$(TEMPERATURE_POINTS) -j $(RECORD_JOBS) --out $(RECORDS)/temperature
BUFFER_RUN = $(SIGNOFF) sim $(RECORD_CONFIG) buffer --corner slow_cold --samples $(MISMATCH_SAMPLES) -j $(RECORD_JOBS) --out $(RECORDS)/buffer
STAGE_RUN = $(SIGNOFF) sim signoff/output_stage.toml balance --corner slow_cold --samples $(MISMATCH_SAMPLES) -j $(RECORD_JOBS) --out $(RECORDS)/stage
MODEL_RUN = $(SIGNOFF) sim signoff/jeweltx.toml model agree --corner $(RECORD_CORNERS) -j $(RECORD_JOBS) --out $(RECORDS)/model
MC_RUN = $(SIGNOFF) sim $(RECORD_CONFIG) mc --corner slow_cold --samples $(MC_SAMPLES) -j $(RECORD_JOBS) --out $(RECORDS)/mc
BAND_CORNERS := fast_cold,tt,slow_hot
BAND_FREQUENCIES := 2402000000.0,2440000000.0,2480000000.0
BAND_RUN = $(SIGNOFF) sim $(RECORD_CONFIG) band --corner $(BAND_CORNERS) --at lo_frequency=$(BAND_FREQUENCIES) -j $(RECORD_JOBS) --out $(RECORDS)/band
SPECTRUM_RUN = $(SIGNOFF) sim $(RECORD_CONFIG) tx --corner tt --out $(RECORDS)/spectrum

records-transistors: extract
	$(MAKE) records-codes
	$(MAKE) records-supply
	$(MAKE) records-temperature
	$(MAKE) records-mismatch

records-mismatch:
	$(MAKE) records-buffer
	$(MAKE) records-stage
	$(MAKE) records-mc

# Antenna power against code at the five corners
records-codes:
	$(CODES_RUN)
	$(COLLECT) codes $(RECORDS)/codes doc/records/power_vs_code.csv --corners $(RECORD_CORNERS) --command "$(CODES_RUN)"

# Carrier, HD2, HD3 and range step at the band edges and the centre
records-band:
	$(BAND_RUN)
	$(PYTHON) tools/record.py $(RECORDS)/band band doc/records/band_edges.csv --post \
	  $(foreach corner,$(subst $(comma), ,$(BAND_CORNERS)),$(foreach frequency,$(subst $(comma), ,$(BAND_FREQUENCIES)),--corner $(corner)_lo_frequency_$(frequency))) \
	  --title "made by make records-band from $(BAND_RUN) on $(CORE) and written by tools/record.py"

# Spectrum at tt, code 15, high range
records-spectrum:
	$(SPECTRUM_RUN)
	$(COLLECT) spectrum $(RECORDS)/spectrum doc/records/spectrum_tt.csv --command "$(SPECTRUM_RUN)"

# Antenna power against supply and temperature at tt, code 15, high range
records-supply:
	$(SUPPLY_RUN)
	$(COLLECT) supply $(RECORDS)/supply doc/records/power_vs_supply.csv --points $(SUPPLY_POINTS) --command "$(SUPPLY_RUN)"

records-temperature:
	$(TEMPERATURE_RUN)
	$(COLLECT) temperature $(RECORDS)/temperature doc/records/power_vs_temperature.csv --points=$(TEMPERATURE_POINTS) --command "$(TEMPERATURE_RUN)"

# Mismatch at slow_cold: buffer skew, stage imbalance and the whole circuit
records-buffer:
	$(BUFFER_RUN)
	$(COLLECT) buffer $(RECORDS)/buffer doc/records/mismatch_buffer.csv --samples $(MISMATCH_SAMPLES) --command "$(BUFFER_RUN)"

records-stage:
	$(STAGE_RUN)
	$(COLLECT) stage $(RECORDS)/stage doc/records/mismatch_stage.csv --samples $(MISMATCH_SAMPLES) --command "$(STAGE_RUN)"

records-mc:
	$(MC_RUN)
	$(COLLECT) mc $(RECORDS)/mc doc/records/mismatch_mc.csv --samples $(MC_SAMPLES) --command "$(MC_RUN)"

# Model over codes, supply and temperature from the model bench's cards, outside CI
records-model: extract model
	$(MODEL_RUN)
	$(PYTHON) tools/model_records.py $(RECORDS)/model/spec/model --agree $(RECORDS)/model/spec/agree --command "$(MODEL_RUN)"

# Antenna mismatch and pin changes on the extracted core, run by hand and committed in doc/records
# Each run takes tens of minutes a corner, so CI leaves them out.
ROBUSTNESS_CONFIG := signoff/records/robustness.toml
CORE := the extracted core (merged extraction of output_stage and range_attenuator, extraction of hd3_trap with its lumped inductors, and the schematic of lo_buffer and cascode_bias)

# Device peaks with the antenna at VSWR 2:1 at four phases and the largest VSWR that every device holds
loadpull: extract
	$(SIGNOFF) sim $(ROBUSTNESS_CONFIG) loadpull --corner fast_cold,tt -j 2 --out build/records/loadpull
	mkdir -p doc/records
	$(PYTHON) tools/record.py build/records/loadpull loadpull doc/records/load_pull.csv --post \
	  --corner fast_cold --corner tt \
	  --title "made by make loadpull from signoff sim $(ROBUSTNESS_CONFIG) loadpull --corner fast_cold,tt on $(CORE) and written by tools/record.py"

# Settling and device peaks while EN and RANGE change in one run
switching: extract
	$(SIGNOFF) sim $(ROBUSTNESS_CONFIG) switching --corner fast_cold,slow_hot -j 2 --out build/records/switching
	mkdir -p doc/records
	$(PYTHON) tools/record.py build/records/switching switching doc/records/switching.csv --post \
	  --corner fast_cold --corner slow_hot \
	  --title "made by make switching from signoff sim $(ROBUSTNESS_CONFIG) switching --corner fast_cold,slow_hot on $(CORE) and written by tools/record.py"

# Datasheet plots from the committed records
plots:
	$(PYTHON) tools/plot_datasheet.py doc/records doc

# Copy the locked limits; CI never runs this
lock:
	rsync -rl --exclude pending $(SHARED_LOCK)/ .

clean:
	rm -rf build tests/cases/out
