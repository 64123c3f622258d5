# ----------------------------------------------------------------------------
# Makefile    simulation, tests and sign-off of sabinamp
# ----------------------------------------------------------------------------

SHELL       := /bin/bash
.SHELLFLAGS := -o pipefail -ec

PYTHON     ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := ac stability headroom cmrr offset power noise function startup pd overdrive model iref_open \
           chopclk chopclk_icarus chop chop_offset chop_settle chop_spread

.PHONY: sim pair-noise crossings records plots layout layout-picture test unit model-check kit-rules signoff \
        logic icarus

# ----------------------------------------------------------------------------
# Whole channel at typical
# ----------------------------------------------------------------------------

sim: layout icarus
	for bench in $(BENCHES); do \
	  signoff sim signoff/sabinamp.toml $$bench --corner tt; \
	done

# One input-pair device at its drawn size and at the planned 20u/2u
pair-noise:
	mkdir -p build/pair_noise
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/pair_noise/
	cd build/pair_noise && for size in "30u 3u 4" "20u 2u 2" "20u 4.5u 4"; do \
	  set -- $$size; \
	  echo "pair device w=$$1 l=$$2 ng=$$3"; \
	  sed -e "s/^.param wpair = .*/.param wpair = $$1/" -e "s/^.param lpair = .*/.param lpair = $$2/" \
	      -e "s/^.param ngpair = .*/.param ngpair = $$3/" ../../benches/design/pair_noise.sp > pair_noise.sp; \
	  PDK=ihp-sg13g2 ngspice -b pair_noise.sp | sed -n '/^Index/,/^$$/p'; \
	done

# ----------------------------------------------------------------------------
# Chopper clock core
# ----------------------------------------------------------------------------
# logic runs the stock OpenROAD flow on the core into build/flow, outside CI,
# and writes the routed netlist as kit cells and as Verilog. Both are
# committed, so the benches run without the flow. icarus compiles the routed
# Verilog on the kit's cell models, made fit for Icarus at build time, for the
# core's Icarus view.

KIT_VERILOG  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
ICARUS_CELLS := build/icarus/sg13g2_stdcell.v
ICARUS_CORE  := build/icarus/sabinamp_chopcore.vvp

logic:
	flow/chopcore.sh
	$(PYTHON) flow/gates_to_spice.py

icarus: $(ICARUS_CORE)

$(ICARUS_CELLS): flow/icarus_cells.py $(KIT_VERILOG)/sg13g2_stdcell.v
	$(PYTHON) flow/icarus_cells.py --cells $(KIT_VERILOG)/sg13g2_stdcell.v --out $@

# The wrapper goes first, since the netlist has no timescale of its own, and
# -s names the top, which ivlng would otherwise take from the first module.
$(ICARUS_CORE): spice/sabinamp_chopcore_icarus.sv spice/sabinamp_chopcore.v \
                $(ICARUS_CELLS) $(KIT_VERILOG)/sg13g2_udp.v
	iverilog -g2012 -s sabinamp_chopcore_icarus -o $@ $^

# ----------------------------------------------------------------------------
# Crossings of the ranges, outside CI
# ----------------------------------------------------------------------------
# One run of each bench at each crossing, without mismatch, except cmrr and
# headroom, which draw 30 samples, since their margins rest on matching. A
# missed row still prints its figures, and a run fails the target when any
# of its rows has no value or signoff stops on an error.

CROSSINGS      := fast_low_supply slow_fast_passives fast_slow_passives slow_hot typical_hot_high_supply
CROSSING_RUNS  := crossings/sabinamp.toml:ac:0 crossings/sabinamp.toml:stability:0 \
                  crossings/sabinamp.toml:startup:0 crossings/sabinamp.toml:function:0 \
                  crossings/sabinamp.toml:headroom:30 crossings/sabinamp.toml:cmrr:30 \
                  crossings/sabinamp_diffamp.toml:diffamp_loop:0

crossings: layout
	mkdir -p build/crossings
	@failed=0; \
	for corner in $(CROSSINGS); do \
	  for run in $(CROSSING_RUNS); do \
	    IFS=: read -r config bench samples <<< "$$run"; \
	    log=build/crossings/$$bench.$$corner.log; \
	    echo "---- signoff sim $$config $$bench --corner $$corner --samples $$samples ----"; \
	    signoff sim $$config $$bench --corner $$corner --samples $$samples 2>&1 | tee $$log || true; \
	    if ! grep -q '^row ' $$log || grep '^row ' $$log | grep -qvE '^row [^,]+, (met|missed)[ :]'; then \
	      echo "crossings: $$bench at $$corner gave no figures"; failed=1; \
	    fi; \
	  done; \
	done; \
	exit $$failed

# ----------------------------------------------------------------------------
# Typical curves for the datasheet, outside CI
# ----------------------------------------------------------------------------
# Every run gets its own folder under build/plots (BENCH.CORNER), and the
# corners run one after another. taskset and -j 3 hold the mismatch runs to
# three cores, because signoff otherwise spreads the samples over all of them.
# The model's sweep comes from the model bench, and PLOTS="gain noise mismatch"
# draws the transistor plots alone.

PLOTS         ?= gain noise sweep mismatch
PLOT_RUNS     := build/plots
PLOT_VENV     := build/plot-venv
PLOT_CORES    ?= 0-2
PLOT_CORNERS  := tt slow fast
MODEL_SWEEP   := build/signoff/sabinamp.sim.model/spec/model/tt/sweep.csv

