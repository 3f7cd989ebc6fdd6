# Winxo

PYTHON ?= python3
MODE ?= lpm
CODE ?= 15
CORNER ?= tt
TEMP ?=
CONFIG := signoff/winxo.toml
SIGNOFF_FLAGS ?=

# klayout module: the machine's when PYTHON_EXE is set, else the PyPI package
KLAYOUT_PYTHON := $(or $(PYTHON_EXE),$(PYTHON))
KLAYOUT_DEPS := $(if $(PYTHON_EXE),,build/.klayout)

.PHONY: all deps plot-deps rn wake search sleep-clock mode-change drive-sweep code-step mode-change-load preload-sweep crossings hpm-power-up test test-python \
	test-rtl rtl logic flow model gds core signoff datasheet mode-change-plot clean

all: test

deps: build/.deps

build/.deps:
	mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore numpy pytest
	touch $@

build/.klayout:
	mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore klayout
	touch $@

rn: deps
	$(PYTHON) scripts/rn.py --mode $(MODE) --code $(CODE) --corner $(CORNER) $(if $(TEMP),--temp $(TEMP))

wake: deps
	$(PYTHON) benches/wake.py $(CORNER) $(TEMP)

search: deps
	$(PYTHON) benches/search.py $(CORNER) $(TEMP)

# CODE is passed only when it is given, since the bench otherwise holds the searched code
mode-change: deps plot-deps
	$(PYTHON) benches/mode_change.py $(CORNER) $(TEMP) $(if $(filter command line environment,$(origin CODE)),--code $(CODE))

# The same with the code given by LOAD in the cycle of the HP fall
mode-change-load: deps plot-deps
	$(PYTHON) benches/mode_change.py $(CORNER) $(TEMP) --load-at-hp-fall $(if $(filter command line environment,$(origin CODE)),--code $(CODE))

plot-deps: build/.plot-deps

build/.plot-deps:
	mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore matplotlib
	touch $@

drive-sweep: deps
	$(PYTHON) scripts/drive_sweep.py --corner $(CORNER) --code $(CODE) $(if $(TEMP),--temp $(TEMP))

preload-sweep: deps
	for scale in 0.85 1.15; do $(PYTHON) benches/wake.py $(CORNER) $(TEMP) --preload-scale $$scale || exit 1; done

crossings: deps gds
	signoff extract signoff/gm_lpm.toml gm_lpm
	$(PYTHON) scripts/crossings.py

code-step: deps
	$(PYTHON) scripts/code_step.py --corner $(CORNER) $(if $(TEMP),--temp $(TEMP))

# The whole circuit in LPM with the clocks running, drawn blocks extracted, about 20 minutes a corner
sleep-clock: deps gds
	for cell in $(LAYOUTS); do signoff extract signoff/$$cell.toml $$cell || exit 1; done
	$(PYTHON) benches/sleep_clock.py $(CORNER) $(TEMP) --extracted

hpm-power-up:
	signoff sim $(CONFIG) hpm_power_up --corner slow_cold

KIT_VERILOG := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog

rtl: build/xo_logic.vvp

# The kit's cell models are libraries, from which Icarus takes the clock-gate cell alone
build/xo_logic.vvp: rtl/xo_search.sv rtl/xo_divider.sv rtl/xo_logic.sv rtl/xo_logic_cosim.sv
	mkdir -p build
	iverilog -g2012 -s xo_logic_cosim -o $@ $^ -l $(KIT_VERILOG)/sg13g2_stdcell.v -l $(KIT_VERILOG)/sg13g2_udp.v

# Self-checking testbench and reset test of the search logic and the divider testbench, about 10 s
logic:
	$(PYTHON) benches/logic.py

# Stock OpenROAD flow on the search logic and the divider, a few minutes
flow:
	$(PYTHON) scripts/flow.py

# Model at every corner with the LPM blocks extracted, and its envelope tables for the logic bench, about 10 minutes
model: deps gds
	for cell in $(LAYOUTS); do signoff extract signoff/$$cell.toml $$cell || exit 1; done
	$(PYTHON) scripts/model.py

test: test-rtl test-python

test-rtl: build/xo_logic.vvp
	iverilog -g2012 -Wall -o build/xo_search_tb.vvp rtl/xo_search.sv tests/rtl/xo_search_tb.sv
	vvp -n build/xo_search_tb.vvp | tee build/xo_search_tb.log
	grep -q "^[0-9]* passed, 0 failed" build/xo_search_tb.log

test-python: deps plot-deps
	$(PYTHON) -m pytest -v tests

LAYOUTS := gm_lpm bias_dac peak_det strongarm_latch

gds: $(KLAYOUT_DEPS)
	for cell in $(LAYOUTS); do $(KLAYOUT_PYTHON) layout/$$cell.py || exit 1; done

core: gds
	signoff run signoff/gm_lpm.toml $(SIGNOFF_FLAGS)

signoff:
	signoff run $(CONFIG)

# The datasheet reads the last sign-off run of the working copy, or the run folder that RUN names.
# Without a run it draws the layout and makes one first (about 25 minutes), and records the commit when
# the working copy is clean.
RUN ?=
SIGNOFF_RUN := build/signoff/winxo

datasheet: deps plot-deps
ifeq ($(RUN),)
	@test -f $(SIGNOFF_RUN)/spec/values.csv || { \
	  echo "no sign-off run in $(SIGNOFF_RUN): running signoff run $(CONFIG) first, about 25 minutes"; \
	  $(MAKE) gds && signoff run $(CONFIG); \
	  test -f $(SIGNOFF_RUN)/spec/values.csv && \
	  { git diff --quiet HEAD -- && git rev-parse --short HEAD > $(SIGNOFF_RUN)/commit || true; }; }
endif
	$(PYTHON) scripts/datasheet.py $(if $(RUN),--run $(RUN))

# Redraw the committed mode-change plot of the datasheet from a make mode-change run at tt
MODE_CHANGE_RUN ?= build/mode_change/tt_nominal

mode-change-plot: deps plot-deps
	$(PYTHON) scripts/datasheet.py --mode-change $(MODE_CHANGE_RUN)

clean:
	rm -rf build
