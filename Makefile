PYTHON ?= python3
CONFIG := signoff/slake.toml
RUN := build/signoff/slake

.PHONY: all signoff results test behavioural plots crossings clean

all: signoff results

signoff:
	signoff run $(CONFIG)

results:
	cp $(RUN)/spec/table.md build/results.md
	cat build/results.md

test:
	$(PYTHON) -m pytest -q tests

behavioural:
	mkdir -p build/behavioural
	cd build/behavioural && ngspice -b ../../benches/loop_behavioural.sp

plots:
	mkdir -p doc/plots
	$(PYTHON) benches/plot_tuning.py $(RUN)/spec/vco/tt doc/plots/tuning_tt.png
	$(PYTHON) benches/plot_lock.py $(RUN)/spec/loop_tt/tt doc/plots/lock_tt.png
	$(PYTHON) benches/plot_noise.py $(RUN)/spec/blocks/ss doc/plots/phase_noise_ss.png

CROSSINGS := ss_cold ff_hot_low ss_passives_low ff_passives_high
CROSSING_BENCHES := vco_swing pump blocks vco

crossings:
	rm -rf build/crossings build/band_drift
	for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
	  signoff sim benches/crossings.toml $$bench --corner $$corner --samples 1 --out build/crossings/$$bench-$$corner || exit 1; \
	done; done
	signoff sim signoff/slake.toml vco --corner ss --out build/band_drift/ss_hot
	signoff sim signoff/slake.toml vco --corner ff --out build/band_drift/ff_cold
	signoff sim signoff/slake.toml vco --corner ff --at temp=125 --out build/band_drift/ff_hot
	$(PYTHON) benches/band_drift.py $$(find build/crossings/vco-ss_cold -name tuning.csv) \
	  $$(find build/band_drift/ss_hot -name tuning.csv) > build/band_drift/ss.txt
	$(PYTHON) benches/band_drift.py $$(find build/band_drift/ff_cold -name tuning.csv) \
	  $$(find build/band_drift/ff_hot -name tuning.csv) > build/band_drift/ff.txt
	$(PYTHON) benches/crossings_table.py build/crossings $$(git rev-parse --short HEAD) \
	  --drift ss=build/band_drift/ss.txt --drift ff=build/band_drift/ff.txt > doc/crossings.rst

clean:
	rm -rf build
