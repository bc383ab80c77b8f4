* noise: an estimate of the noise that the calibration comparator sees, and of the carrier's noise
* floor, from .noise at the quiescent point of ferdub_core (the ferdub architecture, section 4, row
* "Residual per port": its noise estimate).
*
* Only an estimate (the ferdub specification, section 5): ngspice has no periodic noise analysis
* and its devices are silent in transient, so the noise of the clocked comparator and of the
* switching carrier cannot be simulated as they run. .noise linearises the circuit at one DC
* operating point and adds each device's noise at that point; a clocked or large-signal circuit is
* outside what it sees.
*
* Conditions as during calibration, forced as the dac bench forces them: HOLD and CAL high, codes
* 32, port B stepped "+" (SB_P high), so that port A is the one searched; CLK held high, the
* StrongARM precharging, so its gates see only the RC low-pass and what drives it. IN and REF
* come from the host's sources through rsrc each, as in use (so their resistors' noise is in).
* The source `vin` is the input that .noise asks for; only the output noise is used.
* - cmp_noise_uv: rms differential noise at the StrongARM's gates (the filter's output, fp - fn),
*   integrated over 1 kHz to 100 GHz, in uV.
* - port_noise_uv: the same referred to port A (the quad gates, QP - QN): divided by the DC gain
*   from port A to the StrongARM's gates, taken from two operating points with trim A at 32 and
*   33, in uV. The budget holds 0.03 mV for it.
* - out_noise_nv_rthz: the output's differential noise density v(outp,outn) at 2.44 GHz with CAL
*   and HOLD low (the carrier's small-signal floor at its quiescent point, codes 32, no step), in
*   nV/sqrt(Hz). The mixer's noise folding (noise at the odd harmonics of the tone mixed down to
*   2.44 GHz by the switching quad) is not in it.
* An operating point, gain or noise figure that cannot be measured stops the deck with an error
* rather than printing a number.
.include host.inc
.include ../cells/ferdub.spice
.param codea=32 codeb=32 calv={vdd} holdv={vdd} sbpv={vdd} sapv=0
* IN and REF: the host's DC levels through the source resistance (benches/tone.inc without the tone)
vin ins 0 dc {vref} ac 1
rin ins in {rsrc}
vref refs 0 {vref}
rref refs ref {rsrc}
vclk clk 0 {vdd}
vhold hold 0 {holdv}
vcal cal 0 {calv}
vsap sap 0 {sapv}
vsan san 0 0
vsbp sbp 0 {sbpv}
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
* the restore at code 256 with ON low, as in calibration; its search below moves the code
vr8 cr8 0 {vdd}
vr7 cr7 0 0
vr6 cr6 0 0
vr5 cr5 0 0
vr4 cr4 0 0
vr3 cr3 0 0
vr2 cr2 0 0
vr1 cr1 0 0
vr0 cr0 0 0
xdut in ref ibias outp outn hold cal sap san sbp sbn ca5 ca4 ca3 ca2 ca1 ca0 cb5 cb4 cb3 cb2 cb1 cb0
+ cr8 cr7 cr6 cr5 cr4 cr3 cr2 cr1 cr0 0 clk cmp rq vdd 0 ferdub_core
cl1 outp 0 {cload}
cl2 outn 0 {cload}
* the comparator's SR latch starts defined (it holds its last decision while CLK is high)
.nodeset v(xdut.xcmp.qi)=0 v(xdut.xcmp.qb)={vdd}
* KLU breaks .noise in ngspice 45: the Sparse solver. .noise takes its own operating point, which
* did not converge at tt within the default 100 iterations (itl1); op needs gmin stepping here too.
.options sparse itl1=500 reltol=1e-4
.control
set num_threads=1
* DC gain from port A to the StrongARM's gates: trim A at 32, then 33 (a higher code raises port A
* and OUTP - OUTN in pass A+, so the gain is positive; at zero the division below stops the deck)
op
let dport = v(xdut.xgil.qp)-v(xdut.xgil.qn)
let dcmp = v(xdut.xcmp.fp)-v(xdut.xcmp.fn)
alterparam codea=33
reset
op
let dport = v(xdut.xgil.qp)-v(xdut.xgil.qn)
let dcmp = v(xdut.xcmp.fp)-v(xdut.xcmp.fn)
let gain_a = (op2.dcmp-op1.dcmp)/(op2.dport-op1.dport)
print gain_a
* integrated noise at the StrongARM's gates, codes 32 again; after .noise over a range the current
* plot is the integrated one (onoise_total, V rms over the range)
alterparam codea=32
reset
noise v(xdut.xcmp.fp,xdut.xcmp.fn) vin dec 20 1k 100g
* a zero is no measurement: the division stops the deck
let nz = 1/onoise_total
let cmp_noise_uv = onoise_total*1e6
let port_noise_uv = cmp_noise_uv/op2.gain_a
print cmp_noise_uv port_noise_uv
* the carrier's output noise density: CAL and HOLD low, no step; at one frequency .noise leaves
* the density plot only (onoise_spectrum, V/sqrt(Hz))
alterparam calv=0
alterparam holdv=0
alterparam sbpv=0
reset
noise v(outp,outn) vin lin 1 2.44g 2.44g
let nz = 1/onoise_spectrum
let out_noise_nv_rthz = onoise_spectrum*1e9
print out_noise_nv_rthz

* ---------------------------------------------------------------- the restore's decision noise
* As in pass B+ (HOLD and CAL high, port A stepped, trim A final, here 32): the restore's code
* searched first, so that its amplifier works near its zero; then the rms differential noise at its
* latch's input (o3), 1 kHz to 100 GHz, referred to SP - SN by the DC gain from SP - SN to o3
* (trim A at 32 and 33 moves SP - SN)
setplot const
let vs = op1.vdd
let code = 0
let bit = 256
let trial = 0
let k = 0
let level = 0
let index = 0
let decision = 0
let spsn_32 = 0
let o3_32 = 0
let gain_r = 0
alterparam calv=$&vs
alterparam holdv=$&vs
alterparam sbpv=0
alterparam sapv=$&vs
reset
while bit >= 1
  let trial = code + bit
  let k = 256
  while k >= 1
    let level = vs*(floor(trial/k) - 2*floor(trial/(2*k)))
    let index = floor(log(k)/log(2) + 0.5)
    alter vr$&index dc=$&level
    let k = k/2
  end
  op
  let decision = v(xdut.xres.o3p) - v(xdut.xres.o3n)
  if decision > 0
    let code = trial
  end
  let bit = bit/2
end
let k = 256
while k >= 1
  let level = vs*(floor(code/k) - 2*floor(code/(2*k)))
  let index = floor(log(k)/log(2) + 0.5)
  alter vr$&index dc=$&level
  let k = k/2
end
op
let spsn_32 = v(xdut.sp) - v(xdut.sn)
let o3_32 = v(xdut.xres.o3p) - v(xdut.xres.o3n)
alter va0 dc=$&vs
op
let gain_r = (v(xdut.xres.o3p) - v(xdut.xres.o3n) - o3_32)/(v(xdut.sp) - v(xdut.sn) - spsn_32)
alter va0 dc=0
noise v(xdut.xres.o3p,xdut.xres.o3n) vin dec 20 1k 100g
let nz = 1/onoise_total
let restore_gain = gain_r
let restore_noise_uv = 1e6*onoise_total/gain_r
print restore_gain restore_noise_uv
rusage all
.endc
