* -------------------------------------------------------------------------------------------------
* trimdac  6-bit binary current-steering trim sink
* -------------------------------------------------------------------------------------------------
.subckt trimdac D5 D4 D3 D2 D1 D0 OP ON IB VDD VSS nd=39 wu=0.5 lu=16
* Iu = 25 uA / nd: the diode is nd unit cells of W=wu L=lu. Code 32 sits one unit above mid-scale.

* ---- reference: 50 uA from IB, halved by a pfet mirror
* MR: W=10 L=1 on IB, the bias diode's twin (same width bin and threshold term)
xmr NR IB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* W=100 L=1 pfets, two in the diode: 25 uA into NU; wide for a low Vsg (about 1.15 V at ss,
* -20 C), so that MR keeps about 0.45 V at 1.62 V
xp1a NR NR VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58
xp1b NR NR VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58
xp2 NU NR VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58
* W=25: 6.25 uA into the cascode bias NC
xp3 NC NR VDD VDD sky130_fd_pr__pfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58

* ---- cascode bias: unit drains at about 0.3 V
* The switches' gates sit at VDD, so at ss and 1.62 V they cannot pass more than about 0.65 V
* to the cascodes' drains (TB_P/TB_N also fall to 0.65 V at the end codes). Unit drains at the
* diode's 0.6 V left the cascodes in triode there, and the bits' currents then followed their
* switches and cascodes (the MSB carry 1.30 LSB at ss_cold). NC is an I x R of like resistors
* above a cascode diode, so X and every unit drain sit at 6.25 uA x Ry, about 0.3 V.
xmb NC NC NCB VSS sky130_fd_pr__nfet_01v8_lvt w={nd/32} l=0.5 ad={nd/32*0.29} as={nd/32*0.29} pd={2*(nd/32+0.29)} ps={2*(nd/32+0.29)}
xry NCB VSS VSS sky130_fd_pr__res_high_po w=0.35 l=48

* ---- unit gate: MD under its own cascode MC, at the units' density and drain voltage
* MC: four of nd/32, the density of MB and of the bits' cascode fingers (4 Iu per square)
xmc0 NU NC X VSS sky130_fd_pr__nfet_01v8_lvt w={nd/32} l=0.5 ad={nd/32*0.29} as={nd/32*0.29} pd={2*(nd/32+0.29)} ps={2*(nd/32+0.29)}
xmc1 NU NC X VSS sky130_fd_pr__nfet_01v8_lvt w={nd/32} l=0.5 ad={nd/32*0.29} as={nd/32*0.29} pd={2*(nd/32+0.29)} ps={2*(nd/32+0.29)}
xmc2 NU NC X VSS sky130_fd_pr__nfet_01v8_lvt w={nd/32} l=0.5 ad={nd/32*0.29} as={nd/32*0.29} pd={2*(nd/32+0.29)} ps={2*(nd/32+0.29)}
xmc3 NU NC X VSS sky130_fd_pr__nfet_01v8_lvt w={nd/32} l=0.5 ad={nd/32*0.29} as={nd/32*0.29} pd={2*(nd/32+0.29)} ps={2*(nd/32+0.29)}
* MD: nd unit cells, the units' own device at their drain voltage
xmd X NU VSS VSS sky130_fd_pr__nfet_01v8 w={wu} l={lu} ad={wu*0.29} as={wu*0.29} pd={2*(wu+0.29)} ps={2*(wu+0.29)} m={nd} mult={nd}

* ---- units: one cell arrayed 2^k times for bit k
* Every unit is the same device (width-scaled bits made each carry heavier than its LSB at ss),
* long and narrow so that it works near strong inversion, where its current follows the kit's
* threshold mismatch least (sigma of a unit's current: W=8 L=1 at 0.25 uA 3.1 to 3.5 %, W=0.5 L=16
* 1.0 to 1.6 %; W=2 L=16 at 0.97 uA 0.5 to 0.6 %). The instance sets the unit (wu, lu). mult
* equals m so that the kit divides each bit's mismatch by sqrt(W L m), as for 2^k separate cells.
xu0 U0 NU VSS VSS sky130_fd_pr__nfet_01v8 w={wu} l={lu} ad={wu*0.29} as={wu*0.29} pd={2*(wu+0.29)} ps={2*(wu+0.29)}
xu1 U1 NU VSS VSS sky130_fd_pr__nfet_01v8 w={wu} l={lu} ad={wu*0.29} as={wu*0.29} pd={2*(wu+0.29)} ps={2*(wu+0.29)} m=2 mult=2
xu2 U2 NU VSS VSS sky130_fd_pr__nfet_01v8 w={wu} l={lu} ad={wu*0.29} as={wu*0.29} pd={2*(wu+0.29)} ps={2*(wu+0.29)} m=4 mult=4
xu3 U3 NU VSS VSS sky130_fd_pr__nfet_01v8 w={wu} l={lu} ad={wu*0.29} as={wu*0.29} pd={2*(wu+0.29)} ps={2*(wu+0.29)} m=8 mult=8
xu4 U4 NU VSS VSS sky130_fd_pr__nfet_01v8 w={wu} l={lu} ad={wu*0.29} as={wu*0.29} pd={2*(wu+0.29)} ps={2*(wu+0.29)} m=16 mult=16
xu5 U5 NU VSS VSS sky130_fd_pr__nfet_01v8 w={wu} l={lu} ad={wu*0.29} as={wu*0.29} pd={2*(wu+0.29)} ps={2*(wu+0.29)} m=32 mult=32

* ---- cascodes: nfet_01v8_lvt fingers of W=0.5, 4 Iu per square
* Equal fingers at equal density put every unit drain at X. Bits 0 and 1 carry 1 and 2 Iu, so
* their fingers are longer instead of narrower (0.5 is near the least width). Narrow, because
* their drains reach OP/ON through the on switches and load the port's RF node.
xc0 C0 NC U0 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xc1 C1 NC U1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xc2 C2 NC U2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xc3 C3 NC U3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=2 mult=2
xc4 C4 NC U4 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4
xc5 C5 NC U5 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=8 mult=8

* ---- steering pairs: nfet_01v8 L=0.15, gate at VDD (on) or VSS (off)
* W=0.42 (the least) for bits 0 to 3, 1 for bit 4, 2 for bit 5: at 0.42 um bit 5's switch drops
* enough at ss, 1.62 V, -20 C to push its cascode out of saturation. Least size otherwise, since
* every switch's drain loads OP/ON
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

* ---- input inverters: Dk -> Nk (ON switch) -> Bk (OP switch)
* pfet W=1 / nfet W=0.5 at least length drive about 2 fF each in well under 100 ps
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
