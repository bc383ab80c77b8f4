# ferdub design notes

Each design failure met while building ferdub: symptom, cause, fix. Figures name the run that
made them and whether it was the schematic (no layout is drawn yet).

## Gilbert cell: no carrier at the output
- Symptom: the first scratch run of the Gilbert cell with ideal drives gave 0.2 mVpp of second
  harmonic and both loads near VDD.
- Cause: the PMOS iso switches were written with drain and gate swapped (`d g s b` order), so the
  quad gates floated at VSS.
- Fix: terminal order checked against the kit's `d g s b`; the quad gates now sit at SP/SN's
  1.58 V (operating point at tt).

## Gilbert cell and buffer: 125 mVpp where 300 were planned
- Symptom: scratch run at tt with ideal drives of 330 mV (port A) and 340 mV (port B): the
  Gilbert loads gave 166 mVpp of second harmonic, the buffer 125 mVpp (gain 0.75); the lower
  pair's sources sat at 0.15 V.
- Cause: the lower pair (W=24, L=0.5) needed 0.85 V of Vgs at 0.8 mA a side, which starved its
  split tails; the buffer's degeneration (130 ohm) cut its gain below 1.
- Fix: lower pair W=48, L=0.35 with each body tied to its source (deep n-well pockets in the
  layout), quad bodies tied to their sources too; Gilbert loads 290 -> 400 ohm; buffer without
  degeneration, loads 215 -> 300 ohm. Same scratch run: 314 mVpp at 2.44 GHz, 391 at 1.6 GHz,
  308 at 2.5 GHz, output DC 0.9 mV.

## Lower pair at ss_cold (open)
- Symptom: scratch run at ss, 1.62 V, -20 C with the lower gates at 0.83 V: the split tails' node
  falls to 63 mV at the drive's troughs (design review R2 asks Vdsat + 50 mV).
- Cause: two LVT gate-source drops (follower, lower pair) below a splitter common mode of
  VDD - 0.22 V leave little for the tail.
- Fix: not yet; see the pending list. Options: a smaller follower shift, a wider lower pair.

## Splitter too slow and too distorting for the real port load (first cut)
- Symptom: `rf` at tt, 1.22 GHz, codes 32 (schematic): drive 167 mV at the quad gates and 159 mV
  at the lower gates (limit 250 mV), port HD2 -32 dBc; `top` at tt gave 2.0 dB of suppression
  after calibration with no mismatch at all.
- Cause: the first splitter was sized for 60 fF a side; the ports load SP/SN with about 150 fF
  (an AC admittance run: 95 fF from the iso switch and quad, 55 fF from the followers). With the
  tone running, the splitter rectified it into 28.7 mV of differential DC at both ports.
- Fix: quad cut to W=16 L=0.35 and iso switches to 8 um (60 fF); the splitter reworked (pair
  gates shifted up 0.2 V so the split tails keep their headroom, common-mode neutralising
  capacitors at the stage-1 sources, PMOS current sources carrying the DC of stage 1 and the
  outputs). See the following notes for what the rework still left.

## Hold switch rectifies the tone into an offset calibration cannot see
- Symptom: with the reworked splitter, `top` at tt (no mismatch) gave 27 dB after calibration;
  SP - SN moved by 2.7 mV of DC when the tone ran (tt) and by 19.9 mV at ss_cold. Calibration runs
  with the input held at REF, so it nulls the offset without the tone and misses this shift.
- Cause: the series hold switch (LVT NMOS and PMOS in parallel, bodies to sources) carries the
  gate network's current while its Ron swings with IN's 0.2 V. Scratch runs of the `rf` deck with
  the switch replaced by 60-ohm resistors: shift -0.33 mV, suppression at codes 32 from 24 to
  34 dB. Scaling the switch up trades the shift for leakage in HOLD (2x: 0.91 mV, 12.6 mV of
  tone at the held gate; 4x: 0.46 mV, 20.2 mV).
