* -------------------------------------------------------------------------------------------------
* restore  the splitter's DC restore, its reference a 9-bit code
* -------------------------------------------------------------------------------------------------
.subckt restore SP SN TA_P TA_N CAL ON CLK R8 R7 R6 R5 R4 R3 R2 R1 R0 RQ IB VDD VSS

* ---- control inverters
xcal1n calb CAL VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcal1p calb CAL VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xon1n onb ON VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xon1p onb ON VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xon2n ond onb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xon2p ond onb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- sense low-pass, four sections a side
* 50 kohm a section (the first loads SP/SN); 27 fF gates, the last 10 fF beside stage 1's gate:
* the tone 83 dB down at 19 deg of lag at 4 MHz (tt)
xr1p SP f1p VSS sky130_fd_pr__res_high_po w=0.35 l=55
xr1n SN f1n VSS sky130_fd_pr__res_high_po w=0.35 l=55
xc1p VSS f1p VSS VSS sky130_fd_pr__nfet_01v8 w=1.8 l=1.8 ad=0.522 as=0.522 pd=4.18 ps=4.18
xc1n VSS f1n VSS VSS sky130_fd_pr__nfet_01v8 w=1.8 l=1.8 ad=0.522 as=0.522 pd=4.18 ps=4.18
xr2p f1p f2p VSS sky130_fd_pr__res_high_po w=0.35 l=55
xr2n f1n f2n VSS sky130_fd_pr__res_high_po w=0.35 l=55
xc2p VSS f2p VSS VSS sky130_fd_pr__nfet_01v8 w=1.8 l=1.8 ad=0.522 as=0.522 pd=4.18 ps=4.18
xc2n VSS f2n VSS VSS sky130_fd_pr__nfet_01v8 w=1.8 l=1.8 ad=0.522 as=0.522 pd=4.18 ps=4.18
xr3p f2p f3p VSS sky130_fd_pr__res_high_po w=0.35 l=55
xr3n f2n f3n VSS sky130_fd_pr__res_high_po w=0.35 l=55
xc3p VSS f3p VSS VSS sky130_fd_pr__nfet_01v8 w=1.8 l=1.8 ad=0.522 as=0.522 pd=4.18 ps=4.18
xc3n VSS f3n VSS VSS sky130_fd_pr__nfet_01v8 w=1.8 l=1.8 ad=0.522 as=0.522 pd=4.18 ps=4.18
xr4p f3p f4p VSS sky130_fd_pr__res_high_po w=0.35 l=55
xr4n f3n f4n VSS sky130_fd_pr__res_high_po w=0.35 l=55
xc4p VSS f4p VSS VSS sky130_fd_pr__nfet_01v8 w=1.1 l=1.1 ad=0.319 as=0.319 pd=2.78 ps=2.78
xc4n VSS f4n VSS VSS sky130_fd_pr__nfet_01v8 w=1.1 l=1.1 ad=0.319 as=0.319 pd=2.78 ps=2.78

