# suitebiquad build and test targets
CONFIG := signoff/suitebiquad.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3
TYP := typ_1p20V_27C

.PHONY: sim test pytest signoff pending tables clkgen lock clean

# response at typical, its figures and a plot of |H|
sim:
	mkdir -p build
	signoff sim $(CONFIG) response --corner $(TYP) | tee build/response_typ.txt
	$(PYTHON) -m measure.plot_response build/signoff/suitebiquad.sim.response/spec/response/$(TYP) doc/response_typ.png

test: pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	mkdir -p build
	@set -e; for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config | tee build/signoff_$$(basename $$config .toml).log; \
	    tail -n 1 build/signoff_$$(basename $$config .toml).log | grep -Eq '^SIGNOFF (PASS|OPEN)' ; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

tables:
	$(PYTHON) -m sizing.gmid
	$(PYTHON) -m sizing.delays

clkgen:
	$(PYTHON) -m sizing.clkgen_spice

lock:
	signoff lock

clean:
	rm -rf build
