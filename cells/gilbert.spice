* gilbert: ferdub's squaring core, a Gilbert cell whose two ports carry the same 1.22 GHz drive.
* Port A is the upper switching quad, fed from the splitter (SP/SN) through PMOS iso switches;
* port B is the lower pair, fed by the followers (BP/BN). The lower pair stays linear (split tails
* with a degeneration resistor); the quad is only partly switched by the 0.35 V drive, so the
* output lies between a multiplier's square and a full-wave |v|: a scratch run at tt with ideal
* drives put a port-A offset's leak at 1.6 times an ideal multiplier's (design notes).
* Calibration steps (the ferdub architecture, section 3): SA_P high opens the N-side iso switch and
* pulls the quad gate QN to VSS, so port A reads as driven fully positive; SA_N does the same on
* the P side. The output's DC is the servo block's (cells/servo.spice), on the loads GP/GN.
* Output sign: GP - GN = -RL (I_GP - I_GN); the quad steers the P-side lower current to GP while
* port A is positive, so a positive port-B offset with port A stepped positive makes GP - GN
* negative. The buffer that follows restores the sign (OUTP - OUTN follows GN - GP).
* Sizes in um (the kit sets scale=1u). Junctions: ad=as=0.29 W, pd=ps=2 (W + 0.29).
.subckt gilbert SP SN BP BN GP GN SA_P SA_N IB VDD VSS
* ---- control inputs, each through two transistor inverters (true polarity, sharp edges)
xi1 sapb SA_P VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum inverter
xi2 sapb SA_P VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ 2x the NMOS for a balanced edge
xi3 sap sapb VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ drives the iso gate and pull-down
xi4 sap sapb VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3
xi5 sanb SA_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xi6 sanb SA_N VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xi7 san sanb VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xi8 san sanb VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3
* ---- port A iso switches: PMOS, since the quad gates sit at VDD - 0.22 V (no NMOS passes that)
* W=8 keeps Ron near 220 ohm, a pole past 10 GHz with the quad's ~50 fF a side.
xsp QP san SP VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ off when SA_N steps port A negative
xsn QN sap SN VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ off when SA_P steps port A positive
xpp QP san VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pulls QP to VSS: its quad devices off
xpn QN sap VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ---- upper quad, LVT for a low threshold under the high gate level, body to source (deep n-well
* pockets). W=16 L=0.35 keeps the splitter's load near 65 fF a side (W=24 L=0.4 gave 95 fF with
* the iso switch and cut the drive by a third); W x L = 5.6 um2, 2.3 mV sigma a device, 3.3 mV a
* pair, inside the trim's +/-24 mV with the other offsets (the ferdub architecture, section 4).
xm3 GP QP X1 X1 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm4 GN QN X1 X1 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm5 GN QP X2 X2 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm6 GP QN X2 X2 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
* ---- lower pair (port B): LVT, body to source, for headroom at low gates; W=48 L=0.35 (16.8 um2,
* ---- 1.9 mV pair sigma); W=24 L=0.5 needed 0.85 V of Vgs at 0.8 mA and starved the tails
xm1 X1 BP S1 S1 sky130_fd_pr__nfet_01v8_lvt w=48 l=0.35 ad=13.92 as=13.92 pd=96.58 ps=96.58
xm2 X2 BN S2 S2 sky130_fd_pr__nfet_01v8_lvt w=48 l=0.35 ad=13.92 as=13.92 pd=96.58 ps=96.58
* degeneration between the split tails keeps the lower pair linear over +/-0.37 V of drive
* (about 400 ohm; no DC flows in it, so it costs no headroom)
xrd S1 S2 VSS sky130_fd_pr__res_high_po w=2.85 l=2.3
* split tails, 0.8 mA each: nfet_01v8 L=1 on IB, 50 uA per 10 um, two 80 um devices a tail
xt1a S1 IB VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
xt1b S1 IB VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
xt2a S2 IB VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
xt2b S2 IB VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
* ---- loads, about 400 ohm: about 0.4 V of drop; 290 ohm gave 166 mVpp of second harmonic at tt
* ---- with ideal drives, 400 ohm 227 mVpp (design notes)
xrlp VDD GP VSS sky130_fd_pr__res_high_po w=5.73 l=5.8
xrln VDD GN VSS sky130_fd_pr__res_high_po w=5.73 l=5.8
.ends gilbert
