# Make rules for the calibration controller's co-simulation, included by the top Makefile.
# build/rtl/ferdub_cal_cosim.vvp is the Icarus Verilog image that ngspice's d_cosim loads
# (cells/ctl.spice names it as $ROOT/build/rtl/ferdub_cal_cosim.vvp).

RTL_SRC   := rtl/ferdub_cal.sv
RTL_COSIM := rtl/ferdub_cal_cosim.sv
IVERILOG  ?= iverilog

.PHONY: rtl
rtl: build/rtl/ferdub_cal_cosim.vvp

build/rtl/ferdub_cal_cosim.vvp: $(RTL_COSIM) $(RTL_SRC)
	$(call need-tools,$(IVERILOG))
	@mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -Wall -s ferdub_cal_cosim -o $@ $(RTL_COSIM) $(RTL_SRC)
