* cmpfilt: the comparator's input low-pass (the ferdub architecture, sections 2 to 4), on the
* comparator cell with CAL high (input switches on), driven as the CML buffer drives it: each
* input from a Thevenin source at the buffer's output common mode (vdd - 0.35 V) through the
* buffer's own load resistor (res_high_po w=5.73 l=4, about 230 ohm), with the next divider's
* 30 fF on each input.
* AC, CLK high (StrongARM precharged, as while the analog settles): loss of a differential signal
* from INP - INN to the StrongARM gates (fp - fn) at 1.22 and 2.44 GHz, filt_db_1g22 and
* filt_db_2g44 (dB, positive).
* Transient, the clock running at fclk: CLK rises at 40 ns and the SAR's trial moves the input by
* 16 LSB at the same instant (the largest move between two trials; a pass's whole-port step
* settles in a cycle of its own). An LSB is 0.87 mV at a port and about 1.5 times that at the
* buffer output: 1.3 mV. settle_err_lsb is the gates' differential error, in LSB, when the
* StrongARM starts to decide (CLK's fall, 20 ns after the step), against the value at the same
* clock phase three cycles later; settle_ns, printed only when the error ends under 0.1 LSB, is
* the time from the step after which it stays there up to that decision. The step here is sharp:
* the trim DAC, splitter, Gilbert cell and buffer take their own share of the 20 ns.
.param lsb=1.3m step={16*lsb} tstep=40n vcm={vdd-0.35}
.csparam lsb_v={lsb}
vdd vdd 0 {vdd}
.include ../cells/comparator.spice
vcm vcm 0 {vcm}
vdp dp vcm dc 0 ac 0.5 pwl(0 0 {tstep} 0 {tstep+100p} {step/2})
vdn dn vcm dc 0 ac -0.5 pwl(0 0 {tstep} 0 {tstep+100p} {-step/2})
xrsp dp inp 0 sky130_fd_pr__res_high_po w=5.73 l=4.0
xrsn dn inn 0 sky130_fd_pr__res_high_po w=5.73 l=4.0
cl1 inp 0 {cload}
cl2 inn 0 {cload}
vcal cal 0 {vdd}
* AC: CLK held high; transient: 25 MHz with 200 ps edges through 50 ohm, rising at 0, 40 ns, ...
vclks clks 0 dc {vdd} pulse({vdd} 0 {0.5/fclk-100p} 200p 200p {0.5/fclk-200p} {1/fclk})
rclk clks clk 50
xdut inp inn clk cal q vdd 0 comparator
* the SR latch starts defined (it holds the last decision; the run begins between decisions)
.nodeset v(xdut.qi)=0 v(xdut.qb)={vdd}
.options reltol=1e-4
.control
set num_threads=1
ac lin 1 1.22e9 1.22e9
let filt_db_1g22 = -db(v(xdut.fp)-v(xdut.fn))
print filt_db_1g22
ac lin 1 2.44e9 2.44e9
let filt_db_2g44 = -db(v(xdut.fp)-v(xdut.fn))
print filt_db_2g44
tran 10p 190n
rusage all
let d = v(xdut.fp)-v(xdut.fn)
meas tran dnow find d at=60n
meas tran dfin find d at=180n
let e = abs(d - dfin)/lsb_v
let settle_err_lsb = abs(dnow - dfin)/lsb_v
print settle_err_lsb
* the last time the error crosses 0.1 LSB before the decision; a time only if it ends settled
meas tran tlast when e=0.1 cross=LAST from=40.2n to=60n
if settle_err_lsb < 0.1
  let settle_ns = (tlast - 40n)*1e9
  print settle_ns
else
  echo "the step is not settled to 0.1 LSB at the decision"
end
rusage all
.endc
