* -------------------------------------------------------------------------------------------------
* restorestab.sp  the DC restore's loop gain after calibration
* -------------------------------------------------------------------------------------------------
.include host.inc
.include ../cells/ferdub.spice
vin in 0 {vref}
vrf ref 0 {vref}
vlo lo 0 0
vhi hi 0 {vdd}
cl1 outp 0 {cload}
cl2 outn 0 {cload}
* ---------------------------------------------------------------- the core as after calibration
* HOLD, CAL and the steps low, codes 32, the restore's code 256 and ON high, clock low
xdut in ref ibias outp outn lo lo lo lo lo lo hi lo lo lo lo lo hi lo lo lo lo lo
+ hi lo lo lo lo lo lo lo lo hi lo cmp rq vdd 0 ferdub_core
* ---------------------------------------------------------------- the break
* at the head of each low-pass input resistor (labelled nets SP/SN and the resistor's inner
* node): a bench resistor of the head's value, then Middlebrook's double injection
rhp xdut.sp xp 300
rhn xdut.sn xn 300
vip xp xdut.xres.xr1p.rb dc 0 ac 0
vin2 xn xdut.xres.xr1n.rb dc 0 ac 0
iip 0 xdut.xres.xr1p.rb dc 0 ac 0
iin 0 xdut.xres.xr1n.rb dc 0 ac 0
.options reltol=1e-4
.control
set num_threads=1
let rh = @r.xdut.xres.xr1p.rhead[resistance]
alter @r.xdut.xres.xr1p.rhead[resistance] = 1e12
alter @r.xdut.xres.xr1n.rhead[resistance] = 1e12
alter @rhp[resistance] = rh
alter @rhn[resistance] = rh

* voltage injection, then current injection, both differential
alter vip ac = 1
alter vin2 ac = -1
ac dec 20 1 1e10
let vx1 = v(xp) - v(xn)
let vy1 = v(xdut.xres.xr1p.rb) - v(xdut.xres.xr1n.rb)
let vf1 = v(xdut.xres.f4p) - v(xdut.xres.f4n)
alter vip ac = 0
alter vin2 ac = 0
alter iip ac = 1
alter iin ac = -1
ac dec 20 1 1e10

* Tian's loop gain
let idf = i(vip) - i(vin2)
let tv = -ac1.vx1/ac1.vy1
let ti = -idf/(idf + 2)
let t = (tv*ti - 1)/(tv + ti + 2)
let tmag = mag(t)
let tph = 180/pi*cph(t)
meas ac t0 find tmag at=1
meas ac fu when tmag=1 fall=1
meas ac phu find tph when tmag=1 fall=1
meas ac tf1 find tmag at=1.22e9

* the low-pass alone at the tone: the amplifier's input against the low-pass input
let filt = db(ac1.vf1/ac1.vy1)
meas ac filt_1g22 find filt at=1.22e9
let restore_filter_db = -filt_1g22
let pm = 180 + phu
let fum = fu/1e6
echo "restore_loop_gain = $&t0"
echo "restore_fu_mhz = $&fum"
echo "restore_pm_deg = $&pm"
echo "restore_t_1g22 = $&tf1"
echo "restore_filter_db = $&restore_filter_db"
rusage all
.endc
.end