- Fix: the hold is now a T-network of kit resistors (about 59 ohm a section) with the two LVT
  shunts to REF; the REF side has the same network with its shunts held off. Shift at tt
  -0.06 mV, at ss_cold -1.2 mV; drive at ss_cold 307 mV (260 with the switch). The price: about
  22 mV of tone reaches the held gate at tt (the switched T let 7.7 mV through), which the `hold`
  bench and design review R7 judge.

## Up-shift sources: the largest raw offset
- Symptom: tt, 10 mismatch samples of `top`: trim A codes 3 to 56 (sigma 18.6 LSB, about 15 mV
  at port A) and SAT in one sample; suppression after calibration 28.8 to 34.6 dB.
- Cause: the 0.2 V up-shift of the pair gates is 10 uA through 20 kohm from a PMOS source on each
  side; the two sources (W=10 L=1, weak inversion, Vth sigma 1.85 mV) mismatched by about 8 %, so
  about 15 mV at the input. A sink's mismatch only flows out through the input network's 220 ohm.
- Fix: the sources and their diode at W=8 L=16 (strong inversion), the resistors at w=1.41. Next
  `resid` run at tt: raw port-A offset sigma 9.5 mV, codes 10 to 49.

## Stage-1 PMOS loads: the next largest raw offset
- Symptom: raw port-A offset sigma 9.5 mV after the up-shift fix.
- Cause: the stage-1 PMOS loads (W=35 L=0.5, Vth sigma 1.4 mV) feed their mismatch straight into
  the TIA inputs, about 11 mV at SP - SN by Pelgrom's estimate.
- Fix: W=70 L=1 from their own L=1 diode (same W/L, so the same bias). `resid` at tt, 10 samples:
  raw sigma 3.3 mV (A) and 2.6 mV (B), codes 27 to 41 and 25 to 38. W=140 L=2 was tried first:
  60 fF more on each TIA input cut the drive at tt from 320 to 244 mV.

## Calibration nulls a DC offset that the carrier does not see (open)
- Symptom: tt, 10 mismatch samples after the load fix: suppression after calibration 25.2 to
  35.0 dB, three samples under 30. Sample 7: 31.6 dB before calibration, 25.3 dB after it (codes
  32 and 38); forced codes in a scratch copy of that sample put the best carrier near codes
  (29, 32) or (30, 30), about 9 codes of port offset away from the DC null.
- Cause: in sample 7 the tone shifts SP - SN by 2.95 mV of DC (1.0 mV already at the TIA inputs,
  under 0.5 mV before them); at 1.22 GHz the RF loop gain is under one, so the TIA pair runs with
  about 0.25 V of differential swing at its inputs and its mismatch makes its compression uneven.
  The same shift reaches both ports, so the leaks add.
- Tried: a degenerated TIA pair (200 ohm): drive fell to 233 mV at tt and 184 mV at ss_hot, under
  the 250 mV row; reverted. A harder-switching quad (W=32) and a full dummy of the DC-cancel path
  on GP: no change at the calibrated codes of sample 7.

## DC-cancel sink turns bias ripple into a fundamental
- Symptom: sample 7 with CAL held high through the RF run (sink off): 41 dB at the best codes
  against 35 dB with the sink on.
