MODEL_VVP := build/model/snocycle_model.vvp
TB_VVPS := build/tb/snocycle_tb.vvp build/tb/reset_tb.vvp
MODEL_SOURCES := model/snocycle_model.sv rtl/snocycle_control.sv

.PHONY: model logic-sim

model: $(MODEL_VVP)

$(MODEL_VVP): $(MODEL_SOURCES)
	@mkdir -p $(dir $@)
	iverilog -g2012 -s snocycle_model_run -o $@ $(MODEL_SOURCES)

# builds both benches and runs them; each prints its own count of failures
logic-sim: $(TB_VVPS)
	vvp -n build/tb/snocycle_tb.vvp
	vvp -n build/tb/reset_tb.vvp

build/tb/%.vvp: tb/%.sv $(MODEL_SOURCES)
	@mkdir -p $(dir $@)
	iverilog -g2012 -s $* -o $@ $< $(MODEL_SOURCES)
