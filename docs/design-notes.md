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

## Hold leakage: resistive sections cannot hold with the tone running
- Symptom: `holdleak` (HOLD forced high, tone running, codes 32, schematic): the resistive hold
  T-network let 11.9 % (tt), 29.3 % (ss_hot), 28.0 % (ss_cold) and 5.7 % (ff_cold) of port A's
  drive through (port B the same within 0.7 %); the aim is 1 % (the ferdub architecture,
  section 4). `hold` in the whole sign-off run: codes with the tone running differed from the held
  codes by 2 at tt and 14 at ss_cold.
- Cause: a shunt that is not behind an open series element carries the whole tone current
  (0.2 V over about 320 ohm of sources and sections), and the 100-ohm source of REF turns it into
  tens of mV on both pair gates; the splitter converts that common mode into a differential at the
  ports. At ss_cold, 1.62 V, -20 C the LVT shunts also have only 0.12 V of overdrive (Vth 0.60 V at
  L=0.35 against Vgs 0.72 V; 0.67 V at L=0.15; op runs), about 220 ohm for W=40.
- Tried (`holdleak`, schematic; leak % of port A, DC shift at ports A/B in mV, drive A/B in mV):
  - shunts made differential (xt to xr, gp to gn, 2 x 20 um, L=0.35): 7.9 % tt, 21.4 % ss_cold;
    drive 345.8/326.0 at tt against 355.8/335.3. Only the second shunt differential: 7.7 %,
    21.5 %, drive 350.2/330.1 at tt.
  - shunt gates driven to 1.5 x VDD by an ideal source (scratch only, to see what a charge pump
    would buy), differential shunts 2 x 20 um L=0.15: 2.44 % at ss_cold; a third shunt from IN to
    REF 2.83 %; shunts 2 x 40 um 2.86 %. The floor is the common mode that the gates keep while
    the tone current flows into REF, so no shunt strength closes it.
  - series switch with its gate fed from HB through a large resistor (bootstrapped), body to the
    gate side, W=60 L=0.15, the 59-ohm second section and differential shunts kept: 0.34 % at tt
    (shift 1.44/1.49, drive 355.3/334.9) but 3.4 % at ss_cold, shift -4.63/-4.42, drive
    311.8/290.4: at ss_cold the switch is near threshold (about 200 ohm) and its Vds swings.
  - W=200 and W=120, L=0.35, body to the gate side: 2.15 % / 1.35 % at ss_cold, shift -1.02/-0.53
    and -1.58/-1.20, drive 283.6/265.5 and 265.6/249.3: the body tied to one terminal makes Ron
    asymmetric in Vds, which rectifies, and the drain junction couples IN to the held node.
  - W=120 (and W=60) as two halves with the body tied to either terminal, so Ron is even in Vds:
    shift 0.27/0.91 (1.00/1.57), close to no hold element at all, but 4.8 % (2.3 %) of leak and
    drive 315.1/293.3 (289.0/270.2) at ss_cold.
  - W=60 L=0.25 halves without the second section, one differential shunt at the gate: 5.1 % at
    ss_cold, shift 2.69/3.63; `rf` at ss_hot, 1.25 GHz: drive_b 244.3 mV (row 250), port HD2 -39.9
    and -44.2 dBc.