- Cause: the sink is the one single-ended current in the core; the shared bias line NB carries
  0.5 mV of ripple at the fundamental (every tail's gate-drain coupling), which the sink's 4 mS
  turns into about 2 uA into GN, about 1.2 mV of fundamental at the output.
- Fix: the sink's gate through its own RC low-pass (19 kohm, 0.85 pF of LVT gate, tau 17 ns).

## TIA pair with more current: the fix for the calibration error
- Symptom: as in "Calibration nulls a DC offset that the carrier does not see"; solving the two
  measured leakage phasors of sample 2 put its best carrier at codes (28.5, 38.5) against the
  calibration's (32, 38): port A's calibration off by about 3.5 codes.
- Cause: the TIA pair (W=48, 0.9 mA) had too little gm for its load at 1.22 GHz: its inputs
  swung 0.25 V differential and its compression, uneven under mismatch, rectified the tone.
- Fix: TIA pair W=72 on three 90 um tails (1.35 mA), and the output pull-ups from W=67.5 to
  W=100 so the extra current does not cross RL (W=124 put the common mode at 1.647 V and the
  drive at 252 mV; W=90 at 1.564 V and 402 mV). `top` at tt, 10 samples: 32.9 to 54.9 dB after
  calibration, nominal 42.8 dB; 6.69 mA. The splitter's output common mode is a difference of
  currents across RL and moves the gain with it; see the corner rows.

## Hold leakage and the running-tone calibration (open)
- Symptom: `hold` in the whole sign-off run: codes with the tone running through calibration
  differ from codes with it held by 2 at tt and 14 at ss_cold (the project's row allows 1).
- Cause: the resistive hold network (previous note) lets about 22 mV of tone reach the held gate
  at tt (7.7 mV with the switched T-network), more at ss_cold, where the LVT shunts' Ron rises;
  the comparator's RC filter takes only 26 dB off it and the StrongARM samples the rest at fixed
  phases. Part of the leak is the shunts' current moving REF through its source resistance.
- Fix: not yet. Stronger or more shunts load the signal path (drive_b has 2 mV of margin at
  ss_hot); a series element that isolates without rectifying (a bootstrapped switch, or a hold
  at a node of small swing) is the next thing to try.

## DC-cancel sink cannot follow the corners
- Symptom: output_crosses_zero: 0.07 at tt, -0.33 at ss_hot, +0.33 at ss_cold, +0.40 at ff_cold
  (`rf`, 1.22 GHz, schematic), and 0.50 to 0.58 at 0.8 GHz at every corner.
- Cause: the product's mean follows the drive (289 to 433 mV at 1.22 GHz over the corners) and
  the Gilbert current; the sink follows IBIAS alone. The spread (0.73 of the second harmonic) is
  wider than the row's window, so no fixed ratio fits. Without any correction the mean is 1.18 to
  1.48 times the carrier's amplitude at the output (scratch runs of the `rf` stimulus with ideal
  sinks in place of the block, 0.8 and 1.25 GHz, all four corners).
- Fix: the servo block (cells/servo.spice): a differential DC servo on the Gilbert loads. The
  output's DC through 50 kohm sense resistors into a two-stage amplifier and a correction pair on
  GP/GN. `rf`, codes 32, 64 periods, schematic: dc_ratio 0.017 to 0.059 at 0.8, 1.0, 1.22 and
  1.25 GHz at all four corners (worst 0.8 GHz, ss_hot). `servostab`: 64 to 80 degrees of phase margin. The notes
  below are the failures on the way.

## DC servo: a correction pair with free gates loads the Gilbert loads
- Symptom: first servo (correction pair W=8 L=0.15 with its gates on the 40 kohm loads of the
  second stage): `rf` at tt, 1.22 GHz, run for 100 periods: 297.9 mVpp of second harmonic against
  341.7 with the fixed sink on the same run length (-13 %); 214 against 237 at ss_hot.
- Cause: two loads on GP/GN at the carrier. GN's swing reaches the pair's gate through its
  gate-drain capacitance; a gate behind 40 kohm follows it, and the pair's gm turns that into a
  current in phase with GN: a conductance of gm times Cgd over the gate's capacitance, about 8 %
  of the 400-ohm load. And the drain resistance of an L=0.15 device at 0.3 mA, about 4 kohm a side
  (scratch AC runs of the differential impedance at GP/GN, tt: 559 ohm at 2.44 GHz against 656
  with ideal sinks).
- Fix: the pair's gates held still by about 0.15 pF each, driven by a second stage with 5.5 kohm
  loads (pole near 190 MHz, not 8 MHz as the same capacitor on 40 kohm gave); the pair at L=0.4
  (634 ohm in the same AC run). Putting the loop's dominant pole on the pair's gates instead
  (2 uA into 3 pF) made the loop slew-limited: the output's DC fell by only 0.06 of the carrier's
  amplitude every 7 ns.

## DC servo: the correction tail starved at ss
- Symptom: with the second stage's loads dropping 0.47 V, the correction pair's common source sat
  at 0.18 V at ss_hot and ss_cold (operating point, no tone, schematic), so its 0.7 mA tail left
  saturation.
- Cause: the LVT pair at 0.35 mA needs about 1 V of gate-source voltage at ss.
- Fix: second-stage loads of 5.5 kohm (0.3 V of drop): the common source now sits at 0.39 V or
  more at ss.

## DC servo: a steered pair slows the loop at 0.8 GHz
- Symptom: `rf` at ss_hot, 0.8 GHz (56 periods, schematic): dc_ratio 0.129 at the end, still
  falling with a 20 ns time constant, against 8 ns at 1.22 GHz.
- Cause: at 0.8 GHz the mean needs about 0.5 mA of the pair's 0.7 mA difference; the pair and the
  second stage near full steering have little gm, so the loop gain falls.
- Fix: the pair drawn 2:1 (W=12 on GN, W=6 on GP), so that at equal gates it already pulls about a
  third of its tail more from GN; dc_ratio 0.074 there after 56 periods (0.059 after the 64 that
  the bench now runs). Equal W=16 devices settled too (0.056 after 56)
  but cost 2 % of the second harmonic.

## DC servo: holding the running correction would overload the trims
- Symptom: analysis, before a run: the plan held the servo's correction while CAL is high.
- Cause: calibration holds the input at REF, which takes the tone off the ports, so the mean the
  correction cancels is gone: a held correction stands as an output offset of about 200 mV at tt
  (the mean at 1.22 GHz, `rf`, schematic). The ports' DC gain to the output is about 1.8 (`resid`,
  tt, schematic), so that is about 110 mV at a port against the trims' +/-24 mV: every pass would
  end at a rail. The chopped calibration cancels an output-side offset only while each pass's
  null stays inside the trim's range.
