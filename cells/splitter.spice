* splitter: the first block of ferdub's signal path (the ferdub architecture, sections 1, 2 and 4).
* Hold switch, an up-shift of the pair gates, then a Cherry-Hooper differential amplifier: a
* source-degenerated nfet_01v8_lvt pair on split tails (stage 1) into a shunt-feedback TIA pair
* (stage 2, feedback RF). It turns the single-ended VCO tap IN and the DC reference REF into the two
* symmetrical drives SP/SN.
*   IN, REF  VCO tap and its DC reference (0.9 V); IN carries 0.2 V peak from 100 ohm
*   HOLD     0/VDD; high holds the splitter's input at REF (series switch off, shunt on)
*   SP, SN   outputs, common mode VDD - 0.22 V at rest, about 35 mV lower with the tone running
*   IB       NB from the bias block: every tail and sink is nfet_01v8 L=1, 50 uA per 10 um of W
*   TA_P/N   the TIA inputs, where trim A's sinks connect: a current I drawn at TA_P raises SP - SN
*            by I x 0.68 RF (RF = 2.3 kohm; 1.56 kohm at tt), so the trim span is I_fs x 0.68 RF
*   FB_P/N   the feedback resistors' ends at the TIA inputs, joined to TA_P/TA_N by the level
*            above (cells/ferdub.spice): two pins of one net, so that the stability bench opens the
*            loop at a labelled net, which survives extraction (Magic renumbers the devices)
* Port HD2 and rectification come from the input's common mode: the single-ended drive puts half
* of IN's swing on both pair gates (design review R3 and R4). This cut answers it with:
*   - a hold made of one wide series switch whose gate and body are fed through large resistors,
*     so that they ride with the channel and its Ron does not follow the tone, and one shunt to
*     REF at the pair gate (see "Hold switch" below);
*   - the up-shift (10 uA through 20 kohm, bypassed by a MOS capacitor), which lifts the pair's
*     sources to about 0.42 V, so the split tails stay out of their knee at IN's trough;
*   - neutralising capacitors from the IN-side pair gate to both sources, which supply the
*     common-mode current that the source nodes' capacitance draws; without them that current
*     modulates both devices' bias at the fundamental and multiplies the signal into HD2.
* ad/as/pd/ps: area 0.29 um x W per terminal, perimeter 2 x (W + 0.29) as for a single finger.

.subckt splitter IN REF HOLD SP SN IB TA_P TA_N FB_P FB_N VDD VSS