plots: layout
	test -x $(PLOT_VENV)/bin/python || $(PYTHON) -m venv --system-site-packages $(PLOT_VENV)
	$(PLOT_VENV)/bin/python -c "import matplotlib" 2>/dev/null || $(PLOT_VENV)/bin/python -m pip install -q matplotlib
	@timed() { start=$$(date +%s); echo "---- $$* ----"; "$$@"; echo "took $$(( $$(date +%s) - start )) s"; }; \
	if [[ " $(PLOTS) " == *" sweep "* ]]; then \
	  timed signoff sim signoff/sabinamp.toml model --corner tt; \
	fi; \
	for corner in $(PLOT_CORNERS); do \
	  timed signoff sim plots/sabinamp.toml ac_curve --corner $$corner --out $(PLOT_RUNS)/ac_curve.$$corner; \
	done; \
	timed signoff sim plots/sabinamp.toml noise_curve --corner tt --out $(PLOT_RUNS)/noise_curve.tt; \
	timed signoff sim plots/sabinamp.toml sweep_curve --corner tt --out $(PLOT_RUNS)/sweep_curve.tt; \
	timed taskset -c $(PLOT_CORES) signoff sim signoff/sabinamp.toml offset --corner tt --samples 30 -j 3 \
	  --out $(PLOT_RUNS)/offset.tt; \
	for corner in $(PLOT_CORNERS); do \
	  timed taskset -c $(PLOT_CORES) signoff sim signoff/sabinamp.toml cmrr --corner $$corner --samples 30 -j 3 \
	    --out $(PLOT_RUNS)/cmrr.$$corner; \
	done; \
	timed $(PLOT_VENV)/bin/python plots/draw.py --runs $(PLOT_RUNS) --model $(MODEL_SWEEP) --out doc $(PLOTS)

# ----------------------------------------------------------------------------
# Recorded runs outside normal operation, outside CI
# ----------------------------------------------------------------------------
# One run of each bench at each corner, without mismatch. The records have
# no rows, so a run fails the target when signoff stops on an error or the
# bench prints no figures. The logs of each run (run.log of a deck, the
# command's and its ngspice runs' logs of a command bench) are kept beside it.

RECORDS        := adc_reconnect pd_toggle supply_ramp iref_open_long chop_clk_low
RECORD_CORNERS := tt slow fast

records: layout icarus
	mkdir -p build/records
	@failed=0; \
	for corner in $(RECORD_CORNERS); do \
	  for bench in $(RECORDS); do \
	    log=build/records/$$bench.$$corner.log; \
	    echo "---- signoff sim records/sabinamp.toml $$bench --corner $$corner --samples 0 ----"; \
	    if ! signoff sim records/sabinamp.toml $$bench --corner $$corner --samples 0 2>&1 | tee $$log; then \
	      echo "records: $$bench at $$corner failed"; failed=1; \
	    elif ! grep -qE "^$$bench $$corner: [a-z_0-9]+=" $$log; then \
	      echo "records: $$bench at $$corner gave no figures"; failed=1; \
	    fi; \
	    folder=$$(sed -n 's/.*runs in \(\S*\)$$/\1/p' $$log); \
	    logs=$$(ls $$folder/$$bench/$$corner/*.log 2>/dev/null) || { echo "records: $$bench at $$corner left no log"; failed=1; }; \
	    for run_log in $$logs; do cp $$run_log build/records/$$bench.$$corner.$$(basename $$run_log); done; \
	  done; \
	done; \
	exit $$failed

# ----------------------------------------------------------------------------
# Layout of the difference amplifier
# ----------------------------------------------------------------------------
# klayout.db and klayout.lay come with $(PYTHON_EXE). The kit's PCells are
# compiled into build/, so that the kit tree is never written.

KLAYOUT_PYTHON ?= $(PYTHON_EXE)
KLAYOUT_RUN    := PYTHONPYCACHEPREFIX=$(CURDIR)/build/pycache $(KLAYOUT_PYTHON)

layout:
	$(KLAYOUT_RUN) layout/sabinamp_diffamp.py

layout-picture: layout
	$(KLAYOUT_RUN) layout/picture.py build/gds/sabinamp_diffamp.gds doc/sabinamp_diffamp_layout.png 800 620

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test: unit model-check kit-rules signoff

unit:
	$(PYTHON) -m pytest -q tests

# Real-number model at its own defaults
MODEL_BENCHES := gain recovery sweep

model-check:
	mkdir -p build/model
	for bench in $(MODEL_BENCHES); do \
	  iverilog -g2012 -o build/model/$$bench.vvp model/sabinamp.sv model/sabinamp_$${bench}_tb.sv; \
	  vvp -n build/model/$$bench.vvp | tee build/model/$$bench.log; \
	done
	awk '/^model_recovery_us = /{n++} END{exit n != 1}' build/model/recovery.log
	awk '/^model_gain_db = /{n++; bad = $$3 < 25.6 || $$3 > 26.4} END{exit n != 1 || bad}' build/model/gain.log
	awk '/^sweep_errors = /{n++; bad = $$3 != 0} END{exit n != 1 || bad}' build/model/sweep.log

signoff: layout icarus
	for config in $(CONFIGS); do \
	  start=$$(date +%s); \
	  signoff run $$config; \
	  echo "signoff run $$config took $$(( $$(date +%s) - start )) s"; \
	done
	@echo "---- signoff/pending ----"
	@cat signoff/pending

# ----------------------------------------------------------------------------
# Latch-up and wide-line spacing on the drawn difference amplifier
# ----------------------------------------------------------------------------

kit-rules: layout
	$(PYTHON_EXE) tests/kit_rules.py build/gds/sabinamp_diffamp.gds sabinamp_diffamp
