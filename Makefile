PYTHON ?= python3
CONFIG := signoff/slake.toml
RUN := build/signoff/slake

.PHONY: all signoff results test behavioural plots clean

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

clean:
	rm -rf build
