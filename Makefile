PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
VENV := .venv
VENV_HDL21 := .venv-hdl21
SIGNOFF_CONFIG := signoff/phase_frontend.toml
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# The committed netlist comes from the Hdl21 generator where its venv exists,
# and from the plain writer otherwise (a fault copy without venvs, say).
NETLIST_PYTHON := $(firstword $(wildcard $(VENV_HDL21)/bin/python) $(PYTHON))

# CELLS
CELLS := $(shell $(PYTHON) -m sizing.cells name)
ifeq ($(CELLS),)
$(error no cells read from sizing/cells.py)
endif
NETLISTS := $(foreach cell,$(CELLS),cells/$(cell).spice)
GDS := $(foreach cell,$(CELLS),build/layout/$(cell).gds)
SCHEMATIC_INPUTS := design/sizes.toml sizing/cells.py sizing/schematic.py sizing/sizes.py sizing/decks.py sizing/placement.py
LAYOUT_SHARED := $(filter-out $(foreach cell,$(CELLS),layout/$(cell).tcl),$(wildcard layout/*.tcl))

.PHONY: all help venvs netlists layout test signoff tables sizing study benchmark report crossings datasheet trackhold clean
.DELETE_ON_ERROR:
.SECONDARY: $(foreach cell,$(CELLS),build/layout/$(cell)_sizes.tcl)

all: venvs netlists layout signoff

# The table of targets and times is kept in doc/budget.md.
help:
	@sed -n '/^## Make targets/,/^## /{/^|/p}' doc/budget.md

$(VENV)/.done: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q -e '.[test]'
	touch $@

$(VENV_HDL21)/.done: pyproject.toml
	$(PYTHON) -m venv $(VENV_HDL21)
	$(VENV_HDL21)/bin/pip install -q -e '.[hdl21,test]'
	touch $@

venvs: $(VENV)/.done $(VENV_HDL21)/.done

$(VENV)/.plot: $(VENV)/.done
	$(VENV)/bin/pip install -q -e '.[plot]'
	touch $@

netlists: $(NETLISTS)

cells/%.spice: $(SCHEMATIC_INPUTS) sizing/netlist.py
	$(NETLIST_PYTHON) -m sizing.netlist --cell $*

layout: $(GDS)

build/layout/%_sizes.tcl: $(SCHEMATIC_INPUTS) layout/sizes_tcl.py
	$(PYTHON) layout/sizes_tcl.py --cell $*

build/layout/%.gds: layout/%.tcl build/layout/%_sizes.tcl $(LAYOUT_SHARED)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl

# Device tables and their figures; the Hdl21 venv writes the testbench netlists.
tables: venvs $(VENV)/.plot
	$(VENV_HDL21)/bin/python -m sizing.characterise tables
	$(VENV)/bin/python -m sizing.plots

# Comparator and DAC sizing: each search writes its section of design/sizes.toml; the
# study and the benchmarks keep their records under data/, and the reports are written
# from all of them.
sizing: venvs
	$(VENV)/bin/python -m sizing.comparator search --write
	$(VENV)/bin/python -m sizing.capdac search --write
	$(VENV)/bin/python -m sizing.comparator report
	$(VENV)/bin/python -m sizing.capdac report

study: venvs
	$(VENV)/bin/python -m sizing.montecarlo schematic --corner tt,ss,ff --samples 60 --write
	$(VENV)/bin/python -m sizing.montecarlo extracted --write
	$(VENV)/bin/python -m sizing.comparator measured --write
	$(VENV)/bin/python -m sizing.montecarlo levels --samples 40 --write
	$(VENV)/bin/python -m sizing.comparator report
	$(VENV)/bin/python -m sizing.capdac report

benchmark: venvs
	$(VENV)/bin/python -m sizing.brute_force --write
	$(VENV)/bin/python -m sizing.capdac_brute_force --write
	$(VENV)/bin/python -m sizing.comparator report
	$(VENV)/bin/python -m sizing.capdac report

report: venvs $(VENV)/.plot
	$(VENV)/bin/python -m sizing.comparator report
	$(VENV)/bin/python -m sizing.capdac report
	$(VENV)/bin/python -m sizing.phase_loop report

test: venvs $(VENV)/.plot netlists
	$(VENV)/bin/python -m pytest -q

signoff:
	signoff run $(SIGNOFF_CONFIG)

# Once, outside CI: the crossings of the operating range on the extracted netlists.
crossings: venvs netlists layout
	$(VENV)/bin/python -m sizing.crossings --write

# The front end's datasheet and its figures from the sign-off run in build/signoff and the
# GDS under build/layout; CI does not run it.
datasheet: venvs $(VENV)/.plot
	$(VENV)/bin/python -m sizing.datasheet

# Once, outside CI: the track-and-hold's follower tables, search at every corner and crossing,
# hold capacitor, gain match and benchmark, the choice on the extracted cdac of the sign-off
# run in build/signoff, then its note.
trackhold: venvs
	$(VENV)/bin/python -m sizing.trackhold_tables --write
	$(VENV)/bin/python -m sizing.trackhold search --write
	$(VENV)/bin/python -m sizing.trackhold_hold --write
	$(VENV)/bin/python -m sizing.trackhold_match --write
	$(VENV)/bin/python -m sizing.trackhold benchmark --write
	$(VENV)/bin/python -m sizing.trackhold extracted --write
	$(VENV)/bin/python -m sizing.trackhold report

clean:
	rm -rf build
