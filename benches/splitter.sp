* splitter: the splitter alone (the ferdub architecture, section 2: gain about 2, flat past 4 GHz,
* output common mode near VDD - 0.22 V). IN and REF at vref from rsrc each, IN with +/-10 mV more
* for the DC gain, gain_dc = d(SP - SN) / d(IN - REF); cm_drop_v = VDD - (SP + SN)/2 at rest; then
* an AC sweep of IN with the outputs unloaded (no follower or quad here) from 100 MHz, above the
* up-shift network's zero-pole pair near 13 MHz: gain_mid at 100 MHz, gain_1g22 at 1.22 GHz and
* bw_ghz where the gain falls 3 dB under gain_mid. NB from a diode like the bias block's, fed by the
* host's IBIAS; HOLD low, the trim inputs TA_P/TA_N carry no current.
.include host.inc
.param vd=0
xd ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
vin ins 0 dc {vref+vd} ac 1
rin ins in {rsrc}
vref refs 0 {vref}
rref refs ref {rsrc}
vhold hold 0 0
xdut in ref hold sp sn ibias tap tan tap tan vdd 0 splitter
.control
set num_threads=1
alterparam vd=0.01
reset
op
let g1 = v(sp)-v(sn)
set g1v = $&g1
alterparam vd=-0.01
reset
op
let gdc = ($g1v - (v(sp)-v(sn)))/0.02
set gdcv = $&gdc
alterparam vd=0
reset
op
let cm = (v(sp)+v(sn))/2
let cmd = v(vdd) - cm
set cmdv = $&cmd
ac dec 40 1e8 2e10
let g = abs(v(sp)-v(sn))
meas ac g1g22 find g at=1.22e9
meas ac gmid find g at=1e8
let glim = gmid/sqrt(2)
meas ac f3 when g=glim fall=1
let bw = f3/1e9
echo "gain_dc = $gdcv"
echo "cm_drop_v = $cmdv"
echo "gain_mid = $&gmid"
echo "gain_1g22 = $&g1g22"
echo "bw_ghz = $&bw"
.endc
.end