* ---- HOLD through two inverters of our own: HB = not HOLD (the series switch's gate feed), H =
* ---- HOLD buffered (the clamps and the shunt). Minimum length; HOLD changes once a calibration.
xih1 hb HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xih2 hb HOLD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xih3 h hb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xih4 h hb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- Hold switch on the IN side: IN -> series switch -> gp, and a shunt from gp to REF.
* The hold must keep the running tone off the ports while HOLD is high (<= 1 % of the drive at
* every corner) and add no DC with the tone on while HOLD is low (the ferdub architecture,
* sections 2 and 4). Two earlier cuts failed (design notes): a transmission gate driven to the
* rails rectified the tone (its Ron swings with IN and carries the gate network's current), and a
* T-network of kit resistors with shunts to REF let 12 % (tt) to 29 % (ss_hot) of the tone through,
* because a shunt that is not behind an open series element drives its current into REF, whose
* own 100 ohm then moves it.
* Series switch: nfet_01v8_lvt in deep n-well, W=200 L=0.35. L=0.35 gives the most conductance
* per um at ss_cold, 1.62 V, -20 C (Vth 0.60 V against 0.67 V at L=0.15, with Vgs only 0.72 V):
* about 45 ohm there, under the 118 ohm of the T-network it replaces, so the drive rises.
* Gate and body are fed through large res_high_po resistors, so at 1.22 GHz both follow the
* channel through its own capacitance (about 0.6 pF of gate, 0.1 pF of junction a side) and
* Vgs, Vbs and so Ron stay put while IN swings: that is what keeps the tone from being rectified.
*   gate: 56 kohm (w=0.35 l=60) from HB: 1/(2 pi R C) about 5 MHz, far under the tone; the gate
*         reaches VDD about 35 ns after HOLD falls
*   body: 220 kohm (w=0.35 l=240) from REF, the channel's DC level, so Vbs = 0 at DC
* While HOLD is high both are clamped to VSS (gate clamp W=2; body clamp W=30, which holds the
* body quiet against the 0.2 V that IN puts on it through the drain junction: with W=10 the
* junction's current lifted the body and 1.7 % of the tone reached the ports at ss_cold). The
* body clamp then draws 0.9 V / 220 kohm = 4 uA from REF, 0.4 mV on both pair gates alike.
xs1p IN g1 gp b1 sky130_fd_pr__nfet_01v8_lvt w=200 l=0.35 ad=58 as=58 pd=400.58 ps=400.58
xrgp hb g1 VSS sky130_fd_pr__res_high_po w=0.35 l=60
xrbp REF b1 VSS sky130_fd_pr__res_high_po w=0.35 l=240
xcgp g1 h VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbcp b1 h VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
* shunt from the pair gate to REF while HOLD is high (body to REF, deep n-well), W=100 L=0.35:
* about 90 ohm at ss_cold against the off switch's few fF (W=40 left 1.7 % of the tone at ss_cold).
* Its capacitance, and its twin's on GN, also set the splitter's port HD2 through the source
* impedance the pair gates see (rf at 1.22 GHz, port A HD2 with W = 40 / 80 / 100 / 120 / 160:
* -48.3 / -51.8 / -54.0 / -56.4 / -60.6 dBc at tt). W=100 keeps HD2 at or under the T-network's
* at every corner but ff_cold's port B (-58.7 against -59.7 dBc) and the drive above it
* (ss_hot, 1.25 GHz: 282.4/253.5 mV against 280.8/252.2); W=120 fell under it (279.9/251.4).
xh2 gp h REF REF sky130_fd_pr__nfet_01v8_lvt w=100 l=0.35 ad=29 as=29 pd=200.58 ps=200.58

* ---- Matching network on the REF side: the same switch, always on (gate fed from VDD through the
* ---- same 56 kohm, body from REF through the same 220 kohm), its clamps and the shunt held off,
* ---- so both pair gates see the same series resistance and capacitance.
xs1n REF g1r gn b1r sky130_fd_pr__nfet_01v8_lvt w=200 l=0.35 ad=58 as=58 pd=400.58 ps=400.58
xrgn VDD g1r VSS sky130_fd_pr__res_high_po w=0.35 l=60
xrbn REF b1r VSS sky130_fd_pr__res_high_po w=0.35 l=240
xcgn g1r VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbcn b1r VSS VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xd2 gn VSS REF REF sky130_fd_pr__nfet_01v8_lvt w=100 l=0.35 ad=29 as=29 pd=200.58 ps=200.58

* ---- Up-shift of the pair gates: AP = GP + I x 20 kohm (I about 7 to 11 uA over the corners, a
* ---- ratio of IBIAS, so the shift holds with the V/R current). A PMOS source feeds AP, the
* ---- resistor carries the current to GP and an NMOS sink takes it there, so that no DC flows in
* ---- IN or REF. The RF passes through the bypass capacitor.
* PMOS reference: a 2 um sink on NB into a W=32 L=8 diode. The shift's two sources must match:
* 0.2 V x their current mismatch is an input offset. At W=10 L=1 (weak inversion, Vth sigma
* 1.85 mV) that was about 8 %, 15 mV at the input (tt mismatch runs: trim A codes 3 to 56).
* W=8 L=16 fixed that but needed 1.53 V of Vsg at ss_hot: the reference sink sat at 0.09 V in
* triode, the sources gave 4.4 uA against the sinks' 7.6 uA, and the difference, 2.4 uA from IN
* and 4 uA from REF, flowed through the host's source resistance and the hold network, which
* moved each port's DC by 0.5 to 1.2 mV between HOLD high and low (design notes). W=32 L=8 (twice
* the area, W/L 8 times larger) keeps the reference sink at 0.29 to 0.62 V
* over the corners: under 1 uA then flows in IN or REF, from the sinks' channel-length modulation
* (Vds 0.9 V against the reference's 0.3 to 0.6 V). Vth sigma about 0.3 mV over 256 um2.
xqb qd IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xqd qd qd VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
* IN side: sink 2 um on NB (its mismatch flows out through the input network's 220 ohm, not the
* 20 kohm), source W=32 L=8 from qd, 20 kohm (w=1.41: 0.2 % sigma, 0.4 mV),
* bypass: nfet_01v8_lvt gate at AP, channel and deep-n-well body at GP, W x L = 200 um2, about
* 0.6 pF at 0.2 V: 0.83 of GP's swing reaches AP at 1.22 GHz against AP's own load (pair gate,
* neutralising caps); the zero-pole pair of the resistor and this cap sits near 13 MHz
xkp gp IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xjp ap qd VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xrhp ap gp VSS sky130_fd_pr__res_high_po w=1.41 l=84.5
xcbp gp ap gp gp sky130_fd_pr__nfet_01v8_lvt w=40 l=5 ad=11.6 as=11.6 pd=80.58 ps=80.58
* REF side: the same
xkn gn IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xjn an qd VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xrhn an gn VSS sky130_fd_pr__res_high_po w=1.41 l=84.5
xcbn gn an gn gn sky130_fd_pr__nfet_01v8_lvt w=40 l=5 ad=11.6 as=11.6 pd=80.58 ps=80.58

* ---- Stage 1: degenerated nfet_01v8_lvt pair, deep n-well with body to source. W x L = 16.8 um2
* ---- a device (offset, design review R9); 48 um at 0.4 mA, 8 uA/um: gm about 5 mS.
x1p TA_P ap s1p s1p sky130_fd_pr__nfet_01v8_lvt w=48 l=0.35 ad=13.92 as=13.92 pd=96.58 ps=96.58
x1n TA_N an s1n s1n sky130_fd_pr__nfet_01v8_lvt w=48 l=0.35 ad=13.92 as=13.92 pd=96.58 ps=96.58
* split tails, 0.4 mA each (80 um on NB), separate instances (own mismatch draws); with the up-shift
* the sources sit at about 0.42 V (0.37 V at ss_cold) and fall to 0.28 V at IN's trough at
* ss_cold: Vds stays above Vdsat (0.15 to 0.18 V) + 0.1 V
xt1p s1p IB VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
xt1n s1n IB VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
* degeneration between the sources (no DC across it): 600 ohm, gm x Rs about 3; w=2.85 for matching
xrs s1p s1n VSS sky130_fd_pr__res_high_po w=2.85 l=4.01
* common-mode neutralisation: nfet_01v8_lvt gate caps (12 x 1 um, gate at the source node, channel
* and body at AP) from AP to each source. Their common part (AP's swing is twice the input CM)
* supplies the current that tail and junction capacitance at the sources draw from the CM swing;
* their differential part acts as a capacitor across RS (a harmless high-frequency zero).
* 12 um sets the cancellation: port HD2 at tt 1.22 GHz about -32 dBc with none, -52 to -58 dBc
* with 12 um (10 um and 14 um trade ss_cold against ss_hot by about 4 dB).
xcnp ap s1p ap ap sky130_fd_pr__nfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xcnn ap s1n ap ap sky130_fd_pr__nfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* PMOS reference for the stage-1 loads and the output sources: 50 uA into a 5 um, L=0.5 diode.
* L=0.5 halves the drain capacitance at TA and at the outputs against L=1 at the same current
* (port drive at tt 1.22 GHz 343 mV against 227 mV with L=1).
xpbn pb IB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpbd pb pb VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
* stage-1 loads: 0.35 mA nominal (0.30 mA at tt with 0.48 V across them) of each tail's 0.4 mA,
* so only about 0.1 mA plus trim A's 25 uA crosses RF; a resistor here would shunt the TIA input
* and halve the gain. Their mismatch goes straight into the TIA inputs (x 1.56 kohm to SP - SN):
* at W=35 L=0.5 (Vth sigma 1.4 mV) that was about 11 mV of port-A offset, the largest term (tt
* mismatch runs: raw port-A offset sigma 9.5 mV). W=70 L=1 keeps W/L, so the same bias and
* headroom, at half the Vth sigma; they mirror their own diode of the same L (W=10 L=1, 50 uA),
* since an L=1 copy of the L=0.5 diode moves the current with the channel length. W=140 L=2
* (a quarter) put 60 fF more on each TIA input and cut the drive at tt from 320 to 244 mV.
xpbn2 pb2 IB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpbd2 pb2 pb2 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xplp TA_P pb2 VDD VDD sky130_fd_pr__pfet_01v8 w=70 l=1 ad=20.3 as=20.3 pd=140.58 ps=140.58
xpln TA_N pb2 VDD VDD sky130_fd_pr__pfet_01v8 w=70 l=1 ad=20.3 as=20.3 pd=140.58 ps=140.58

* ---- Stage 2: TIA pair, inputs TA_P (gate of the SP side) and TA_N (gate of the SN side).
* ---- Stage 1's P device (gate ap) pulls TA_P down, so SP rises with IN: SP - SN in phase with IN.
* nfet_01v8 L=0.15 for speed, 72 um at 0.675 mA: 9.4 uA/um
x2p SP TA_P s2 VSS sky130_fd_pr__nfet_01v8 w=72 l=0.15 ad=20.88 as=20.88 pd=144.58 ps=144.58
x2n SN TA_N s2 VSS sky130_fd_pr__nfet_01v8 w=72 l=0.15 ad=20.88 as=20.88 pd=144.58 ps=144.58
* common tail 1.35 mA: three 90 um instances (at most about 100 um a device). At 1.22 GHz the RF
* loop gain is under one, so this pair's gm sets how far its inputs swing: at 48 um and 0.9 mA
* they swung 0.25 V differential, and the pair's compression, uneven under mismatch, rectified
* the tone into an offset that calibration does not see (see the design notes)
xt2a s2 IB VSS VSS sky130_fd_pr__nfet_01v8 w=90 l=1 ad=26.1 as=26.1 pd=180.58 ps=180.58
xt2b s2 IB VSS VSS sky130_fd_pr__nfet_01v8 w=90 l=1 ad=26.1 as=26.1 pd=180.58 ps=180.58
xt2c s2 IB VSS VSS sky130_fd_pr__nfet_01v8 w=90 l=1 ad=26.1 as=26.1 pd=180.58 ps=180.58
* feedback RF from each output back to its own TIA input (through FB_P/FB_N): 2.3 kohm (sets gain
* and trim span)
xrfp SP FB_P VSS sky130_fd_pr__res_high_po w=1.41 l=8.77
xrfn SN FB_N VSS sky130_fd_pr__res_high_po w=1.41 l=8.77
* output: PMOS pull-ups (100 um L=0.5 from pb) feed most of the TIA current. With about 0.2 V
* across them they work below their Vdsat, so the output DC is set by them together with RL
* (2.5 kohm): it is a difference of currents, and the gain moves with it (W=90: 1.564 V and
* 402 mV of drive at tt; W=100: 1.598 V and 354 mV; W=124: 1.647 V and 252 mV).
xpop SP pb VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=0.5 ad=29.0 as=29.0 pd=200.58 ps=200.58
xrlp VDD SP VSS sky130_fd_pr__res_high_po w=1.41 l=9.64
xpon SN pb VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=0.5 ad=29.0 as=29.0 pd=200.58 ps=200.58
xrln VDD SN VSS sky130_fd_pr__res_high_po w=1.41 l=9.64
.ends splitter
