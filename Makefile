# thetasf: build, demo and the whole check.
#   make check   the check that CI runs: dependencies, the co-simulation library, pytest,
#                `signoff run signoff/thetasf.toml` whole, and the pending list
#   make demo    the calibration at typical: prints the code and the cut-off
SHELL := /bin/bash
VENV  := build/venv
PY    := $(VENV)/bin/python
COSIM := build/cosim/thetasf_sar_cosim.so
RTL   := rtl/thetasf_sar.sv rtl/thetasf_sar_cosim.v

.PHONY: check demo restart-run deps cosim test signoff pending clean

check: deps cosim signoff pending test

# Python for meas/ and the tests, pinned (requirements.txt).
deps: $(VENV)/.done
$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# The search logic as a d_cosim library, built from source by Verilator (ngspice's vlnggen).
cosim: $(COSIM)
$(COSIM): $(RTL)
	rm -rf build/cosim && mkdir -p build/cosim
	cp $(RTL) build/cosim/
	cd build/cosim && ngspice vlnggen -- --top-module thetasf_sar_cosim thetasf_sar.sv thetasf_sar_cosim.v > vlnggen.log 2>&1 \
	  || { cat vlnggen.log; exit 1; }
	@test -f $@ || { cat build/cosim/vlnggen.log; echo "no $@ was built"; exit 1; }

test: deps
	$(PY) -m pytest -q tests

signoff: deps cosim
	signoff run signoff/thetasf.toml

pending:
	@echo "== signoff/pending (unmet figures and parts not built yet) =="
	@cat signoff/pending

demo: deps cosim
	signoff sim signoff/thetasf.toml cal --corner tt --samples 0

# Design review R7 (outside CI): a 0.5 us en dropout mid-bit, between two clock edges, at
# 120.7 us (bit 5's settling); the search restarts from the reset state and converges.
restart-run: deps cosim
	signoff sim signoff/thetasf.toml cal --corner tt --samples 0 --at tdrop=120.7e-6

clean:
	rm -rf build
