MODEL := $(BUILD)/model/model_tb.vvp
MODEL_SOURCES := model/stage.sv model/flash.sv model/pipeline.sv model/model_tb.sv

.PHONY: model

model: $(MODEL)

$(MODEL): $(MODEL_SOURCES)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s model_tb -o $@ $(MODEL_SOURCES)
