* ------------------------------------------------------------------------------------------------
* phases.inc  solver phases and run of the calibration transients
* ------------------------------------------------------------------------------------------------
* The including deck sets .param fin, tper and p_stop (the run's end in periods of the tone) and
* .csparam t_held and t_tone (where the held input starts and ends) and t_fine (30 periods before
* the spectrum's window), and drives node gate.
.meas tran fin_hz param='fin'

* solver tolerance by phase
* The tone's intervals keep reltol 1e-4, which the carrier's spectrum needs. While the input is
* held, the time points go to the clock's edges and the trims' steps. reltol 5e-4 there with a 2 ns
* step limit keeps the StrongARM's input within 2.3 uV of a run at 1e-4 at every decision near its
* threshold (design notes, top bench profile); 2e-3 moved it by 15 uV.
* After calibration the DC restore settles for about 300 ns: reltol 5e-4 there, and 1e-4 again for
* the last 30 periods, kept the suppression within 0.07 dB and each port's DC within 0.012 mV of a
* run at 1e-4 (tt and ss_hot) with a third fewer time points.
* ngspice reports the first stop as "Too many iterations without convergence"; the run resumes
* from that point with its state unchanged.
.options reltol=1e-4
.tran 100p {p_stop*tper} 0 2n
.save v(outp) v(outn) v(gate) v(en) v(done) v(sat) i(vmeas) i(vbgs)
+ v(xdut.xcore.xgil.qp) v(xdut.xcore.xgil.qn) v(xdut.xcore.bp) v(xdut.xcore.bn)
+ v(xdut.ca5) v(xdut.ca4) v(xdut.ca3) v(xdut.ca2) v(xdut.ca1) v(xdut.ca0)
+ v(xdut.cb5) v(xdut.cb4) v(xdut.cb3) v(xdut.cb2) v(xdut.cb1) v(xdut.cb0)
+ v(xdut.cr8) v(xdut.cr7) v(xdut.cr6) v(xdut.cr5) v(xdut.cr4) v(xdut.cr3) v(xdut.cr2) v(xdut.cr1) v(xdut.cr0)
.control
stop when time > $&t_held
run
option reltol=5e-4
delete all
stop when time > $&t_tone
resume
option reltol=5e-4
delete all
stop when time > $&t_fine
resume
option reltol=1e-4
delete all
resume
rusage all
write top.raw v(outp) v(outn) v(gate) v(en) v(done) v(sat) i(vmeas) i(vbgs)
+ v(xdut.xcore.xgil.qp) v(xdut.xcore.xgil.qn) v(xdut.xcore.bp) v(xdut.xcore.bn)
+ v(xdut.ca5) v(xdut.ca4) v(xdut.ca3) v(xdut.ca2) v(xdut.ca1) v(xdut.ca0)
+ v(xdut.cb5) v(xdut.cb4) v(xdut.cb3) v(xdut.cb2) v(xdut.cb1) v(xdut.cb0)
+ v(xdut.cr8) v(xdut.cr7) v(xdut.cr6) v(xdut.cr5) v(xdut.cr4) v(xdut.cr3) v(xdut.cr2) v(xdut.cr1) v(xdut.cr0)
.endc
