* ctl: co-simulation glue of ferdub's calibration controller (not a transistor cell).
* The SAR of the ferdub architecture, section 3 (rtl/ferdub_cal.sv), runs in Icarus Verilog inside
* ngspice's d_cosim, loaded from build/rtl/ferdub_cal_cosim.vvp (make rtl). Analog-to-digital
* bridges read CLK, EN, CMP and RQ against VDD/2; digital-to-analog bridges drive the controls as
* 0 / VDD levels with 100 ps edges, the levels the architecture's level plan gives every block,
* which takes them through its own transistor inverters. Every bridge sets its delays, rise and
* fall times: XSPICE defaults them to 1 ns.
* vdd: the supply the controls swing to (the deck's .param vdd).
.subckt ctl CLK EN CMP RQ HOLD CAL SA_P SA_N SB_P SB_N CA5 CA4 CA3 CA2 CA1 CA0
+ CB5 CB4 CB3 CB2 CB1 CB0 CR8 CR7 CR6 CR5 CR4 CR3 CR2 CR1 CR0 DONE SAT VDD VSS
* inputs, threshold at VDD/2 with no dead band; 10 ps delays
aina [CLK EN CMP RQ] [dclk den dcmp drq] ctl_in
.model ctl_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
* the controller: din = {clk, en, cmp, rq}, dout = {hold, cal, sa[0], sa[1], sb[0], sb[1],
* ca[5:0], cb[5:0], cr[8:0], done, sat}, most significant bit first
adut [dclk den dcmp drq] [dhold dcal dsap dsan dsbp dsbn dca5 dca4 dca3 dca2 dca1 dca0
+ dcb5 dcb4 dcb3 dcb2 dcb1 dcb0 dcr8 dcr7 dcr6 dcr5 dcr4 dcr3 dcr2 dcr1 dcr0 ddone dsat] ctl_sar
.model ctl_sar d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ferdub_cal_cosim.vvp"]
+ delay=10p
* outputs: 0 / VDD with 100 ps edges
aout [dhold dcal dsap dsan dsbp dsbn dca5 dca4 dca3 dca2 dca1 dca0 dcb5 dcb4 dcb3 dcb2 dcb1 dcb0
+ dcr8 dcr7 dcr6 dcr5 dcr4 dcr3 dcr2 dcr1 dcr0 ddone dsat] [HOLD CAL SA_P SA_N SB_P SB_N
+ CA5 CA4 CA3 CA2 CA1 CA0 CB5 CB4 CB3 CB2 CB1 CB0 CR8 CR7 CR6 CR5 CR4 CR3 CR2 CR1 CR0 DONE SAT]
+ ctl_out
.model ctl_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise=100p t_fall=100p
.ends ctl
