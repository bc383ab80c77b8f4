* bias: the one NMOS gate voltage of ferdub (the ferdub architecture, section 2).
* IBIAS is the host's V/R current (50 uA typical, following 1/R of res_high_po). A diode
* nfet_01v8 W=10 L=1 turns it into NB; every tail, sink and DAC unit is an nfet_01v8 L=1 with
* its gate on NB, carrying 50 uA per 10 um of W. No self-biased loop, so no start-up state.
.subckt bias IBIAS NB VDD VSS
* diode: W=10 L=1 sets 5 uA/um at L=1 for every mirror in the core; L=1 for matching and low
* channel-length modulation
xd NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* isolation: about 0.5 kohm from the host's mirror node to the diode, so that the host's mirror
* capacitance and its noise see the NB decoupling below as a low-pass; no DC current flows in the
* gate lines, so NB is the diode's own voltage (IBIAS sits about 25 mV above it)
xri IBIAS NB VSS sky130_fd_pr__res_high_po w=2.85 l=3
* decoupling: nfet_01v8 gate capacitor on NB (source, drain, body at VSS), W x L = 100 um2, about
* 0.8 pF: many tails hang on NB, and their drain edges (DAC steering, CML switching) kick it
* through Cgd; against the diode's 1/gm (about 2.5 kohm) it gives a 2 ns time constant, well
* inside the 20 ns settling half of a calibration cycle
xc VSS NB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends bias
