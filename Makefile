# vitrim build, tests and sign-off
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
# the Python that has KLayout's module
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
VENV := build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(abspath $(VENV))/bin:$(PATH)
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/schematic/%.spice)

.PHONY: all netlists rtl layout layout-plot venv typical test check signoff clean

all: netlists rtl layout venv

venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q -r requirements.txt
	@touch $@

netlists: $(NETLISTS)

# xschem wants its own folder under HOME, and several at once need the in-memory undo;
# the cells' own symbols are found through the library path
build/schematic/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; append XSCHEM_LIBRARY_PATH :$(abspath cells)' \
	  -o $(abspath $(@D)) -N $(@F) $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

# the drawn core's netlist takes in its leaf cells and their symbols
build/schematic/tcore.spice: cells/divider.sch cells/ota_gm.sch cells/trim_sw.sch $(wildcard cells/*.sym)

# the drawn core: Magic draws it, then EXTBlock goes over the rppd resistors, which Magic leaves out
layout: build/layout/tcore.gds

build/layout/tcore.gds: layout/tcore.tcl layout/extblock.py
	@mkdir -p $(@D)
	@rm -f $(@D)/tcore_magic.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/tcore.tcl < /dev/null > $(@D)/magic.log 2>&1
	@test -s $(@D)/tcore_magic.gds || { echo "Magic wrote no GDS; see $(@D)/magic.log"; exit 1; }
	$(KLAYOUT_PYTHON) layout/extblock.py $(@D)/tcore_magic.gds $@ tcore

# the layout picture in docs/ (committed), from the GDS
layout-plot: docs/tcore_layout.png

docs/tcore_layout.png: build/layout/tcore.gds layout/plot.py
	$(KLAYOUT_PYTHON) layout/plot.py $< $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp $@

rtl: build/rtl/vitrim_wake.vvp

build/rtl/vitrim_wake.vvp: rtl/vitrim_wake.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

# the whole circuit at the typical corner, with the wake controller acting
typical: all
	signoff sim signoff/vitrim.toml function --corner tt

test: all
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, then the list of what is still open
signoff: all
	@status=0; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  signoff run $$config || status=1; done; \
	echo "--- signoff/pending"; cat signoff/pending; exit $$status

check: test signoff

clean:
	rm -rf build
