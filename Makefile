# thetasf: build, demo and the whole check.
#   make check   the check that CI runs: dependencies, the co-simulation library, the drawn
#                core (layout) and the kit's KLayout LVS on it, `signoff run` whole on each
#                configuration in signoff/, the pending list, pytest
#   make demo    the calibration at typical (builds what it simulates): prints done, the
#                calibration time, the code, the cut-off and the supply current
SHELL := /bin/bash
VENV  := build/venv
PY    := $(VENV)/bin/python
COSIM := build/cosim/thetasf_sar_cosim.so
RTL   := rtl/thetasf_sar.sv rtl/sg13g2_lgcp_1.sv rtl/thetasf_sar_cosim.v
# the machine's Python with the klayout module, and the kits (set on this machine; defaults here)
PYTHON_EXE ?= /opt/eda/bin/python3
PDK_ROOT   ?= /opt/pdk
export PYTHON_EXE PDK_ROOT

.PHONY: check demo restart-run clock-gap-run crossings hot-seeds mc deps cosim cosim-track FORCE layout pex lvs-klayout views test signoff pending clean model datasheet flow logic-bench

check: deps cosim cosim-track layout pex lvs-klayout model signoff pending test

# Python for meas/ and the tests, pinned (requirements.txt).
deps: $(VENV)/.done
$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# The search logic as a d_cosim library, built from source by Verilator (ngspice's vlnggen),
# with the model of the kit's clock gate (rtl/sg13g2_lgcp_1.sv; the flow uses the kit's cell).
# `cosim`: the product's update period (TPER 4000 clocks); `cosim-track`: TPER = TRACK_TPER
# (16 by default: updates nearly back to back, for the track bench), set through Verilator's -G
# on the wrapper's parameter, into build/cosim_track.
TRACK_TPER ?= 16
cosim: $(COSIM)
$(COSIM): $(RTL)
	rm -rf build/cosim && mkdir -p build/cosim
	cp $(RTL) build/cosim/
	cd build/cosim && ngspice vlnggen -- --top-module thetasf_sar_cosim thetasf_sar.sv sg13g2_lgcp_1.sv thetasf_sar_cosim.v > vlnggen.log 2>&1 \
	  || { cat vlnggen.log; exit 1; }
	@test -f $@ || { cat build/cosim/vlnggen.log; echo "no $@ was built"; exit 1; }

COSIM_TRACK := build/cosim_track/thetasf_sar_cosim.so
cosim-track: $(COSIM_TRACK)
$(COSIM_TRACK): $(RTL) build/cosim_track/tper
	rm -rf build/cosim_track/src && mkdir -p build/cosim_track/src
	cp $(RTL) build/cosim_track/src/
	cd build/cosim_track/src && ngspice vlnggen -- --top-module thetasf_sar_cosim -GTPER=$(TRACK_TPER) thetasf_sar.sv sg13g2_lgcp_1.sv thetasf_sar_cosim.v > vlnggen.log 2>&1 \
	  || { cat vlnggen.log; exit 1; }
	@test -f build/cosim_track/src/thetasf_sar_cosim.so || { cat build/cosim_track/src/vlnggen.log; echo "no $@ was built"; exit 1; }
	mv build/cosim_track/src/thetasf_sar_cosim.so $@
# the library is rebuilt when TRACK_TPER changes: its value is kept in a file
build/cosim_track/tper: FORCE
	@mkdir -p build/cosim_track
	@[ "$$(cat $@ 2>/dev/null)" = "$(TRACK_TPER)" ] || echo "$(TRACK_TPER)" > $@
FORCE:

# The Verilog-A model of sf_biquad, compiled from source by OpenVAF (the model bench loads it).
model: build/model/thetasf_biquad.osdi
build/model/thetasf_biquad.osdi: model/thetasf_biquad.va
	mkdir -p build/model
	openvaf model/thetasf_biquad.va -o $@

# The drawn core: sf_biquad and sf_replica by one klayout.db script, into build/layout/.
LAYOUT_CELLS := sf_biquad sf_replica
layout: $(LAYOUT_CELLS:%=build/layout/%.gds)
$(LAYOUT_CELLS:%=build/layout/%.gds) &: layout/thetasf_core.py
	$(PYTHON_EXE) layout/thetasf_core.py build/layout

