* buffer: resistively loaded CML stage, DC-coupled from the Gilbert loads, driving the next
* divider's input (30 fF a side) and the comparator's cal switches. One common tail and no
* degeneration: a 130 ohm degeneration resistor on split tails held its gain to 0.75, so it went
* (design notes); the pair still takes the Gilbert cell's second harmonic (about 170 mV peak
* differential at tt) and what is left of the product's mean with margin to its 1.6 mA tail.
* Sign: OUTP - OUTN = gain x (GN - GP), which undoes the Gilbert cell's load inversion, so
* OUTP - OUTN follows the product (I_GP - I_GN) with a positive sign.
* Sizes in um (the kit sets scale=1u). Junctions: ad=as=0.29 W, pd=ps=2 (W + 0.29).
.subckt buffer GP GN OUTP OUTN IB VDD VSS
* input pair: LVT, since the Gilbert outputs sit near VDD - 0.35 V; W=24 L=0.35 at 0.8 mA
* gives gm about 12 mS
xm1 OUTP GP S VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58
xm2 OUTN GN S VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58
* common tail, 1.6 mA: four 80 um nfet_01v8 L=1 on IB (50 uA per 10 um), at most about 100 um a
* device
xt1a S IB VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
xt1b S IB VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
xt2a S IB VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
xt2b S IB VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
* loads, about 400 ohm (l=5.4): the drawn follower and Gilbert cell cost the carrier 19 % at ss_hot
* against the schematic, so the margin for the extracted core comes from here, the one stage
* after them that is not drawn: `rf` at ss_hot 1.22 GHz with the extracted blocks gave 195 mVpp at
* 300 ohm and 235 mVpp at 400 ohm (tt 297 and 362). Pole 400 ohm x about 60 fF near 6.6 GHz;
* output common mode VDD - 0.32 V, inside the comparator's input range at 1.62 V
xrlp VDD OUTP VSS sky130_fd_pr__res_high_po w=5.73 l=5.4
xrln VDD OUTN VSS sky130_fd_pr__res_high_po w=5.73 l=5.4
.ends buffer
