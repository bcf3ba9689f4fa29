PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
export PDK_ROOT PDK

PYTHON ?= python3
BUILD := build
LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=$(BUILD)/xschem/%.spice)
# crossings and records hold runs made once outside CI and written down in doc/
CONFIGS := $(filter-out %.limits.toml signoff/crossings.toml signoff/records.toml,$(wildcard signoff/*.toml))

# xschem needs its own folder under HOME, and parallel runs need undo in memory
XSCHEM := mkdir -p $(HOME)/.xschem && xschem -n -s -q -x --rcfile xschem/xschemrc \
	--tcl 'set undo_type memory; set top_is_subckt 1'

.PHONY: all deps views netlists split typical test check en-pulse clean

all: views typical

views: netlists cosim split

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

# the typical conversion, printed but not signed off
typical: views
	signoff sim signoff/adc.toml convert --corner tt

deps: $(BUILD)/deps.stamp

$(BUILD)/deps.stamp: tests/requirements.txt
	@mkdir -p $(@D)
	$(PYTHON) -m pip install --quiet -r $<
	@touch $@

test: deps views
	$(PYTHON) -m pytest -q tests

# sign-off of every configuration; only a last line of SIGNOFF PASS is signed off
check: test
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	@for config in $(CONFIGS); do \
		signoff run $$config || exit 1; \
	done

# 30 ns EN pulse on the whole macro at every corner
en-pulse: views
	signoff sim signoff/records.toml en_pulse --out $(BUILD)/records/en_pulse

clean:
	rm -rf $(BUILD)
