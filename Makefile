# hagstone-cache build and checks

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export PYTHON_EXE ?= /opt/eda/bin/python3
CONFIG := signoff/hagstone.toml
CORE_CONFIG := signoff/hc_core.toml

# Python for the measurements, their tests and the benches' post scripts.
# signoff runs the post scripts as python3, so the venv goes first on PATH.
VENV := build/venv
PYTHON := $(VENV)/bin/python
PYTHON_PACKAGES := numpy pytest klayout matplotlib
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

CELLS := hc_bitcell hc_precharge hc_colmux hc_writedrv hc_senseamp hc_outlatch hc_header \
         hc_wldrv hc_predec hc_colsel hc_ctlbuf
NETLISTS := $(CELLS:%=build/cells/%.spice)
STIMULI := $(foreach bench,pattern access power leakage wake clockstop,benches/$(bench)_stimulus.sp)
GENERATED := spice/hc_core.sp $(STIMULI)
SEQUENCER_RTL := build/sequencer/hc_sequencer.vvp

# xschem wants a writable ~/.xschem, and more than a few starting together can
# exit with no netlist unless undo is kept in memory.
XSCHEM_HOME := $(CURDIR)/build/home
XSCHEM := HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile cells/xschemrc \
          --tcl 'set top_is_subckt 1; set undo_type memory'

# The included fragments bring targets of their own, so `make` alone must
# still mean all
.DEFAULT_GOAL := all

include layout/layout.mk
include flow/flow.mk
include records/sweeps.mk
include records/march.mk

.PHONY: all netlists pattern test unit signoff crossings rules pictures datasheet-tables clean

all: netlists pattern

netlists: $(NETLISTS) $(GENERATED) $(SEQUENCER_RTL)

build/cells/%.spice: cells/%.sch cells/xschemrc
	@mkdir -p build/cells $(XSCHEM_HOME)/.xschem
	$(XSCHEM) -o build/cells $< > build/cells/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit for $*"; cat build/cells/$*.log; exit 1; }

$(VENV)/ready:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check $(PYTHON_PACKAGES)
	touch $@

spice/hc_core.sp: spice/gen_core.py | $(VENV)/ready
	$(PYTHON) $<

$(STIMULI) &: benches/stimulus.py | $(VENV)/ready
	$(PYTHON) $<

# The sequencer's RTL, compiled for co-simulation in the pattern bench
$(SEQUENCER_RTL): rtl/hc_sequencer.sv
	@mkdir -p build/sequencer
	iverilog -g2012 -o $@ $<

# The typical pattern run, timed; ngspice runs on one thread. The last line
# is the bench's own figure, read back from its run folder.
PATTERN_RUN := build/signoff/hagstone.sim.pattern/spec/pattern/tt
pattern: netlists layout $(CORE_LOADS) $(SEQUENCER_NETLIST) $(VENV)/ready
	@mkdir -p build
	/usr/bin/time -f "pattern at tt: %e s" signoff sim $(CONFIG) pattern --corner tt
	@grep -h '^bit_errors = ' $(PATTERN_RUN)/post.log | sed 's/^/pattern at tt: /' | grep . \
	    || { echo "pattern at tt: no bit_errors in $(PATTERN_RUN)/post.log"; exit 1; }

unit: $(SEQUENCER_NETLIST) $(VENV)/ready
	$(PYTHON) -m pytest -q tests

# The drawn core alone first, then the macro on its extracted netlist. The
# last steps read the run folders to show that the extracted core ran and
# that the co-simulated RTL and the routed sequencer issue every control at
# the same step.
signoff: netlists layout $(CORE_LOADS) $(SEQUENCER_NETLIST) $(VENV)/ready
	signoff run $(CORE_CONFIG)
	signoff run $(CONFIG)
	$(PYTHON) benches/check_extracted.py build/signoff/hagstone/spec
	$(PYTHON) benches/check_steps.py build/signoff/hagstone/spec

# Each block's shortest bench once at the crossings of the specification's
# ranges, outside CI; the table is committed. signoff sim exits 1 when a row
# misses, so its status is ignored and the table writer fails if a figure is
# missing.
crossings: netlists layout $(CORE_LOADS) $(SEQUENCER_NETLIST) $(VENV)/ready
	@mkdir -p runs
	-signoff sim records/crossings.toml rnm writedelay saoffset access leakage wake --samples 0 --out build/crossings
	$(PYTHON) records/crossings.py records/crossings.toml build/crossings/spec/values.csv \
	    build/crossings/spec/table.md > runs/crossings.md.tmp
	mv runs/crossings.md.tmp runs/crossings.md

# Figures of two of the kit's rules on the drawn core, and the layout pictures
rules: layout
	$(PYTHON_EXE) layout/rule_figures.py build/layout/hc_core.gds --top hc_core

# The datasheet's electrical and area tables from the last make test; RUN
# names that run in the generated file
RUN ?= the last make test
datasheet-tables: $(VENV)/ready
	$(PYTHON) doc/datasheet_tables.py --run "$(RUN)" --spec build/signoff/hagstone/spec \
	    --core build/signoff/hc_core/report.json --cells build/cells --out doc/datasheet_tables.rst \
	    --flow-report build/flow/logs/ihp-sg13g2/hc_sequencer/base/6_report.json \
	    --sleepctl-report build/flow/logs/ihp-sg13g2/hc_sleepctl/base/6_report.json

pictures: layout
	$(PYTHON_EXE) layout/plot_layout.py build/layout/hc_core.gds --top hc_core --cell hc_bitcell --out doc

test: netlists unit rules signoff

clean:
	rm -rf build
