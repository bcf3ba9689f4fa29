BUILD ?= build
COSIM := $(BUILD)/rtl/adc_logic_cosim.vvp
GATES := $(BUILD)/rtl/adc_logic_gates
KIT_CELLS := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd
LIBERTY := $(KIT_CELLS)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

.PHONY: cosim gates
all: cosim gates

cosim: $(COSIM)

$(COSIM): rtl/adc_logic_cosim.sv rtl/adc_logic.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s adc_logic_cosim -o $@ $^

# the logic as kit cells, for the convert and powerdown benches
gates: $(GATES).spice

$(GATES).json: rtl/adc_logic.sv rtl/synth.tcl
	@mkdir -p $(@D)
	@rm -f $@
	LIBERTY=$(LIBERTY) OUTPUT=$(GATES) yosys -q -l $(GATES).log -c rtl/synth.tcl
	@test -s $@ || { echo "yosys wrote no $@"; exit 1; }

# the ports must be those of the co-simulated logic, which the other benches take
$(GATES).spice: $(GATES).json rtl/gates_spice.py netlist/logic_cosim.spice
	$(PYTHON) rtl/gates_spice.py $< adc_logic $@ --kit $(KIT_CELLS)/spice/sky130_fd_sc_hd.spice \
		--match netlist/logic_cosim.spice
