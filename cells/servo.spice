* servo: sets the differential DC of the Gilbert loads GP/GN so that the doubled carrier crosses
* zero (design review R5); off while CAL is high, so that calibration sees offsets alone.
* This cut is the fixed DC-cancel sink on GN (a current ratioed to IBIAS); it cannot follow the
* product's mean over the corners (design notes), which a differential servo is to replace.
.subckt servo GP GN CAL IB VDD VSS
xi9 calb CAL VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ CAL inverted: the sink runs while CAL is low
xi10 calb CAL VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
* ---- DC-cancel sink on GN: about 0.36 mA, the product's mean at tt (W=72 on the bias line)
* pulled from GN so that the output crosses zero (design review R5); off while CAL is high.
xdc1 GN calb DCS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switch, small drain on GN
* The sink's gate has its own RC low-pass from IB: the sink is the one single-ended current in the
* core, so ripple at the fundamental on the shared bias line (0.5 mV at tt, from every tail's
* gate-drain coupling) went straight into GN as a differential fundamental: about 1.2 mV at the
* output, half the residual after calibration in a tt mismatch run. About 19 kohm and 0.85 pF of
* LVT gate (tau 17 ns, 130 times down at 1.22 GHz; it settles long before calibration ends).
xrbf IB NBF VSS sky130_fd_pr__res_high_po w=0.69 l=40
xcbf VSS NBF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdc2 DCS NBF VSS VSS sky130_fd_pr__nfet_01v8 w=72 l=1 ad=20.88 as=20.88 pd=144.58 ps=144.58 $ 0.45 mA
* matched dummy switch on GP, always off, so both outputs carry the same junction load
xdcd GP VSS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends servo
