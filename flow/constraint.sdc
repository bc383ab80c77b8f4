# Constraints of the calibration controller (rtl/ferdub_cal.sv) for the stock OpenROAD flow and for
# flow/run.sh's per-corner timing. Units: ns and pF, as in sky130_fd_sc_hd's Liberty.
current_design ferdub_cal

# clk: the host's 25 MHz calibration clock, 40 ns a cycle. Uncertainty: 0.25 ns of the host's
# jitter against setup; 0.1 ns against hold (jitter does not move one edge against itself; the
# margin covers the difference between the flow's parasitics and the final extraction).
set period 40.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]
set_clock_transition 0.3 [get_clocks clk]

# 5 % derate on every cell and net delay (the ferdub specification, section 5): early paths 5 %
# faster, late paths 5 % slower. Set here, so that the flow repairs against it and flow/run.sh
# times the routed block with it.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# The controller sits inside the analog macro, next to its comparator and switch drivers: short
# on-chip wires, no pads.
# cmp: the StrongARM decides while clk is low and its SR latch holds the decision until the next
# rise (the ferdub architecture, section 3). Budget: cmp settles at most 6 ns after clk falls
# (comparator, latch and wire); it cannot move earlier than 1 ns after the fall. rq, the DC
# restore's latch, evaluates in the same low half and gets the same budget.
set_input_delay -clock clk -clock_fall -max 6.0 [get_ports {cmp rq}]
set_input_delay -clock clk -clock_fall -min 1.0 [get_ports {cmp rq}]
set_input_transition 0.3 [get_ports {cmp rq}]

# en: asynchronous to clk, so no path from en is timed (a false path, not an input delay: there is
# no edge of clk to measure it from). en only drives the flops' asynchronous clears. Low resets at
# any time. Its release may fall anywhere in the cycle: the synchroniser's first flop may go
# metastable by design, and its second flop and every state flop sample their own reset value in
# the cycle of the release (the state waits for the synchroniser's output), so a recovery or
# removal miss on them changes nothing.
set_input_transition 0.3 [get_ports en]
set_false_path -from [get_ports en]

# Outputs drive the switches' and trim DAC's own inverters (a few fF of gate, some um of wire).
# The analog settles while clk is high and the comparator decides after the fall, so an output
# must be settled 4 ns after clk rises (an output delay of 36 ns: the rest of the cycle is the
# analog's).
set_load 0.01 [all_outputs]
set_output_delay -clock clk -max [expr {$period - 4.0}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
