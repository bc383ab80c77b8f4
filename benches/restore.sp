* -------------------------------------------------------------------------------------------------
* restore.sp  learned and held zero of the DC restore, its settling
* -------------------------------------------------------------------------------------------------
.param fin=1.22e9
.param ton=60n tsettle=400n
.include host.inc
.include ../cells/ferdub.spice
.include tone.inc
* ---------------------------------------------------------------- controls, forced
* the tone gate is 0 at every operating point and starts the tone at ton in the transient
vgate gate 0 dc 0 pwl(0 0 {ton} 0 {ton+10p} 1)
vclks clks 0 pulse({vdd} 0 {0.5/fclk} 200p 200p {0.5/fclk-200p} {1/fclk})
rclk clks clk 50
vhold hold 0 {vdd}
vcal cal 0 {vdd}
von on 0 0
vsap sap 0 0
vsan san 0 0
vsbp sbp 0 0
vsbn sbn 0 0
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
+ cr8 cr7 cr6 cr5 cr4 cr3 cr2 cr1 cr0 on clk cmp rq vdd 0 ferdub_core
cl1 outp 0 {cload}
cl2 outn 0 {cload}
* probe of SP - SN's mean for the settling: two ideal 2 ns poles (bench parts, no load on SP/SN),
* which take the tone 47 dB down, so that a period's average is not spoilt by the step sizes
eprobe probe1 0 xdut.sp xdut.sn 1
rprobe1 probe1 probe2 1k
cprobe1 probe2 0 2p
ebuffer probe3 0 probe2 0 1
rprobe2 probe3 probe4 1k
cprobe2 probe4 0 2p
.nodeset v(xdut.xres.qi)=0 v(xdut.xres.qb)={vdd}
.options reltol=1e-4
.control
set num_threads=1
op
let supply = v(vdd)
* bookkeeping vectors live in the const plot, so that every later analysis sees them
setplot const
let vs = op1.supply
let tperiod = 1/1.22e9
let code = 0
let bit = 256
let trial = 0
let next = 0
let k = 0
let level = 0
let index = 0
let decision = 0
let learned_v = 0
let d_at = 0
let d_above = 0
let held_v = 0
let held_above = 0
let restore_ua = 0
let learned_point = 0
let rq_at = 0
let rq_above = 0
let window = 0
let mean = 0
let last_out = 0
let at_150 = 0
let start = 60e-9
let tsettle = 400e-9
let tend = start + tsettle

