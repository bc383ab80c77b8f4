* servo: the output's differential DC servo (the ferdub architecture, sections 2 and 4, row
* "Output differential DC"; design review R5). The Gilbert cell's two ports carry the same tone in
* phase, so the product has a mean about as large as its second harmonic, which the DC-coupled
* buffer passes; the next divider needs OUTP - OUTN to cross zero. The servo senses OUTP - OUTN
* through a low-pass, amplifies it in two resistively loaded differential stages and steers a
* differential pair whose drains pull on the Gilbert loads GP/GN, so that the mean of OUTP - OUTN
* settles near zero at every corner and input frequency. A sink ratioed to IBIAS could not: the
* mean follows the drive and the Gilbert current over the corners (design notes).
*
* Loop: sense low-pass -> stage 1 (gain about 8, the dominant pole on its 1.2 pF loads) -> stage 2
* (gain about 4.4) -> correction pair (0.6 V/V from its gates to GP - GN) -> buffer (1.43) (stage
* gains from a scratch AC run at tt, schematic). servostab bench, schematic: loop gain 30 at DC,
* unity at 20 MHz with 73 degrees of margin at tt (12 to 32 MHz and 64 to 80 degrees over the
* corners), 3.3e-4 at 1.22 GHz and 6.5e-5 at 2.44 GHz, so the loop neither adds nor cancels
* fundamental or carrier through its own gain. rf bench, schematic: after the tone starts its DC
* error falls with a time constant of about 7 ns (tt, 1.22 GHz) to about 18 ns (ss_hot, 0.8 GHz).
*
* Calibration (CAL high): the sense switches open, so stage 1's gates keep their charge and the
* stages hold their state, and the correction pair's tail is switched off, so the correction stays
* a constant zero while the controller nulls the ports. Holding the running correction instead
* would leave the product's mean with the tone on (about 200 mV at the output at tt) on the output
* while the held input takes the tone off the ports: with the ports' DC gain of about 1.8 (resid
* bench, tt, schematic) that is about 110 mV at a port, far outside the trims' +/-24 mV. After DONE
* the pair turns back on at the held state.
*
* Fundamental: the correction is a pair's differential current, and every tail here hangs on NB
* through its own RC low-pass (tau about 25 ns), so bias ripple at 1.22 GHz on NB moves the tails
* by a few nA; the stages' loads go to VDD. top bench at tt, nominal, schematic, with the same tone
* timing: 39.3 dB after calibration, against 38.8 dB with the fixed sink this block replaced.
* Cost: the pair's drains and the CM current they draw from the loads take 2 to 4 % of the second
* harmonic (rf bench at 1.22 GHz, against the fixed sink on the same run length, schematic:
* 231.1 against 236.8 mVpp at ss_hot); 0.8 mA of supply in all.
* Sizes in um (the kit sets scale=1u). Junctions: ad=as=0.29 W, pd=ps=2 (W + 0.29).
.subckt servo GP GN OUTP OUTN CAL IB VDD VSS
* ---- CAL through two transistor inverters: calb low and cald high while CAL is high
xi1 calb CAL VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum inverter
xi2 calb CAL VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ 2x the NMOS for a balanced edge
xi3 cald calb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives two small switch gates
xi4 cald calb VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
* ---- bias: every tail here sits on NBF, NB through about 19 kohm; the tails' own gates (about
* 160 um2, about 1.3 pF) are the capacitor, tau about 25 ns, so NB's ripple at 1.22 GHz reaches
* the tails about 200 times down
xrbf IB NBF VSS sky130_fd_pr__res_high_po w=0.69 l=40 $ about 19 kohm
* ---- sense: about 50 kohm from each output, a 0.6 % load on the buffer's 300-ohm loads; with
* stage 1's gate (about 25 fF) a pole above 100 MHz, 20 times down at 2.44 GHz
xrsp OUTP SEP VSS sky130_fd_pr__res_high_po w=0.35 l=55 $ about 50 kohm
xrsn OUTN SEN VSS sky130_fd_pr__res_high_po w=0.35 l=55
* hold switches: PMOS, since the outputs sit at VDD - 0.24 V (an NMOS would not pass that at
* ss_cold); open while CAL is high, so stage 1's gates keep their charge. Minimum size: they carry
* no DC, and a small channel keeps the hold step small.
xswp XP cald SEP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xswn XN cald SEN VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* ---- stage 1: LVT pair near weak inversion at 2 uA a side; W=8 L=0.5 (4 um2, a few mV of offset
* sigma: the servo's own output DC error, a few % of the carrier's amplitude); its gates are the
* sense low-pass capacitor
xm1p D1P XP S1 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm1n D1N XN S1 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xt1 S1 NBF VSS VSS sky130_fd_pr__nfet_01v8 w=0.8 l=1 ad=0.23 as=0.23 pd=2.18 ps=2.18 $ 4 uA
* loads about 200 kohm: about 0.37 V of drop at tt (IBIAS x res_high_po, so it holds over the
* corners), which leaves stage 1 about 0.55 V of Vds at ss_cold (operating point, schematic)
xr1p VDD D1P VSS sky130_fd_pr__res_high_po w=0.35 l=220 $ about 200 kohm
xr1n VDD D1N VSS sky130_fd_pr__res_high_po w=0.35 l=220
* the dominant pole: about 1.2 pF of nfet_01v8 gate on each stage-1 load (W x L = 144 um2),
* 0.7 MHz with 200 kohm: the loop's unity gain from 12 MHz (ss_hot, settling within the rf and
* top benches' tone intervals) to 32 MHz (ff_cold, 66 degrees of margin), servostab, schematic
xc1p VSS D1P VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=12 ad=3.48 as=3.48 pd=24.58 ps=24.58
xc1n VSS D1N VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=12 ad=3.48 as=3.48 pd=24.58 ps=24.58
* ---- stage 2: LVT pair, 50 uA a side, W=16 L=0.5 (its offset is divided by stage 1's gain).
* It drives the correction pair's gates, which must stay still at the carrier: GN's swing
* through the pair's gate-drain capacitance onto a high-impedance gate made the pair a load on
* GP/GN that cut the second harmonic by 12 % at tt (design notes). Hence low loads and a gate
* capacitor below.
xm2p D2P D1P S2 VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm2n D2N D1N S2 VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xt2a S2 NBF VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 uA
xt2b S2 NBF VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 uA
* loads about 5.5 kohm: about 0.3 V of drop, so the correction pair's gates sit near VDD - 0.3 V
* and its common source stays at 0.39 V or more at ss (operating point, schematic; 0.47 V of drop
* left it at 0.18 V and starved its tail); gain about 4.4
xr2p VDD D2P VSS sky130_fd_pr__res_high_po w=0.35 l=5 $ about 5.5 kohm
xr2n VDD D2N VSS sky130_fd_pr__res_high_po w=0.35 l=5
* about 0.15 pF of gate on each correction gate (W x L = 17.5 um2): 100 times the pair's
* gate-drain capacitance, so GN's swing moves the gate by 1 %; with 5.5 kohm a pole near 190 MHz
xc2p VSS D2P VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=3.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xc2n VSS D2N VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=3.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
* ---- correction pair: its drains on the Gilbert loads. Sign: OUTP - OUTN follows GN - GP, so a
* positive output DC raises D2P and pulls more current from GN. The product's mean is positive
* whenever the ports are in phase, so the pair is drawn 2:1 (GN side W=12, GP side W=6): at equal
* gates it already pulls about 0.23 mA more from GN, and stage 2 swings less for the 0.2 to
* 0.55 mA of difference that the corners and band need. Equal W=8 devices left 0.13 of the
* carrier's amplitude at 0.8 GHz at ss_hot after 70 ns; W=16 a side met it but cost 2 % of the
* second harmonic (design notes). LVT, L=0.4: a drain resistance that loads GP/GN little (L=0.15
* cost 3 % of the second harmonic more); small drains (about 3 to 7 fF on each load).
xmcn GN D2P CS VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.4 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmcp GP D2N CS VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.4 ad=1.74 as=1.74 pd=12.58 ps=12.58
* tail switch: off while CAL is high, so the correction is zero during calibration; W=20 keeps
* its drop near 45 mV at 0.7 mA
xsw CS calb TD VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
* tail 0.7 mA on NBF (two 70 um nfet_01v8 L=1, 50 uA per 10 um): the largest mean over the
* corners and band (0.8 GHz, ff_cold) needs about 0.55 mA of difference, 0.8 of the tail
xtca TD NBF VSS VSS sky130_fd_pr__nfet_01v8 w=70 l=1 ad=20.3 as=20.3 pd=140.58 ps=140.58
xtcb TD NBF VSS VSS sky130_fd_pr__nfet_01v8 w=70 l=1 ad=20.3 as=20.3 pd=140.58 ps=140.58
.ends servo
