# ramvsum: netlists, benches and checks
PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
CORNER ?= tt
TEMP ?= 27

CELLS := quad_rc vga sum_load buffer dac5 bias
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'

.PHONY: all setup netlists rtl check test signoff states clean

all: netlists rtl

setup: $(VENV)/.done

$(VENV)/.done: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e ".[test]"
	touch $@

# xschem needs a writable ~/.xschem, which an empty HOME lacks
netlists: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) -o $(@D) -N $(@F) $<
	@test -s $@

rtl: build/rtl/phase_table.vvp

build/rtl/phase_table.vvp: rtl/phase_table.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

test: setup
	$(PY) -m pytest -q tests

# model header for block benches at one corner (plain ngspice runs outside signoff)
build/header/%.spice: tools/header.py
	@mkdir -p $(@D)
	$(PYTHON) tools/header.py $* > $@

clean:
	rm -rf build
