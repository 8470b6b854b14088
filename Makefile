# tandem-vane

CONFIG := signoff/tandem_vane.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
VENV := build/venv
SWEEP := build/signoff/tandem_vane.sim.phase_sweep/spec/phase_sweep/tt
HEADROOM_OUT := build/headroom/runs
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export MPLCONFIGDIR := $(CURDIR)/build/matplotlib
PYTHON_EXE ?= python3

.PHONY: check test signoff sweep stimulus headroom crossings linearity enable-step layout extract layout-image lock clean

check: test layout signoff

$(VENV)/.ready: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

test: $(VENV)/.ready
	python3 -m pytest -v tests

# Run every configuration whole, and time each
signoff: $(VENV)/.ready
	status=0; \
	for config in $(CONFIGS); do \
	  start=$$(date +%s); \
	  signoff run $$config || status=1; \
	  echo "signoff: $$config took $$(( $$(date +%s) - start )) s"; \
	done; \
	exit $$status

sweep: $(VENV)/.ready layout
	signoff sim $(CONFIG) phase_sweep --corner tt
	python3 -m measure.plot $(SWEEP)/phase_sweep.raw doc/phase_sweep_tt.png

headroom: $(VENV)/.ready
	python3 -m measure.headroom probes
	signoff sim benches/headroom.toml headroom --corner ss_cold,ss_hot --schematic -j 2 --out $(HEADROOM_OUT)
	for corner in ss_cold ss_hot; do \
	  log=$(HEADROOM_OUT)/spec/headroom/$$corner/post.log; \
	  grep -q '^headroom_min_mv' $$log || { echo "headroom: $$corner printed no headroom"; exit 1; }; \
	  echo "headroom at $$corner, worst first"; head -n 40 $$log; \
	done

crossings: $(VENV)/.ready
	python3 -m measure.crossings run -j 3
	python3 -m measure.crossings table

linearity: $(VENV)/.ready
	python3 -m measure.linearity run -j 3
	python3 -m measure.linearity table

enable-step: $(VENV)/.ready
	python3 -m measure.enable_step run -j 3
	python3 -m measure.enable_step table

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
