# ramvsum: netlists, logic, tests and sign-off
PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
CORNER ?= tt
TEMP ?=
VDD ?=

CELLS := quad_rc vga sum_load dump_decap buffer dac5 bias
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CORE_LEAVES := quad_rc vga sum_load dump_decap
CONFIGS := $(wildcard signoff/*.toml)
# the IP first, then the drawn cells' own configurations
RUN_CONFIGS := signoff/ramvsum.toml $(filter-out signoff/ramvsum.toml %.limits.toml,$(CONFIGS))
# a fresh HOME has no ~/.xschem, and xschem then exits without a netlist
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'

.PHONY: all setup netlists rtl logic flow test check states table sparams datasheet crossings blocks core buffer dac5 bias layout clean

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

# drawn cells: each Magic script writes its GDS from its own folder in build/mag, signoff extracts it, and the
# fingers are folded for the whole-circuit runs
DRAWN := core buffer dac5 bias
layout: $(DRAWN:%=build/gds/%.gds) $(DRAWN:%=build/folded/%.spice)

build/gds/%.gds: layout/%.tcl layout/draw.tcl
	rm -rf build/mag/$*
	@mkdir -p build/mag/$* build/gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl </dev/null > build/mag/$*.log 2>&1
	@! grep -n "Error" build/mag/$*.log || { echo "layout/$*.tcl: Magic stopped on an error"; rm -f $@; exit 1; }
	@test -s $@

build/extracted/%.spice: build/gds/%.gds build/netlist/%.spice signoff/%.toml
	signoff extract signoff/$*.toml $*
	@test -s $@

build/folded/%.spice: build/extracted/%.spice ramvsum/fold.py $(VENV)/.done
	$(PY) -m ramvsum.fold $< $@

core: setup netlists build/folded/core.spice
	signoff run signoff/core.toml

# each other drawn cell: its GDS, then its own configuration (DRC, LVS, extraction and its row)
buffer dac5 bias: %: setup netlists build/folded/%.spice
	signoff run signoff/$*.toml

doc/core.png: build/gds/core.gds layout/picture.py
	$(KLAYOUT_PYTHON) layout/picture.py $@ 800 640 $<

# the other drawn cells side by side: buffer, dac5, bias
doc/cells.png: $(filter-out build/gds/core.gds,$(DRAWN:%=build/gds/%.gds)) layout/picture.py
	$(KLAYOUT_PYTHON) layout/picture.py $@ 900 400 $(filter %.gds,$^)

rtl: build/rtl/phase_table.vvp

build/rtl/phase_table.vvp: rtl/phase_table.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

# the phase table's self-checking bench and reset test in Icarus, judged by their rows
logic: setup
	signoff sim signoff/ramvsum.toml logic

test: setup
	$(PY) -m pytest -q tests

# Every configuration runs side by side, the IP's first: the drawn cells' runs are short and fill the cores
# that the IP's benches leave idle. Each log is printed whole, with its wall time, once all have ended.
check: test netlists rtl layout
	$(PY) -m ramvsum.matching build/extracted/core.spice
	@rm -rf build/ci; mkdir -p build/ci
	@for config in $(RUN_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  ( start=$$(date +%s); signoff run $$config > build/ci/$$name.log 2>&1; echo $$? > build/ci/$$name.status; \
	    echo $$(( $$(date +%s) - start )) > build/ci/$$name.seconds ) & \
	done; wait
	@status=0; for config in $(RUN_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; cat build/ci/$$name.log; \
	  echo "== $$config: exit $$(cat build/ci/$$name.status), wall time $$(cat build/ci/$$name.seconds) s"; \
	  [ "$$(cat build/ci/$$name.status)" = 0 ] || status=1; \
	done; exit $$status

# the 16 states at one corner: a locked corner's name, or a process (tt, ss, ff) with TEMP and VDD
states: setup netlists build/folded/core.spice
	$(PY) -m ramvsum.at_corner states "$(CORNER)" "$(TEMP)" "$(VDD)"

# the phase table searched on the behavioural model and confirmed on the whole circuit, at one corner as for
# states; build/table/CORNER/ gets the table and the serial frames that load it
table: setup netlists build/folded/core.spice
	$(PY) -m ramvsum.at_corner table "$(CORNER)" "$(TEMP)" "$(VDD)"

# the 16 states' S-parameters, 1 to 4 GHz, at one corner (a process or a locked corner's name), into
# build/sparams/CORNER/ and read back with scikit-rf
sparams: setup netlists build/folded/core.spice
	$(PY) -m ramvsum.at_corner sparams "$(CORNER)" "$(TEMP)" "$(VDD)"

# doc/datasheet.md and its plots, from sign-off runs that it starts into build/datasheet/ (about 12 minutes)
datasheet: setup netlists rtl build/folded/core.spice
	$(PY) -m ramvsum.datasheet

# the phase table through the stock OpenROAD flow on sky130hd, in build/flow, with its slack and violations
flow: setup
	$(PY) -m ramvsum.flow

clean:
	rm -rf build

# block design benches on the schematic leaves, at one corner
blocks: setup netlists
	signoff sim benches/blocks/blocks.toml frontend output dac5 bias --corner $(CORNER)

# block benches and states once at the crossings beyond the locked corners, recorded in doc/crossings.md
crossings: setup netlists rtl build/folded/core.spice
	$(PY) -m ramvsum.crossings