# The netlists that every row simulates for the drawn cells (`extracted` in both
# configurations): signoff's own extraction (Magic, capacitance only, matched against the
# schematic) with each device's parallel fingers merged into one instance (layout/merge_fingers.py).
pex: layout
	signoff extract $(LAYOUT_CELLS:%=-D pex_%=) signoff/thetasf_core.toml $(LAYOUT_CELLS)
	mkdir -p build/pex
	for c in $(LAYOUT_CELLS); do python3 layout/merge_fingers.py build/extracted/$$c.spice build/pex/$$c.spice || exit 1; done

# The kit's KLayout LVS deck on each drawn cell, against its schematic written as CDL (the
# kit's devices as M and C lines, layout/cdl.sed). The deck exits 0 whatever it finds: its own
# verdict, the summary's Status line, is read, and anything but PASS fails.
KLVS := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py
lvs-klayout: layout
	@for c in $(LAYOUT_CELLS); do \
	  rm -rf build/lvs_klayout/$$c && mkdir -p build/lvs_klayout/$$c && \
	  sed -E -f layout/cdl.sed ip/$$c.spice > build/lvs_klayout/$$c/$$c.cdl && \
	  $(PYTHON_EXE) $(KLVS) --layout=build/layout/$$c.gds --netlist=build/lvs_klayout/$$c/$$c.cdl \
	    --topcell=$$c --run_dir=build/lvs_klayout/$$c > build/lvs_klayout/$$c/run.log 2>&1; \
	  status=$$(sed -n 's/.*| Status *| \([A-Z]*\) .*/\1/p' build/lvs_klayout/$$c/run.log); \
	  echo "KLayout LVS (kit deck) $$c: $${status:-no verdict}"; \
	  [ "$$status" = PASS ] || { tail -20 build/lvs_klayout/$$c/run.log; exit 1; }; \
	done

# The datasheet's plots (docs/fig_*.png) and its table of figures (docs/datasheet.md, between
# its FIGURES markers), made by docs/plots.py from the run folders of the last `make signoff`
# (build/signoff/thetasf and build/signoff/thetasf_core); RUN names that run in the datasheet.
# matplotlib is installed into the venv here only (requirements-plots.txt), not for CI.
RUN ?= the last make signoff in this tree
datasheet: deps
	$(PY) -m pip install --quiet --disable-pip-version-check -r requirements-plots.txt
	$(PY) docs/plots.py build/signoff/thetasf build/signoff/thetasf_core "$(RUN)"

# The drawn cells' pictures in docs/ (committed; made from the GDS by layout/plot.py).
views: layout
	$(PYTHON_EXE) layout/plot.py build/layout docs

test: deps
	$(PY) -m pytest -q tests

# Every configuration in signoff/, each run whole even when another fails. The two run at
# once (the core's few runs beside the whole circuit's many), each into its own log, printed
# whole afterwards with its exit status.
SIGNOFF_CFGS := thetasf_core thetasf
signoff: deps cosim cosim-track pex
	@mkdir -p build/logs; pids=(); \
	for c in $(SIGNOFF_CFGS); do signoff run signoff/$$c.toml > build/logs/signoff_$$c.log 2>&1 & pids+=($$!); done; \
	rc=0; i=0; \
	for c in $(SIGNOFF_CFGS); do \
	  wait $${pids[$$i]}; st=$$?; i=$$((i+1)); \
	  echo "== signoff run signoff/$$c.toml (exit $$st)"; cat build/logs/signoff_$$c.log; \
	  [ $$st = 0 ] || rc=1; \
	done; exit $$rc

pending:
	@echo "== signoff/pending (unmet figures and parts not built yet) =="
	@cat signoff/pending

# The demo: `cal` at tt (1.2 V, 27 C, 100 nA) on the whole circuit, the drawn core extracted
# and the search logic acting, into build/demo; it builds what the run simulates (the Python
# venv, the logic's co-simulation library, the drawn core and its extraction: `make pex`), then
# prints the calibration's result from the run's own files (post.log, run.log). About 7
# minutes of one core. A figure that the run did not write fails the target.
DEMO := build/demo
demo: deps cosim pex
	signoff sim signoff/thetasf.toml cal --corner tt --samples 0 --out $(DEMO)
	@r=$(DEMO)/spec/cal/tt; \
	get() { sed -n "s/^$$1 *= *\([^ ]*\).*/\1/p" "$$r/$$2" 2>/dev/null | tail -1; }; \
	code=$$(get code post.log); fc=$$(get fc_khz post.log); idd=$$(get idd_ua post.log); \
	ten=$$(get t_en run.log); tdone=$$(get t_done run.log); tcal=$$(get t_cal_us run.log); \
	for v in code fc idd ten tdone tcal; do \
	  [ -n "$${!v}" ] || { echo "demo: the run wrote no $$v (in $$r): no result"; exit 1; }; \
	done; \
	echo; \
	echo "== thetasf demo: the calibration at tt (1.2 V, 27 C, ibias 100 nA), run in $$r"; \
	echo "   (whole circuit on transistors, sf_biquad and sf_replica extracted, the search logic acting)"; \
	awk -v ten="$$ten" -v tdone="$$tdone" -v tcal="$$tcal" -v code="$$code" -v fc="$$fc" -v idd="$$idd" 'BEGIN { \
	  printf "   done:              high at %.1f us (en rose at %.1f us)\n", tdone * 1e6, ten * 1e6; \
	  printf "   calibration time:  %.1f us, en rise to done rise\n", tcal; \
	  printf "   code:              %d of 0..127\n", code; \
	  printf "   cut-off (-3 dB):   %.2f kHz after calibration (target 100 kHz)\n", fc; \
	  printf "   supply current:    %.2f uA after calibration (vdd, ibias excluded)\n", idd }'

