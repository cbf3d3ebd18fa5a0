RTL_VVP := build/rtl/snocycle_control.vvp

.PHONY: rtl
rtl: $(RTL_VVP)

$(RTL_VVP): rtl/snocycle_control.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<
