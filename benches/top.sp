* top: the whole of ferdub, every analog block on transistors and the controller in Icarus,
* from power-up through calibration to the running carrier (the ferdub architecture, section 5).
* Timeline: the tone runs from the start for 64 periods (52 ns, codes 32) for the figure before
* calibration; it is held at its DC while the controller holds the input (design review R10; the
* hold bench covers a running tone); EN rises at 120 ns; DONE rises 1.24 us after EN (at 1659 tone
* periods), and the tone runs again from 1662 periods to the end at 1726, for the figure after
* calibration. Each spectrum is taken over the last 8 whole periods of its interval by
* tools/rfpost.py. Each interval lasts 64 periods so that the output's DC servo
* (cells/servo.spice), which starts from the tone-off state, has settled to within about 5 % of the
* tone's mean at ss_hot, its slowest corner, before the window (schematic, rf bench): a servo still
* moving in the window leaks its ramp into the fundamental's bin.
.param fin=1.22e9
.param tper={1/fin}
.include host.inc
.include ../cells/ferdub.spice
* the VCO tap: a sine about vref from a source of rsrc ohm, gated at whole periods
vgate gate 0 pwl(0 1 {64*tper} 1 {64*tper+1p} 0 {1662*tper} 0 {1662*tper+1p} 1)
bgen gen 0 v = vref + ain*sin(2*pi*fin*time)*v(gate)
rsrc gen in {rsrc}
* REF: the VCO tap's DC level from the host, through the same source resistance
vref refs 0 {vref}
rref refs ref {rsrc}
* calibration clock and enable from the host, with real edges through real impedances
vclk clks 0 pulse(0 {vdd} 0 200p 200p {0.5/fclk-200p} {1/fclk})
rclk clks clk 50
ven ens 0 pwl(0 0 120n 0 121n {vdd})
ren ens en 1k
* ferdub, its supply through an ammeter, IBIAS from the host, the next divider's 30 fF a side
vmeas vdd vddf 0
xdut in ref clk en ibias outp outn done sat vddf 0 ferdub
cl1 outp 0 {cload}
cl2 outn 0 {cload}
.meas tran fin_hz param='fin'
.tran 100p {1726*tper}
.control
run
write top.raw v(outp) v(outn) v(gate) v(en) v(done) v(sat) i(vmeas) i(vbgs)
+ v(xdut.xcore.xgil.qp) v(xdut.xcore.xgil.qn) v(xdut.xcore.bp) v(xdut.xcore.bn)
+ v(xdut.ca5) v(xdut.ca4) v(xdut.ca3) v(xdut.ca2) v(xdut.ca1) v(xdut.ca0)
+ v(xdut.cb5) v(xdut.cb4) v(xdut.cb3) v(xdut.cb2) v(xdut.cb1) v(xdut.cb0)
.endc
