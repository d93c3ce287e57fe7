# magpie-ladder build: every view from source into build/

PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
PYTHON ?= python3
SIGNOFF ?= signoff

KIT := $(PDK_ROOT)/$(PDK)
XSCHEMRC := $(KIT)/libs.tech/xschem/xschemrc
CELL_SPICE := $(KIT)/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
LIBERTY := $(KIT)/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
CELL_NETLISTS := $(CELLS:%=build/cells/%.spice)

.PHONY: all cells ladder ctrl layout wirecap layout-png model logic flow records plots test typical signoff crossings envelope datasheet-figures clean

all: cells ladder ctrl layout model

cells: $(CELL_NETLISTS)

# xschem wants its own folder in HOME, and memory undo when several start at once
build/cells/%.spice: cells/%.sch
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o $(abspath $(dir $@)) -N $(notdir $@) $<
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

ladder: build/ladder/arrays.spice

build/ladder/arrays.spice: magpie/synth.py
	$(PYTHON) -m magpie.synth --order 3 --ripple-db 0.1 --clock-to-edge 37.65 --out-dir build/ladder

ctrl: build/ctrl/ctrl.spice build/ctrl/ctrl.vvp

build/ctrl/ctrl.v: rtl/ctrl.sv rtl/synth.tcl
	@mkdir -p build/ctrl
	TMPDIR=/tmp LIBERTY=$(LIBERTY) yosys -q -l build/ctrl/yosys.log -c rtl/synth.tcl

build/ctrl/ctrl.spice: build/ctrl/ctrl.v magpie/gatenet.py
	$(PYTHON) magpie/gatenet.py $< --library $(CELL_SPICE) --out $@ --cells-out build/ctrl/cells.txt

# the same gate netlist for d_cosim, with the kit's functional models at a 10 ns tick and 10 ns a
# gate. The Icarus shim reports every step that the analog solver takes back by more than one
# tick as an error, and the kit's 1 ps tick turned the few-ns step rejections into such errors.
# The kit's own timescale lines are dropped so that the tick holds for every module.
CELL_VERILOG := $(KIT)/libs.ref/sky130_fd_sc_hd/verilog

build/ctrl/ctrl.vvp: build/ctrl/ctrl.v
	printf '`timescale 10ns/10ns\n' > build/ctrl/timescale.v
	sed '/`timescale/d' $(CELL_VERILOG)/primitives.v $(CELL_VERILOG)/sky130_fd_sc_hd.v > build/ctrl/cells.v
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s ctrl -o $@ build/ctrl/timescale.v $< build/ctrl/cells.v

# integrator 1: the drawn slice, and its schematic with every subcircuit for LVS
MAGICRC := $(KIT)/libs.tech/magic/sky130A.magicrc
SLICE_PARTS := build/cells/ota.spice build/cells/sw_n.spice build/cells/sw_tg.spice build/cells/sw_hold.spice

layout: build/layout/integ1.gds build/integ1/integ1.spice

build/layout/integ1.gds: layout/integ1.tcl
	@mkdir -p build/layout
	@rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) < /dev/null > magic.log 2>&1 \
		|| { tail -20 magic.log; exit 1; }
	@test -s $@ || { echo "magic wrote no $@"; tail -20 build/layout/magic.log; exit 1; }

build/integ1/integ1.spice: netlist/integ1.spice build/ladder/arrays.spice $(SLICE_PARTS)
	@mkdir -p build/integ1
	{ echo '* integrator 1 with its subcircuits, made by make layout from the netlists below'; \
	  cat $(SLICE_PARTS); \
	  awk '/^\.subckt carr_(cin|ct1|c21|ci1) /,/^\.ends/' build/ladder/arrays.spice; \
	  cat $<; } > $@

# wiring capacitance of integrator 1's nets in the extraction, against the wire loads that the
# schematic netlist carried before the slice was drawn
wirecap: layout
	$(SIGNOFF) extract signoff/integ1.toml integ1
	$(PYTHON) -m magpie.wirecap build/extracted/integ1.spice --net sum=8 --net plate=12 --net v1=15 \
		--net in_bot=4 --net t1_bot=4 --net f21_bot=4

# the layout plot of the datasheet, written with KLayout's Python module
PYTHON_KLAYOUT ?= $(or $(PYTHON_EXE),python3)

layout-png: build/layout/integ1.gds
	$(PYTHON_KLAYOUT) layout/integ1_png.py $< layout/integ1.png --width 480

