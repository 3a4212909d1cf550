PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
XSCHEMRC = $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS = amux_esd amux_switch amux_keeper amux_ota amux_bias
NETLISTS = $(CELLS:%=build/xschem/%.spice)
DRAWN = amux_ota amux_switch
LAYOUTS = $(DRAWN:%=build/layout/%.gds)
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TOOLS = xschem ngspice magic iverilog signoff patch

.PHONY: all setup netlists layout cosim plots datasheet function sizing crossings logic flow test pytest signoff clean

all: netlists layout cosim

# SET-UP
setup: build/setup.stamp

build/setup.stamp: requirements.txt
	@for tool in $(TOOLS); do command -v $$tool >/dev/null || { echo "missing tool: $$tool" >&2; exit 1; }; done
	@test -d $(PDK_ROOT)/sky130A || { echo "missing PDK: $(PDK_ROOT)/sky130A" >&2; exit 1; }
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@mkdir -p build && touch $@

# SCHEMATICS
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	@test -s $@

# LAYOUT
# Generated subcells are named by a hash of their parameters and shared between
# cells, so every cell is drawn into one folder, one Magic run at a time.
layout: $(LAYOUTS)

.NOTPARALLEL: layout
build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< </dev/null >$*.log 2>&1 \
		&& test -s $*.gds && test -s $*.mag \
		&& echo "LAYOUT OK $*" || { tail -20 $*.log; echo "LAYOUT FAIL $*"; exit 1; }

# CONTROLLER FOR D_COSIM
# Icarus leaves the outputs stuck without a timescale, so the command file gives one.
cosim: build/cosim/amux_ctrl.vvp

build/cosim/amux_ctrl.vvp: rtl/amux_ctrl.sv
	@mkdir -p build/cosim
	printf '+timescale+1ns/1ps\n%s\n' $^ > build/cosim/amux_ctrl.cmd
	iverilog -g2012 -s amux_ctrl -c build/cosim/amux_ctrl.cmd -o $@

# PNG of each drawn cell for the docs, through KLayout's Python module
plots: layout
	$(PYTHON_EXE) doc/plot_layout.py $(DRAWN)

# Datasheet table and plots from the last signoff run in build/signoff
datasheet:
	@test -n "$(RUN)" || { echo 'name the run: make datasheet RUN="..."' >&2; exit 1; }
	$(PYTHON) doc/datasheet.py --label "$(RUN)"

# MAIN JOB
function: setup netlists layout cosim
	signoff sim signoff/amux4.toml function --corner tt

sizing: setup
	$(PYTHON) model/sizing.py

# Each block's shortest bench at the crossings of process, supply, temperature and
# passives that the sign-off corners leave out. Run once, outside CI.
crossings: setup netlists
	signoff run crossings/crossings.toml
	$(PYTHON) crossings/report.py > build/crossings.rst && mv build/crossings.rst doc/crossings.rst

# CHANNEL CONTROLLER
# Both Icarus benches of amux_ctrl, outside signoff.
logic:
	@mkdir -p build/logic
	@SIGNOFF_DIR=build/logic $(PYTHON) bench/logic.py > build/logic/figures.txt \
		&& cat build/logic/figures.txt \
		&& grep -qx 'failures = 0' build/logic/figures.txt \
		&& grep -qx 'unknown_outputs = 0' build/logic/figures.txt \
		&& echo "LOGIC OK" || { echo "LOGIC FAIL"; exit 1; }

# CONTROLLER FLOW
flow:
	@$(PYTHON) flow/run.py && echo "FLOW OK" || { status=$$?; echo "FLOW FAIL (exit $$status)"; exit $$status; }

# TESTS
test: setup netlists layout cosim pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: netlists layout cosim
	@status=0; \
	for config in $(CONFIGS); do \
		signoff run $$config || status=1; \
	done; \
	echo "Pending items (signoff/pending):"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
