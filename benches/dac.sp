* dac: trim DAC spans at DC, input-referred at the Gilbert ports (the ferdub architecture,
* section 5; the design review, finding R1), on the whole of ferdub_core.
*
* Conditions as during calibration: HOLD and CAL high (IN held at REF), no step. Port A is the
* quad gates' differential voltage V(QP) - V(QN), port B the lower gates' V(BP) - V(BN). Each
* port's trim takes codes 0, 31, 32 and 63 with the other trim at 32. With Vmid = (V(31) +
* V(32)) / 2, span = min(V(63) - Vmid, Vmid - V(0)), the least of the two ends, in mV. A higher
* code raises each port's voltage (the calibration's polarity, cells/ferdub.spice), so a DAC wired
* the other way round prints a negative span and fails.
.include host.inc
.include ../cells/ferdub.spice
.param codea=32 codeb=32
vin in 0 {vref}
vref ref 0 {vref}
vclk clk 0 {vdd}
vhold hold 0 {vdd}
vcal cal 0 {vdd}
vsap sap 0 0
vsan san 0 0
vsbp sbp 0 0
vsbn sbn 0 0
va5 ca5 0 {vdd*(floor(codea/32)-2*floor(codea/64))}
va4 ca4 0 {vdd*(floor(codea/16)-2*floor(codea/32))}
va3 ca3 0 {vdd*(floor(codea/8)-2*floor(codea/16))}
va2 ca2 0 {vdd*(floor(codea/4)-2*floor(codea/8))}
va1 ca1 0 {vdd*(floor(codea/2)-2*floor(codea/4))}
va0 ca0 0 {vdd*(codea-2*floor(codea/2))}
vb5 cb5 0 {vdd*(floor(codeb/32)-2*floor(codeb/64))}
vb4 cb4 0 {vdd*(floor(codeb/16)-2*floor(codeb/32))}
vb3 cb3 0 {vdd*(floor(codeb/8)-2*floor(codeb/16))}
vb2 cb2 0 {vdd*(floor(codeb/4)-2*floor(codeb/8))}
vb1 cb1 0 {vdd*(floor(codeb/2)-2*floor(codeb/4))}
vb0 cb0 0 {vdd*(codeb-2*floor(codeb/2))}
* the restore idle, as before a calibration: its code 256, ON low
xdut in ref ibias outp outn hold cal sap san sbp sbn ca5 ca4 ca3 ca2 ca1 ca0 cb5 cb4 cb3 cb2 cb1 cb0
+ vdd 0 0 0 0 0 0 0 0 0 clk cmp rq vdd 0 ferdub_core
cl1 outp 0 {cload}
cl2 outn 0 {cload}
.options reltol=1e-4
.control
set num_threads=1
* port A: trim A at 0, 31, 32, 63 with trim B at 32
alterparam codea=0
reset
op
let dv = v(xdut.xgil.qp)-v(xdut.xgil.qn)
alterparam codea=31
reset
op
let dv = v(xdut.xgil.qp)-v(xdut.xgil.qn)
alterparam codea=32
reset
op
let dv = v(xdut.xgil.qp)-v(xdut.xgil.qn)
let vcm = (v(xdut.sp)+v(xdut.sn))/2
alterparam codea=63
reset
op
let dv = v(xdut.xgil.qp)-v(xdut.xgil.qn)
* port B: trim B at 0, 31, 32, 63 with trim A at 32
alterparam codea=32
alterparam codeb=0
reset
op
let dv = v(xdut.bp)-v(xdut.bn)
alterparam codeb=31
reset
op
let dv = v(xdut.bp)-v(xdut.bn)
alterparam codeb=32
reset
op
let dv = v(xdut.bp)-v(xdut.bn)
let vcm = (v(xdut.bp)+v(xdut.bn))/2
alterparam codeb=63
reset
op
let dv = v(xdut.bp)-v(xdut.bn)
let amid = (op2.dv+op3.dv)/2
let ahi = (op4.dv-amid)*1e3
let alo = (amid-op1.dv)*1e3
let span_a_mv = ahi
if alo < ahi
  let span_a_mv = alo
end
let bmid = (op6.dv+op7.dv)/2
let bhi = (op8.dv-bmid)*1e3
let blo = (bmid-op5.dv)*1e3
let span_b_mv = bhi
if blo < bhi
  let span_b_mv = blo
end
let lsb_a_mv = (op4.dv-op1.dv)/63*1e3
let lsb_b_mv = (op8.dv-op5.dv)/63*1e3
let sp_cm_v = op3.vcm
let bp_cm_v = op7.vcm
print span_a_mv span_b_mv lsb_a_mv lsb_b_mv sp_cm_v bp_cm_v
rusage all
.endc