* ---------------------------------------------------------------- learn: the floored search
* CAL and HOLD high, ON low, as in passes B+ and B-; a bit stays when the amplifier's output
* (the latch's input) says SP - SN lies above the reference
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

* the amplifier's output at the learned code and one above, and SP - SN while learning
let k = 256
while k >= 1
  let level = vs*(floor(code/k) - 2*floor(code/(2*k)))
  let index = floor(log(k)/log(2) + 0.5)
  alter vr$&index dc=$&level
  let k = k/2
end
op
let learned_v = v(xdut.sp) - v(xdut.sn)
let d_at = v(xdut.xres.o3p) - v(xdut.xres.o3n)
let next = code + 1
let k = 256
while k >= 1
  let level = vs*(floor(next/k) - 2*floor(next/(2*k)))
  let index = floor(log(k)/log(2) + 0.5)
  alter vr$&index dc=$&level
  let k = k/2
end
op
let d_above = v(xdut.xres.o3p) - v(xdut.xres.o3n)

* ---------------------------------------------------------------- hold: CAL and HOLD low, ON high
alter vhold dc=0
alter vcal dc=0
alter von dc=$&vs
op
let held_above = v(xdut.sp) - v(xdut.sn)
let k = 256
while k >= 1
  let level = vs*(floor(code/k) - 2*floor(code/(2*k)))
  let index = floor(log(k)/log(2) + 0.5)
  alter vr$&index dc=$&level
  let k = k/2
end
op
let held_v = v(xdut.sp) - v(xdut.sn)
* the restore's supply: its loads and every PMOS from VDD, and the correction's tail, which the
* splitter feeds through TA_P/TA_N (the rest is gates and switches)
let restore_ua = 1e6*abs(@m.xdut.xres.xtc.msky130_fd_pr__nfet_01v8[id])
let restore_ua = restore_ua + 1e6*abs(@m.xdut.xres.xpa.msky130_fd_pr__pfet_01v8[id])
let restore_ua = restore_ua + 1e6*abs(@m.xdut.xres.xpb.msky130_fd_pr__pfet_01v8[id])
let restore_ua = restore_ua + 1e6*abs(@m.xdut.xres.xpy.msky130_fd_pr__pfet_01v8[id])
let restore_ua = restore_ua + 1e6*abs(@m.xdut.xres.xpm.msky130_fd_pr__pfet_01v8[id])
let restore_ua = restore_ua + 1e6*abs(@m.xdut.xres.xdpo.msky130_fd_pr__pfet_01v8[id])
let restore_ua = restore_ua + 1e6*abs(@m.xdut.xres.xdp0.msky130_fd_pr__pfet_01v8[id])
let restore_ua = restore_ua + 1e6*abs(@m.xdut.xres.xdp1.msky130_fd_pr__pfet_01v8[id])
let restore_ua = restore_ua + 1e6*abs(@m.xdut.xres.xdp2.msky130_fd_pr__pfet_01v8[id])
let restore_ua = restore_ua + 1e6*abs(@m.xdut.xres.xdp3.msky130_fd_pr__pfet_01v8[id])
let restore_ua = restore_ua + 1e6*abs(@m.xdut.xres.xdp4.msky130_fd_pr__pfet_01v8[id])
let restore_ua = restore_ua + 1e6*abs(@m.xdut.xres.xdp5.msky130_fd_pr__pfet_01v8[id])
let restore_ua = restore_ua + 1e6*abs(@m.xdut.xres.xdp6.msky130_fd_pr__pfet_01v8[id])
let restore_ua = restore_ua + 1e6*abs(@m.xdut.xres.xdp7.msky130_fd_pr__pfet_01v8[id])
let restore_ua = restore_ua + 1e6*abs(@m.xdut.xres.xdp8.msky130_fd_pr__pfet_01v8[id])
let restore_ua = restore_ua + 1e6*abs(@m.xdut.xres.xdp9.msky130_fd_pr__pfet_01v8[id])
let restore_ua = restore_ua + 1e6*abs(@m.xdut.xres.xdp10.msky130_fd_pr__pfet_01v8[id])
let restore_ua = restore_ua + 1e6*abs(@m.xdut.xres.xdp11.msky130_fd_pr__pfet_01v8[id])
let restore_ua = restore_ua + 1e6*abs(@m.xdut.xres.xdp12.msky130_fd_pr__pfet_01v8[id])
let restore_ua = restore_ua + 1e6*abs(@m.xdut.xres.xdp13.msky130_fd_pr__pfet_01v8[id])
let restore_ua = restore_ua + 1e6*abs(@m.xdut.xres.xdp14.msky130_fd_pr__pfet_01v8[id])
let restore_ua = restore_ua + 1e6*abs(@m.xdut.xres.xdp15.msky130_fd_pr__pfet_01v8[id])
let restore_ua = restore_ua + 1e6*abs(@m.xdut.xres.xdp16.msky130_fd_pr__pfet_01v8[id])
let restore_ua = restore_ua + 1e6*abs(@m.xdut.xres.xdp17.msky130_fd_pr__pfet_01v8[id])
let restore_ua = restore_ua + 1e6*abs(@m.xdut.xres.xdp18.msky130_fd_pr__pfet_01v8[id])
let restore_ua = restore_ua + 1e6*abs(@m.xdut.xres.xdp19.msky130_fd_pr__pfet_01v8[id])
let restore_ua = restore_ua + 1e6*abs(@m.xdut.xres.xvp0.msky130_fd_pr__pfet_01v8[id])
let restore_ua = restore_ua + 1e6*abs(@m.xdut.xres.xvp1.msky130_fd_pr__pfet_01v8[id])
let restore_ua = restore_ua + 1e6*abs(@m.xdut.xres.xvp2.msky130_fd_pr__pfet_01v8[id])
let restore_ua = restore_ua + 1e6*abs(@m.xdut.xres.xvp3.msky130_fd_pr__pfet_01v8[id])
let restore_ua = restore_ua + 1e6*abs(@m.xdut.xres.xvp4.msky130_fd_pr__pfet_01v8[id])
let restore_ua = restore_ua + 1e6*abs(@m.xdut.xres.xvp5.msky130_fd_pr__pfet_01v8[id])
let restore_ua = restore_ua + 1e6*abs(@m.xdut.xres.xvp6.msky130_fd_pr__pfet_01v8[id])
let restore_ua = restore_ua + 1e6*abs(@m.xdut.xres.xvp7.msky130_fd_pr__pfet_01v8[id])
let restore_ua = restore_ua + 1e6*abs(@r.xdut.xres.xrl1p.rhead[i])
let restore_ua = restore_ua + 1e6*abs(@r.xdut.xres.xrl1n.rhead[i])
let restore_ua = restore_ua + 1e6*abs(@r.xdut.xres.xrl2p.rhead[i])
let restore_ua = restore_ua + 1e6*abs(@r.xdut.xres.xrl2n.rhead[i])
let restore_ua = restore_ua + 1e6*abs(@r.xdut.xres.xrl3p.rhead[i])
let restore_ua = restore_ua + 1e6*abs(@r.xdut.xres.xrl3n.rhead[i])

* the learned point at the code, by the amplifier's zero between the two codes; the held reference
* is half a step above the code (the restore's half unit, on while ON is high)
let step_v = held_above - held_v
let learned_point = learned_v + step_v*(0.5 - d_at/(d_at - d_above))
let zero_error_mv = 1e3*(held_v - learned_point)
let restore_lsb_uv = 1e6*step_v
let learned_mv = 1e3*learned_v
let held_mv = 1e3*held_v
echo "restore_code = $&code"
echo "learned_mv = $&learned_mv"
echo "held_mv = $&held_mv"
echo "restore_lsb_uv = $&restore_lsb_uv"
echo "zero_error_mv = $&zero_error_mv"
echo "restore_ua = $&restore_ua"

* ---------------------------------------------------------------- the latch at the learned code
* CAL and HOLD high, ON low: one precharge, then the decision in CLK's low half, read before the
* next rise (the latch starts from the nodeset and is rewritten by the decision)
alter vhold dc=$&vs
alter vcal dc=$&vs
alter von dc=0
tran 100p 39n
let rq_at = v(rq)[length(v(rq)) - 1]/vs
let k = 256
while k >= 1
  let level = vs*(floor(next/k) - 2*floor(next/(2*k)))
  let index = floor(log(k)/log(2) + 0.5)
  alter vr$&index dc=$&level
  let k = k/2
end
tran 100p 39n
let rq_above = v(rq)[length(v(rq)) - 1]/vs
echo "rq_at_code = $&rq_at"
echo "rq_above_code = $&rq_above"

* ---------------------------------------------------------------- the tone starts, the restore holding
alter vhold dc=0
alter vcal dc=0
alter von dc=$&vs
let k = 256
while k >= 1
  let level = vs*(floor(code/k) - 2*floor(code/(2*k)))
  let index = floor(log(k)/log(2) + 0.5)
  alter vr$&index dc=$&level
  let k = k/2
end
save v(probe4)
tran 20p $&tend 0 20p
rusage all
let spsn = v(probe4)
* SP - SN's mean over each whole tone period after the tone starts, against the learned point
let window = 0
let last_out = 0
while window < tsettle/tperiod - 1
  let from = start + window*tperiod
  let to = from + tperiod
  meas tran period_mean avg spsn from=$&from to=$&to
  let mean = period_mean - learned_point
  if abs(mean) > 50e-6
    let last_out = window + 1
  end
  if window = floor(150e-9/tperiod)
    let at_150 = 1e3*abs(mean)
  end
  let window = window + 1
end
let settle_ns = 1e9*last_out*tperiod
echo "settle_ns = $&settle_ns"
echo "sp_sn_150ns_mv = $&at_150"
.endc
.end
