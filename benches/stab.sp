* stab: differential loop gain of the splitter's shunt feedback (RF), phase margin
* The loop (SP -> RF -> TA_P -> TIA device -> SP, and its mirror on the SN side) closes inside the
* cell, so the deck breaks it there: each RF is a res_high_po whose head resistor (rhead, from the
* output end to the inner node rb) is set open by alter, and a bench resistor of the same value,
* read from the kit's own instance at this corner, stands in for it, ending at a probe node. Between
* the probe node (loop output side) and rb (loop input side) sits Middlebrook's double injection, as
* Tian's method arranges it: a 0 V source Vi in series and a current source Ii into rb. DC sees the
* loop closed (0 V, same resistance), so the operating point is the real one. Two AC runs: Vi on
* (+1 on the SP side, -1 on the SN side: differential mode), then Ii on (+1 / -1). With
* Tv = -v(out side)/v(in side) and Ti = -i(Vi)/(i(Vi) + i_inj), the loop gain is
* T = (Tv Ti - 1)/(Tv + Ti + 2); pm_deg = 180 + phase(T) where |T| = 1.
* Bench around the cell: host supply and IBIAS, the bias block, IN and REF at vref through the
* source resistance, HOLD low, trim A at mid-scale (25 uA sinks on NB), the next blocks' load.
.include host.inc
xb ibias nb vdd 0 bias
vr ref 0 {vref}
vin vs 0 {vref}
rin vs in {rsrc}
vh hold 0 0
xdut in ref hold sp sn nb tap tan vdd 0 splitter
xdp tap nb 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdn tan nb 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* next blocks on each output: iso switch into the quad gates 40 fF, follower gate 10 fF, wire 10 fF
clp sp 0 60f
cln sn 0 60f
* the break: stand-in head resistors (value set below) and the probes on both sides
rhp sp xp 200
rhn sn xn 200
vip xp xdut.xrfp.rb dc 0 ac 0
vin2 xn xdut.xrfn.rb dc 0 ac 0
iip 0 xdut.xrfp.rb dc 0 ac 0
iin 0 xdut.xrfn.rb dc 0 ac 0
.control
set num_threads=1
let rh = @r.xdut.xrfp.rhead[resistance]
alter @r.xdut.xrfp.rhead[resistance] = 1e12
alter @r.xdut.xrfn.rhead[resistance] = 1e12
alter @rhp[resistance] = rh
alter @rhn[resistance] = rh
alter vip ac = 1
alter vin2 ac = -1
ac dec 50 1e7 1e11
let vx1 = v(xp) - v(xn)
let vy1 = v(xdut.xrfp.rb) - v(xdut.xrfn.rb)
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
echo "rhead_ohm = $&rh"
echo "t0 = $&t0"
let fug = fu/1e9
echo "fu_ghz = $&fug"
echo "pm_deg = $&pm"
.endc
.end
