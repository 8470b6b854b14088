# tandem-vane

CONFIG := signoff/tandem_vane.toml
VENV := build/venv
SWEEP := build/signoff/tandem_vane.sim.phase_sweep/spec/phase_sweep/tt
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export MPLCONFIGDIR := $(CURDIR)/build/matplotlib
PYTHON_EXE ?= python3

.PHONY: check test signoff sweep stimulus headroom layout extract layout-image lock clean

check: test signoff

$(VENV)/.ready: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

test: $(VENV)/.ready
	python3 -m pytest -v tests

signoff: $(VENV)/.ready
	signoff run $(CONFIG)

sweep: $(VENV)/.ready
	signoff sim $(CONFIG) phase_sweep --corner tt
	python3 -m measure.plot $(SWEEP)/phase_sweep.raw doc/phase_sweep_tt.png

headroom: $(VENV)/.ready
	python3 -m measure.headroom probes
	for corner in ss_cold ss_hot; do \
	  signoff sim benches/headroom.toml headroom --corner $$corner --schematic || exit 1; \
	  cat build/signoff/headroom.sim.headroom/spec/headroom/$$corner/post.log || exit 1; \
	done

layout:
	$(PYTHON_EXE) layout/selector_core.py

extract: layout
	python3 layout/capacitance.py

layout-image: layout
	$(PYTHON_EXE) layout/plot.py

stimulus: $(VENV)/.ready
	python3 -m measure.stimulus

lock:
	rsync -rl --exclude pending ../shared/lock/ .
	signoff lock

clean:
	rm -rf build
