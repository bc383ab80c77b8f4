* top: the whole of ferdub, every analog block on transistors and the controller in Icarus
* The tone runs for 64 periods (codes 32) for the figure before calibration, is held at its DC
* while the controller holds the input (the hold bench covers a running tone), and runs again
* from period 2320, after DONE, to period 2760. EN rises at 120 ns. Each spectrum is taken over
* the last 8 whole periods of its interval (tools/rfpost.py), 352 ns after the tone restarts:
* the DC restore settles within 0.05 mV in about 170 ns at tt and is still moving there at ss_hot
* (design notes), and the output servo settles within about 60 ns.
.param fin=1.22e9
.param tper={1/fin}
.include host.inc
.include ../cells/ferdub.spice
* the VCO tap: a sine about vref from a source of rsrc ohm, gated at whole periods
vgate gate 0 pwl(0 1 {64*tper} 1 {64*tper+1p} 0 {2320*tper} 0 {2320*tper+1p} 1)
.param ten=120n
.include tone.inc
.include stim.inc
.param p_stop=2760
.csparam t_held={64*tper+0.5n}
.csparam t_tone={2320*tper-5n}
.csparam t_fine={2730*tper}
.include phases.inc
