* follower: level shift from the splitter outputs SP/SN into the Gilbert cell's lower pair
* (the ferdub architecture, sections 1 and 2; the design review, findings R1, R2 and R8).
*   SP -> follower (source XP) -> RT -> BP,  SN -> follower (source XN) -> RT -> BN
* nfet_01v8_lvt followers with body tied to source (deep n-well in layout), so no body effect:
* shift 0.59 V at tt (0.635 V at ss, 1.62 V, -20 C), gain 0.983 at low frequency and 0.92 at
* 1.22 GHz into the lower pair (30 fF + 10 fF a side), 68 fF a side at SP/SN.
* Trim B's DAC sinks at TB_P / TB_N, which reach BP / BN through RI: no current flows into the
* lower gates, so the DAC's current I drops across RT and the follower's 1/gm (about 130 ohm):
* span B = 63 x Iu x (RT + 1/gm). RT is res_high_po like the host's IBIAS resistor and Iu a ratio
* of IBIAS, so the RT part holds over corners; the 1/gm part (a fifth) follows kT/q over the
* follower current and moves the span by a few percent (24.8 to 26.9 mV over the four corners).
* RI keeps the DAC's output capacitance (about 20 fF) behind 2 kohm, off the RF node.
* Step B: SB_P high pulls BN to VSS through a switch (RT limits the current to a few mA while
* on); BN falls to about 0.2 V and the lower pair carries all of its tail on the
* BP side (the off side below 5 nA in a 0.4 to 0.9 mA stand-in tail). SB_N does the same to BP.
.subckt follower SP SN BP BN SB_P SB_N TB_P TB_N IB VDD VSS
* followers: two nfet_01v8_lvt W=80 L=0.35 a side (160 um in all: Vgs about 0.58 V at 400 uA
* and tt, near weak inversion for a low shift; W x L = 56 um2 each, 1.0 mV sigma for the pair).
* Each W=80 device is eight 10 um fingers in layout with shared source and drain stripes:
* ad = as = W*0.15, pd = ps = W + 8*0.6 (the stripes' ends), not a single finger's 2*(W+0.29)
xfp1 VDD SP XP XP sky130_fd_pr__nfet_01v8_lvt w=80 l=0.35 ad=12 as=12 pd=84.8 ps=84.8
xfp2 VDD SP XP XP sky130_fd_pr__nfet_01v8_lvt w=80 l=0.35 ad=12 as=12 pd=84.8 ps=84.8
xfn1 VDD SN XN XN sky130_fd_pr__nfet_01v8_lvt w=80 l=0.35 ad=12 as=12 pd=84.8 ps=84.8
xfn2 VDD SN XN XN sky130_fd_pr__nfet_01v8_lvt w=80 l=0.35 ad=12 as=12 pd=84.8 ps=84.8
* sinks: nfet_01v8 W=80 L=1 on IB, 400 uA a side (0.8 mA for both followers); Vds about 1 V;
* eight 10 um fingers like the followers (their drain capacitance loads the follower sources)
xkp XP IB VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=1 ad=12 as=12 pd=84.8 ps=84.8
xkn XN IB VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=1 ad=12 as=12 pd=84.8 ps=84.8
* RT: res_high_po w=2.85 l=1.5, about 300 ohm at tt (heads included; they keep the corner factor
* but lack the body's temperature coefficient: about 1 % of span). With the lower gate and the drawn
* block's wiring its pole sits near 4 GHz. It was 526 ohm (l=3.36): with the drawn follower and
* Gilbert cell extracted, drive B at ss_hot 1.25 GHz was 231.5 mV against 250 (the source XP
* already 16 % down on SP, the RT pole 10 % more); at 350 ohm 247.8 mV, at 300 ohm 252.2 mV (rf,
* extracted follower and Gilbert cell, schematic splitter). Trim B's unit is raised to keep
* the span (wd = 207, cells/ferdub.spice): span B 24.8 to 26.9 mV over the corners (dac)
xrtp XP BP VSS sky130_fd_pr__res_high_po w=2.85 l=1.5
xrtn XN BN VSS sky130_fd_pr__res_high_po w=2.85 l=1.5
* RI: res_high_po w=0.35 l=1, about 2 kohm, from each lower gate to the DAC's sink node; the
* DAC's current (at most about 61 uA at wd = 207) drops 125 mV across it, which its cascodes can
* spare
xrip BP TB_P VSS sky130_fd_pr__res_high_po w=0.35 l=1
xrin BN TB_N VSS sky130_fd_pr__res_high_po w=0.35 l=1
* step switches: nfet_01v8 W=8 L=0.15, about 75 ohm at 1.62 V, against RT's 300 ohm: the pulled
* gate sits far below the pair's common source at every corner (margins: the stepped-off device
* carries 72 ppm of the pair's current at ss_hot, 0.2 to 7 ppm elsewhere; W=4 left 3600 ppm at
* ss_hot once RT came down, against the 1000 ppm that design review R8 allows); no larger, since
* its drain loads the RF node while off
xsbn BN GBN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsbp BP GBP VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* SB_P and SB_N each through two inverters: pfet W=1 / nfet W=0.5 into pfet W=3 / nfet W=1.5,
* which drives the switch gate (about 12 fF) in well under 100 ps
xi1p SBPN SB_P VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi1n SBPN SB_P VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi2p GBN SBPN VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xi2n GBN SBPN VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xi3p SBNN SB_N VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi3n SBNN SB_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi4p GBP SBNN VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xi4n GBP SBNN VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends follower