- Fix: one series switch, nfet_01v8_lvt W=200 L=0.35 in deep n-well, with its gate fed from HB
  through 56 kohm and its body from REF through 110 kohm, both clamped to VSS while HOLD is high
  (gate clamp W=2, body clamp W=30), and one shunt (W=100 L=0.35) from the pair gate to REF. The
  REF side has the same switch always on, its clamps and shunt off. At 1.22 GHz gate and body
  ride on the channel, so Ron (about 45 ohm at ss_cold from an operating point of a 10 um device,
  under the 118 ohm of the T-network) does not follow the tone; in HOLD the clamped gate and body
  leave only a few fF across the switch.
  Steps on the way, at ss_cold: body clamp W=10 and shunt W=40: 1.68 %; body clamp W=30: 1.19 %;
  shunt W=80: 0.90 %; both: 0.64 %; gate and body resistors 20 and 48 kohm: shift 0.72/1.35,
  56 and 111 kohm: 0.56/1.18, 56 and 220 kohm: 0.55/1.17; 220 kohm left the body about
  100 ns to recover after HOLD falls, so 110 kohm is kept. An estimated 40 fF of p-well to deep
  n-well capacitance on each body (not in the device model) changed the leak from 0.642 % to
  0.638 % and the drive by 1.3 mV.
  The shunt's capacitance (and its twin's on GN) turned out to set the splitter's port HD2 through
  the impedance the pair gates see: `rf` at tt, 1.22 GHz, port A HD2 with a shunt of W = 40, 80,
  100, 120, 160: -48.3, -51.8, -54.0, -56.4, -60.6 dBc (T-network: -52.6). With W=80, HD2 was up
  to 1.1 dB worse than the T-network's at tt and ss_cold; W=120 took the ss_hot drive at 1.25 GHz
  under the T-network's (279.9/251.4 mV against 280.8/252.2). W=100 is kept.
  Final, `holdleak` (schematic), port A / port B:

  | corner | leak % | shift mV | drive mV | T-network: leak %, shift mV, drive mV |
  |---|---|---|---|---|
  | tt | 0.205 / 0.206 | 1.56 / 1.60 | 359.5 / 338.8 | 11.9, 1.53 / 1.58, 355.8 / 335.3 |
  | ss_hot | 0.710 / 0.724 | 2.85 / 3.01 | 293.4 / 264.2 | 29.3, 2.83 / 3.00, 291.9 / 262.9 |
  | ss_cold | 0.518 / 0.532 | 0.53 / 1.18 | 344.6 / 318.9 | 28.0, 0.48 / 1.10, 343.2 / 317.6 |
  | ff_cold | 0.079 / 0.080 | 0.20 / 0.32 | 438.0 / 412.0 | 5.7, 0.22 / 0.34, 434.5 / 408.7 |

  `rf` (schematic), port HD2 A / B in dBc at 1.22 GHz, new against T-network: tt -54.0/-55.5
  against -52.6/-53.9; ss_hot -42.2/-47.0 against -41.3/-45.8; ss_cold -42.7/-47.0 against
  -42.8/-47.1; ff_cold -54.9/-58.9 against -54.8/-59.7. Drive at ss_hot, 1.25 GHz: 282.4/253.5 mV
  against 280.8/252.2. After HOLD falls (ss_cold, tone running) the drive is within 1 % in
  70 ns and the port DC within 0.1 mV in about 140 ns.
  The DC that the held input puts on the ports against the running input (tone off, codes
  32, tt, operating point): -0.14 mV at each port, against +0.69/+0.68 mV with the T-network,
  an offset that calibration takes in and the carrier never sees. `hold` (schematic): the codes
  found with the tone running equal the held codes at tt (31/32) and at ss_cold (32/31), where
  the T-network's differed by 2 and 14. `top` at tt: codes 31/32 (30/32 before), 43.0 dB after
  calibration (42.9 dB before), 36.3 dB before it (35.7), 1.24 us, 6.68 mA. With the W=80 shunt
  `hold` at tt was one code apart and `top` at tt gave 40.0 dB at codes 32/31; with the 220 kohm
  body resistor, 42.2 dB at codes 31/32.

## The tone-on DC shift is the splitter's own, and settles in about 100 ns
- Symptom: `holdleak` at tt gave a shift of +1.53/+1.58 mV at the ports with the T-network, where
  the earlier note gave -0.06 mV at SP/SN; in 40 periods the port DC still moved by 0.07 mV every 4
  periods.
