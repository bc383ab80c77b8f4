* top: the whole of ferdub, every analog block on transistors and the controller in Icarus,
* from power-up through calibration to the running carrier (the ferdub architecture, section 5).
* Timeline: the tone runs before enable (codes 32) for the figure before calibration; it is held
* at its DC while the controller holds the input (design review R10; the hold bench covers a
* running tone); EN rises at 120 ns; the tone runs again from 1.69 us, after DONE, for the
* figure after calibration. Each spectrum is taken over 8 whole periods by tools/rfpost.py.
.param fin=1.22e9
.param tper={1/fin}
.include host.inc
.include ../cells/ferdub.spice
* the VCO tap: a sine about vref from a source of rsrc ohm, gated at whole periods
vgate gate 0 pwl(0 0 {108*tper} 0 {108*tper+1p} 1 {122*tper} 1 {122*tper+1p} 0 {2060*tper} 0 {2060*tper+1p} 1)
.param ten=120n
.include tone.inc
.include stim.inc
.meas tran fin_hz param='fin'
.tran 100p {2074*tper}
.control
run
write top.raw v(outp) v(outn) v(gate) v(en) v(done) v(sat) i(vmeas) i(vbgs)
+ v(xdut.xcore.xgil.qp) v(xdut.xcore.xgil.qn) v(xdut.xcore.bp) v(xdut.xcore.bn)
+ v(xdut.ca5) v(xdut.ca4) v(xdut.ca3) v(xdut.ca2) v(xdut.ca1) v(xdut.ca0)
+ v(xdut.cb5) v(xdut.cb4) v(xdut.cb3) v(xdut.cb2) v(xdut.cb1) v(xdut.cb0)
.endc
