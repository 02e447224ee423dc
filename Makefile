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

.PHONY: all netlists rtl logic flow layout extracted layout-plot venv typical test check signoff clean crossings records dr1 dr2 dr3 dr11 w3 trim-corners model-records datasheet

all: netlists rtl layout extracted venv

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

# the drawn blocks, one Magic Tcl script each (layout/draw.tcl holds their shared procedures);
# Magic draws the block, then EXTBlock goes over any rppd resistors, which Magic leaves out
BLOCKS := $(basename $(notdir $(filter-out layout/draw.tcl,$(wildcard layout/*.tcl))))
layout: $(BLOCKS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl layout/draw.tcl layout/extblock.py
	@mkdir -p $(@D)
	@rm -f $(@D)/$*_magic.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl < /dev/null > $(@D)/$*_magic.log 2>&1
	@test -s $(@D)/$*_magic.gds || { echo "Magic wrote no GDS; see $(@D)/$*_magic.log"; exit 1; }
	$(KLAYOUT_PYTHON) layout/extblock.py $(@D)/$*_magic.gds $@ $*

# the drawn blocks as the macro's benches simulate them: Magic's extraction (the block's own
# configuration, which runs the match against the schematic) with its parallel fingers joined
extracted: $(BLOCKS:%=build/extracted/%.merged.spice)

build/extracted/%.merged.spice: build/layout/%.gds build/schematic/%.spice signoff/%.toml layout/merge.py
	signoff extract signoff/$*.toml $*
	python3 layout/merge.py build/extracted/$*.spice $@

# the layout pictures in docs/ (committed), from the GDS
layout-plot: $(BLOCKS:%=docs/%_layout.png)

docs/%_layout.png: build/layout/%.gds layout/plot.py
	$(KLAYOUT_PYTHON) layout/plot.py $< $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp $@

rtl: build/rtl/vitrim_wake.vvp

build/rtl/vitrim_wake.vvp: rtl/vitrim_wake.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

# The wake controller's self-checking testbench and reset test in Icarus, compiled afresh each
# time (well under a second), so a changed RTL file is never judged by an old build.
LOGIC_TB := rtl/tb/vitrim_wake_check.sv rtl/tb/vitrim_wake_tb.sv
logic:
	@mkdir -p build/logic
	iverilog -g2012 -o build/logic/bench.vvp rtl/vitrim_wake.sv $(LOGIC_TB)
	iverilog -g2012 -o build/logic/reset.vvp rtl/vitrim_wake.sv rtl/tb/vitrim_wake_reset_tb.sv
	@vvp -n build/logic/bench.vvp > build/logic/bench.log 2>&1 || { cat build/logic/bench.log; exit 1; }
	@vvp -n build/logic/reset.vvp > build/logic/reset.log 2>&1 || { cat build/logic/reset.log; exit 1; }
	@cat build/logic/bench.log build/logic/reset.log
	@if grep -q 'ERROR' build/logic/bench.log build/logic/reset.log; then echo "vvp reported an error"; exit 1; fi
	@tail -n 1 build/logic/bench.log | grep -q '^failures = [0-9][0-9]*$$' || { echo "bench printed no failures line"; exit 1; }
	@tail -n 1 build/logic/reset.log | grep -q '^unknown_outputs = [0-9][0-9]*$$' || { echo "reset test printed no unknown_outputs line"; exit 1; }

# the wake controller through the stock OpenROAD flow (results in build/flow), then its figures
flow:
	flow/run.sh

# the whole circuit at the typical corner, with the wake controller acting
typical: all
	signoff sim signoff/vitrim.toml function --corner tt

test: all
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, then the list of what is still open
# The configurations run side by side, each printing its whole output when it ends: the macro's
# on every core, the drawn blocks' (DRC, LVS, extraction and one short bench each) on one core each.
CONFIGS := $(basename $(notdir $(filter-out %.limits.toml,$(wildcard signoff/*.toml))))
signoff: all
	@status=0; $(MAKE) --no-print-directory -k -j $(words $(CONFIGS)) --output-sync=target \
	  $(CONFIGS:%=signoff-%) || status=1; \
	echo "--- signoff/pending"; cat signoff/pending; exit $$status

signoff-vitrim:
	signoff run signoff/vitrim.toml

signoff-%:
	signoff run signoff/$*.toml -j 1

check: test signoff

# Outside CI. Each bench at the crossings of process, passives, supply and temperature
# (crossings/vitrim.toml), one run at a time; docs/crossings.md keeps the table.
crossings: all
	crossings/run.sh
	@$(PYTHON) -m vitrim.crossings build/crossings > build/crossings/table.md; status=$$?; \
	  cat build/crossings/table.md; exit $$status

# Outside CI. The design review's long runs (records/vitrim.toml); docs/records.md keeps them.
# DR1: A1's own offset over mismatch, then the wake with it forced to the budget's 3 sigma
# (0.45 mV) and to the 3 sigma measured over 300 samples (0.49 mV), both signs; dc and settle
# over their rows' mismatch samples at ss_cold, settle over 10 samples at ff_hot
# (a1_offset and settle_offset alter A1's device under inp by name, which only the schematic has,
# so they run on the schematic netlists)
dr1: all
	records/run.sh dr1 a1_offset tt --samples 300 --schematic
	records/run.sh dr1 a1_offset ss_cold --samples 300 --schematic
	records/run.sh dr1 settle_offset tt --samples 0 --schematic --at dvt1=0,0.45m,-0.45m,0.49m,-0.49m
	records/run.sh dr1 settle_offset ss_cold --samples 0 --schematic --at dvt1=0,0.45m,-0.45m,0.49m,-0.49m
	records/run.sh dr1 dc ss_cold --samples 20
	records/run.sh dr1 settle ss_cold --samples 10
	records/run.sh dr1 settle ff_hot --samples 10

# DR2: the whole circuit at ss_cold with 0.9 nA of DC under the 0.8 nApp tone
dr2: all
	records/run.sh dr2 function ss_cold --samples 0 --at idc=0.9n

# DR3: vout's DC shift under the tone with the 10 Hz loop settled
dr3: all
	records/run.sh dr3 shift tt --samples 0
	records/run.sh dr3 shift ss_cold --samples 0
	records/run.sh dr3 shift ff_hot --samples 0

# DR11: recovery from 2 nA of DC back to 0, without and with fast for 1 ms at the step (and, at
# ss_cold, for 2 ms)
dr11: all
	records/run.sh dr11 recovery tt --samples 0
	records/run.sh dr11 recovery_fast tt --samples 0
	records/run.sh dr11 recovery ss_cold --samples 0
	records/run.sh dr11 recovery_fast ss_cold --samples 0
	records/run.sh dr11 recovery_fast_2ms ss_cold --samples 0

# W3: A3's and A4's input offsets at ss_cold, 1 mV planted in series with tcore's n3_inn or n4_inn
# (a source of the run): the dc bench, and the wake with +0.9 and -0.9 nA of leakage
w3: all
	records/run.sh w3 offset_n3_dc ss_cold --samples 0
	records/run.sh w3 offset_n4_dc ss_cold --samples 0
	records/run.sh w3 offset_n3_settle ss_cold --samples 0
	records/run.sh w3 offset_n4_settle ss_cold --samples 0

records: dr1 dr2 dr3 dr11 w3

# Outside CI. The production trim over 20 mismatch samples at ss_cold and at ff_hot (the locked
# trim_yield row reads 20 at tt in CI); about 50 CPU-minutes, one corner at a time on two cores.
# docs/records.md keeps the result.
trim-corners: all
	JOBS=2 records/run.sh trim trim ss_cold --samples 20
	JOBS=2 records/run.sh trim trim ff_hot --samples 20

# Outside CI. The model's long records at tt: the linearity against the input's amplitude and the
# noise density from 0.1 Hz to 100 kHz, from one model bench run; docs/records.md keeps them.
model-records: all
	signoff sim signoff/vitrim.toml model --corner tt -j 1 --out build/model
	@$(PYTHON) -m vitrim.model_run records build/model/spec/model/tt | tee build/model/records.md

# The datasheet (docs/datasheet.md from docs/datasheet.in.md, and its plots docs/datasheet_*.png)
# from the last `make signoff` run in build/signoff/vitrim; RUN names that run in the datasheet.
RUN ?= the sign-off run of commit $(shell git rev-parse --short HEAD)
datasheet: venv
	$(PYTHON) -m vitrim.datasheet build/signoff/vitrim docs/datasheet.in.md docs "$(RUN)"

clean:
	rm -rf build
