# suitebiquad build and test targets
CONFIG := signoff/suitebiquad.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TYP := typ_1p20V_27C

# Python environment of the post-scripts, tests and plots, made on first use
VENV := build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: sim test pytest signoff pending tables clkgen lock clean layout extracted sweep-clock sweep-twotone model-ratios

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --upgrade pip
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

# nominal response at typical, its figures and a plot of |H|
sim: $(VENV)/ready
	mkdir -p build
	signoff sim $(CONFIG) response --corner $(TYP) --samples 0 | tee build/response_typ.txt
	$(PYTHON) -m measure.plot_response build/signoff/suitebiquad.sim.response/spec/response/$(TYP) doc/response_typ.png

# model sweeps, outside CI: each runs the model bench at the three corners for
# its parameters, then the model alone, and writes doc/runs/
sweep-clock: $(VENV)/ready extracted
	$(PYTHON) -m measure.sweep clock

sweep-twotone: $(VENV)/ready extracted
	$(PYTHON) -m measure.sweep twotone

# capacitor ratios of the model, from ip/swcap.sp
model-ratios: $(VENV)/ready
	$(PYTHON) model/ratios.py

test: pytest signoff pending

pytest: $(VENV)/ready
	$(PYTHON) -m pytest -q tests

signoff: $(VENV)/ready extracted
	mkdir -p build
	@set -e; for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config | tee build/signoff_$$(basename $$config .toml).log; \
	    tail -n 1 build/signoff_$$(basename $$config .toml).log | grep -Eq '^SIGNOFF (PASS|OPEN)' ; \
	done

# drawn core and its split variant, from the sizes in ip/
layout: $(VENV)/ready
	$(PYTHON) layout/core.py

# the drawn cores extracted by Magic, with their fingers merged for the filter's benches
extracted: layout
	signoff extract $(CONFIG) core core_split -D core_extracted= -D core_split_extracted= --to build/magic
	mkdir -p build/extracted
	$(PYTHON) layout/merge_devices.py build/magic/core.spice build/extracted/core_merged.spice
	$(PYTHON) layout/merge_devices.py build/magic/core_split.spice build/extracted/core_split_merged.spice

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

tables: $(VENV)/ready
	$(PYTHON) -m sizing.gmid
	$(PYTHON) -m sizing.delays

clkgen: $(VENV)/ready
	$(PYTHON) -m sizing.clkgen_spice

lock:
	signoff lock

clean:
	rm -rf build