* ---- stage 1: degenerated pair, the reference DAC in its source chain
* Balanced drains need V(f4p) - V(f4n) = V(s1p) - V(s1n), which the DAC's currents set across
* the chain: the reference is an I x R of res_high_po and the V/R bias, whatever the pair's gm.
x1p o1n f4p s1p VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small gate, the low-pass's last C
x1n o1p f4n s1n VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt1p s1p IB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 2.1 uA
xt1n s1n IB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 2.1 uA
* chain s1p - RA - tp - RB - tn - RA - s1n of like units, RA 15 and RB 2: the fine bits see 1/16;
* the unit's length sets the LSB (l=2.1, about 750 ohm: 0.079 mV at tt)
xru0 s1p ca1 VSS sky130_fd_pr__res_high_po w=1.41 l=2.1
xru1 ca1 ca2 VSS sky130_fd_pr__res_high_po w=1.41 l=2.1
xru2 ca2 ca3 VSS sky130_fd_pr__res_high_po w=1.41 l=2.1
xru3 ca3 ca4 VSS sky130_fd_pr__res_high_po w=1.41 l=2.1
xru4 ca4 ca5 VSS sky130_fd_pr__res_high_po w=1.41 l=2.1
xru5 ca5 ca6 VSS sky130_fd_pr__res_high_po w=1.41 l=2.1
xru6 ca6 ca7 VSS sky130_fd_pr__res_high_po w=1.41 l=2.1
xru7 ca7 ca8 VSS sky130_fd_pr__res_high_po w=1.41 l=2.1
xru8 ca8 ca9 VSS sky130_fd_pr__res_high_po w=1.41 l=2.1
xru9 ca9 ca10 VSS sky130_fd_pr__res_high_po w=1.41 l=2.1
xru10 ca10 ca11 VSS sky130_fd_pr__res_high_po w=1.41 l=2.1
xru11 ca11 ca12 VSS sky130_fd_pr__res_high_po w=1.41 l=2.1
xru12 ca12 ca13 VSS sky130_fd_pr__res_high_po w=1.41 l=2.1
xru13 ca13 ca14 VSS sky130_fd_pr__res_high_po w=1.41 l=2.1
xru14 ca14 tp VSS sky130_fd_pr__res_high_po w=1.41 l=2.1
xru15 tp cb1 VSS sky130_fd_pr__res_high_po w=1.41 l=2.1
xru16 cb1 tn VSS sky130_fd_pr__res_high_po w=1.41 l=2.1
xru17 tn cc1 VSS sky130_fd_pr__res_high_po w=1.41 l=2.1
xru18 cc1 cc2 VSS sky130_fd_pr__res_high_po w=1.41 l=2.1
xru19 cc2 cc3 VSS sky130_fd_pr__res_high_po w=1.41 l=2.1
xru20 cc3 cc4 VSS sky130_fd_pr__res_high_po w=1.41 l=2.1
xru21 cc4 cc5 VSS sky130_fd_pr__res_high_po w=1.41 l=2.1
xru22 cc5 cc6 VSS sky130_fd_pr__res_high_po w=1.41 l=2.1
xru23 cc6 cc7 VSS sky130_fd_pr__res_high_po w=1.41 l=2.1
xru24 cc7 cc8 VSS sky130_fd_pr__res_high_po w=1.41 l=2.1
xru25 cc8 cc9 VSS sky130_fd_pr__res_high_po w=1.41 l=2.1
xru26 cc9 cc10 VSS sky130_fd_pr__res_high_po w=1.41 l=2.1
xru27 cc10 cc11 VSS sky130_fd_pr__res_high_po w=1.41 l=2.1
xru28 cc11 cc12 VSS sky130_fd_pr__res_high_po w=1.41 l=2.1
xru29 cc12 cc13 VSS sky130_fd_pr__res_high_po w=1.41 l=2.1
xru30 cc13 cc14 VSS sky130_fd_pr__res_high_po w=1.41 l=2.1
xru31 cc14 s1n VSS sky130_fd_pr__res_high_po w=1.41 l=2.1
* loads: 0.25 V of drop at 3.2 uA (tail and half the DAC)
xrl1p VDD o1p VSS sky130_fd_pr__res_high_po w=0.35 l=85
xrl1n VDD o1n VSS sky130_fd_pr__res_high_po w=0.35 l=85