- Cause: the DC with the tone on settles with a time constant of about 20 ns (it reached its end
  value within 0.01 mV after about 150 periods); a window a few periods after the tone starts reads
  a DC that is still moving. With no hold element at all (IN and REF wired straight to the pair
  gates, scratch only) the shift is 1.74/1.79 (tt), 3.03/3.27 (ss_hot), 0.62/1.10 (ss_cold) and
  0.37/0.48 mV (ff_cold): the splitter's own rectification, 2 to 10 times the 0.3 mV budget
  (design review S1). With the hold switch it is -0.26 to +0.08 mV from that reference at the
  four corners (the reference has 2 to 4 % more drive), and within 0.08 mV of the T-network's.
- Fix: `holdleak` runs 200 periods with the tone on and takes the last 8. The shift itself is
  left to the splitter's stages; the rows tone_shift_a/b print it.

## Comparator input filter: two RC poles cannot both reject and settle over the corners
- Symptom: the single RC pole took 23.7 dB at tt and 26.4 dB at ss_cold off 1.22 GHz (`cmpfilt`,
  schematic), against the 50 dB the plan asks.
- Cause: the RC of a section moves by about 1.45 times between ss_cold and ff_cold
  (res_high_po 370 against 277 ohm a square, the gate oxide, and the PMOS cal switch, weak at a
  1.27 V common mode and 1.62 V): a ladder that settles a 16-LSB step to 0.1 LSB in 20 ns at
  ss_cold loses about 3 dB a section at ff_cold. Ideal two-section ladders with that spread, the
  buffer's 230 ohm and the switch in the first section (scratch calculation), give at best about
  42 dB at the fast end when they settle in 20 ns at the slow end.
- Tried (`cmpfilt`, schematic): three sections with 160 ohm and 3.6 pF first: the first section
  also holds the buffer's 230 ohm and the switch, and left 1.5 LSB unsettled at ff_cold; switch
  W=12, 2 pF / 1.1 kohm + 0.8 pF / 3.3 kohm + the StrongARM's gate: 52.7 dB and 0.14 LSB left at
  ss_cold, 42.3 dB at ff_cold; the same with W=30: 48.1 dB, 15.7 ns at ss_cold, 39.2 dB at
  ff_cold; four sections (1.6 pF, 0.53 kohm + 0.8 pF, 1.06 kohm + 0.3 pF, 2.1 kohm + gate):
  55.4 dB at ss_cold but not settled at the decision, 44.1 dB at ff_cold.
- Fix (partial): three sections, switch W=20, 2 pF / 1.15 kohm + 0.8 pF / 3.5 kohm + the
  StrongARM's gate: 45.6 dB (tt), 50.3 dB (ss_hot), 50.7 dB (ss_cold), 41.1 dB (ff_cold) at
  1.22 GHz; 62.8 to 68.2 dB at 2.44 GHz; at ss_cold 0.049 LSB left at the decision, under 0.1 LSB
  from 18.0 ns after the step. The row cmp_filter_db stays open at tt and ff_cold. With the hold
  switch the tone at the ports is under 1 % at every corner and smallest where the filter is
  weakest (0.08 % at ff_cold, 0.21 % at tt), so in the plan's terms (leak times filter loss) the
  tone reaching the StrongARM is 93.1 (ss_hot) to 103.0 dB (ff_cold) under the port's drive, against
  the 90 dB that 1 % and 50 dB would give. The wider switch costs 4.2 mVpp of h2_mvpp at ss_hot,
  1.25 GHz (217.4 to 213.2, schematic).

## DC-cancel sink cannot follow the corners (open)
- Symptom: output_crosses_zero: 0.07 at tt, -0.33 at ss_hot, +0.33 at ss_cold, +0.40 at ff_cold.
- Cause: the product's mean follows the drive (289 to 433 mV at 1.22 GHz over the corners) and
  the Gilbert current; the sink follows IBIAS alone. The spread (0.73 of the second harmonic) is
  wider than the row's window, so no fixed ratio fits.
- Fix: not yet: a slow differential DC servo on the Gilbert loads (off while CAL is high).
