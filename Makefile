PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
export PDK_ROOT PDK

PYTHON ?= python3
BUILD := build
LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=$(BUILD)/xschem/%.spice)
# crossings and records hold runs made once outside CI and written down in doc/,
# and blocks.toml is included by adc.toml and crossings.toml
CONFIGS := $(filter-out %.limits.toml signoff/blocks.toml signoff/crossings.toml signoff/records.toml,$(wildcard signoff/*.toml))

# xschem needs its own folder under HOME, and parallel runs need undo in memory
XSCHEM := mkdir -p $(HOME)/.xschem && xschem -n -s -q -x --rcfile xschem/xschemrc \
	--tcl 'set undo_type memory; set top_is_subckt 1'

.PHONY: all deps views netlists split typical test check en-pulse clean

all: views typical

views: netlists cosim model gates split layout

# the power-down bench draws each block's current through its own source
split: $(BUILD)/powerdown/adc_top_split.spice

$(BUILD)/powerdown/adc_top_split.spice: netlist/adc_top.spice bench/split_supplies.py
	@mkdir -p $(@D)
	$(PYTHON) bench/split_supplies.py $< adc_top $@ --measures $(@D)/measures.spice

netlists: $(NETLISTS)

$(BUILD)/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(@D)
	$(XSCHEM) -o $(@D) -N $(@F) $<
	@grep -q '^\.subckt $*' $@ || { echo "xschem wrote no subcircuit for $*"; rm -f $@; exit 1; }

include rtl/build.mk
include model/build.mk

# the typical conversion, printed but not signed off
typical: views
	signoff sim signoff/adc.toml convert --corner tt

# stage_full layout, drawn by Magic from the kit's device generators
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
PYTHON_EXE ?= python3

.PHONY: layout layout-png

layout: $(BUILD)/layout/stage_full.gds netlists

# Magic exits 0 after a script error, so the rule checks for its GDS
$(BUILD)/layout/stage_full.gds: layout/stage_full.tcl
	@rm -f $@
	$(MAGIC) $< </dev/null
	@test -s $@ || { echo "Magic wrote no $@"; exit 1; }

layout-png: doc/stage_full_layout.png

doc/stage_full_layout.png: $(BUILD)/layout/stage_full.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py $< $@ 900

deps: $(BUILD)/deps.stamp

$(BUILD)/deps.stamp: tests/requirements.txt
	@mkdir -p $(@D)
	$(PYTHON) -m pip install --quiet -r $<
	@touch $@

test: deps views
	$(PYTHON) -m pytest -q tests

# sign-off of every configuration; only a last line of SIGNOFF PASS is signed off
# The other configurations run beside adc.toml on two cores each, so that their runs fill
# the cores that adc.toml leaves idle behind its longest runs; their logs follow adc's.
SIDE_CONFIGS := $(filter-out signoff/adc.toml,$(CONFIGS))

check: test
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	@mkdir -p $(BUILD)/check
	@status=0; pids=""; \
	for config in $(SIDE_CONFIGS); do \
		signoff run $$config -j 2 > $(BUILD)/check/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	signoff run signoff/adc.toml || status=1; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(SIDE_CONFIGS); do cat $(BUILD)/check/$$(basename $$config .toml).log; done; \
	exit $$status

# datasheet plots, drawn from the run folders below by matplotlib in its own venv;
# the runs are `signoff sim signoff/adc.toml model --corner tt --samples 0 --out build/model_tt`
# and `signoff sim signoff/adc.toml wake --corner tt --samples 0 --out build/wake_tt`
PLOTS_VENV := $(BUILD)/plots
MODEL_RUN ?= $(BUILD)/model_tt/spec/model/tt
WAKE_RUN ?= $(BUILD)/wake_tt/spec/wake/tt_cmfb_start_0

.PHONY: plots
plots: $(PLOTS_VENV)/stamp
	$(PLOTS_VENV)/bin/python doc/plots.py --model $(MODEL_RUN) --wake $(WAKE_RUN) --out doc

$(PLOTS_VENV)/stamp: doc/requirements.txt
	$(PYTHON) -m venv $(PLOTS_VENV)
	$(PLOTS_VENV)/bin/python -m pip install --quiet -r $<
	@touch $@

# macro area estimate from stage_full's layout, the leaf netlists and the die of a
# flow bench run (`signoff sim signoff/adc.toml flow --out build/flow_run`)
FLOW_LOG ?= $(BUILD)/flow_run/spec/flow/tt/command.log

.PHONY: area
area: layout
	$(PYTHON_EXE) doc/area.py --flow-log $(FLOW_LOG)

# the logic through the stock OpenROAD flow, into build/flow
.PHONY: flow
flow:
	bash flow/run.sh $(BUILD)/flow

# 30 ns EN pulse on the whole macro at every corner
en-pulse: views
	signoff sim signoff/records.toml en_pulse --out $(BUILD)/records/en_pulse

# production trim: the model bench at 27 C and 1.80 V for each process, written to trim/codes.spice
.PHONY: trim
trim: views
	$(PYTHON) trim/trim.py

# residue and loop at trim codes 1 to 7 at every corner, recorded in doc/trim_sweep.md
.PHONY: trim-sweep
trim-sweep: views
	$(PYTHON) trim/sweep.py --jobs 3

# shortest block benches once at the crossings of the ranges, outside CI; figures and failures go to doc/crossings.md
CROSSINGS_RUN := signoff run signoff/crossings.toml -j 6
.PHONY: crossings
crossings: views
	@mkdir -p $(BUILD)
	$(CROSSINGS_RUN) > $(BUILD)/crossings.log 2>&1; status=$$?; \
	cat $(BUILD)/crossings.log; \
	$(PYTHON) bench/crossings.py signoff/crossings.toml $(BUILD)/signoff/crossings $(BUILD)/crossings.log \
		doc/crossings.md --command "$(CROSSINGS_RUN)" --commit "$$(git rev-parse --short HEAD)" || exit 1; \
	exit $$status

clean:
	rm -rf $(BUILD)