# Design review R7 (outside CI): a 0.5 us en dropout mid-bit, between two clock edges, at
# 120.7 us (bit 5's settling); the search restarts from the reset state and converges.
restart-run: deps cosim
	signoff sim signoff/thetasf.toml cal --corner tt --samples 0 --at tdrop=120.7e-6

# Design review R11 (outside CI): the clock stopped (held low) for 5 clocks from GAP_AT on, 15
# clocks before the strobe of the bit under trial, so 15 clocks of settling are left when it
# returns; the search goes on where it stopped. At slow (code 83 = 1010011) the bits' trials
# and their strobes: bit 6 (code 64) 84.5 us, bit 2 (84, one LSB above the answer) 212.5 us,
# bit 1 (82, one LSB below it) 244.5 us; GAP_AT 70, 197 and 229 us put the gap 15 clocks
# before each. Into build/clock_gap_CORNER_GAP_AT.
GAP_CORNER ?= slow
GAP_AT     ?= 70e-6
clock-gap-run: deps cosim pex
	signoff sim signoff/thetasf.toml cal --corner $(GAP_CORNER) --samples 0 --at tgap=$(GAP_AT) \
	  --out build/clock_gap_$(GAP_CORNER)_$(GAP_AT)

# Crossings of the specification's ranges (outside CI): each block's shortest bench and `cal`
# at corners that cross the locked ones (crossings/thetasf_crossings.toml), ibias at 80 and
# 120 nA where the bench takes it (dac, bias_op, cal; the others are fed by bench currents), and
# the skew crossings (design review R16: sf and fs MOS at the hot, 80 nA, wcs end and the cold,
# 120 nA, bcs end, each at 1.14 and 1.32 V). The code's sigma at every cal point (design review
# R15): `mirrors` with MIR_SAMPLES fixed-seed samples there, at the code found there
# (crossings/mirrors_at_codes.py), and `offset` (the comparator) with
# as many at tt. The cal runs that push the code furthest come first (the skew crossings and the
# DAC range's ends, with what their margins need), then the other cal runs, then the block
# benches (design review R15, part 4: the crossings that push the code furthest first, when
# time runs short). Each run in its own folder; then one table, build/crossings/table.md, from
# their values.csv, with each code's 3 sigma margins to both ends of 0..127 (crossings/table.py).
# Fails if a run failed, a margin is under 3 sigma or a cut-off outside 94..106 kHz; a missed
# row is shown in the table. 18 cal runs; XJ runs at a time (2 by default, for a two-core machine).
XCFG   := crossings/thetasf_crossings.toml
XOUT   := build/crossings
XJ     ?= 2
XSIM   := signoff sim $(XCFG) --samples 0 -j $(XJ)
XING   := ss_hv,ff_lv,ss_bcs,ff_wcs
XSKEW  := sf_hot_lv,sf_hot_hv,fs_hot_lv,fs_hot_hv,sf_cold_lv,sf_cold_hv,fs_cold_lv,fs_cold_hv
XIB    := --at ibias=80e-9,120e-9
MIR_SAMPLES ?= 20
XMIR   := $(PY) crossings/mirrors_at_codes.py $(XOUT) $(MIR_SAMPLES) $(XJ)
XRUNS  := ibias fixed dac_range skew skew-cal dac_range-cal cal
crossings: deps cosim pex
	mkdir -p $(XOUT)
	@echo "== cal at $(XSKEW)"
	-$(XSIM) cal --corner $(XSKEW) --out $(XOUT)/skew-cal > $(XOUT)/skew-cal.log 2>&1
	@echo "== cal at dac_hi, dac_lo"
	-$(XSIM) cal --corner dac_hi,dac_lo --out $(XOUT)/dac_range-cal > $(XOUT)/dac_range-cal.log 2>&1
	@echo "== dac bias_op at $(XSKEW)"
	-$(XSIM) dac bias_op --corner $(XSKEW) --out $(XOUT)/skew > $(XOUT)/skew.log 2>&1
	@echo "== mirrors, $(MIR_SAMPLES) samples, at those cal points and codes; offset, $(MIR_SAMPLES) samples, at tt"
	-$(XMIR) skew-cal dac_range-cal > $(XOUT)/mirrors.log 2>&1
	-signoff sim $(XCFG) offset --corner tt --samples $(MIR_SAMPLES) -j $(XJ) --out $(XOUT)/offset > $(XOUT)/offset.log 2>&1
	@echo "== cal at $(XING), ibias 80 and 120 nA; mirrors at those points and codes"
	-$(XSIM) cal --corner $(XING) $(XIB) --out $(XOUT)/cal > $(XOUT)/cal.log 2>&1
	-$(XMIR) cal >> $(XOUT)/mirrors.log 2>&1
	@echo "== dac bias_op at $(XING), ibias 80 and 120 nA"
	-$(XSIM) dac bias_op --corner $(XING) $(XIB) --out $(XOUT)/ibias > $(XOUT)/ibias.log 2>&1
	@echo "== every block bench at dac_hi, dac_lo"
	-$(XSIM) dac bias_op biquad_window biquad_ac replica comparator --corner dac_hi,dac_lo \
	  --out $(XOUT)/dac_range > $(XOUT)/dac_range.log 2>&1
	@echo "== biquad_window biquad_ac replica comparator at $(XING)"
	-$(XSIM) biquad_window biquad_ac replica comparator --corner $(XING) --out $(XOUT)/fixed > $(XOUT)/fixed.log 2>&1
	$(PY) crossings/table.py $(XOUT) $(XRUNS) --offset offset --mirrors mirrors

