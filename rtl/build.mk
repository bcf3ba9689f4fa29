BUILD ?= build
COSIM := $(BUILD)/rtl/adc_logic_cosim.vvp

.PHONY: cosim
all: cosim

cosim: $(COSIM)

$(COSIM): rtl/adc_logic_cosim.sv rtl/adc_logic.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s adc_logic_cosim -o $@ $^
