* splitter: the first block of ferdub's signal path (the ferdub architecture, sections 1, 2 and 4).
* Hold T-switch, then a Cherry-Hooper differential amplifier: a source-degenerated nfet_01v8_lvt
* pair on split tails (stage 1) into a shunt-feedback TIA pair (stage 2, feedback RF). It turns the
* single-ended VCO tap IN and the DC reference REF into the two symmetrical drives SP/SN.
*   IN, REF  VCO tap and its DC reference (0.9 V); IN carries 0.2 V peak from 100 ohm
*   HOLD     0/VDD; high holds the splitter's input at REF (series switches open, shunts on)
*   SP, SN   outputs, common mode VDD - 0.22 V (all drops are I x R with a V/R IBIAS)
*   IB       NB from the bias block: every tail is nfet_01v8 L=1, 50 uA per 10 um of W
*   TA_P/N   the TIA inputs, where trim A's sinks connect: a current I drawn there moves the
*            output by about I x RF (RF = 1.6 kohm), so the trim span is I_fs x RF
* ad/as/pd/ps: area 0.29 um x W per terminal; perimeters for the fingered layout noted per device.
* Status: first cut. Schematic runs meet the output CM at tt and the phase margin at the four corners;
* they miss the drive, port HD2, stage-1 trough level and CM at 1.62 V (see the design notes).
.subckt splitter IN REF HOLD SP SN IB TA_P TA_N VDD VSS

* ---- HOLD through two inverters of our own: HB = not HOLD (on-drive of the series NMOS),
* ---- H = HOLD buffered (series PMOS gates, shunt gates). Minimum-length; they drive about 40 fF.
xih1 hb HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xih2 hb HOLD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xih3 h hb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xih4 h hb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- Hold T-switch on the IN side: S1 (IN -> xt), shunt xt -> REF, S2 (xt -> gp), shunt gp -> REF.
* Series devices: nfet_01v8_lvt (deep n-well, body to its source) in parallel with pfet_01v8 (body
* to its source): the body ties remove the body effect that starves a plain gate at 1.62 V (design
* review R3); 24 um each, Ron about 50 ohm a switch; wider loads the input pole (first cut).
xs1n IN hb xt IN sky130_fd_pr__nfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=6.1 ps=12.2
xs1p IN h xt IN sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=6.1 ps=12.2
xs2n xt hb gp xt sky130_fd_pr__nfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=6.1 ps=12.2
xs2p xt h gp xt sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=6.1 ps=12.2
* shunts to REF while HOLD is high (body to REF, deep n-well): about 150 ohm each against the
* 2 to 3 fF of an off series switch; the second at the gate takes what leaks past S2 (review R7)
xh1 xt h REF REF sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xh2 gp h REF REF sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ---- Matching switch on the REF side: the same series devices, always on, and the same two
* ---- shunts held off, so both gates see the same series resistance and capacitance.
xm1n REF VDD xr REF sky130_fd_pr__nfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=6.1 ps=12.2
xm1p REF VSS xr REF sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=6.1 ps=12.2
xm2n xr VDD gn xr sky130_fd_pr__nfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=6.1 ps=12.2
xm2p xr VSS gn xr sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=6.1 ps=12.2
xd1 xr VSS REF REF sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xd2 gn VSS REF REF sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ---- Stage 1: degenerated nfet_01v8_lvt pair, deep n-well with body to source (no body effect:
* ---- headroom at IN's trough, design review R4). W x L = 28 um2 a device (offset, review R9);
* ---- 8 fingers of 10 um, 5 uA/um: moderate inversion, gm about 5.9 mS at 0.4 mA.
x1p TA_P gp s1p s1p sky130_fd_pr__nfet_01v8_lvt w=80 l=0.35 ad=23.2 as=23.2 pd=4.6 ps=25.8
x1n TA_N gn s1n s1n sky130_fd_pr__nfet_01v8_lvt w=80 l=0.35 ad=23.2 as=23.2 pd=4.6 ps=25.8
* split tails, 0.4 mA each (80 um at 50 uA per 10 um), separate instances (own mismatch draws)
xt1p s1p IB VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=4.6 ps=25.8
xt1n s1n IB VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=4.6 ps=25.8
* degeneration between the sources: 700 ohm, gm x Rs about 4.1; w=2.85 for matching
xrs s1p s1n VSS sky130_fd_pr__res_high_po w=2.85 l=4.88
* peaking: pfet gate caps (20 x 2 um, about 40 fF) from each source to VDD put a zero near the
* TIA-input pole, so Gm rises where the input and TIA poles fall (gain flat to 2.1 GHz at tt)
xcsp VDD s1p VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=4.6 ps=4.6
xcsn VDD s1n VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=4.6 ps=4.6
* stage-1 loads: PMOS current sources (pfet_01v8 L=1, 1:7 from a 50 uA diode) carry 0.35 mA of
* each tail's 0.4 mA, so only 0.05 mA (plus trim A's 25 uA mid-scale) crosses RF; a resistor
* here would shunt the TIA input and halve the gain.
xpbn pb IB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpbd pb pb VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xplp TA_P pb VDD VDD sky130_fd_pr__pfet_01v8 w=70 l=1 ad=20.3 as=20.3 pd=4.1 ps=24.1
xpln TA_N pb VDD VDD sky130_fd_pr__pfet_01v8 w=70 l=1 ad=20.3 as=20.3 pd=4.1 ps=24.1

