* Host side of ferdub, shared by the benches (bench parts, not the IP).
* The host gives ferdub its supply and IBIAS, a V/R current: a 1.2 V band-gap voltage across a kit
* res_high_po resistor, mirrored into IBIAS by the host. IBIAS therefore follows 1/R of res_high_po
* over corners and temperature, so every I x R inside ferdub (swings, trim spans) holds.
vdd vdd 0 {vdd}
vbg bg 0 1.2
xrbg bg bgs 0 sky130_fd_pr__res_high_po w=1 l=73
vbgs bgs 0 0
fibias vdd ibias vbgs 1
