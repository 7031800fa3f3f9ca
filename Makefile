# ramvsum: netlists, logic, tests and sign-off
PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
CORNER ?= tt
TEMP ?=
VDD ?=

CELLS := quad_rc vga sum_load dump_decap buffer dac5 bias
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CORE_LEAVES := quad_rc vga sum_load dump_decap
CONFIGS := $(wildcard signoff/*.toml)
# a fresh HOME has no ~/.xschem, and xschem then exits without a netlist
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'

.PHONY: all setup netlists rtl test check states crossings clean

all: netlists rtl

setup: $(VENV)/.done

$(VENV)/.done: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e ".[test]"
	touch $@

netlists: $(NETLISTS) build/netlist/core.spice

# the core's schematic for its own configuration: its level and its four leaves in one file
build/netlist/core.spice: spice/core.spice $(CORE_LEAVES:%=build/netlist/%.spice)
	cat $^ > $@

build/netlist/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) -o $(@D) -N $(@F) $<
	@test -s $@
	@! grep -nE '\bnet[0-9]+\b' $@ || { echo "$@: a device pin reaches no label"; rm -f $@; exit 1; }

rtl: build/rtl/phase_table.vvp

build/rtl/phase_table.vvp: rtl/phase_table.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

test: setup
	$(PY) -m pytest -q tests

check: test netlists rtl
	@for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

# the 16 states at one corner: a locked corner's name, or a process (tt, ss, ff) with TEMP and VDD
states: setup netlists
	$(PY) -m ramvsum.at_corner states "$(CORNER)" "$(TEMP)" "$(VDD)"

clean:
	rm -rf build

# block benches and states once at the crossings beyond the locked corners, recorded in doc/crossings.md
crossings: setup netlists rtl
	$(PY) -m ramvsum.crossings