* ---- Stage 2: TIA pair, inputs TA_P (gate of the SP side) and TA_N (gate of the SN side).
* ---- Stage 1's P device (gate gp) pulls TA_P, so SP rises with IN: SP - SN in phase with IN.
* nfet_01v8 L=0.15 for speed, 48 um (8 x 6 um) at 0.35 mA: 7.3 uA/um
x2p SP TA_P s2 VSS sky130_fd_pr__nfet_01v8 w=48 l=0.15 ad=13.9 as=13.9 pd=4.6 ps=17.5
x2n SN TA_N s2 VSS sky130_fd_pr__nfet_01v8 w=48 l=0.15 ad=13.9 as=13.9 pd=4.6 ps=17.5
* common tail 0.7 mA: two 70 um instances (at most about 100 um a device)
xt2a s2 IB VSS VSS sky130_fd_pr__nfet_01v8 w=70 l=1 ad=20.3 as=20.3 pd=4.1 ps=24.1
xt2b s2 IB VSS VSS sky130_fd_pr__nfet_01v8 w=70 l=1 ad=20.3 as=20.3 pd=4.1 ps=24.1
* feedback RF from each output back to its own TIA input: 1.6 kohm (sets gain and trim span)
xrfp SP TA_P VSS sky130_fd_pr__res_high_po w=1.41 l=5.74
xrfn SN TA_N VSS sky130_fd_pr__res_high_po w=1.41 l=5.74
* output: PMOS sources (W=62, about 0.27 mA from the 50 uA diode) feed most of the TIA current,
* so RL carries only about 0.19 mA: RL = 1.15 kohm for a 0.22 V drop, and the TIA loop gain
* (gm2 x RL || RF) is about 2.5 to 3.3 instead of about 1.5 with all of the TIA current in RL
xpop SP pb VDD VDD sky130_fd_pr__pfet_01v8 w=62 l=1 ad=18.0 as=18.0 pd=3.5 ps=20.6
xrlp VDD SP VSS sky130_fd_pr__res_high_po w=1.41 l=3.78
xpon SN pb VDD VDD sky130_fd_pr__pfet_01v8 w=62 l=1 ad=18.0 as=18.0 pd=3.5 ps=20.6
xrln VDD SN VSS sky130_fd_pr__res_high_po w=1.41 l=3.78
.ends splitter
