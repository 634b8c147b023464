# REAL-NUMBER MODEL
MODEL_SOURCES = model/viora_osc_model.sv model/viora_sel_model.sv model/viora_pump_model.sv \
  model/viora_cmp_model.sv model/viora_model.sv rtl/viora_logic.sv

.PHONY: model

model: build/model/viora_model_tb.vvp

build/model/viora_model_tb.vvp: $(MODEL_SOURCES) model/viora_model_tb.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -s viora_model_tb -o $@ $^
