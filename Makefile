# Winxo

PYTHON ?= python3
MODE ?= lpm
CODE ?= 15
CORNER ?= tt
TEMP ?=
CONFIG := signoff/winxo.toml

.PHONY: all deps rn wake search hpm-power-up test test-python test-rtl rtl signoff clean

all: test

deps: build/.deps

build/.deps:
	mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore numpy pytest
	touch $@

rn: deps
	$(PYTHON) scripts/rn.py --mode $(MODE) --code $(CODE) --corner $(CORNER) $(if $(TEMP),--temp $(TEMP))

wake: deps
	$(PYTHON) benches/wake.py $(CORNER) $(TEMP)

search: deps
	$(PYTHON) benches/search.py $(CORNER) $(TEMP)

hpm-power-up:
	signoff sim $(CONFIG) hpm_power_up --corner slow_cold

rtl: build/xo_search.vvp

build/xo_search.vvp: rtl/xo_search.sv rtl/xo_search_cosim.sv
	mkdir -p build
	iverilog -g2012 -Wall -s xo_search_cosim -o $@ $^

test: test-rtl test-python

test-rtl: build/xo_search.vvp
	iverilog -g2012 -Wall -o build/xo_search_tb.vvp rtl/xo_search.sv tests/rtl/xo_search_tb.sv
	vvp -n build/xo_search_tb.vvp | tee build/xo_search_tb.log
	grep -q "^[0-9]* passed, 0 failed" build/xo_search_tb.log

test-python: deps
	$(PYTHON) -m pytest -v tests

signoff:
	signoff run $(CONFIG)

clean:
	rm -rf build
