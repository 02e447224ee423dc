# vitrim build, tests and sign-off
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
VENV := build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(abspath $(VENV))/bin:$(PATH)
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/schematic/%.spice)

.PHONY: all netlists rtl venv typical test check signoff clean crossings

all: netlists rtl venv

venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q -r requirements.txt
	@touch $@

netlists: $(NETLISTS)

# xschem wants its own folder under HOME, and several at once need the in-memory undo
build/schematic/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(abspath $(@D)) -N $(@F) $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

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

# Outside CI. Each bench at the crossings of process, passives, supply and temperature
# (crossings/vitrim.toml), one run at a time; docs/crossings.md keeps the table.
crossings: all
	crossings/run.sh
	@$(PYTHON) -m vitrim.crossings build/crossings > build/crossings/table.md; status=$$?; \
	  cat build/crossings/table.md; exit $$status