* ---- reference DAC
* unit current: 5 uA into twenty PMOS, one more PMOS (0.25 uA) into five NMOS units, all alike
xdr dr IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 5 uA
xdp0 dr dr VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdp1 dr dr VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdp2 dr dr VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdp3 dr dr VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdp4 dr dr VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdp5 dr dr VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdp6 dr dr VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdp7 dr dr VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdp8 dr dr VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdp9 dr dr VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdp10 dr dr VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdp11 dr dr VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdp12 dr dr VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdp13 dr dr VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdp14 dr dr VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdp15 dr dr VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdp16 dr dr VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdp17 dr dr VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdp18 dr dr VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdp19 dr dr VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdpo du dr VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdu0 du du VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdu1 du du VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdu2 du du VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdu3 du du VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdu4 du du VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* units of W = 8 um or more (the kit's top width bin, so the weights are geometric), W-scaled:
* fine bits 0 to 3 and coarse bits 4 to 8 are 1, 2, 4, 8 (16) units of 50 nA
xu0 u0 du VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xu1 u1 du VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xu2 u2 du VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
xu3 u3 du VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=2 ad=18.56 as=18.56 pd=128.6 ps=128.6
xu4 u4 du VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xu5 u5 du VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xu6 u6 du VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
xu7 u7 du VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=2 ad=18.56 as=18.56 pd=128.6 ps=128.6
xu8 u8 du VSS VSS sky130_fd_pr__nfet_01v8 w=128 l=2 ad=37.12 as=37.12 pd=256.6 ps=256.6
* half a fine unit, on the N side while ON is high: the held reference sits half a step above the
* floored code, so the search's floor leaves at most half a step (0.04 mV) either way
xuh uh du VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* steering: a set bit sinks its units on the N side, which raises the reference
xsp0 tp n0 u0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsn0 tn b0 u0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsp1 tp n1 u1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsn1 tn b1 u1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsp2 tp n2 u2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsn2 tn b2 u2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsp3 tp n3 u3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsn3 tn b3 u3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsp4 s1p n4 u4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsn4 s1n b4 u4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsp5 s1p n5 u5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsn5 s1n b5 u5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsp6 s1p n6 u6 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsn6 s1n b6 u6 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsp7 s1p n7 u7 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsn7 s1n b7 u7 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsp8 s1p n8 u8 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsn8 s1n b8 u8 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsph tp onb uh VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsnh tn ond uh VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* code inverters: Rk -> nk -> bk
xi0n n0 R0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi0p n0 R0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xj0n b0 n0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xj0p b0 n0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi1n n1 R1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi1p n1 R1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xj1n b1 n1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xj1p b1 n1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi2n n2 R2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi2p n2 R2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xj2n b2 n2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xj2p b2 n2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi3n n3 R3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi3p n3 R3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xj3n b3 n3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xj3p b3 n3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi4n n4 R4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi4p n4 R4 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xj4n b4 n4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xj4p b4 n4 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi5n n5 R5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi5p n5 R5 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xj5n b5 n5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xj5p b5 n5 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi6n n6 R6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi6p n6 R6 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xj6n b6 n6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xj6p b6 n6 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi7n n7 R7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi7p n7 R7 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xj7n b7 n7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xj7p b7 n7 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi8n n8 R8 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi8p n8 R8 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xj8n b8 n8 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xj8p b8 n8 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- stage 2: plain pair, 0.25 V of drop on 50 kohm
x2p o2n o1p cs2 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
x2n o2p o1n cs2 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xt2 cs2 IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA
xrl2p VDD o2p VSS sky130_fd_pr__res_high_po w=0.35 l=55
xrl2n VDD o2n VSS sky130_fd_pr__res_high_po w=0.35 l=55

* ---- stage 3: 0.6 V of drop on 60 kohm, which brings o3 down to the transconductor's input range
x3p o3n o2p cs3 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
x3n o3p o2n cs3 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xt3 cs3 IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 uA
xrl3p VDD o3p VSS sky130_fd_pr__res_high_po w=0.35 l=66
xrl3n VDD o3n VSS sky130_fd_pr__res_high_po w=0.35 l=66

* ---- latch: StrongARM evaluating while CLK is low and CAL high, then an SR latch
xevp1 evx CLK VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xevp2 ev calb evx VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xevn1 ev CLK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xevn2 ev calb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* input pair W x L = 2 um2: its offset enters divided by the gain to o3
xm1 dp o3p tail VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2 dn o3n tail VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt tail ev VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm3 sa_op sa_on dp VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4 sa_on sa_op dn VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm5 sa_op sa_on VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm6 sa_on sa_op VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp1 sa_op ev VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 sa_on ev VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp3 dp ev VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp4 dn ev VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xisp s sa_op VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xisn s sa_op VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xirp r sa_on VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xirn r sa_on VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* NOR latch, cleared to RQ = 0 while CAL is low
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
xo1p qo qi VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xo1n qo qi VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo2p RQ qo VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xo2n RQ qo VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- integrator: degenerated transconductor into a gate capacitor at y, on while ON is high
xga pa o3p sa VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgb pb o3n sb VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrd sa sb VSS sky130_fd_pr__res_high_po w=0.35 l=44 $ about 40 kohm: loop gain 213 or more at DC
xsga sa ond ta VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsgb sb ond tb VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtga ta IB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 2.1 uA
xtgb tb IB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 2.1 uA
* mirrors: y gets i(pa) - i(pb). The N side is a cascode mirror biased by its own stacked diode
* m, so that at balance (y near m) every mirror device works at its diode's Vds: a plain mirror
* put 12 % between the two paths and 0.30 mV between the learned and the held zero.
xpa pa pa VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpb pb pb VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpy y pa VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpm m pb VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnmc m m nm VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnm nm nm VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnyc y m yc VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xny yc nm VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* the integrating capacitor, about 2.0 pF
xcy VSS y VSS VSS sky130_fd_pr__nfet_01v8 w=15.6 l=15.6 ad=4.524 as=4.524 pd=31.78 ps=31.78 $ unity gain 1.4 to 5.1 MHz
* y held at the correction's balance point while ON is low, so the loop starts with no windup
xryn y onb vr VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xryp y ond vr VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ---- balance point vr: a replica of the stack m at 2 uA, kept up while ON is low
xvp0 vr dr VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xvp1 vr dr VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xvp2 vr dr VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xvp3 vr dr VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xvp4 vr dr VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xvp5 vr dr VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xvp6 vr dr VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xvp7 vr dr VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xvq1 vr vr vq VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvq2 vq vq VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcvr VSS vr VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* ---- correction pair at the TIA inputs: y above vr draws at TA_N, which lowers SP - SN
* degenerated so that it steers fully at about 0.25 V; the least width, since its drains load the
* TIA inputs, the splitter's most sensitive nodes (W=1 cost drive B 0.2 mV at ss_hot, 1.25 GHz)
xcn TA_N y cn VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcp TA_P vr cp VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrcn cn ct VSS sky130_fd_pr__res_high_po w=0.35 l=50 $ about 46 kohm a side
xrcp cp ct VSS sky130_fd_pr__res_high_po w=0.35 l=50
xsc ct ond tc VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtc tc IB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 4.2 uA: +/-6.5 mV at SP - SN
.ends restore
