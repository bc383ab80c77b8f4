* comparator: ferdub's calibration comparator (the ferdub architecture, section 2): cal switches
* from the CML buffer's outputs, an RC low-pass per side, a StrongARM that evaluates while CLK is
* low and precharges while CLK is high, and an SR latch that holds Q from one decision to the next,
* so the SAR reads a settled Q on CLK's rise.
* Q = 1 means INP > INN (the controller's comparator convention: cmp = 1 means OUTP > OUTN).
* CAL low: input switches open, tail off, every node precharged or static CMOS, latch cleared to
* Q = 0: no static current.
* Inputs: common mode about 1.3 to 1.6 V at tt (it moves with the corner and the supply),
* differential of interest 0 to +/-20 mV.
* W and L in um (the kit sets scale=1u); ad = as = W*0.29, pd = ps = 2*(W+0.29), single finger.
.subckt comparator INP INN CLK CAL Q VDD VSS

* ---- control: CAL buffered to calb / cald; ev = !CLK & CAL (tail on, precharge off) ----
* small inverters: they drive only the switch gates and one NOR input
xcb1p calb CAL VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcb1n calb CAL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcb2p cald calb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcb2n cald calb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* NOR2(CLK, calb) drives the tail gate and four precharge gates (about 40 fF): series PMOS 4x
* wide so that ev rises in about 100 ps, NMOS 2 um to drop it as fast at CLK's rise
xevp1 evx CLK VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xevp2 ev calb evx VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xevn1 ev CLK VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xevn2 ev calb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- cal switches: transmission gates, on while CAL is high ----
* at a 1.3 to 1.6 V common mode the PMOS carries the signal (Vsg 1.27 V at ss_cold against a
* threshold near 1 V); the NMOS covers a low common mode. The switch is part of the filter's first
* section (below), so its spread over the corners moves the first pole: PMOS W=20. At W=12 the
* filter was 0.14 LSB from settled at the decision at ss_cold (cmpfilt, schematic). The price is
* load on the outputs while CAL is low: rf at ss_hot, 1.25 GHz, h2_mvpp 217.4 mVpp with the
* former W=4 switches, 213.2 with W=20 (schematic, before the hold switch was changed).
xsnp INP cald xp VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xspp INP calb xp VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsnn INN cald xn VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xspn INN calb xn VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58

* ---- RC low-pass: three sections ----
* It must take >= 50 dB off the tone left at 1.22 GHz (the ferdub architecture, section 4) and
* still settle to 0.1 LSB of a 16-LSB trial step in the 20 ns high half-cycle at ss_cold. The
* former single pole took 23.7 dB at tt and 26.4 dB at ss_cold (cmpfilt, schematic). The RC of a
* section moves by about 1.45 times between ss_cold and ff_cold (res_high_po 370 against 277 ohm
* a square, the gate oxide, the switch): three sections that settle in 18 ns at ss_cold take
* 51 dB there and about 41 dB at ff_cold (see the design notes for the attempts).
* Each capacitor is about three times the next one and each resistor about a third, so a section
* barely loads the one before it. MOS capacitors: nfet_01v8 gates over inverted channels at the
* 1.3 to 1.6 V common mode, channel and body at VSS, L = 4 so the channel's resistance is small.
* section 1: the buffer's 230 ohm and the switch into 2 pF (W=60 L=4)
xc1p VSS xp VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=4 ad=17.4 as=17.4 pd=120.58 ps=120.58
xc1n VSS xn VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=4 ad=17.4 as=17.4 pd=120.58 ps=120.58
* section 2: about 1.15 kohm (w=1.41 l=5) into 0.8 pF (W=24 L=4)
xr2p xp f2p VSS sky130_fd_pr__res_high_po w=1.41 l=5
xr2n xn f2n VSS sky130_fd_pr__res_high_po w=1.41 l=5
xc2p VSS f2p VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
xc2n VSS f2n VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
* section 3: about 3.5 kohm (w=1.41 l=15) into the StrongARM's input gate (about 0.35 pF),
* which is the last capacitor and takes the kickback through 3.5 kohm
xr3p f2p fp VSS sky130_fd_pr__res_high_po w=1.41 l=15
xr3n f2n fn VSS sky130_fd_pr__res_high_po w=1.41 l=15

* ---- StrongARM ----
* input pair: W x L = 48 um2 a device, Vth sigma 3.36 mV um / sqrt(48) = 0.48 mV a device,
* 0.68 mV for the pair; L = 1 (not 2) so that W/L = 48 gives the latch current to regenerate
* quickly at ss_cold, 1.62 V
xm1 dp fp tail VSS sky130_fd_pr__nfet_01v8 w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
xm2 dn fn tail VSS sky130_fd_pr__nfet_01v8 w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
* tail: switch on ev, wide so that the pair sees most of its Vgs
xmt tail ev VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
* cross-coupled NMOS: W x L = 8 um2 (1.2 mV a device), entering divided by the gain that the
* pair's integration builds; L = 0.5 for regeneration speed
xm3 op on dp VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm4 on op dn VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
* cross-coupled PMOS: W x L = 8 um2 (2.1 mV a device); it acts last, after the NMOS pair
xm5 op on VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm6 on op VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
* precharge to VDD while ev is low: outputs and the pair's drains, so no decision is remembered
xp1 op ev VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2 on ev VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp3 dp ev VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp4 dn ev VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- SR latch ----
* equal small inverters load op and on alike; s goes high when op falls (INP > INN)
xisp s op VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xisn s op VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xirp r on VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xirn r on VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* NOR latch: qi = NOR3(r, qb, calb), qb = NOR3(s, qi, VSS); calb high clears it to qi = 0 while
* idle (a defined start); the qb side's tied-off third input keeps both sides alike; series PMOS
* 2 um, NMOS 0.5 um
xla1 la1 r VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xla2 la2 qb la1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xla3 qi calb la2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xla4 qi r VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xla5 qi qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xla6 qi calb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlb1 lb1 s VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlb2 lb2 qi lb1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlb3 qb VSS lb2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlb4 qb s VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlb5 qb qi VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlb6 qb VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---- output: two inverters keep the load off the latch ----
xo1p qo qi VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xo1n qo qi VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo2p Q qo VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xo2n Q qo VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends comparator