# the ladder model at its nominal parameters, with the tone driver
build/model/ladder_model: model/ladder.sv model/driver.cpp
	@mkdir -p build/model
	verilator --cc model/ladder.sv --exe model/driver.cpp --build -j 1 --Mdir build/model -o ladder_model \
		-Wall -Wno-DECLFILENAME > build/model/build.log 2>&1 || { tail -20 build/model/build.log; exit 1; }

model: build/model/ladder_model

# the control logic's reset test and self-checking bench
logic: build/ctrl/ctrl.v
	bash benches/reset.sh
	bash benches/logic.sh

# ctrl through the stock OpenROAD flow, with its slack at the slow and fast corners
flow:
	bash flow/run.sh

# long records on the nominal tt model, into build/records/; doc/records.rst holds their results
RECORDS_MODEL := build/signoff/records/spec/model/tt
RECORDS_NOISE := build/signoff/records_noise/spec/noise/tt
RECORDS_INPUTS := --params $(RECORDS_MODEL)/model_params.json --noise-dir $(RECORDS_NOISE) --temp-c 27

records: all
	$(SIGNOFF) sim signoff/magpie_ladder.toml model --corner tt --samples 0 --out build/signoff/records
	$(SIGNOFF) sim signoff/magpie_ladder.toml noise --corner tt --out build/signoff/records_noise
	$(PYTHON) -m magpie.records sweep --params $(RECORDS_MODEL)/model_params.json
	$(PYTHON) -m magpie.records spectrum $(RECORDS_INPUTS)
	$(PYTHON) -m magpie.records noise $(RECORDS_INPUTS) --seeds 1 2 3 4

# the datasheet's plots, with the pinned matplotlib in a venv of their own; RUN and RECORDS_RUN
# name the runs that VALUES and build/records come from, and are printed on every plot
VALUES ?= build/signoff/magpie_ladder/spec/values.csv

build/venv-plots/bin/python: doc/requirements-plots.txt
	$(PYTHON) -m venv build/venv-plots
	build/venv-plots/bin/pip install -q -r $<
	touch $@

plots: build/venv-plots/bin/python
	@test -n "$(RUN)" -a -n "$(RECORDS_RUN)" || { echo 'give RUN="..." and RECORDS_RUN="..."'; exit 1; }
	build/venv-plots/bin/python doc/plots.py --values $(VALUES) --records build/records --out doc \
		--run "$(RUN)" --records-run "$(RECORDS_RUN)"

# the tests' own venv with pytest pinned; numpy and the rest come from the machine's Python, which
# the benches' post steps run on too
build/venv-test/bin/python: tests/requirements.txt
	$(PYTHON) -m venv --system-site-packages build/venv-test
	build/venv-test/bin/pip install -q --disable-pip-version-check -r $<
	touch $@

test: all build/venv-test/bin/python
	build/venv-test/bin/python -m pytest -q tests

# the whole filter at the typical corner
typical: all
	$(SIGNOFF) sim signoff/magpie_ladder.toml tone_narrow --corner tt
	$(SIGNOFF) sim signoff/magpie_ladder.toml tone_wide --corner tt
	$(SIGNOFF) sim signoff/magpie_ladder.toml stop --corner tt

signoff: all
	$(SIGNOFF) run signoff/integ1.toml
	$(SIGNOFF) run signoff/magpie_ladder.toml

# each block's shortest bench at the crossings of the specification's ranges, outside CI;
# the table is written even when a row misses, and the target then fails
crossings: all
	$(SIGNOFF) run crossings/crossings.toml; status=$$?; \
	$(PYTHON) -m magpie.crossings && exit $$status

# the whole filter at the corners of the operating envelope, outside CI; the table is written
# even when a row misses, and the target then fails
envelope: all
	$(SIGNOFF) run envelope/envelope.toml; status=$$?; \
	$(PYTHON) -m magpie.envelope && exit $$status

# the datasheet's measured figures at the sign-off corners, outside CI; JOBS caps the cores
DATASHEET_OUT ?= build/signoff/datasheet

datasheet-figures: all
	$(SIGNOFF) run envelope/datasheet.toml $(if $(JOBS),-j $(JOBS)) --out $(DATASHEET_OUT); status=$$?; \
	$(PYTHON) -m magpie.datasheet --values $(DATASHEET_OUT)/spec/values.csv && exit $$status

clean:
	rm -rf build
