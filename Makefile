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

views: netlists cosim split layout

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
check: test
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	@for config in $(CONFIGS); do \
		signoff run $$config || exit 1; \
	done

# 30 ns EN pulse on the whole macro at every corner
en-pulse: views
	signoff sim signoff/records.toml en_pulse --out $(BUILD)/records/en_pulse

# residue and loop at trim codes 1 to 7 at every corner, recorded in doc/trim_sweep.md
.PHONY: trim-sweep
trim-sweep: views
	$(PYTHON) trim/sweep.py --jobs 3

# shortest block benches once at the crossings of the ranges, outside CI; figures and failures go to doc/crossings.md
CROSSINGS := $(BUILD)/signoff/crossings
.PHONY: crossings
crossings: views
	@mkdir -p $(BUILD)
	signoff run signoff/crossings.toml -j 2 > $(BUILD)/crossings.log 2>&1; status=$$?; \
	cat $(BUILD)/crossings.log; \
	test -s $(CROSSINGS)/spec/table.md || { echo "signoff wrote no table"; exit 1; }; \
	{ \
	echo "# Crossings"; echo; \
	echo "The shortest bench of each block runs once, outside CI, at the crossings that the specification's ranges of process, supply, temperature and passives allow. Every figure is on transistors from the schematic netlists, with the trim code that trim/codes.spice gives the process."; echo; \
	echo "This file was written by \`make crossings\` on $$(date -u -r $(BUILD)/crossings.log '+%Y-%m-%d %H:%M') UTC, which ran \`signoff run signoff/crossings.toml -j 2\`. The run ended in $$(tail -n 1 $(BUILD)/crossings.log)."; echo; \
	echo "## Corners"; echo; \
	echo "| Crossing | Process | Supply | Temperature | Resistors and capacitors |"; \
	echo "|---|---|---|---|---|"; \
	echo "| ss_hot_low | ss | 1.71 V | 85 C | typical |"; \
	echo "| ff_hot_low | ff | 1.71 V | 85 C | typical |"; \
	echo "| ff_cold_high | ff | 1.89 V | -40 C | typical |"; \
	echo "| ss_passives_low | ss | 1.71 V | -40 C | low |"; \
	echo "| ff_passives_high | ff | 1.89 V | 85 C | high |"; \
	echo; echo "The power-down row runs every crossing at 85 C, as in the locked rows."; echo; \
	echo "## Figures by crossing"; echo; \
	echo "Every figure that a bench printed, by crossing. A blank cell is a figure that the run did not print. A run that signoff voided (listed under Failures) can still have printed figures, which are then not judged."; echo; \
	for log in $(CROSSINGS)/spec/*/*/run.log $(CROSSINGS)/spec/*/*/post.log; do \
		test -f $$log && grep -E '^[A-Za-z_][A-Za-z0-9_]* = [-+0-9.eE]+$$' $$log | sed "s|^|$$log |"; \
	done | awk 'BEGIN { count = split("ss_hot_low ff_hot_low ff_cold_high ss_passives_low ff_passives_high", order, " ") } \
		{ parts = split($$1, path, "/"); corner = path[parts - 1]; sub(/_temp_.*/, "", corner); key = path[parts - 2] "." $$2; \
		if (!(key in rows)) { rows[key] = 1; names[++total] = key } value[key, corner] = $$4 } \
		END { line = "| Figure |"; rule = "|---|"; for (c = 1; c <= count; c++) { line = line " " order[c] " |"; rule = rule "---|" } print line; print rule; \
		for (r = 1; r <= total; r++) { line = "| " names[r] " |"; for (c = 1; c <= count; c++) line = line " " value[names[r], order[c]] " |"; print line } }'; echo; \
	echo "## Failures"; echo; \
	grep -E '^ +(fail|error) ' $(BUILD)/crossings.log | sed 's/^ *//; s/^/- /' || echo "None."; echo; \
	echo "## Rows"; echo; \
	cat $(CROSSINGS)/spec/table.md; \
	} > doc/crossings.md; \
	exit $$status

clean:
	rm -rf $(BUILD)
