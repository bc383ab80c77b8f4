* top: the whole of ferdub, every analog block on transistors and the controller in Icarus,
* from power-up through calibration to the running carrier (the ferdub architecture, section 5).
* Timeline: the tone runs from the start for 64 periods (52 ns, codes 32) for the figure before
* calibration; it is held at its DC while the controller holds the input (design review R10; the
* hold bench covers a running tone); EN rises at 120 ns; DONE rises at most 40 clock cycles
* (1.6 us) after EN, by 2099 tone periods, and the tone runs again from 2100 periods to the end at
* 2228, for the figure after calibration. Each spectrum is taken over the last 8 whole periods of
* its interval by tools/rfpost.py. The second interval lasts 128 periods (105 ns): the output's DC
* servo (cells/servo.spice) starts from the tone-off state and settles within about 60 ns at
* ss_hot, its slowest corner (a servo still moving in the window leaks its ramp into the
* fundamental's bin), and each port's own DC shift with the tone builds up over about 60 ns
* (schematic, rf bench), so the figure is the running carrier's, not its first periods'.
.param fin=1.22e9
.param tper={1/fin}
.include host.inc
.include ../cells/ferdub.spice
* the VCO tap: a sine about vref from a source of rsrc ohm, gated at whole periods
vgate gate 0 pwl(0 1 {64*tper} 1 {64*tper+1p} 0 {2100*tper} 0 {2100*tper+1p} 1)
.param ten=120n
.include tone.inc
.include stim.inc
.param p_stop=2228
.csparam t_held={64*tper+0.5n}
.csparam t_tone={2100*tper-5n}
.include phases.inc
