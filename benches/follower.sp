* follower: the followers' level shift and low-frequency gain, the follower block alone (the ferdub
* architecture, section 2: shift about 0.58 V, gain >= 0.93). The sinks' gate NB comes from a diode
* like the bias block's (nfet_01v8 W=10 L=1) fed by the host's IBIAS. SP/SN sit at the splitter's
* common mode, VDD - 0.22 V, with +/-10 mV differential; the step switches are off and the trim
* nodes TB_P/TB_N carry no current. gain = d(BP - BN) / d(SP - SN) between the two operating
* points; shift_v = SP/SN common mode minus BP/BN common mode at zero differential.
.include host.inc
.param vd=0
xd ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
vsp sp 0 {vdd-0.22+vd/2}
vsn sn 0 {vdd-0.22-vd/2}
vsbp sbp 0 0
vsbn sbn 0 0
xdut sp sn bp bn sbp sbn tbp tbn ibias vdd 0 follower
.control
set num_threads=1
alterparam vd=0
reset
op
let shift = (v(sp)+v(sn))/2 - (v(bp)+v(bn))/2
let b0 = v(bp)-v(bn)
set shiftv = $&shift
set b0v = $&b0
alterparam vd=0.02
reset
op
let b1 = v(bp)-v(bn)
set b1v = $&b1
alterparam vd=-0.02
reset
op
let b2 = v(bp)-v(bn)
let gain = ($b1v - b2)/0.04
let off0 = $b0v*1000
echo "gain = $&gain"
echo "shift_v = $shiftv"
echo "offset_mv = $&off0"
.endc
.end
