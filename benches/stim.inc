* Calibration stimulus of ferdub, shared by the top bench and the calibration command benches
* (tools/calbench.py), so that they drive the same circuit the same way (bench parts, not the IP).
* The deck that includes it sets .param ten (enable's rise) and includes tone.inc (IN and REF).
* calibration clock and enable from the host, with real edges through real impedances
vclk clks 0 pulse(0 {vdd} 0 200p 200p {0.5/fclk-200p} {1/fclk})
rclk clks clk 50
ven ens 0 pwl(0 0 {ten} 0 {ten+1n} {vdd})
ren ens en 1k
* ferdub, its supply through an ammeter, IBIAS from the host, the next divider's 30 fF a side
vmeas vdd vddf 0
xdut in ref clk en ibias outp outn done sat vddf 0 ferdub
cl1 outp 0 {cload}
cl2 outn 0 {cload}