# `cal` with 8 fixed seeds (draw HOT_SEED: HOT_SEED*10000 + 1..8) at the hottest, lowest-bias
# crossing, the one whose code is highest (HOT; design review R15); every sample's code, cut-off
# and range flag, each within 94..106 kHz (crossings/seeds.py; fails on a miss or a failed
# sample). MC_J runs at a time.
HOT      ?= sf_hot_lv
HOT_SEED ?= 2
hot-seeds: deps cosim pex
	mkdir -p $(XOUT)
	-signoff sim $(XCFG) cal --corner $(HOT) --samples 8 --seed $(HOT_SEED) -j $(MC_J) \
	  --out $(XOUT)/hot_seeds > $(XOUT)/hot_seeds.log 2>&1
	$(PY) crossings/seeds.py $(XOUT)/hot_seeds 8

# Mismatch run (outside CI): `cal` at tt, MC_SAMPLES fixed-seed samples of draw MC_SEED (signoff
# seeds sample i of draw K with K*10000 + i: draw 1 is 10001..10024, CI's draw 0 is 1..8), and
# the nominal tt run that the rows without samples ask for; then the cut-off's spread and every
# sample outside the row's 90..110 kHz (crossings/mc.py; fails on a miss or a failed sample).
# Through the crossings configuration for its longer time-out (patience). 24 samples: 25 cal
# runs, MC_J at a time (2 by default, for a two-core machine).
MC_SAMPLES ?= 24
MC_SEED    ?= 1
MC_J       ?= 2
mc: deps cosim pex
	mkdir -p $(XOUT)
	signoff sim $(XCFG) cal --corner tt --samples $(MC_SAMPLES) --seed $(MC_SEED) -j $(MC_J) \
	  --out $(XOUT)/mc_seed$(MC_SEED) > $(XOUT)/mc_seed$(MC_SEED).log 2>&1; \
	$(PY) crossings/mc.py $(XOUT)/mc_seed$(MC_SEED)

# The search logic through the stock OpenROAD flow (outside CI's check, where the bench
# `flow` runs it): flow/run.sh into build/flow, then its four figures from the flow's reports.
FLOW_HOME ?= /opt/orfs/flow
export FLOW_HOME
flow:
	bash flow/run.sh build/flow

clean:
	rm -rf build

# The logic's bench alone (signoff's `logic`, no corners): rtl/thetasf_sar.sv around a model of
# the loop (Verilator) and the Icarus reset test, built in the run's folder by logic/run.sh.
logic-bench:
	signoff sim signoff/thetasf.toml logic --samples 0
