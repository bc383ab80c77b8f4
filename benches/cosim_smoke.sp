* cosim_smoke: the calibration controller in co-simulation with the transistor comparator
* The controller (ctl: rtl/ferdub_cal.sv in Icarus through d_cosim) and the comparator on
* transistors, around a bench model of the doubler's DC path: each port's differential voltage at
* the comparator is 2 mV a code from its null, its sign set by the step on the other port, plus an
* output-side offset that the two signs must cancel. Nulls: port A at code 22.4, port B at 40.3;
* output-side offset 5 mV (2.5 codes). The floored searches give a = 19, b = 24 (ca = 22) and
* c = 37, d = 42 (cb = 40), for any comparator offset within +/-1 mV. The restore's decision is a
* bench model too: SP - SN, which moves 0.8 mV a code of trim A, against the reference
* (cr - 256) x 80 uV, latched while CLK is low. At trim A's code 22 SP - SN is -2.437 mV, so the
* floored search gives cr = 225, and only if it runs with trim A final.
* Prints ca, cb, cr, sat, cal_us (EN's rise to DONE's rise) and the comparator's supply current
* after DONE (it must be idle).

.include ../cells/ctl.spice

.param tclk={1/fclk}
.param lsb=2m nulla=22.4 nullb=40.3 vos=5m vcm={vdd-0.35}
.param lsbr=80u spsn=5.563m lsbsp=0.8m
vdd vdd 0 {vdd}
* the comparator's supply through a 0 V source, to read its current
vcmp vdd vddc 0

* calibration clock: first rise at 20 ns, 100 ps edges, 50 ohm source
vclk clks 0 pulse(0 {vdd} 20n 100p 100p {tclk/2-100p} {tclk})
rclk clks clk 50
* enable rises at 40 ns, asynchronous to the clock
ven ens 0 pwl(0 0 40n 0 40.1n {vdd})
ren ens en 50

* bench model of the DC path: codes and steps read from the controls (0 / VDD levels)
bcode_a cda 0 v = (32*v(ca5) + 16*v(ca4) + 8*v(ca3) + 4*v(ca2) + 2*v(ca1) + v(ca0)) / {vdd}
bcode_b cdb 0 v = (32*v(cb5) + 16*v(cb4) + 8*v(cb3) + 4*v(cb2) + 2*v(cb1) + v(cb0)) / {vdd}
bdiff dif 0 v = {lsb} * ((v(sb_p) - v(sb_n)) / {vdd} * (v(cda) - {nulla})
+ + (v(sa_p) - v(sa_n)) / {vdd} * (v(cdb) - {nullb})) + {vos}
* the buffer's outputs: common mode VDD - 0.35 V, 1 kohm a side, the next divider's load
ebufp sp 0 vol='vcm + v(dif)/2'
ebufn sn 0 vol='vcm - v(dif)/2'
rp sp outp 1k
rn sn outn 1k
clp outp 0 {cload}
cln outn 0 {cload}

* bench model of the restore's decision: SP - SN at trim A's code less the reference, its sign
* latched on CLK's fall into RQ (0 / VDD, 100 ps edges)
bcode_r cdr 0 v = (256*v(cr8) + 128*v(cr7) + 64*v(cr6) + 32*v(cr5) + 16*v(cr4) + 8*v(cr3)
+ + 4*v(cr2) + 2*v(cr1) + v(cr0)) / {vdd}
brdif rdif 0 v = {spsn} + {lsbsp} * (v(cda) - 32) - {lsbr} * (v(cdr) - 256)
arin [rdif clk] [drdif drclk] rq_in
.model rq_in adc_bridge in_low=0 in_high=0 rise_delay=10p fall_delay=10p
arinv drclk drclkn rq_inv
.model rq_inv d_inverter rise_delay=10p fall_delay=10p
arlatch drdif drclkn NULL NULL drq NULL rq_latch
.model rq_latch d_dff clk_delay=100p set_delay=100p reset_delay=100p ic=0 rise_delay=100p
+ fall_delay=100p
arout [drq] [rq] rq_out
.model rq_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=100p
+ t_fall=100p

xcmp outp outn clk cal cmp vddc 0 comparator
xctl clk en cmp rq hold cal sa_p sa_n sb_p sb_n ca5 ca4 ca3 ca2 ca1 ca0 cb5 cb4 cb3 cb2 cb1 cb0
+ cr8 cr7 cr6 cr5 cr4 cr3 cr2 cr1 cr0 done sat vdd 0 ctl

.options reltol=1e-4
.control
set num_threads=1
save v(en) v(done) v(cda) v(cdb) v(cdr) v(sat) v(hold) v(vdd) i(vcmp)
* the step limit is 300 ps, not the 50 ps print step: the truncation error still shortens the
* steps through each decision (50 ps took twice the Newton iterations for the same figures)
tran 50p 1.92u 0 300p
rusage all
meas tran t_en when v(en)=0.5*vdd rise=1
meas tran t_done when v(done)=0.5*vdd rise=1
meas tran ca_v find v(cda) at=1.91u
meas tran cb_v find v(cdb) at=1.91u
meas tran cr_v find v(cdr) at=1.91u
meas tran sat_v find v(sat) at=1.91u
meas tran hold_v find v(hold) at=1.91u
meas tran icmp_a avg i(vcmp) from=1.83u to=1.91u
let ca_code = floor(ca_v + 0.5)
let cb_code = floor(cb_v + 0.5)
let cr_code = floor(cr_v + 0.5)
let vsup = v(vdd)[0]
let sat_flag = floor(sat_v / vsup + 0.5)
let hold_flag = floor(hold_v / vsup + 0.5)
let cal_time = (t_done - t_en) * 1e6
let idle_ua = icmp_a * 1e6
echo "ca = $&ca_code"
echo "cb = $&cb_code"
echo "cr = $&cr_code"
echo "sat = $&sat_flag"
echo "hold_end = $&hold_flag"
echo "cal_us = $&cal_time"
echo "cmp_idle_ua = $&idle_ua"
.endc
.end
