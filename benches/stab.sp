* stab: differential loop gain of the splitter's shunt feedback (RF), phase margin
* The loop (TA_P -> TIA device -> SP -> RF -> FB_P -> TA_P, and its mirror on the SN side) closes
* through the splitter's pins FB_P/FB_N, which the level above joins to TA_P/TA_N; the deck joins
* them through the probes instead, so the break lies at a labelled net of the drawn block and needs
* no device name (an extracted netlist renumbers its devices). Between FB_P (loop output side) and
* TA_P (loop input side) sits Middlebrook's double injection, as Tian's method arranges it: a 0 V
* source Vi in series and a current source Ii into TA_P. DC sees the loop closed (0 V), so the
* operating point is the real one. Two AC runs: Vi on (+1 on the P side, -1 on the N side:
* differential mode), then Ii on (+1 / -1). With Tv = -v(FB side)/v(TA side) and
* Ti = -i(Vi)/(i(Vi) + i_inj), the loop gain is T = (Tv Ti - 1)/(Tv + Ti + 2);
* pm_deg = 180 + phase(T) where |T| = 1.
* Bench around the cell: host supply and IBIAS, the bias block, IN and REF at vref through the
* source resistance, HOLD low, trim A at mid-scale (25 uA sinks on NB), the next blocks' load.
.include host.inc
xb ibias nb vdd 0 bias
vr ref 0 {vref}
vin vs 0 {vref}
rin vs in {rsrc}
vh hold 0 0
xdut in ref hold sp sn nb tap tan fbp fbn vdd 0 splitter
xdp tap nb 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdn tan nb 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* next blocks on each output: iso switch into the quad gates 40 fF, follower gate 10 fF, wire 10 fF
clp sp 0 60f
cln sn 0 60f
* the break: the probes between FB_P/FB_N and TA_P/TA_N
vip fbp tap dc 0 ac 0
vin2 fbn tan dc 0 ac 0
iip 0 tap dc 0 ac 0
iin 0 tan dc 0 ac 0
.options reltol=1e-4
.control
set num_threads=1
alter vip ac = 1
alter vin2 ac = -1
ac dec 50 1e7 1e11
let vx1 = v(fbp) - v(fbn)
let vy1 = v(tap) - v(tan)
alter vip ac = 0
alter vin2 ac = 0
alter iip ac = 1
alter iin ac = -1
ac dec 50 1e7 1e11
let idf = i(vip) - i(vin2)
let tv = -ac1.vx1/ac1.vy1
let ti = -idf/(idf + 2)
let t = (tv*ti - 1)/(tv + ti + 2)
let tmag = mag(t)
let tph = 180/pi*cph(t)
meas ac t0 find tmag at=1e7
meas ac fu when tmag=1 fall=1
meas ac phu find tph when tmag=1 fall=1
let pm = 180 + phu
echo "t0 = $&t0"
let fug = fu/1e9
echo "fu_ghz = $&fug"
echo "pm_deg = $&pm"
rusage all
.endc
.end
