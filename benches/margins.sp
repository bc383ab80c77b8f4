* margins: headroom of every tail with the tone running, and the stepped lower pair's current split
* (the ferdub architecture, section 4, "Levels"; the design review, findings R2 and R8), on the
* whole of ferdub_core with the controller's lines forced.
*
* Tails. Every tail and sink is nfet_01v8 L=1 on NB at the same current density (50 uA per 10 um),
* so one bench replica (W=10 L=1, gate on the core's NB, source at ground, drain at 0.3 V) gives
* their Vdsat at this corner; a replica keeps the figure readable on an extracted core, whose
* devices are renumbered. With the tone running (codes 32, HOLD and CAL low, 14 whole periods of
* fin), each tail's drain node is taken at its lowest over the last 8 periods, and
* tail_margin_mv = min over tails of (Vds - Vdsat). The plan asks Vdsat + 50 mV.
*
* Split. With SB_P high (HOLD and CAL high, as in calibration's pass A+), BN is pulled low and the
* lower pair's BN-side device should carry nothing (>= 99.9 % of the pair's current on the BP side):
* a bench replica of that device (nfet_01v8_lvt W=48 L=0.35, body to source) is given its Vgs and
* Vds by controlled sources, and its current against sixteen replica tail units (1.6 mA nominal)
* is split_off_ppm; SB_N high does the same for BP. The worse of the two is printed.
.param fin=1.22e9
.param tper={1/fin}
.include host.inc
.include ../cells/ferdub.spice
.param vhold=0 vcal=0 vsbp=0 vsbn=0
vgate gate 0 1
* the tone's frequency as a node, so that the control block can read it
vfin finv 0 {fin}
.include tone.inc
vclk clk 0 {vdd}
vhold hold 0 {vhold}
vcal cal 0 {vcal}
vsap sap 0 0
vsan san 0 0
vsbp sbp 0 {vsbp}
vsbn sbn 0 {vsbn}
* codes 32: bit 5 high, the rest low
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
* replica tail unit: gate on NB, drain at 0.3 V (near the tails' working Vds)
etg rg 0 xdut.nb 0 1
vtd rd 0 0.3
xrt rd rg 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* replicas of the lower pair's devices, each given its Vgs and Vds from the core (source at 0)
egn gn 0 xdut.bn xdut.xgil.s2 1
edn dn0 0 xdut.xgil.x2 xdut.xgil.s2 1
vin2 dn0 dn 0
xrn dn gn 0 0 sky130_fd_pr__nfet_01v8_lvt w=48 l=0.35 ad=13.92 as=13.92 pd=96.58 ps=96.58
egp gp 0 xdut.bp xdut.xgil.s1 1
edp dp0 0 xdut.xgil.x1 xdut.xgil.s1 1
vip2 dp0 dp 0
xrp dp gp 0 0 sky130_fd_pr__nfet_01v8_lvt w=48 l=0.35 ad=13.92 as=13.92 pd=96.58 ps=96.58
.options reltol=1e-4
.control
set num_threads=1
* Vdsat of the tails at this corner
op
let vdsat = @m.xrt.msky130_fd_pr__nfet_01v8[vdsat]
let vs = v(vdd)
let tper = 1/v(finv)
let tstop = 14*tper
* the tone running: the tails' lowest drain voltage over the last 8 periods
tran 50p $&op1.tstop
rusage all
let t0 = 6*op1.tper
meas tran s1p_min min v(xdut.xspl.s1p) from=$&t0
meas tran s1n_min min v(xdut.xspl.s1n) from=$&t0
meas tran s2_min min v(xdut.xspl.s2) from=$&t0
meas tran xp_min min v(xdut.xfol.xp) from=$&t0
meas tran xn_min min v(xdut.xfol.xn) from=$&t0
meas tran gs1_min min v(xdut.xgil.s1) from=$&t0
meas tran gs2_min min v(xdut.xgil.s2) from=$&t0
meas tran bs_min min v(xdut.xbuf.s) from=$&t0
let vd = op1.vdsat
let m_split1 = (s1p_min - vd)*1e3
let m_split2 = (s1n_min - vd)*1e3
let m_tia = (s2_min - vd)*1e3
let m_folp = (xp_min - vd)*1e3
let m_foln = (xn_min - vd)*1e3
let m_gil1 = (gs1_min - vd)*1e3
let m_gil2 = (gs2_min - vd)*1e3
let m_buf = (bs_min - vd)*1e3
let vdsat_mv = vd*1e3
echo "vdsat_mv = $&vdsat_mv"
echo "margin_stage1_p_mv = $&m_split1"
echo "margin_stage1_n_mv = $&m_split2"
echo "margin_tia_mv = $&m_tia"
echo "margin_follower_p_mv = $&m_folp"
echo "margin_follower_n_mv = $&m_foln"
echo "margin_gilbert_1_mv = $&m_gil1"
echo "margin_gilbert_2_mv = $&m_gil2"
echo "margin_buffer_mv = $&m_buf"
* the least of them: min(a, b) = (a + b - |a - b|) / 2, taken pairwise
let tm = m_split1
let tm = (tm + m_split2 - abs(tm - m_split2))/2
let tm = (tm + m_tia - abs(tm - m_tia))/2
let tm = (tm + m_folp - abs(tm - m_folp))/2
let tm = (tm + m_foln - abs(tm - m_foln))/2
let tm = (tm + m_gil1 - abs(tm - m_gil1))/2
let tm = (tm + m_gil2 - abs(tm - m_gil2))/2
let tm = (tm + m_buf - abs(tm - m_buf))/2
echo "tail_margin_mv = $&tm"
* the split: step B each way, as in calibration (HOLD and CAL high, the tone held)
alter vgate dc=0
alter vhold dc=$&op1.vs
alter vcal dc=$&op1.vs
alter vsbp dc=$&op1.vs
op
let offn = abs(i(vin2))
let tails = 16*abs(i(vtd))
let ppm_n = 1e6*offn/tails
alter vsbp dc=0
alter vsbn dc=$&op1.vs
op
let offp = abs(i(vip2))
let tails2 = 16*abs(i(vtd))
let ppm_p = 1e6*offp/tails2
echo "split_off_bn_ppm = $&op2.ppm_n"
echo "split_off_bp_ppm = $&ppm_p"
let ppm = (op2.ppm_n + ppm_p + abs(op2.ppm_n - ppm_p))/2
echo "split_off_ppm = $&ppm"
rusage all
.endc
