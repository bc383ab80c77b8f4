* holdleak: the hold with the VCO running (the ferdub architecture, sections 2 and 4, row "Tone at
* each port while HOLD is high"), on the whole of ferdub_core with its controls forced, codes 32.
* The 1.22 GHz tone arrives at IN from its 100-ohm source throughout; REF comes through its own
* 100-ohm source, so any hold current into REF moves the other pair gate, as in use. Three runs:
*   held: HOLD and CAL high (as in calibration), tone on
*   on:   HOLD and CAL low (as after calibration), tone on
*   off:  HOLD and CAL low, tone off (IN at its DC)
* tools/holdpost.py takes, over the last 8 whole periods of each run, each port's fundamental and
* mean (port A = QP - QN at the quad gates, port B = BP - BN at the lower gates) and prints
*   leak_a_pct, leak_b_pct  tone at the port while held, in % of that port's drive in run "on"
*   shift_a_mv, shift_b_mv  the port's differential DC, run "on" minus run "off"
*   drive_a_mv, drive_b_mv  the drive in run "on"
* The tone-on DC settles with a time constant of about 20 ns (tt: the port's DC still moved by
* 0.07 mV per 4 periods after 40 periods), so run "on" lasts 120 periods (98 ns): its shift there
* is within 0.010 mV (tt) and 0.023 mV (ss_hot) of the shift after 200 periods. The tone at a held
* port settles within a few periods (the leak after 16 periods equals that after 40 to five digits),
* so run "held" lasts 24; run "off" is DC (20 periods).
* Steps: run "on" keeps a 20 ps limit, which sets the shift's accuracy (50 ps moved it by 0.18 mV);
* run "held" carries little tone (30 ps), and run "off" none (1 ns).
* SP - SN is also printed (shift_s_mv), the splitter's own share of the shift.
.param fin=1.22e9
.param tper={1/fin}
.param hold=1 ton=1
.include host.inc
.include ../cells/ferdub.spice
bgen gen 0 v = vref + ton*ain*sin(2*pi*fin*time)
rsrc gen in {rsrc}
vref refs 0 {vref}
rref refs ref {rsrc}
vhold hold 0 {hold*vdd}
vcal cal 0 {hold*vdd}
vclk clk 0 {vdd}
vsap sap 0 0
vsan san 0 0
vsbp sbp 0 0
vsbn sbn 0 0
* codes 32: bit 5 high, the others low
va5 ca5 0 {vdd}
va4 ca4 0 0
va3 ca3 0 0
va2 ca2 0 0
va1 ca1 0 0
va0 ca0 0 0
vb5 cb5 0 {vdd}
vb4 cb4 0 0
vb3 cb3 0 0
vb2 cb2 0 0
vb1 cb1 0 0
vb0 cb0 0 0
* the restore idle, as before a calibration: its code 256, ON low
xdut in ref ibias outp outn hold cal sap san sbp sbn ca5 ca4 ca3 ca2 ca1 ca0 cb5 cb4 cb3 cb2 cb1 cb0
+ vdd 0 0 0 0 0 0 0 0 0 clk cmp rq vdd 0 ferdub_core
cl1 outp 0 {cload}
cl2 outn 0 {cload}
.meas tran fin_hz param='fin'
.csparam t_held={24*tper}
.csparam t_on={120*tper}
.csparam t_off={20*tper}
.options reltol=1e-4
.save v(xdut.xgil.qp) v(xdut.xgil.qn) v(xdut.bp) v(xdut.bn) v(xdut.sp) v(xdut.sn)
.control
set num_threads=1
alterparam hold=1
alterparam ton=1
reset
tran 20p $&t_held 0 30p
rusage all
write holdleak_held.raw v(xdut.xgil.qp) v(xdut.xgil.qn) v(xdut.bp) v(xdut.bn) v(xdut.sp) v(xdut.sn)
alterparam hold=0
reset
tran 20p $&t_on 0 20p
rusage all
write holdleak_on.raw v(xdut.xgil.qp) v(xdut.xgil.qn) v(xdut.bp) v(xdut.bn) v(xdut.sp) v(xdut.sn)
alterparam ton=0
reset
tran 20p $&t_off 0 1n
rusage all
write holdleak_off.raw v(xdut.xgil.qp) v(xdut.xgil.qn) v(xdut.bp) v(xdut.bn) v(xdut.sp) v(xdut.sn)
.endc
