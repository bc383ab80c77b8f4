* trimdac: 6-bit binary current-steering trim sink (the ferdub architecture, section 2).
* 63 units in all; bit k's current goes to OP when Dk is 1 and to ON when Dk is 0, so code 63
* puts all 63 units on OP, code 0 all on ON and code 32 sits one unit above mid-scale.
*
* Unit current. A unit near 0.8 uA cannot be an nfet_01v8 L=1 on IB directly (5 uA/um needs
* W = 0.16 um, under the kit's 0.42 um), and narrow devices do not track over corners: at
* W = 0.42 the kit's width-dependent threshold shift moves the current against a wide device by
* -22 % at ss and +13 % at ff (long-L units on IB drift 5 to 7 % too). So the DAC makes its own
* gate NU: MR (nfet_01v8 W=10 L=1 on IB, the bias diode's twin, 50 uA) feeds a pfet_01v8 2:1
* mirror (25 uA) into the diode MD (nfet_01v8 L=1, width wd); the units are nfet_01v8 L=1 on NU,
* bit k of width wu * 2^k, wu = 8 um, each under an nfet_01v8_lvt cascode (gate NC, made by the
* diode MC stacked on MD at the cascodes' own current density), so every unit works at MD's
* drain voltage. Every unit nfet is 8 um wide or more (the kit's top width bin, threshold width
* term within 3 %), so the ratios are geometric and hold over corners:
*   Iu = IBIAS * (10 / 10) * (1 / 2) * wu / wd = 25 uA * 8 / wd(um)  (0.645 uA at wd = 310)
* Span, input-referred: span = 63 * Iu * R, R what the current drops across (port B: RT plus
* the follower's 1/gm, 656 ohm at tt; port A: RF); IBIAS is a band-gap voltage over
* res_high_po, so span = 63 * (wu / wd) * (1 / 2) * Vbg * R / Rbias, a ratio of like resistors.
* Needed: Iu = 25.7 mV / (63 * R) = 0.408 uA * kohm / R, i.e. wd = 490 um * R / kohm
* (port B: wd = 310, the default; port A with RF = 2 kohm: wd = 980).
* Parameter wd (um) sets the unit; MD is ten instances of wd/10 (keep 108 <= wd <= 1000).
* Current: 50 uA (MR) + 25 uA (MD) + 63 Iu (40.6 uA at wd = 310), 116 uA in all.
.subckt trimdac D5 D4 D3 D2 D1 D0 OP ON IB VDD VSS wd=310
* reference: W=10 L=1 on IB, the bias diode's twin (same width bin and threshold term), 50 uA
xmr NR IB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* pfet_01v8 2:1 mirror of W=100 L=1 devices (two in the diode, one out): 25 uA into NC; wide
* for a low Vsg (about 1.15 V at ss, -20 C), so that MR keeps about 0.45 V at 1.62 V
xp1a NR NR VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58
xp1b NR NR VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58
xp2 NC NR VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58
* cascode bias diode: nfet_01v8_lvt L=0.5, width wd/64 (four instances), the density of the
* bit 3 to 5 cascodes (keep wd >= 108 for the kit's least width)
xmc0 NC NC NU VSS sky130_fd_pr__nfet_01v8_lvt w={wd/256} l=0.5 ad={wd/256*0.29} as={wd/256*0.29} pd={2*(wd/256+0.29)} ps={2*(wd/256+0.29)}
xmc1 NC NC NU VSS sky130_fd_pr__nfet_01v8_lvt w={wd/256} l=0.5 ad={wd/256*0.29} as={wd/256*0.29} pd={2*(wd/256+0.29)} ps={2*(wd/256+0.29)}
xmc2 NC NC NU VSS sky130_fd_pr__nfet_01v8_lvt w={wd/256} l=0.5 ad={wd/256*0.29} as={wd/256*0.29} pd={2*(wd/256+0.29)} ps={2*(wd/256+0.29)}
xmc3 NC NC NU VSS sky130_fd_pr__nfet_01v8_lvt w={wd/256} l=0.5 ad={wd/256*0.29} as={wd/256*0.29} pd={2*(wd/256+0.29)} ps={2*(wd/256+0.29)}
* unit gate diode: ten instances of wd/10 at L=1, at the units' own current density
* (0.1 uA/um at wd = 250: weak inversion, so the units need little headroom)
xmd0 NU NU VSS VSS sky130_fd_pr__nfet_01v8 w={wd/10} l=1 ad={wd/10*0.29} as={wd/10*0.29} pd={2*(wd/10+0.29)} ps={2*(wd/10+0.29)}
xmd1 NU NU VSS VSS sky130_fd_pr__nfet_01v8 w={wd/10} l=1 ad={wd/10*0.29} as={wd/10*0.29} pd={2*(wd/10+0.29)} ps={2*(wd/10+0.29)}
xmd2 NU NU VSS VSS sky130_fd_pr__nfet_01v8 w={wd/10} l=1 ad={wd/10*0.29} as={wd/10*0.29} pd={2*(wd/10+0.29)} ps={2*(wd/10+0.29)}
xmd3 NU NU VSS VSS sky130_fd_pr__nfet_01v8 w={wd/10} l=1 ad={wd/10*0.29} as={wd/10*0.29} pd={2*(wd/10+0.29)} ps={2*(wd/10+0.29)}
xmd4 NU NU VSS VSS sky130_fd_pr__nfet_01v8 w={wd/10} l=1 ad={wd/10*0.29} as={wd/10*0.29} pd={2*(wd/10+0.29)} ps={2*(wd/10+0.29)}
xmd5 NU NU VSS VSS sky130_fd_pr__nfet_01v8 w={wd/10} l=1 ad={wd/10*0.29} as={wd/10*0.29} pd={2*(wd/10+0.29)} ps={2*(wd/10+0.29)}
xmd6 NU NU VSS VSS sky130_fd_pr__nfet_01v8 w={wd/10} l=1 ad={wd/10*0.29} as={wd/10*0.29} pd={2*(wd/10+0.29)} ps={2*(wd/10+0.29)}
xmd7 NU NU VSS VSS sky130_fd_pr__nfet_01v8 w={wd/10} l=1 ad={wd/10*0.29} as={wd/10*0.29} pd={2*(wd/10+0.29)} ps={2*(wd/10+0.29)}
xmd8 NU NU VSS VSS sky130_fd_pr__nfet_01v8 w={wd/10} l=1 ad={wd/10*0.29} as={wd/10*0.29} pd={2*(wd/10+0.29)} ps={2*(wd/10+0.29)}
xmd9 NU NU VSS VSS sky130_fd_pr__nfet_01v8 w={wd/10} l=1 ad={wd/10*0.29} as={wd/10*0.29} pd={2*(wd/10+0.29)} ps={2*(wd/10+0.29)}
* units: W-scaled, never m, so each bit draws its own mismatch (bits 4 and 5 as two and four
* 64 um instances, each drawing its own); W x L from 8 to 256 um2: bit 5 about 0.2 unit
* sigma, mid-scale step about 0.3 LSB sigma in weak inversion
xu0 U0 NU VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xu1 U1 NU VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xu2 U2 NU VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xu3 U3 NU VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=1 ad=18.56 as=18.56 pd=128.6 ps=128.6
xu4a U4 NU VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=1 ad=18.56 as=18.56 pd=128.6 ps=128.6
xu4b U4 NU VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=1 ad=18.56 as=18.56 pd=128.6 ps=128.6
xu5a U5 NU VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=1 ad=18.56 as=18.56 pd=128.6 ps=128.6
xu5b U5 NU VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=1 ad=18.56 as=18.56 pd=128.6 ps=128.6
xu5c U5 NU VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=1 ad=18.56 as=18.56 pd=128.6 ps=128.6
xu5d U5 NU VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=1 ad=18.56 as=18.56 pd=128.6 ps=128.6
* cascodes: nfet_01v8_lvt L=0.5 at 1/64 of each unit's width for bits 3 to 5 (the diode MC's
* density; bits 0 to 2 at W=0.5, a few tens of mV less Vgs, 1 % or less of their current), so
* every unit drain sits at NU like MD's; without them, the units' 0.4 to 0.7 V more Vds than
* MD gives 7 to 12 % more current, varying over corners. Narrow, because their drains reach
* OP/ON through the on switches and load the port's RF node (through RI in the follower)
xc0 C0 NC U0 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xc1 C1 NC U1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xc2 C2 NC U2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xc3 C3 NC U3 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc4 C4 NC U4 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc5 C5 NC U5 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* steering pairs: nfet_01v8 L=0.15, W=0.42 (the least) for bits 0 to 3, 1 for bit 4, 2 for bit 5
* (at 0.42 um bit 5's switch drops enough at ss, 1.62 V, -20 C to push its cascode out of
* saturation), gate at VDD (on, triode) or VSS (off); least size, since every switch's
* drain and the on switches' cascode drains load OP/ON, and through RI the port's RF node
xsp0 OP B0 C0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsn0 ON N0 C0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsp1 OP B1 C1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsn1 ON N1 C1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsp2 OP B2 C2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsn2 ON N2 C2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsp3 OP B3 C3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsn3 ON N3 C3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsp4 OP B4 C4 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsn4 ON N4 C4 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp5 OP B5 C5 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsn5 ON N5 C5 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* input inverters: Dk -> Nk (to the ON switch) -> Bk (to the OP switch); minimum-length
* pfet W=1 / nfet W=0.5 drive about 2 fF each in well under 100 ps
xi0p N0 D0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi0n N0 D0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xj0p B0 N0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xj0n B0 N0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi1p N1 D1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi1n N1 D1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xj1p B1 N1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xj1n B1 N1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi2p N2 D2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi2n N2 D2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xj2p B2 N2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xj2n B2 N2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi3p N3 D3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi3n N3 D3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xj3p B3 N3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xj3n B3 N3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi4p N4 D4 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi4n N4 D4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xj4p B4 N4 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xj4n B4 N4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi5p N5 D5 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi5n N5 D5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xj5p B5 N5 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xj5n B5 N5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends trimdac
