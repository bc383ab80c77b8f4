* startup: ferdub from power-up, through calibration, to the running carrier
* The host ramps VDD and its band-gap (so IBIAS) from zero in 100 ns and raises EN 200 ns later,
* with the tone held until after calibration, as in the top bench.
.param fin=1.22e9
.param tper={1/fin}
.param tramp=100n

* host: supply and IBIAS ramped from zero (host.inc with ramps)
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vbg bg 0 pwl(0 0 {tramp} 1.2)
xrbg bg bgs 0 sky130_fd_pr__res_high_po w=1 l=73
vbgs bgs 0 0
fibias vdd ibias vbgs 1

.include ../cells/ferdub.spice
* the VCO tap: held at its DC until the calibration is done, then running
vgate gate 0 pwl(0 0 {2540*tper} 0 {2540*tper+1p} 1)
.param ten={tramp+200n}
.include tone.inc
.include stim.inc
.param p_stop=2980
.csparam t_held={tramp+0.5n}
.csparam t_tone={2540*tper-5n}
.csparam t_fine={2950*tper}
.include phases.inc
