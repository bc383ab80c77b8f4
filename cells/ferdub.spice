* ferdub: the analog top that the benches include (not a sign-off cell; the leaf blocks are).
*
* ferdub_core holds every analog block on transistors, with the controller's lines as ports, so
* that DC benches can force codes and steps. ferdub adds the calibration controller, co-simulated
* in Icarus through d_cosim (cells/ctl.spice), and is what the whole-circuit benches run.
*
* Signal path (the ferdub architecture, section 1): IN and REF -> splitter (hold switch,
* Cherry-Hooper) -> SP/SN -> port A (Gilbert quad, through its iso switches) and -> followers ->
* RT -> BP/BN -> port B (lower pair); Gilbert loads GP/GN -> CML buffer -> OUTP/OUTN -> next
* divider; OUTP/OUTN -> comparator (during calibration) -> CMP -> controller.
*
* Calibration polarity. In a plain pass the SAR clears a trial bit when CMP is 1 (OUTP > OUTN), so
* a higher code must raise OUTP - OUTN there:
* - pass A+ (port B stepped positive, SB_P): OUTP - OUTN rises with port A (QP - QN). Trim A's OP
*   sinks at the splitter's P-side TIA input (TA_P), which raises SP: OP -> TA_P.
* - pass B+ (port A stepped positive, SA_P): OUTP - OUTN rises with port B (BP - BN). Trim B's
*   sink lowers the node it draws from through RT, so a higher code must draw from the N side:
*   OP -> TB_N, ON -> TB_P.
* The minus passes reverse the step and the SAR inverts the comparator's sense.
*
* Estimated wire loads of the runs between blocks: the drawn follower, Gilbert cell and splitter
* are extracted block by block, and no wiring between blocks is drawn yet, so these stay:
* about 0.1 fF/um of metal 1-2 over substrate, from a floor plan with the splitter, followers and
* quad within 60 um of each other and the buffer 40 um away.
.subckt ferdub_core IN REF IBIAS OUTP OUTN HOLD CAL SA_P SA_N SB_P SB_N
+ CA5 CA4 CA3 CA2 CA1 CA0 CB5 CB4 CB3 CB2 CB1 CB0 CR8 CR7 CR6 CR5 CR4 CR3 CR2 CR1 CR0 ON CLK CMP RQ
+ VDD VSS
xbias IBIAS NB VDD VSS bias
xspl IN REF HOLD SP SN NB TA_P TA_N TA_P TA_N VDD VSS splitter
xfol SP SN BP BN SB_P SB_N TB_P TB_N NB VDD VSS follower
xgil SP SN BP BN GP GN SA_P SA_N NB VDD VSS gilbert
xsrv GP GN OUTP OUTN CAL NB VDD VSS servo
xbuf GP GN OUTP OUTN NB VDD VSS buffer
* trim A: 0.25 uA units at the TIA inputs, W=0.5 L=20 so that each works near strong inversion
* (1.0 to 1.6 % of a unit, sigma); nd trimmed on dac for spans of 24.8 to 26.1 mV
xda CA5 CA4 CA3 CA2 CA1 CA0 TA_P TA_N NB VDD VSS trimdac nd=100 wu=0.5 lu=20
* trim B: 0.96 uA units for RT = 300 ohm (cells/follower.spice), W=2 L=16 for the same reason
* (0.5 to 0.6 %); nd trimmed on dac for spans of 25.2 to 27.0 mV
xdb CB5 CB4 CB3 CB2 CB1 CB0 TB_N TB_P NB VDD VSS trimdac nd=26 wu=2 lu=16
xcmp OUTP OUTN CLK CAL CMP VDD VSS comparator
xres SP SN TA_P TA_N CAL ON CLK CR8 CR7 CR6 CR5 CR4 CR3 CR2 CR1 CR0 RQ NB VDD VSS restore
* wire estimates: SP/SN run 60 um to the quad and the followers; BP/BN 30 um; GP/GN 30 um to the
* buffer; OUTP/OUTN 80 um to the output pins and the comparator; NB 200 um across the core
cwsp SP VSS 6f
cwsn SN VSS 6f
cwbp BP VSS 3f
cwbn BN VSS 3f
cwgp GP VSS 3f
cwgn GN VSS 3f
cwop OUTP VSS 8f
cwon OUTN VSS 8f
cwnb NB VSS 20f
* the restore's taps inside the splitter's outline: its first low-pass resistors start at the SP/SN
* pins and its correction pair sits at the TIA inputs, 5 um each; 30 um and 20 um runs (3 and 2 fF)
* took drive B at ss_hot, 1.25 GHz, under the 250 mV row (design notes)
cwrsp SP VSS 0.5f
cwrsn SN VSS 0.5f
cwtap TA_P VSS 0.5f
cwtan TA_N VSS 0.5f
.ends ferdub_core

.include ctl.spice

.subckt ferdub IN REF CLK EN IBIAS OUTP OUTN DONE SAT VDD VSS
* DONE is also the restore's ON: its correction runs from the end of a calibration until EN falls
xcore IN REF IBIAS OUTP OUTN HOLD CAL SA_P SA_N SB_P SB_N CA5 CA4 CA3 CA2 CA1 CA0 CB5 CB4 CB3 CB2 CB1 CB0 CR8 CR7 CR6 CR5 CR4 CR3 CR2 CR1 CR0 DONE CLK CMP RQ VDD VSS ferdub_core
xctl CLK EN CMP RQ HOLD CAL SA_P SA_N SB_P SB_N CA5 CA4 CA3 CA2 CA1 CA0 CB5 CB4 CB3 CB2 CB1 CB0
+ CR8 CR7 CR6 CR5 CR4 CR3 CR2 CR1 CR0 DONE SAT VDD VSS ctl
.ends ferdub
