* servostab: differential loop gain of the output's DC servo (cells/servo.spice), phase margin
* The loop (OUTP/OUTN -> sense resistors -> two gain stages -> correction pair -> Gilbert loads
* GP/GN -> buffer -> OUTP/OUTN) closes through four blocks, so the deck runs the whole core with
* the controller's lines held as after calibration (HOLD and CAL low, no step, codes 32) and the
* input at REF, and breaks the loop at the servo's sense resistors, as the stab bench breaks the
* splitter's: each sense resistor is a res_high_po whose head resistor (rhead, from the output end
* to the inner node rb) is set open by alter, and a bench resistor of the same value, read from
* the kit's own instance at this corner, stands in for it, ending at a probe node. Between the
* probe node (loop output side) and rb (loop input side) sits Middlebrook's double injection, as
* Tian's method arranges it: a 0 V source Vi in series and a current source Ii into rb. DC sees
* the loop closed (0 V, same resistance), so the operating point is the real one. Two AC runs: Vi
* on (+1 on the OUTP side, -1 on the OUTN side: differential mode), then Ii on (+1 / -1). With
* Tv = -v(out side)/v(in side) and Ti = -i(Vi)/(i(Vi) + i_inj), the loop gain is
* T = (Tv Ti - 1)/(Tv + Ti + 2); servo_pm_deg = 180 + phase(T) where |T| = 1.
* Without the tone the correction pair carries equal currents, where its differential gm and so
* the loop's unity-gain frequency are highest: the tone's mean steers it and lowers both.
* Also printed: the loop gain at DC, its unity-gain frequency, and its magnitude at 1.22 GHz and
* 2.44 GHz (how much the loop can act on the fundamental and on the carrier).
.include host.inc
.include ../cells/ferdub.spice
vin in 0 {vref}
vrf ref 0 {vref}
vlo lo 0 0
vhi hi 0 {vdd}
* the next divider's 30 fF a side
cl1 outp 0 {cload}
cl2 outn 0 {cload}
* HOLD CAL SA_P SA_N SB_P SB_N low, codes 32 (CA5 = CB5 = 1), the restore idle (code 256, ON
* low), clock low
xdut in ref ibias outp outn lo lo lo lo lo lo hi lo lo lo lo lo hi lo lo lo lo lo
+ hi lo lo lo lo lo lo lo lo lo lo cmp rq vdd 0 ferdub_core
* the break: stand-in head resistors (value set below) and the probes on both sides
rhp outp xp 700
rhn outn xn 700
vip xp xdut.xsrv.xrsp.rb dc 0 ac 0
vin2 xn xdut.xsrv.xrsn.rb dc 0 ac 0
iip 0 xdut.xsrv.xrsp.rb dc 0 ac 0
iin 0 xdut.xsrv.xrsn.rb dc 0 ac 0
.options reltol=1e-4
.control
set num_threads=1
let rh = @r.xdut.xsrv.xrsp.rhead[resistance]
alter @r.xdut.xsrv.xrsp.rhead[resistance] = 1e12
alter @r.xdut.xsrv.xrsn.rhead[resistance] = 1e12
alter @rhp[resistance] = rh
alter @rhn[resistance] = rh
alter vip ac = 1
alter vin2 ac = -1
ac dec 50 1e4 1e10
let vx1 = v(xp) - v(xn)
let vy1 = v(xdut.xsrv.xrsp.rb) - v(xdut.xsrv.xrsn.rb)
alter vip ac = 0
alter vin2 ac = 0
alter iip ac = 1
alter iin ac = -1
ac dec 50 1e4 1e10
let idf = i(vip) - i(vin2)
let tv = -ac1.vx1/ac1.vy1
let ti = -idf/(idf + 2)
let t = (tv*ti - 1)/(tv + ti + 2)
let tmag = mag(t)
let tph = 180/pi*cph(t)
meas ac t0 find tmag at=1e4
meas ac fu when tmag=1 fall=1
meas ac phu find tph when tmag=1 fall=1
meas ac tf1 find tmag at=1.22e9
meas ac tf2 find tmag at=2.44e9
let pm = 180 + phu
let fum = fu/1e6
echo "servo_rhead_ohm = $&rh"
echo "servo_t0 = $&t0"
echo "servo_fu_mhz = $&fum"
echo "servo_pm_deg = $&pm"
echo "servo_t_1g22 = $&tf1"
echo "servo_t_2g44 = $&tf2"
rusage all
.endc
.end