- Fix: while CAL is high the sense switches open (stage 1's gates keep their charge, so the
  stages hold their state) and the correction pair's tail is switched off (the correction is a
  constant zero). `resid` at tt gives the same codes, gains and residuals as with the fixed sink,
  which was off in CAL too.

## The top bench measured the suppression before the ports had settled
- Symptom: with the tone gated on 5 periods before each spectrum window, `top` at tt gave 42.8 dB
  after calibration and 35.8 dB before it; with the tone running 64 periods before each window
  (needed for the DC servo to settle), 39.3 and 31.0 dB, and the fixed sink in the same bench
  gives 38.8 and 31.0 dB (schematic, nominal). At ss_hot: 29.9 dB after calibration with the
  servo, 29.0 dB with the fixed sink, in the same bench.
- Cause: not the servo. After the tone starts, each port's DC moves by about 1.6 mV over 60 ns
  (port A from -1.27 to +0.31 mV, port B from -0.73 to +0.82 mV after calibration, top at tt): the
  tone's own DC shift at the ports (design review S1) builds up with a time constant of tens of
  ns, and a window 5 periods after the gate saw it half-formed. The suppression is still falling
  slowly at the end of the 64 periods (39.2 dB in the last window, 43.7 dB 40 periods earlier).
- Fix: not in the servo. The benches now run the tone long enough for the servo; the ports' slow
  DC shift is the splitter's and followers', left open (pending list).

## rf bench: the port HD2 figures move with the run length
- Symptom: `rf` at tt, 1.22 GHz, fixed sink: port HD2 -52.6 / -53.9 dBc after 14 periods, -49.6 /
  -50.7 dBc after 100 (schematic); the servo's longer run shows the later figures.
- Cause: the same slow settling of the ports with the tone on as in the previous note.
- Fix: none in the servo; the rows port_a_hd2 and port_b_hd2 are stretch rows, and print it.
