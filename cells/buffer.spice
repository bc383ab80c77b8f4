* buffer: resistively loaded CML stage, DC-coupled from the Gilbert loads, driving the next
* divider's input (30 fF a side) and the comparator's cal switches. Linear for the second
* harmonic plus what is left of the product's mean: split tails with a degeneration resistor.
* Sign: OUTP - OUTN = gain x (GN - GP), which undoes the Gilbert cell's load inversion, so
* OUTP - OUTN follows the product (I_GP - I_GN) with a positive sign.
* Sizes in um (the kit sets scale=1u). Junctions: ad=as=0.29 W, pd=ps=2 (W + 0.29).
.subckt buffer GP GN OUTP OUTN IB VDD VSS
* input pair: LVT, since the Gilbert outputs sit near VDD - 0.35 V; W=24 L=0.35 at 0.8 mA
* gives gm about 12 mS
xm1 OUTP GP S VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58
xm2 OUTN GN S VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58
* degeneration, about 130 ohm: Gm = 2/(Rd + 2/gm) near 7 mS, linear over +/-0.2 V in
* split tails, 0.8 mA each: nfet_01v8 L=1 on IB, 50 uA per 10 um
xt1a S IB VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
xt1b S IB VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
xt2a S IB VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
xt2b S IB VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
* loads, about 215 ohm: gain Gm x RL near 1.5, pole 200 ohm x 60 fF = 13 GHz
xrlp VDD OUTP VSS sky130_fd_pr__res_high_po w=5.73 l=4.0
xrln VDD OUTN VSS sky130_fd_pr__res_high_po w=5.73 l=4.0
.ends buffer
