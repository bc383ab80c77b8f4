* gilbert: the Gilbert cell alone, at DC, as calibration uses it (the ferdub architecture, section 3):
* port A stepped fully by SA_P (A+) or SA_N (A-), port B's gain to the loads, GP - GN over BP - BN,
* from +/-10 mV about the lower gates' level (SP/SN common mode less the followers' 0.58 V shift).
* The two steps must give the same gain with opposite signs, since each port's code is the mean of
* its two nulls: step_ratio = -gain(A+) / gain(A-). The tails' gate NB comes from a diode like the
* bias block's, fed by the host's IBIAS; SP/SN sit at the splitter's common mode.
.include host.inc
.param vd=0 sap=0 san=0
xd ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
vsp sp 0 {vdd-0.22}
vsn sn 0 {vdd-0.22}
vbp bp 0 {vdd-0.8+vd/2}
vbn bn 0 {vdd-0.8-vd/2}
vsap sa_p 0 {sap*vdd}
vsan sa_n 0 {san*vdd}
xdut sp sn bp bn gp gn sa_p sa_n ibias vdd 0 gilbert
.control
set num_threads=1
alterparam sap=1
alterparam vd=0.01
reset
op
let g1 = v(gp)-v(gn)
set g1v = $&g1
alterparam vd=-0.01
reset
op
let gpos = ($g1v - (v(gp)-v(gn)))/0.02
set gposv = $&gpos
alterparam sap=0
alterparam san=1
alterparam vd=0.01
reset
op
let g1 = v(gp)-v(gn)
set g1v = $&g1
alterparam vd=-0.01
reset
op
let gneg = ($g1v - (v(gp)-v(gn)))/0.02
let ratio = -$gposv/gneg
echo "gain_b_pos = $gposv"
echo "gain_b_neg = $&gneg"
echo "step_ratio = $&ratio"
.endc
.end
