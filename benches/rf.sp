* rf: ferdub's carrier at codes 32 (controller held in reset: EN low, clock still), tone at {fin}
* from a source of rsrc ohm. tools/rfpost.py takes, over 8 whole periods: the second harmonic
* at OUTP-OUTN into the next divider's 30 fF a side (h2_mvpp), the fundamental drive at the quad
* gates (drive_a_mv) and the lower-pair gates (drive_b_mv), each port's HD2, and the output's
* differential DC against its second harmonic's amplitude (dc_ratio, design review R5).
.param fin=1.22e9
.param tper={1/fin}
* The output's DC servo (cells/servo.spice) starts from the tone-off state at t = 0: the run lasts
* 64 periods (80 ns at 0.8 GHz, 51 ns at 1.25 GHz), so that the last 8, where tools/rfpost.py takes
* its figures, see it settled. Its slowest case, 0.8 GHz at ss_hot (the largest mean, the least
* loop gain), has a time constant near 18 ns; at 1.22 GHz it is within 0.04 of the carrier's
* amplitude of its final DC by 50 ns at every corner (rf bench, schematic).
.param nper=64
.include host.inc
.include ../cells/ferdub.spice
vgate gate 0 1
.include tone.inc
vclk clks 0 0
rclk clks clk 50
ven ens 0 0
ren ens en 1k
vmeas vdd vddf 0
xdut in ref clk en ibias outp outn done sat vddf 0 ferdub
cl1 outp 0 {cload}
cl2 outn 0 {cload}
.meas tran fin_hz param='fin'
* The controller's d_cosim instance makes ngspice lower trtol to 1 for the whole run. A looser
* truncation error (set xtrtol=7, 20 ps step limit) saves a quarter of the iterations but moves
* dc_ratio by 3 % and hd2_b_dbc by 0.4 dB at 0.8 and 1.0 GHz, so the run keeps it (design notes).
.tran 50p {nper*tper}
.options reltol=1e-4
.save v(outp) v(outn) v(gate) v(xdut.xcore.xgil.qp) v(xdut.xcore.xgil.qn) v(xdut.xcore.bp) v(xdut.xcore.bn)
.control
run
rusage all
write rf.raw v(outp) v(outn) v(gate) v(xdut.xcore.xgil.qp) v(xdut.xcore.xgil.qn) v(xdut.xcore.bp) v(xdut.xcore.bn)
.endc
