PYTHON ?= python3
CONFIG := signoff/slake.toml
RUN := build/signoff/slake

.PHONY: all layout signoff results test behavioural flow plots datasheet presets preset-runs standin standin-runs crossings crossing-runs settling settling-runs clean

all: signoff results

# the drawn core, and its extracted netlist with parallel fingers merged, which every bench of vco_core simulates
layout: build/vco_core.gds build/vco_core_merged.spice

build/vco_core.gds: layout/vco_core.py
	$(PYTHON) layout/vco_core.py

build/vco_core_merged.spice: build/vco_core.gds circuits/vco_core.spice layout/merge_fingers.py layout/extract.toml
	signoff extract layout/extract.toml vco_core
	cp build/extracted/vco_core.spice build/vco_core_magic.spice
	$(PYTHON) layout/merge_fingers.py build/vco_core_magic.spice > $@.part
	mv $@.part $@
	$(PYTHON) layout/vco_core.py --coupling $@

signoff: layout
	signoff run signoff/vco_core.toml
	signoff run $(CONFIG)

results:
	cp $(RUN)/spec/table.md build/results.md
	cat build/results.md

test:
	$(PYTHON) -m pytest -q tests

# slake_ctrl through the kit's OpenROAD flow in build/flow, with the figures of the flow bench
flow:
	$(PYTHON) benches/flow.py

behavioural:
	mkdir -p build/behavioural
	cd build/behavioural && ngspice -b ../../benches/loop_behavioural.sp

plots: layout
	mkdir -p doc/plots
	$(PYTHON) layout/plot_layout.py build/vco_core.gds doc/plots/layout.png
	$(PYTHON) benches/plot_tuning.py $(RUN)/spec/vco/tt doc/plots/tuning_tt.png
	$(PYTHON) benches/plot_lock.py $(RUN)/spec/loop_tt/tt doc/plots/lock_tt.png
	$(PYTHON) benches/plot_noise.py $(RUN)/spec/blocks/ss doc/plots/phase_noise_ss.png

# doc/datasheet.rst from the last run of both configurations, with the plots redrawn from the same run
RUN_NAME ?= run of commit $(shell git rev-parse --short HEAD)

datasheet: plots
	$(PYTHON) doc/make_datasheet.py $(RUN) build/signoff/vco_core "$(RUN_NAME)"

CROSSINGS := ss_cold ff_hot_low ss_passives_low ff_passives_high

# Settled node levels of the oscillator fixture at each corner and crossing and temperature end, which every
# oscillator run starts from. Three runs side by side, each with two ngspice processes of its own.
PRESET_RUNS := $(foreach corner,tt ss ff $(CROSSINGS),$(foreach temp,-40 27 125,build/presets/$(corner)+$(temp)/finished))
PRESET_JOBS ?= 3

presets: layout
	rm -rf build/presets
	$(MAKE) -j$(PRESET_JOBS) preset-runs
	$(PYTHON) benches/oscillator_presets.py --collect build/presets/*/spec/oscillator_presets/*/

preset-runs: $(PRESET_RUNS)

build/presets/%/finished:
	signoff sim benches/presets.toml oscillator_presets --corner $(word 1,$(subst +, ,$*)) \
	  --at temp=$(word 2,$(subst +, ,$*)) --out build/presets/$*
	touch $@

# Each oscillator bench at tt and 27 C as in CI, and with the bias block on transistors in place of its
# measured outputs (benches/standin.toml); two runs side by side, each with two ngspice processes.
STANDIN_BENCHES := vco vco_swing bank_open
STANDIN_RUNS := $(foreach bench,$(STANDIN_BENCHES),build/standin/$(bench)/finished build/standin/$(bench)_bias_block/finished)
STANDIN_JOBS ?= 2

standin: layout
	rm -rf build/standin
	$(MAKE) -j$(STANDIN_JOBS) standin-runs
	$(PYTHON) benches/standin_page.py build/standin $$(git describe --always --dirty) > doc/standin.rst

standin-runs: $(STANDIN_RUNS)

build/standin/%/finished:
	signoff sim benches/standin.toml $* --corner tt --at temp=27 --out build/standin/$*
	touch $@

CROSSING_BENCHES := vco_swing pump blocks vco
CROSSING_RUNS := $(foreach corner,$(CROSSINGS),$(foreach bench,$(CROSSING_BENCHES),build/crossings/$(bench)-$(corner)/finished))
DRIFT_RUNS := $(foreach run,ss_hot ff_cold ff_hot,build/band_drift/$(run)/finished)
# four runs side by side, each with its own two ngspice processes
CROSSING_JOBS ?= 4

crossings: layout
	rm -rf build/crossings build/crossing_logs build/band_drift
	$(MAKE) -j$(CROSSING_JOBS) crossing-runs
	$(PYTHON) benches/band_drift.py build/crossings/vco-ss_cold/spec/vco/ss_cold/tuning.csv \
	  build/band_drift/ss_hot/spec/vco/ss/tuning.csv > build/band_drift/ss.txt
	$(PYTHON) benches/band_drift.py build/band_drift/ff_cold/spec/vco/ff/tuning.csv \
	  build/band_drift/ff_hot/spec/vco/ff_temp_125.0/tuning.csv > build/band_drift/ff.txt
	$(PYTHON) benches/crossings_table.py build/crossings $$(git rev-parse --short HEAD) \
	  --drift ss=build/band_drift/ss.txt --drift ff=build/band_drift/ff.txt > doc/crossings.rst

crossing-runs: $(CROSSING_RUNS) $(DRIFT_RUNS)

# A run that stops is kept with its last lines, so that the page lists it. signoff sim runs
# mismatch samples of every bench under --samples, so only the pump bench, whose rows use them, gets two.
build/crossings/%/finished:
	mkdir -p build/crossing_logs
	signoff sim benches/crossings.toml $(word 1,$(subst -, ,$*)) --corner $(word 2,$(subst -, ,$*)) \
	  $(if $(filter pump-%,$*),--samples 2,--samples 0) --out build/crossings/$* > build/crossing_logs/$*.log 2>&1 \
	  || { mkdir -p build/crossings/$*; tail -5 build/crossing_logs/$*.log > build/crossings/$*/stopped; }
	touch $@

build/band_drift/ss_hot/finished:
	signoff sim signoff/slake.toml vco --corner ss --out build/band_drift/ss_hot
	touch $@

build/band_drift/ff_cold/finished:
	signoff sim signoff/slake.toml vco --corner ff --out build/band_drift/ff_cold
	touch $@

build/band_drift/ff_hot/finished:
	signoff sim signoff/slake.toml vco --corner ff --at temp=125 --out build/band_drift/ff_hot
	touch $@

SETTLING_RUNS := $(foreach run,step_10ps step_5ps start_low start_high transistors,build/settling/$(run)/finished)
# each run has two ngspice processes of its own
SETTLING_JOBS ?= 1

settling:
	rm -rf build/settling build/settling_logs
	$(MAKE) -j$(SETTLING_JOBS) settling-runs
	$(PYTHON) benches/settling_page.py build/settling $$(git describe --always --dirty) > doc/settling.rst

settling-runs: $(SETTLING_RUNS)

build/settling/step_10ps/finished: SIM = signoff/slake.toml loop --corner tt
build/settling/step_5ps/finished: SIM = benches/settling.toml loop_fine_step --corner tt
build/settling/start_low/finished: SIM = benches/settling.toml loop_start_low --corner ff
build/settling/start_high/finished: SIM = benches/settling.toml loop_start_high --corner ff
build/settling/transistors/finished: SIM = benches/settling.toml loop_transistors --corner tt

# A run that stops is kept with its last lines, so that the page lists it.
build/settling/%/finished:
	mkdir -p build/settling_logs
	signoff sim $(SIM) -j 2 --out build/settling/$* > build/settling_logs/$*.log 2>&1 \
	  || { mkdir -p build/settling/$*; tail -5 build/settling_logs/$*.log > build/settling/$*/stopped; }
	touch $@

clean:
	rm -rf build
