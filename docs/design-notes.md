# ferdub design notes

Each design failure met while building ferdub: symptom, cause, fix. Figures name the run that
made them and whether it came from the schematic, an extracted layout or the model.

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

## DC-cancel sink cannot follow the corners
- Symptom: output_crosses_zero: 0.07 at tt, -0.33 at ss_hot, +0.33 at ss_cold, +0.40 at ff_cold
  (`rf`, 1.22 GHz, schematic), and 0.50 to 0.58 at 0.8 GHz at every corner.
- Cause: the product's mean follows the drive (289 to 433 mV at 1.22 GHz over the corners) and
  the Gilbert current; the sink follows IBIAS alone. The spread (0.73 of the second harmonic) is
  wider than the row's window, so no fixed ratio fits.
- Fix: not yet: a slow differential DC servo on the Gilbert loads (off while CAL is high).

## Leakage ledger: what parts the calibrated codes from the carrier's best (before the corner work)
- Run: `signoff sim signoff/ferdub.toml ledger --corner tt,ss_hot,ss_cold,ff_cold --samples 0`
  (schematic, no mismatch; the bench `ledger` of tools/calbench.py, then with forced-code runs of
  14 tone periods, which read the ports' tone-on shift before it had built up; it now runs 64).
  Codes after calibration (tone held) and the figures at those codes with the tone running:

  | corner | codes | sup dB | gap A / B (codes) | best by A alone / B alone (dB) | port DC shift A / B (% of drive) | port HD2 A / B (dBc) | tone at ports in HOLD (% of drive) | non-offset (dBc) |
  |---|---|---|---|---|---|---|---|---|
  | tt | 30, 32 | 42.6 | +0.5 / +1.3 | 44.5 / 46.9 | 0.13 / 0.16 | -55.8 / -55.9 | 11.9 / 12.0 | -40.8 |
  | ss_hot | 30, 31 | 32.8 | -0.9 / -0.2 | 33.9 / 32.8 | 0.58 / 0.66 | -42.1 / -46.3 | 29.4 / 29.9 | -28.5 |
  | ss_cold | 30, 31 | 35.3 | +2.8 / +2.1 | 58.5 / 47.9 | 0.17 / 0.31 | -43.6 / -45.9 | 28.0 / 28.7 | -33.4 |
  | ff_cold | 30, 32 | 37.2 | +2.2 / +4.0 | 107.9 / 46.0 | 0.12 / 0.08 | -54.7 / -56.1 | 5.7 / 5.8 | -42.6 |

- What dominates. At ss_hot the leak left after calibration lies almost across both ports' offset
  phasors (moving either code alone gains 1 dB): it is the non-offset part, port HD2 and the
  tone-on DC shift (both from the splitter; design review S1), -28.5 dBc in the plan's units. At
  ss_cold and ff_cold the leak lies along port A's phasor: a code of A 2 to 3 away removes it
  (58.5 and 107.9 dB), so there the calibration misses an offset-like term: the tone-on DC shift
  of both ports (same sign at both, about 1 code in all at ff_cold), the rounding of the chopped
  mean (residuals at the calibrated codes -0.5 to -1.2 mV, all negative) and the HD2 terms.
  The tone that reaches the ports while HOLD is high (6 to 30 % of the drive) does not enter
  these figures, since the ledger calibrates with the tone held; it is what the `hold` bench
  judges.
- Where the splitter makes them (scratch probe of the `ledger` deck with more nodes saved, codes
  32, tone on minus off, 14 periods): at ss_hot the pair gates after the up-shift already carry
  HD2 of -36.6 dBc (AP, single-ended: the IN side alone swings, 85 mV of common mode), the TIA
  inputs -45 dBc, the splitter outputs -39.6 dBc with +1.8 mV of DC shift. Read after 14 periods
  this looked like stage 2's; a 200-period probe put it in stage 1 (the note on the splitter's
  tone-on shift below).

## Tails out of saturation at the slow corners (design review R2; open)
- Symptom: `margins` (schematic, codes 32, tone running, least Vds - Vdsat over the last 8
  periods): the Gilbert cell's lower-pair tails at -3 mV (tt), -113 mV (ss_hot), -118 mV
  (ss_cold), +129 mV (ff_cold); stage 1's IN-side tail 37 mV at ss_cold; every other tail and
  sink above 100 mV. The plan asks Vdsat + 50 mV.
- Cause: the stack at 1.62 V. The splitter's outputs sit at VDD - 0.2 V, the followers shift
  0.585 V (ss_hot), so the lower gates sit at 0.83 V, as the plan asked; but the lower pair
  (nfet_01v8_lvt W=48 L=0.35, 0.8 mA a side) needs 0.70 V of Vgs at ss_hot, leaving its split
  tails 0.136 V at rest and 0.08 V at the drive's trough against a Vdsat of 0.196 V (NB's
  density, 5 uA/um at L=1). The plan's level table assumed a smaller Vgs.
- Tried (scratch copies of the `margins` deck at ss_hot): lower pair W=96: -69 mV; lower pair
  W=96 and followers twice as wide: -31 mV (both load SP/SN and BP/BN, where drive_b has 2 mV of
  margin at ss_hot). A tail of lower density needs its own gate line; with the lower pair's Vgs
  as it is, even a 0.11 V Vdsat leaves the trough below it.
- Fix: not yet. What is left: a lower Gilbert current with higher loads (costs bandwidth at
  2.44 GHz), or a lower-pair bias from its own lower-density line together with a wider pair.
  The spec rows that these tails serve (h2, band, drive) are met at every corner on the
  schematic, so the tails' triode region is in those figures.

## The residual's DC runs used ideal sources (measurement)
- Symptom: at ss_hot, no mismatch, calibration put port B at code 31 while the `resid` DC runs
  put its null at 32.28; a probe of the calibration transient showed the output at code 32
  positive in pass B+ and negative in pass B-, as if the null sat below 32.
- Cause: tools/calbench.py took the DC operating points with IN and REF driven by ideal sources,
  while the calibration (and the host) drive them through 100 ohm; the splitter drew 2.4 uA
  from IN and 4 uA from REF at ss_hot (next note), which moved port B's null by 0.42 mV. The
  calibration was right and the residual figure wrong, and every residual printed since had
  the same bias (all negative).
- Fix: the DC runs use the same IN and REF network as the calibration (benches/tone.inc with the
  tone off). `ledger` at the four corners then gave residuals -0.13 to -0.93 mV where it had
  printed -0.25 to -1.18 mV.

## Up-shift reference starved at the slow corners: DC in IN and REF, and HOLD moves the ports
- Symptom: `ledger` (the measurement fix above applied): each port's DC with HOLD high against
  HOLD low, tone off, +0.69 mV (tt), +0.81 (ss_hot), +1.15 (ss_cold), +0.46 (ff_cold), the same
  sign at both ports: calibration, run held, nulls a circuit whose offsets differ from the running
  circuit's by about one code at each port. A DC operating point at ss_hot: 2.4 uA flowing in at
  IN and 4 uA at REF.
- Cause: the up-shift's PMOS reference diode (W=8 L=16) needed 1.53 V of Vsg at ss_hot, which
  left its 2 um reference sink at 0.09 V, in triode: the PMOS sources gave 4.4 uA against the
  NMOS sinks' 7.6 uA, and the difference left through GP and GN into the input network, whose
  path changes with HOLD (the shunts to REF against the series resistors and the host's 100 ohm).
  It also cut the up-shift from 0.2 V to 0.09 V at ss_hot.
- Fix: PMOS sources and their diode W=32 L=8: the reference sink sits at 0.29 to 0.62 V over the
  corners and under 1 uA flows in IN or REF (DC operating points at the four corners). `ledger`:
  HOLD's move 0.10 to 0.21 mV a port; codes 31 and 31 at every corner; `margins`: stage 1's
  tail 37 -> 102 mV at ss_cold; `rf`: h2 at ss_hot 232 -> 241 mVpp, port A HD2 -42 -> -46 dBc.
  Tried first: the NMOS side at W=8 L=4: those devices carry 11 to 16 uA (their threshold is
  lower than L=1's), which starved the reference again at ss_cold (2.1 uA in IN).

## Step release: port B recovers for about 100 ns
- Symptom: a forced-step transient (the `ledger` deck's core with controls as sources, pass A-
  into pass B+ at ss_hot, codes 30 and 32): the output 60 ns after the switch, where the first
  decision of a pass fell with one settle cycle, was 0.27 mV from its final value; 0.09 mV
  after 100 ns, 0.025 mV after 140 ns. The budget for it is 0.1 LSB (about 0.1 mV).
- Cause: releasing step B lets BP (pulled to 0.27 V) and trim B's output node return to 0.83 V;
  the lower gates and trim B's weakly inverted unit gates settle with a tail of about 100 ns.
  The reverse transitions (B+ into B-, A+ into A-) settled within 30 ns.
- Fix: three settle cycles at the start of each pass (rtl/ferdub_cal.sv, SETTLE): a pass takes 9
  cycles and the calibration 40 at most, 1.6 us (cosim_smoke: 1.54 us at tt; the row is 2 us).

## Splitter: tone-on DC shift and HD2 at the outer corners (open)
- Symptom: `ledger` after the up-shift fix (schematic, no mismatch, 14 tone periods): nominal
  suppression after calibration 43.3 dB (tt), 33.5 (ss_hot), 35.5 (ss_cold), 37.1 (ff_cold),
  against the plan's 40 dB; each port's DC with the tone on against off +0.37 mV (tt), +1.7
  (ss_hot), -0.47 (ss_cold), -0.65 (ff_cold), the same at both ports; port HD2 -46.9 to -57.7 dBc
  (the plan asks -60). With 64 periods, once the shift has built up (the notes on the top bench
  and the hold): 35.9, 26.5, 38.5 and 57.2 dB, shifts 0.13 to 2.6 mV (0.03 to 1.0 % of the drive;
  the plan asks 0.1 %), with the new hold, the servo and the extracted follower and Gilbert cell.
- Cause (scratch probes of the `ledger` deck at codes 32, nodes along the path): the shift is made
  in stage 1 and builds up over about 20 ns. After 14 periods it showed at SP - SN (+0.36 mV at
  tt) with an opposite part still on the pair gates (AP - AN -0.32 mV), which the first reading
  took for stage 2's; after 200 periods AP - AN is back at 0 (the up-shift network restores its
  DC through 20 kohm) and the whole shift stands at the TIA inputs (-0.86 mV) and outputs
  (+1.08 mV). Stage 1 is driven single-ended: its IN-side gate carries the whole tone and 87 mV
  of common mode, so its two devices compress unequally and their mean currents part. Stage 1's
  common-mode rejection at 1.22 GHz also rests on the neutralising capacitors, gate capacitors in
  depletion that do not track the sources' junction capacitance over the corners, which leaves
  8 to 17 mV of common mode at the TIA inputs and the TIA's HD2 (at ss_hot its pair runs at
  Vgs - Vth = 30 mV).
- Tried, each at ss_hot and tt (probe of SP - SN after 14 periods, codes 32; shift in mV, HD2 in
  dBc; the shifts read early, so they rank the attempts rather than give their final values):
  1. up-shift bypass capacitor twice as large: drive +6 %, shift 1.8 -> 2.9 at ss_hot; no.
  2. TIA pair W=36 (stronger inversion): ss_hot shift 2.6, HD2 -40.6; tt HD2 -56; no.
  3. TIA tail 1.8 mA (pull-ups W=133): ss_hot shift 1.13, HD2 -39.4; tt shift 0.0, HD2 -56.8;
     drive +10 %; costs 0.45 mA; not taken alone.
  4. neutralising capacitors 8, 14, 16 um (now 12): the shift crosses zero near 14 um at ss_hot
     (8 um: +4.8; 16 um: -0.8) and near 12 um at tt (14 um: -0.68); `ledger` with 14 um: tt
     falls from 42.6 to 31.6 dB. The cancellation is a knife edge that moves with the corner.
  5. neutralising capacitors as inversion-mode gates (gate at AP, channel at the source),
     W=3 to 5 um: under-neutralised at every size tried (TIA-input common mode 25 to 32 mV).
  6. TIA on split tails with a 100 ohm degeneration resistor, with and without 33 % more current:
     drive at ss_hot 326 -> 241 to 247 mV (row drive_a at 1.25 GHz would fail), shift 2.2 to 2.3.
- Fix: not yet. What is left: a stage 1 that sees the tone differentially (a single-ended-to-
  differential input stage ahead of it), with common-mode rejection that does not rest on
  matching unlike capacitances.

## The extracted core misses the carrier at ss_hot (layout; open)
- Symptom: `rf` at 1.22 GHz with the drawn follower and Gilbert cell extracted (splitter still
  schematic): h2_mvpp 188 at ss_hot against 232 on the schematic (row h2_core, >= 200), drive B
  235 mV (1.22 GHz) and 227 mV (1.25 GHz) against 261 and 252 (row drive_b, >= 250); tt keeps
  292 mVpp. With the drawn splitter extracted as well, tt falls to 176 mVpp (the splitter before
  the hold network's rework; the redrawn one: "The drawn splitter against the drive").
- Cause: wiring and well capacitance that the schematic's 3 to 6 fF estimates leave out. In the
  Gilbert cell: QP 14 fF, QN 11 fF, GP/GN 14 fF, BP 10 fF, and about 50 fF on S1/S2 and 30 fF on
  X1/X2, most of it the deep n-well pockets' junctions (body to source puts the p-well junction
  on the source node) and the drain stripes beside the source stripes. In the splitter: SP/SN
  41 fF (13 fF of it the stage-2 pair's drain stripes beside its source stripes, the tail node s2,
  at L = 0.15), TA_P/TA_N 39 fF,
  ap 50 fF, gp 71 fF (39 fF of it the bypass cap's pocket). Scratch copies of the ss_hot run
  with one group of the Gilbert cell's capacitors removed each: QP/QN +23 mVpp, GP/GN +16,
  S1/S2/X1/X2 +15, BP/BN +9.
- Tried: the Gilbert cell's first layout ran QP next to GN and GP over 40 um and put 7 fF more on
  QP than on QN (port A HD2 -43 dBc at tt against -52.6 dBc on the schematic); with the iso switches and
  pull-downs between the quad pockets and each RF net on a short track of its own, QP went from
  20 to 14 fF and ss_hot from 179 to 188 mVpp.
- Fix: not yet. The layout has little left to give on these nets; the margin has to come from
  the circuit (drive or load bandwidth at ss_hot), sized against the extracted blocks.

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

## Splitter schematic: two devices of one name
- Symptom: ngspice refused every deck with the splitter after the hold network's rework ("device
  already exists, bail out").
- Cause: the body clamps of the series switches were named xcbp/xcbn, the names of the up-shift
  bypass capacitors.
- Fix: the body clamps are xbcp/xbcn; nothing else changed.

## The drawn splitter against the drive (layout; open)
- Symptom: `rf` with all three drawn blocks extracted (run rfx, extracted), against the same
  run with the splitter schematic (run rf0, follower and Gilbert cell extracted), 1.22 / 1.25 GHz:
  h2_mvpp at tt 308 / 288 against 369 / 348, ss_hot 190 / 175 against 238 / 220, ss_cold 451 /
  431 against 503 / 484, ff_cold 526 / 508 against 576 / 560; drive A / B at ss_hot 251 / 219 mV
  (1.22 GHz) and 243 / 211 mV (1.25 GHz) against 278 / 240 and 269 / 232. Rows h2_core, drive_a
  and drive_b miss at ss_hot. `stab` on the extracted splitter: phase margin 101.1 deg (tt), 94.6
  deg (ss_cold); schematic 97.1 and 89.5 (runs stabx and stab0).
- Cause, from the splitter's own bench at tt (signoff/splitter.toml, gain at 1.22 GHz; scratch
  copies of the extracted netlist with one group of wiring capacitors removed each): schematic
  2.00, extracted 1.76, extracted without any wiring capacitance 1.98. Removing the wiring on
  TA_P/TA_N gives +0.11, on ap/an +0.09, on SP/SN +0.04, on gp/gn +0.03. TA is the TIA's input,
  a high-impedance node at 1.22 GHz (its loop gain is under one there), and much of its 21 fF is
  the devices' own stripes beside their gates (plp's gate pb2, x1p's, x2p's) and the columns
  that cross two rows to reach it; 2.3 fF of it is to SP, across the TIA. ap carries the
  neutralising capacitors' pocket (15 fF to VDD), gp/gn the bypass capacitors' pockets (39 fF).
  Also: the models' narrow-width terms make a device drawn as fingers differ from the
  schematic's one wide device. With the pull-ups and stage-1 loads in 10 um fingers the gain at
  1.22 GHz fell 5 % before any wiring (the output's DC level is a difference of currents, see the
  splitter's schematic); fingers of 25 um (pull-ups) and 17.5 um (loads) leave 1 %. The tails in
  10 um fingers are the bias diode's unit, so they mirror it as the reference does.
- Tried (gain at 1.22 GHz, tt, extracted): the first cut of the new hold network with the old
  rows (SP/SN 26 fF, TA 27 fF, ap 54 fF, gp 104 fF): 1.68; drain stripes of the RF nets with
  metal 1 only at their straps, up-shift sources moved beside the bypass pockets, a VSS track
  between the output and the TIA-input tracks: 1.70; P and N twins of each RF net on one track
  level (SP/SN 22.8/22.9, TA_P/TA_N 21.2/21.2, gp/gn 88.6/88.1 fF at the end), wider load
  fingers: 1.75; one tap column in the AP, GP and GN pockets, the RF levels midway between
  pocket rings: 1.76. The series switches' IN and gp stripes carry metal 1 on opposite halves:
  IN to gp wiring 25 -> 12 fF (the path around the open switch while HOLD is high). s1n's
  track kept clear of the VSS track: s1p/s1n 32.2/35.7 fF (were 32.2/37.1). Left unequal: ap
  46.6 against an 34.9 fF, 10 fF of it the neutralising capacitors' pocket, which the schematic
  puts on ap alone.
- The ledger (runs ledgerx, extracted, and ledger0, splitter schematic; tt and ss_cold only): the
  tone at the ports while HOLD is high 1.14 / 1.18 % at ss_cold (0.56 / 0.58 schematic; rows
  hold_leak_a/b, <= 1), the stripes beside the open switch's gates passing it; nominal
  suppression after calibration 34.1 dB at tt (41.4 schematic) and 40.1 at ss_cold (38.0), the
  tone-on DC shift at tt 0.91 / 1.03 mV (0.42 / 0.58 schematic); nonoffset leakage -35.2 dBc at
  tt (-39.5 schematic).
- Fix: not yet. The splitter signs off on its own (DRC clean, LVS matched, 19432 um2, 1347 fF of
  wiring, most of it on DC nets and the hold network); the margin at ss_hot has to come from
  the circuit sized against the extracted blocks, or from a floor plan where stage 1, stage 2
  and the loads sit in one row so that TA needs no column across other rows.

## Crossings outside the four corners (run once, outside CI)
- Run: `make crossings` (benches/crossings.toml: the drawn follower, Gilbert cell and splitter
  extracted, the rest schematic), on the final design of this round; stopped part-way to free
  the machine for the whole sign-off run, so `holdleak` and `cosim_smoke` were not reached at any
  crossing and the figures below are all that ran. Crossings: ss 1.62 V -20 C with typical
  resistors (ss_cold_rtyp); ff 1.62 V 85 C (ff_hot_low); ff 1.98 V -20 C with high resistors and
  capacitors (ff_rhigh); ss 1.62 V with low resistors and capacitors at -20 C and 85 C
  (ss_rlow_cold, ss_rlow_hot).
- `rf` at 1.22 / 1.25 GHz: h2 224.7 / 209.8 mVpp (ff_hot_low), 211.5 / 201.9 (ss_rlow_hot), 347 to
  510 elsewhere; drive A 284 mV or more, drive B 265 mV or more; output DC 0.025 of the carrier or
  less. Nothing stops working; h2 at ss_rlow_hot sits 12 mVpp over the 200 mVpp row.
- `dac`: spans 24.96 to 27.75 mV (A) and 24.92 to 27.69 mV (B): the rows' 24 mV holds; span A at
  ff_rhigh and span B at ss_rlow_hot pass the plan's 27.4 mV window by 0.3 mV (LSB 0.88 mV).
- `stab`: 91.8 to 103.1 degrees.
- `margins`: the stepped-off lower-pair device at 155 ppm or less; the lower pair's tails out of
  saturation at every crossing but ff_rhigh (-66 to -165 mV), as at the four corners (the
  tails-headroom note above).
- `holdleak` and `cosim_smoke`, reached in a later whole `make crossings` (a fresh clone of commit
  4601b4b, the same design): the tone at the ports while HOLD is high is over the 1 % of the
  hold_leak rows at three crossings, 1.10 / 1.11 % (A / B) at ss_cold_rtyp, 1.08 / 1.07 % at
  ss_rlow_cold and 1.33 / 1.33 % at ss_rlow_hot, and 0.21 to 0.97 % at the other two. The
  controller found codes 22 and 40 at every crossing. The hold misses stand on the pending list
  (crossings) until the hold network is looked at again.

## The drawn splitter's extraction and the main function at typical (layout; open)
- Symptom: the whole sign-off with all three drawn blocks extracted, stopped after its first
  eight `top` runs at tt: 23.9 to 35.5 dB after calibration, six of the eight under the 30 dB of
  function_typ; with the splitter schematic (the follower and the Gilbert cell extracted) the ten
  tt samples gave 30.05 to 48.1 dB (`signoff sim ... top --samples 10`). The ledger at tt with
  no mismatch: 34.1 dB extracted against 41.4 dB schematic (its run at the time).
- Cause: besides the drive lost to wiring (the note above), the drawn splitter's P and N nets
  carry unequal capacitance, ap 46.6 fF against an 34.9 fF (the neutralising capacitors' pocket
  sits on ap, as in the schematic, but its wiring does not match on an) and s1p 32.2 against
  s1n 35.7 fF: the two sides' phases part, which is a fundamental that no offset trim removes.
- Fix: not yet; the splitter's layout key stays out of signoff/ferdub.toml (its own sign-off,
  DRC and LVS, passes) until dummies balance its P and N nets and a one-row floor plan gives
  back the drive; pending, layout-core.

## Model: one-pole port lags cannot reach the splitter's phase
- Symptom: the `model` bench's first fit at tt (no mismatch) stopped: port A lags the input at the
  IN and REF pins by 105 degrees at 1.22 GHz, past the 90 degrees of one pole.
- Cause: the splitter and the followers act more like a delay than a pole: their gain is flat
  past 4 GHz while the phase keeps turning.
- Fix: each port's phase is a first-order all-pass in model/ferdub.va (flat gain, a lag of
  2 atan(2 pi f tau)), which also keeps the band's gain flat in the sweeps.

## Model: trim A moves port B
- Symptom: the second fit left the model's response to port A's DC 27 % and port B's DC gain
  20 % from the transistors', and the two responses 27 degrees apart against the model's 3.
- Cause: the fit took each 4-code trim step as moving only its own port; trim A shifts SP/SN,
  which the followers carry to port B (port A moved 2.93 mV and port B 2.87 mV in the step,
  `model` at tt). And the quad switches later than its gates' tone: port B's DC comes out with
  port A's switching phase, port A's DC with port B's tone.
- Fix: both steps' fundamentals are solved together for the two responses (dF = SA dA + SB dB,
  each port's DC read in each run), and port A's phase as the product sees it is fitted so that
  the two responses part by the measured angle. The three figures at the tone (second harmonic
  and both responses) now fit within 0.6 %; the ports' DC gains with the other port stepped
  (which resid uses) stay 18 % (A) and 134 % (B) off in the tanh model, so they weigh a
  twentieth in the fit. At tt the model then gave 37.4 dB against the transistors' 36.3 dB at
  the calibrated codes (`signoff sim signoff/ferdub.toml model --corner tt --samples 0`).

## Noise at the comparator: the up-shift's sources (estimate; open)
- Symptom: `noise` (.noise at the calibration's operating point, an estimate) gives 535 to
  585 uV rms at the StrongARM's gates referred to port A, over the four corners, against the
  residual budget's 0.03 mV (the ferdub architecture, section 4, row Residual per port); about
  0.6 LSB.
- Cause: 89 % of the power is the splitter's, mostly its up-shift: the 10 uA PMOS sources and
  the 20 kohm res_high_po, about 130 to 140 nV/rtHz at the quad gates, flat to about 13 MHz where
  the up-shift's bypass rolls it off. The comparator's RC filter, whose corner lies far above,
  does not limit it; below the 25 MHz clock the noise moves the nulls from one decision to the
  next and from one calibration to the next, so it is a spread of the residual that the
  transient benches (noiseless devices) do not show.
- Fix: not yet (row port_noise, pending). Next: a larger up-shift bypass that takes the corner
  below 1 MHz, or less resistance at more current in the up-shift, checked against the hold and
  the tone-on shift, which that network also sets.

## Model against transistors over mismatch: the non-offset leakage follows the splitter's offset (open)
- Symptom: `model` at tt over 5 samples (the locked row model_agreement, within 3 dB): the model
  given each sample's calibrated offsets gave 34.7 to 38.3 dB where the transistors gave 30.9 to
  61.4 dB; errors 26.7, 6.1, 7.4, 4.8 and 0.2 dB (samples 1 to 5; `signoff sim
  signoff/ferdub.toml model --corner tt --samples 5`). At the four corners with no mismatch the
  same bench agrees within 0.6 to 2.3 dB.
- Cause: in every sample the calibrated offsets are small (0.02 to 0.76 mV a port), so the
  fundamental is set by the non-offset leakage, and that moves with mismatch. Taking each
  sample's carrier at its calibrated codes, less what its offsets explain, leaves an equivalent
  port-A offset of -0.21, 0.65, 4.43, 1.36 and 2.12 mV (nominal 2.2 mV), which follows the
  splitter's own offset in the sample (the raw offsets at codes 32 average -8.5, -3.4, 10.9,
  -1.3 and 0.0 mV over the two ports): about a quarter of the splitter's DC offset is lost under
  the tone, because the splitter compresses it while the trims, injected after its first stage,
  keep their full weight. Calibration nulls the sum at DC; the tone then unbalances it. Sample 1
  reaches 61.4 dB because there the two terms nearly cancel: no model can place that within
  3 dB (it needs the fundamental to 0.03 mV of equivalent offset).
- The offset weights measured later (the section "Offset weights with the tone held and running")
  do not bear out the trims' part of this cause. With no mismatch the tone shrinks trim A's weight
  by 12.2 to 14.5 % and stage 1's own sources' by 12.7 to 17.9 %, so a nulled 1 mV stage-1 source
  comes back at 0.5 to 3.4 % of itself, not a quarter. What makes the leakage follow the
  splitter's offset over mismatch is still open.
- Attempts, each recorded with its run:
  1. The plan's form (the ferdub architecture, section 5; design review R10): one non-offset
     leakage phasor fitted at the corner without mismatch: worst 26.7 dB, 1 of 5 within 3 dB.
  2. The phasor taken again in each sample from the same block runs at codes 32 in that sample
     (raw offsets), the rest of the fit the corner's: errors 20.8, 0.6, 5.3, 11.9, 0.04 dB, worst
     20.8, 2 of 5 within 3 dB (`model_tt5b` run). The bench keeps this form.
  3. Every parameter fitted in the sample from its codes-32 runs: errors 37.4, 20.5, 18.8, 14.5,
     6.1 dB (the same runs, the fit and the model's own equations in numpy): with 2 to 12 mV of
     raw offset at codes 32 the tone-on weight of the splitter's offset enters the fitted
     gains.
  A leakage term proportional to the splitter's offset, with a weight of 0.25 read across the
  five samples (not from block runs), would still leave 12.8 dB at sample 1 and 3.6 dB at
  sample 4 (analysis of the same runs).
- Fix: not in the model. The row is out of reach while the non-offset leakage is larger than the
  residual offsets; it closes with the design fault behind it (design review S1: the splitter's
  tone-on shift and, as found here, its compression of its own offset). Next for the design: trim
  A injected ahead of stage 1's compression, so that the trim and the offset it cancels share the
  tone's weight. Pending, model_agreement.

## Model: the tone-on shift's build-up read from two windows
- Symptom: `make model` with the build-up time constant fitted from each port's DC at two windows
  of the 64-period carrier run (periods 24 to 32 and 56 to 64): the fit ran to its 200 ns bound
  at ss_cold and ff_cold, and the model's long runs (`make sweeps`) then gave 25.1 dB at ss_cold
  where its 64-period run gave 39.4 dB.
- Cause: the shift is no single exponential over the first 64 periods (it grew faster in the
  second window than the first at those corners), and a bound of 200 ns multiplied the fitted
  leakage by 4.5 at steady state. The transistors themselves settle quickly: 448-period carrier
  runs at the calibrated codes with no mismatch (the `model` bench's carrier deck, run outside
  the sign-off) gave 36.3, 35.6, 35.5 dB at tt and 38.8, 38.5, 38.4 dB at ss_cold after 64,
  112 and 160 periods, flat after; each port's DC moved 0.10 to 0.12 mV between periods 64 and
  112 and 0.01 mV in the 48 after.
- Fix: a fixed build-up of 18 ns, read off those runs (tools/model.py, TAUR). The model's long
  runs now give 36.6 dB (tt) and 38.7 dB (ss_cold) against the transistors' 35.5 and 38.4 dB.

## Model bench: the fit apart from the agreement
- Symptom: row model_h2, and with it the planted buffer fault (tests/faults/buffer_load_half.patch),
  which reruns that row at every corner, needed the whole `model` bench: 4.8 to 6.4 CPU minutes a
  run at tt with no mismatch, alone on one core. The calibration transient took about 3.2 to 4.3
  of them (25805 time points over its 1.8 us at tt), and model_h2 reads nothing of it.
- Cause: model_h2 read the model at the offsets of the calibrated codes, so it stood on the bench
  that calibrates. The model's second harmonic hardly depends on those offsets: 363.21 mVpp at
  the calibrated codes against 363.28 mVpp at the fit's codes-32 offsets at tt.
- Fix: the fit is one function in tools/model.py (corner_fit: the DC run and the three carrier
  runs at the corner with no mismatch, the parameters, and the model's own run at the fit's
  codes-32 offsets), called by two command benches. `modelfit` (`python3 tools/model.py fit`)
  stops there and prints the model's second harmonic, the fit's own suppression error and the
  parameters; model_h2 and the buffer fault read it. `model` (`python3 tools/model.py bench`)
  makes the same fit again, because benches share no results, then calibrates and compares; the
  rows that need the calibration stay on it. `make model` still runs `model`, because
  `make sweeps` takes the offsets of each corner's calibrated codes from that bench's record.
  The model's own run at the calibrated codes is now named model_at_cal, so that it no longer
  overwrites the calibration's deck, log and raw file (model_cal) in the run's folder.

The figures below come from `signoff sim signoff/ferdub.toml BENCH --corner C --samples 0` (no
mismatch, follower and Gilbert cell extracted, every other block schematic), one run at a time on
one core. Every `model` figure at tt was identical before and after the split.

| Figure | tt | ss_hot |
|---|---|---|
| `model` model_h2_mvpp, calibrated codes (mVpp) | 363.21 | 235.09 |
| `modelfit` model_h2_mvpp, the fit's codes-32 offsets (mVpp) | 363.28 | 235.07 |
| `modelfit` model_h2_mvpp, the buffer fault applied to a copy (mVpp) | 234.67 | 155.34 |
| `modelfit` fit_sup_err_db (dB) | 0.087 | 0.086 |
| CPU a run, `model` (minutes) | 4.8 to 6.4 | 5.8 |
| CPU a run, `modelfit` (minutes) | 1.5 | 1.3 |

Each carrier run of 64 periods takes 16 to 28 s (1415 time points at tt, 1264 at ss_hot), each
DC run of eight operating points 5 to 11 s, and each of the model's own runs 0.1 to 0.2 s (6409
time points, at most one rejected). The CPU times vary by about a third between runs with the other
cores loaded.

## Plain-deck benches: profile and settings
- Runs: `signoff sim signoff/ferdub.toml BENCH --corner C --samples 0` for every plain deck, tt and
  ss_hot, nominal (follower and Gilbert cell extracted, every other block schematic), one ngspice
  thread on one core while other runs shared the machine. Each deck prints `rusage all` after
  every transient into its run.log, which signoff does not read as a figure. The time given is
  ngspice's own total per run. It moved by up to 35 % between two runs of the same deck as the
  machine's load changed, so the Newton iterations of the transients are given as the measure
  that does not depend on the load.
- Profile at tt, before and after. rf's four frequencies are 0.8, 1.0, 1.22 and 1.25 GHz; the
  holdleak points are its runs "held", "on" and "off".

| Bench | Runs in CI | Time per run, s (before / after) | Time points (before / after) | Newton iterations (before / after) |
|---|---|---|---|---|
| rf | 16 | 33.1, 36.6, 28.5, 31.5 / unchanged | 4569, 4044, 3592, 3620 (853 to 1084 rejected) / unchanged | 15348, 13746, 12205, 12264 / unchanged |
| holdleak | 4 | 59.3 / 50.9 | 1648, 8205, 828 / 665, 4926, 30 | 34822 / 18984 |
| cosim_smoke | 4 | 20.3 / 11.1 | 45138 (2940 rejected) / 17770 (3136 rejected) | 118618 / 55699 |
| cmpfilt | 4 | 6.0 | 19080 | unchanged |
| noise | 4 | 9.2 (1.2 in the analyses) | none | unchanged |
| margins | 4 | 7.9 | 443 | unchanged |
| dac | 4 | 7.5 (0.5 in the analyses) | none | unchanged |
| servostab | 4 | 3.6 | none | unchanged |
| stab | 4 | 0.3 | none | unchanged |

- holdleak. Every step of the transients sat at the 20 ps limit (no rejected point), and the
  runs were longer than the figures need. The shift at the end of 120 periods of run "on" lies
  within 0.010 mV (tt) and 0.023 mV (ss_hot) of the shift after 200 periods (read from the
  200-period runs), and the leak after 16 periods of run "held" equals that after 40 to five
  digits. Run "on" is now 120 periods with its 20 ps limit kept (50 ps moved the shift by
  0.18 mV at tt), run "held" 24 periods with a 30 ps limit, run "off" 20 periods with a 1 ns
  limit, and only the six port nodes are saved.
- cosim_smoke. The 50 ps print step also limited every step of its 1.8 us. The limit is now
  300 ps (500 ps moved cmp_idle_ua by 1.1 %), and only the vectors that its measures read are
  saved.
- rf. The controller's d_cosim instance makes ngspice lower trtol to 1 for the whole circuit
  ("Reducing trtol to 1 for xspice 'A' devices" in run.log), so `.options trtol` has no effect and
  the steps follow a truncation error seven times tighter than the default, with a quarter of
  the points rejected. `set xtrtol=7` with a 20 ps step limit cuts the iterations by 26 % at
  1.22 GHz and meets every tolerance there, but moves dc_ratio by 2.7 and 3.1 % and hd2_b_dbc by
  0.24 and 0.39 dB at 0.8 and 1.0 GHz (tt). A run with a 10 ps limit and trtol 1 gives the same
  dc_ratio as that setting to 0.1 % (0.030846 and 0.023234), so it is today's figures at the low
  frequencies that carry the numerical error. No cheaper setting stays within the tolerances of
  today's figures (25 ps, 20 ps, xtrtol 2 and 3, gear integration each moved dc_ratio or hd2_b_dbc
  at some frequency), so the deck keeps its step control and saves only the seven vectors that
  tools/rfpost.py reads.
- Figures before and after, tt and ss_hot (rf unchanged).

| Figure | tt before | tt after | ss_hot before | ss_hot after | Tolerance |
|---|---|---|---|---|---|
| holdleak.leak_a_pct | 0.21278 | 0.21331 | 0.74033 | 0.74117 | 1 % |
| holdleak.leak_b_pct | 0.21375 | 0.21426 | 0.75459 | 0.75535 | 1 % |
| holdleak.shift_a_mv | 1.1551 | 1.1451 | 2.5923 | 2.5696 | 0.05 mV |
| holdleak.shift_b_mv | 1.3224 | 1.3125 | 2.6692 | 2.6460 | 0.05 mV |
| holdleak.shift_s_mv | 1.1467 | 1.1366 | 2.7420 | 2.7181 | 0.05 mV |
| holdleak.drive_a_mv | 351.16 | 351.11 | 282.24 | 282.19 | 1 % |
| holdleak.drive_b_mv | 336.13 | 336.08 | 261.05 | 261.00 | 1 % |
| cosim_smoke.ca, cb, sat | 22, 40, 0 | 22, 40, 0 | 22, 40, 0 | 22, 40, 0 | identical |
| cosim_smoke.cal_us | 1.5401 | 1.5401 | 1.5401 | 1.5401 | 1 % |
| cosim_smoke.cmp_idle_ua | 0.066003 | 0.066163 | 0.080491 | 0.080169 | 1 % |

## Top bench: profile and settings
- Symptom: a run of `top` took about 5 minutes alone and 8 with eight runs side by side, 44 runs
  in every sign-off, most of the CI's time.
- Profile (tt, no mismatch, today's settings, a copy of the sign-off's deck with `rusage all`, run
  with seven other runs on the machine): 32622 accepted and 5822 rejected time points, 113614
  Newton iterations, 386 s of which 271 s device evaluation. Time points by phase, counted from
  the raw file: the tone before calibration 2780 (53 per ns, 43 a period of the tone), the held
  input before EN 792, the calibration 22955 (14.7 per ns), after DONE 592, the tone after
  calibration 5503 (52 per ns). With `.tran 100p` and no TMAX every step of the held input was
  capped at 100 ps.
- Cause: two. The step limit, and the truncation error in the calibration. With TMAX at 1 ns the
  calibration still took 10747 points, 75 to 140 at each clock edge (the clock's 200 ps edges,
  the StrongARM's decision, the trims' steps and their settling over about 3 ns) and about one
  a nanosecond between edges. The controller's d_cosim instance makes ngspice lower trtol to 1
  for the whole circuit ("Reducing trtol to 1 for xspice 'A' devices"), so `.options trtol` has no
  effect there, and the truncation error follows reltol.
- Fix: reltol by phase, through ngspice's `stop when` and `resume`. The tone before calibration and
  the tone after it keep reltol 1e-4. From half a nanosecond after the tone stops to 5 ns before
  it starts again the run takes reltol 5e-4, and the whole run a 2 ns step limit. Only the vectors
  that tools/rfpost.py reads are saved (memory 650 to 390 MB). Now 14828 accepted and 4506
  rejected points, 66673 iterations, 197 s of CPU with ten other runs on the machine; by phase
  2780, 142, 6214, 186 and 5506 points. At ss_hot 31479 points before and 14104 after, 166 s.
  The two tone intervals are now three quarters of the points and stay at the truncation error
  that the carrier's figures need.
- Attempts, each on the same deck at tt with no mismatch unless named. The CPU times were taken
  with other runs on the machine and move by about a third with its load; the points do not.
  "Decision error" is the largest difference of the StrongARM's input (fp - fn at its gates, at
  the start of each CLK fall) from today's run, over the ten decisions whose input lies within
  0.1 mV of the threshold; an LSB is about 0.9 mV there.

| Setting | Points | CPU, s | sup_db | h2_mvpp | Codes | Decision error, uV | Verdict |
|---|---|---|---|---|---|---|---|
| today's: reltol 1e-4, TMAX = TSTEP = 100 ps | 32622 | 303 alone | 34.1277 | 372.521 | 31/32 | reference | reference |
| TMAX 1 ns | 19517 | 172 | 34.1279 | 372.521 | 31/32 | - | kept figures, too slow |
| TMAX 2 ns | 19032 | 177 | 34.1279 | 372.521 | 31/32 | 0.74 | the edges, not the limit, set the points |
| TMAX 1 ns, reltol 3e-4 everywhere | 14105 | 124 | 34.089 | 369.10 | 31/32 | - | h2 -0.92 %, at the 1 % edge |
| TMAX 1 ns, method=gear | 26191 | 172 | 33.912 | 368.86 | 31/32 | - | more points, figures moved |
| TMAX 1 ns, trtol 3 or 14 | 19517 | 147 | 34.1279 | 372.521 | 31/32 | - | no effect (trtol forced to 1) |
| TMAX 1 ns, itl4 = 30 | 19517 | - | 34.1279 | 372.521 | 31/32 | - | no effect (no iteration limit hit) |
| phases 3e-4 / 1e-3 / 1e-4, TMAX 2 ns | 12729 | 173 | 34.1293 | 372.521 | 31/32 | - | sample 1 at tt +0.20 dB, sup_raw_db -0.14 dB at ss_hot sample 3 |
| phases 3e-4 / 1e-4, TMAX 2 ns (tt sample 1) | 18064 | 271 | 48.307 | 372.696 | 37/34 | - | the tone before calibration alone moves the sample by 0.20 dB |
| phases 1e-4 / 2e-3 / 1e-4, TMAX 5 ns | 12276 | 142 | 34.1298 | 372.521 | 31/32 | 15.2 | figures kept in eight runs, decisions moved |
| phases 1e-4 / 2e-3 / 1e-4, TMAX 1 ns | 13239 | 158 | - | - | 31/32 | 14.8 | decisions moved |
| phases 1e-4 / 2e-3 / 1e-4, TMAX 0.5 ns | 14661 | 166 | - | - | 31/32 | 12.2 | decisions moved |
| phases 1e-4 / 2e-3 / 1e-4, TMAX 0.1 ns | 26825 | 280 | - | - | 31/32 | 1.8 | too slow |
| phases 1e-4 / 1e-3 / 1e-4, TMAX 1 ns | 14219 | 168 | 34.129 | 372.521 | 31/32 | 4.6 | decisions moved |
| phases 1e-4 / 3e-4 with xtrtol 7 / 1e-4, TMAX 2 ns | 12530 | 146 | 34.1298 | 372.520 | 31/32 | 13.1 | decisions moved |
| phases 1e-4 / 5e-4 / 1e-4, TMAX 2 ns | 14828 | 178 | 34.1288 | 372.520 | 31/32 | 2.2 | kept |
| phases 1e-4 / 2e-3 / 1e-4, TMAX 5 ns, `set xtrtol=7` throughout | 6694 | 106 | 38.770 | 364.03 | 31/31 | - | codes and h2 moved |

- The tone before calibration leaves a state that lasts through the held calibration: with only
  that phase at reltol 3e-4, tt sample 1 moved from 48.10 to 48.31 dB after calibration, its ports'
  DC by 0.010 mV. At 48 dB the suppression turns 0.01 mV of port DC into 0.2 dB, so that phase
  keeps 1e-4. The same sample lands on one of two port-A DCs 0.010 mV apart (-0.7170 or
  -0.7272 mV) under most settings tried, with the same codes.
- The codes alone did not choose the setting: reltol 2e-3 with a 5 ns limit gave the same codes
  and figures as today's in all eight runs below, but moved the StrongARM's input by up to 15 uV
  at decisions near its threshold, 1.7 % of an LSB there, which is enough to turn a code in a
  sample that sits that close. The same measure on the calibration command benches' setting led
  to its change (next section).
- Check of the kept setting: three mismatch samples and the nominal run at tt and at ss_hot,
  copies of the sign-off's decks (`signoff sim signoff/ferdub.toml top --samples 3`) run before
  and after. Codes, cal_us and sat are identical in all eight; sup_raw_db is unchanged, h2 within
  0.0003 %, port DC within 0.0102 mV. tt sample 1 (48 dB) moves by 0.199 dB, on the second of its
  two port-A DCs; every other run by 0.011 dB or less. tt sample 3, the worst of function_typ,
  reads 30.0504 dB against 30.0497 dB before.

| Run | sup_db before | sup_db after | sup_raw_db before | after | port DC A / B before, mV | after, mV | Codes |
|---|---|---|---|---|---|---|---|
| tt | 34.1277 | 34.1288 | 31.6844 | 31.6844 | 0.9552 / 1.5805 | 0.9550 / 1.5804 | 31/32 |
| tt sample 1 | 48.1047 | 48.3033 | 25.2163 | 25.2163 | -0.7170 / 1.4584 | -0.7272 / 1.4479 | 37/34 |
| tt sample 2 | 43.3709 | 43.3798 | 31.5763 | 31.5763 | 1.5565 / -0.5841 | 1.5630 / -0.5776 | 31/29 |
| tt sample 3 | 30.0497 | 30.0504 | 20.4809 | 20.4809 | 3.3238 / -2.2255 | 3.3237 / -2.2257 | 49/26 |
| ss_hot | 25.3820 | 25.3834 | 24.5997 | 24.5997 | 2.4900 / 3.0597 | 2.4896 / 3.0594 | 31/32 |
| ss_hot sample 1 | 27.9215 | 27.9230 | 26.9382 | 26.9382 | 0.8390 / 2.9718 | 0.8386 / 2.9714 | 37/34 |
| ss_hot sample 2 | 26.7429 | 26.7444 | 24.1391 | 24.1391 | 3.3659 / 1.8581 | 3.3654 / 1.8576 | 31/30 |
| ss_hot sample 3 | 23.4442 | 23.4430 | 20.1888 | 20.1888 | 5.1067 / -0.6197 | 5.1068 / -0.6196 | 49/26 |

- ngspice prints "Too many iterations without convergence" when the first `stop` ends the `run`
  command, wherever the stop is set (53 ns and 100 ns tried); the resumed run's figures equal a
  run without stops, and signoff reads the run as valid.

## Calibration benches: profile and settings
- Symptom: `hold` took 15.7 CPU-minutes a run at tt, nominal (`signoff sim signoff/ferdub.toml
  hold --corner tt --samples 0`, schematic splitter with the follower and the Gilbert cell
  extracted, alone on one core), 11.7 of them in the calibration with the tone running. The held
  calibration, which `resid`, `hold` and `ledger` each run, took 3.3 minutes.
- Cause: three choices in tools/calbench.py that no figure needed, found with `rusage all` after
  each analysis and the time points of each phase counted in the raw files.
  1. ngspice lowers trtol from its default 7 to 1 in any circuit that holds XSPICE devices (log
     line "Reducing trtol to 1 for xspice 'A' devices") unless the control variable xtrtol is
     set. The controller's bridges are such devices, so both calibrations ran with a truncation
     error control seven times tighter than every other deck, the carrier runs included.
  2. `.tran 100p 1.8u` capped every step at 100 ps. The held calibration moves only at the
     clock's edges, yet took 14.7 time points a ns.
  3. Each calibration ran 200 ns past DONE, and each set of DC points and each carrier run was
     its own ngspice run, which parses the netlist again (2 to 9 s a run).
- Fix: settings for each kind of run, and one ngspice run a bench for all of ferdub_core's DC
  points and carrier runs. Each `op` and each `tran` starts from its own operating point, so
  they give the values of separate runs: the same printed digits for the eight DC points, and
  carrier waveforms within 3e-11 V of a separate run (tt). Every run saves only the vectors
  that the code reads, and prints `rusage all` and its CPU time into its own log.

The settings of each kind of run are as follows.

| Run | Before | After |
|---|---|---|
| Calibration, tone held or running | `.tran 100p 1.8u`, trtol 1 (XSPICE), reltol 1e-4, every vector kept | `.tran 100p 1.68u 0 2n`, reltol 5e-4 at trtol 1 (first xtrtol 7 and reltol 3e-4, changed as the last paragraph says), the 15 vectors read |
| Carrier, 64 periods | `tran 50p`, reltol 1e-4, one ngspice run each | the same settings, the 8 vectors read, in the bench's one ferdub_core run |
| DC, 8 points a set | one ngspice run a set, reltol 1e-4 | in the bench's one ferdub_core run |

The candidates were run by hand on the decks of that `hold` run (tt, nominal), one at a time on
one core. CPU times on the shared machine scatter by about 20 %, the time points do not.

| Run | Settings | Accepted points | Rejected | CPU (s) | Result |
|---|---|---|---|---|---|
| Held calibration | before | 25806 | 3417 | 200 | codes 31, 32 |
| Held calibration | TMAX 1 ns | 11571 | 3562 | 85 | codes 31, 32 |
| Held calibration | TMAX 2 ns | 10968 | 3564 | 83 | codes 31, 32 |
| Held calibration | TMAX 5 ns | 10709 | 3516 | 95 | codes 31, 32 |
| Held calibration | TMAX 2 ns, xtrtol 7 | 6082 | 1713 | 79 | codes 31, 32 |
| Held calibration | TMAX 2 ns, xtrtol 7, KLU | 6105 | 1739 | 94 | codes 31, 32 |
| Held calibration | TMAX 2 ns, xtrtol 7, stop 1.68 us | 5918 | 1694 | 65 | codes 31, 32 |
| Held calibration | TMAX 2 ns, xtrtol 7, reltol 3e-4 | 4387 | 1026 | 57 | codes 31, 32 |
| Held calibration | TMAX 2 ns, xtrtol 7, reltol 1e-3 | 3169 | 366 | 31 | codes 31, 32 |
| Tone calibration | before | 56080 | 18800 | 703 | codes 31, 32 |
| Tone calibration | TMAX 2 ns, xtrtol 7 | 30012 | 15601 | 327 | codes 31, 32 |
| Tone calibration | TMAX 2 ns, xtrtol 7, reltol 3e-4 | 20504 | 11877 | 225 | codes 31, 32 |
| Tone calibration | TMAX 2 ns, xtrtol 7, reltol 1e-3 | 12206 | 5103 | 174 | codes 31, 32 |
| Carrier | before | 1414 | 691 | 23 to 29 | suppression 36.324 dB |
| Carrier | only the vectors read | 1414 | 691 | 28 | 36.324 dB |
| Carrier | TMAX 100 ps | 1414 | 716 | 26 | 35.807 dB |

The calibrations take reltol 3e-4 and not 1e-3 because of the comparator's margin. In the held
calibration at tt the 38 decisions saw OUTP - OUTN, 0.3 ns before each clock edge, at 11.8 uV at
the least. Against reltol 1e-4 (both with xtrtol 7 and TMAX 2 ns), reltol 3e-4 moved that input
by at most 0.83 uV at any decision, and reltol 1e-3 by 4.1 uV, a third of the least margin. A
TMAX above 2 ns gains nothing because the steps at the clock's edges set the count, and KLU gave
no gain. The carrier runs keep `tran 50p` and reltol 1e-4, since a 100 ps TMAX moved the
suppression by 0.52 dB. No run was dropped: every calibration, DC set and carrier run of the
three benches feeds a printed figure.

Each kind of run cost the following at tt, nominal, before and after (the `hold` runs, alone on
one core; the load is the device evaluation that `rusage all` reports).

| Run | Accepted points | Rejected | Load (s) | CPU (s) | Points a ns before enable, in calibration, after DONE |
|---|---|---|---|---|---|
| Held calibration, before | 25806 | 3417 | 131.5 | 199.8 | 12.7, 14.7, 11.7 |
| Held calibration, after | 4237 | 1016 | 33.4 | 48.0 | 1.8, 2.6, 1.6 |
| Tone calibration, before | 56080 | 18800 | 499.7 | 702.5 | 53.4, 28.0, 50.9 |
| Tone calibration, after | 18302 | 10769 | 198.9 | 272.5 | 18.9, 10.4, 16.6 |
| Carrier and DC set, before (two runs) | 1414 | 691 | 25.4 | 40.3 | 27 a ns |
| Carrier and DC set, after (one run) | 1414 | 691 | 20.3 | 29.9 | 27 a ns |

Every printed figure of every run below was the same, digit for digit, before and after
(`signoff sim signoff/ferdub.toml BENCH --corner C --samples N`, schematic splitter, extracted
follower and Gilbert cell). The `resid` runs with `--samples 3` run samples 1 to 3 only; its
nominal calibration and residuals at tt and ss_hot are the same runs as the `ledger` ones.

| Bench, corner, sample | Codes | Figures, before and after |
|---|---|---|
| resid tt, sample 1 / 2 / 3 | 37, 34 / 31, 29 / 49, 26 | residual A 0.024 / 0.192 / 0.141 mV, B 0.250 / 0.636 / 0.756 mV; raw A -4.071 / 0.627 / -13.734 mV, B -5.359 / 2.961 / -8.746 mV |
| resid ss_hot, sample 1 / 2 / 3 | 37, 34 / 31, 30 / 49, 26 | residual A 0.218 / 0.072 / 0.178 mV, B 0.299 / 0.269 / 0.489 mV; raw A -4.321 / 0.800 / -13.718 mV, B -5.968 / 2.639 / -8.506 mV |
| hold tt | 31, 32 held and running | hold_code_diff 0, residual A 0.4695, B 0.0121 mV, suppression 36.324 dB, h2 362.54 mVpp |
| hold ss_hot | 31, 32 held and running | hold_code_diff 0, residual A 0.5356, B 0.0291 mV, suppression 26.516 dB, h2 234.60 mVpp |
| ledger tt | 31, 32 | suppression 36.324 dB, non-offset -35.619 dBc, gap A / B -1.514 / -2.592 codes, shift A / B 0.973 / 1.140 mV, HD2 A / B -49.33 / -62.59 dBc, held A / B -0.025 / -0.025 mV |
| ledger ss_hot | 31, 32 | suppression 26.516 dB, non-offset -26.695 dBc, gap A / B -3.501 / -5.472 codes, shift A / B 2.477 / 2.526 mV, HD2 A / B -43.81 / -51.87 dBc, held A / B -0.070 / -0.068 mV |

The `model` bench, which calls the same calibration, DC points and carrier runs, printed the
same digits for its rows at tt, nominal (`signoff sim signoff/ferdub.toml model --corner tt
--samples 0`): model_h2 363.21 mVpp, model_suppression 37.374 dB, model_suppression_error
1.0499 dB, model_h2_error 0.186 %. Of its fitted parameters, vca and vcb moved by 3 and 2 uV,
the second harmonic's error by 0.00007 points; the carrier waveforms differ from separate runs
by 3e-11 V, which the fit reads.

A bench run costs the following, in CPU-minutes of ngspice at tt. The `hold` figures and the
parts are from runs alone on one core; the others ran beside one to two more runs on two cores,
which adds up to a third.

| Bench | Before | After |
|---|---|---|
| resid | 3.7 (held calibration and two DC sets) | 1.1 to 1.6 beside other runs (samples 1 to 3 at tt and ss_hot); about 1.0 alone (48 s, and a 16-point DC set of 9 to 15 s) |
| hold | 15.7 | 5.8 |
| ledger | 4.6 | 2.5 (ss_hot) and 2.9 (tt) beside other runs; about 2.0 alone (48 s, and 30 s for a carrier with the DC set plus 20 s a carrier) |

The tone calibration is now four fifths of `hold`. Its steps follow the tone's truncation error,
so only a looser reltol would cut it further, against the comparator's margin above.

The calibrations' setting was then changed after the top bench's check of the StrongARM's input
at each decision (previous section). On a copy of `hold`'s held calibration at tt, with fp - fn
saved at the StrongARM's gates and read at the start of each CLK fall, the ten decisions within
0.1 mV of the threshold moved by up to 13.2 uV against the run at today's settings with xtrtol 7
and reltol 3e-4 (4216 points), and by up to 1.05 uV with trtol left at 1, reltol 5e-4 and the
same 2 ns limit (6500 points). The calibrations now take the latter. `signoff sim` of `resid`
(samples 1 to 3 at tt and ss_hot), `hold`, `ledger` (tt and ss_hot) and `model` (tt) with it gave
the same digits for every figure in the table above. A held calibration costs 6425 to 6500
accepted points and about 2 CPU-minutes beside ten other runs; the tone calibration in `hold`
27684 (ss_hot) to 29705 (tt) points and 6.3 to 7.4 CPU-minutes beside one other run, against
18302 points and 4.5 minutes with xtrtol 7 and 56080 points and 11.7 minutes before.

## CI time: the whole run before and after the settings
- Symptom: `.ci/run` took 5714 s on 8 cores and 583 run minutes in a fresh clone of commit
  c462a8c, against the 30-minute aim.
- Cause and fixes: the four sections above (top, plain decks, the model's fit, the calibration
  benches). `.ci/run` in a fresh clone of commit 4842585 with an empty HOME then took 3107 s and
  357 run minutes (`tools/runtimes.py`, now printed by CI), and still misses the aim: `top` takes
  181 of them (4.0 minutes a run with eight side by side, three quarters of its time points in the
  two tone intervals), and signoff starts the benches of the locked rows first, so `hold`'s four
  runs, 11.5 minutes each, began 30 minutes in and ended the sign-off (its rows' runs were
  dispatched in the order top, rf, dac, resid, stab, model, sar, flow, cosim_smoke, hold, margins,
  ledger, read from the run folders).
- Every row's worst figure in the two whole runs, before (commit c462a8c) and after (commit
  4842585), is as follows. The codes of every run are the same; the only moves are the shorter
  holdleak run's shift (within 0.05 mV) and the last digits of the others.

| Row | Before | After |
|---|---|---|
| function_typ (tt, 10 samples) | 30.05 dB (sample 3), to 48.1 | 30.05 dB (sample 3), to 48.12 |
| suppression (40 runs) | 23.4 dB (ss_hot), 10 under 30 | 23.44 dB (ss_hot sample 3), 10 under 30 (9 ss_hot, 1 ss_cold at 29.63) |
| suppression, nominal tt / ss_hot / ss_cold / ff_cold | 34.1 / 25.4 / 37.4 / 51.6 dB | 34.13 / 25.38 / 37.42 / 51.56 dB |
| cal_time, supply_current | 1.56 us, 7.18 mA | 1.560 us, 7.184 mA |
| h2_core, band | 242 mVpp, 225.7 mVpp | 242.19 mVpp, 225.73 mVpp |
| drive_a, drive_b | 273.0, 252.1 mV | 272.99, 252.13 mV |
| trim_span_a, trim_span_b | 26.4, 24.8 mV | 26.41, 24.79 mV |
| residual_a, residual_b | 0.62, 0.76 mV | 0.617, 0.756 mV |
| stability, servo_stability | 89.5, 57.6 deg | 89.53, 57.57 deg |
| model_agreement | 20.8 dB (tt sample 1) | 20.79 dB (tt sample 1) |
| model_h2 | 235.1 mVpp (ss_hot, `model`) | 235.07 mVpp (ss_hot, `modelfit`) |
| logic_bench, logic_reset, logic_route | 0, 0, 0 | 0, 0, 0 |
| logic_setup, logic_hold | 1.537, 0.107 ns | 1.5365, 0.107 ns |
| output_crosses_zero | 0.045 | 0.0446 |
| hold_codes, hold_residual_a, hold_residual_b | 0, 0.61, 0.10 mV | 0, 0.609, 0.102 mV |
| hold_suppression, nominal_suppression | 26.5 dB (ss_hot) | 26.516 dB (ss_hot) |
| nonoffset_leakage | -26.7 dBc | -26.695 dBc |
| hold_leak_a, hold_leak_b | 0.74, 0.75 % | 0.741, 0.755 % |
| tone_shift_a, tone_shift_b (printed) | 2.59, 2.67 mV | 2.570, 2.646 mV |
| tail_headroom, step_b_split | -119.3 mV, 72 ppm | -119.28 mV, 72.05 ppm |
| cmp_filter_db, cmp_filter_settle | 41.1 dB, 0.049 LSB | 41.11 dB, 0.0487 LSB |
| port_noise | 585 uV | 585.3 uV |
| controller_code_a, controller_code_b | 22, 40 | 22, 40 |
| planted faults | 3 of 3 caught (670 s) | 3 of 3 caught (229 s) |

- Fix: none yet within 45 minutes. What is left is the tone intervals' truncation error in `top`
  and `hold`, which the figures' tolerances do not let go, and the order in which signoff starts
  the runs. That run was on a slower host, as the next
  whole run showed.
- Host. `.ci/run` in a fresh clone of commit 67bd03f (the same benches and settings, `make layout`
  and `make signoff` in place of the separate steps) exited 0 in 942 s on this session's 8 cores,
  with 106.7 run minutes for the rows and 2.3 for the planted faults, and every figure equal to
  the previous whole run's to its printed digits. Other simulations shared the machine for part
  of it. Each bench ran 3.4 to 4.0 times faster a run than in the run of commit 4842585 (`top`
  1.18 against 4.03 minutes median, `hold` 3.90 against 11.48, `model` 2.24 against 6.11). Eight
  runs side by side cost each run little here: eight copies of one `top` deck at tt took 62 to
  65 s each with signoff's start-up file (one ngspice thread a run), against 63 s for one run
  alone. Without that file ngspice starts two OpenMP threads a run, and the same eight copies
  took 211 to 319 s each, so a deck run by hand beside others needs `set num_threads=1`.
- Result: the 30-minute aim, the 240 run minutes and `top`'s 2.5 minutes a run are met on this
  host. The same work on the slower host took 3107 s, so the margin is about a factor of 3.3 in
  host speed; the settings above are what the benches can control.

## Commands in a fresh clone
- Symptom: in a fresh clone with nothing built, `make layout` drew the three blocks and passed their
  sign-offs, then failed in its last step. Its `rf` run needs the controller's co-simulation image,
  which the target did not build (`sim_args: there is no file build/rtl/ferdub_cal_cosim.vvp`,
  every row not measured, exit 2). `make sweeps` and `make plots` needed matplotlib, which the
  README's set-up command did not install, and `make sweeps` also needed the parameters that
  `make model` writes. A missing tool or package showed up as a Python traceback in a bench's post
  log.
- Cause: the targets listed what the first of their steps needs, not what every step needs.
- Fix: every target now builds all it uses (`make layout` the image too), `make sweeps` runs `make
  model` first when build/model/params.json is missing, and `make plots` runs `make signoff` first
  when there is no whole run. Each target checks its tools and Python packages before it starts
  and stops with the command that installs them. The set-up command installs scipy, pytest and
  matplotlib and runs `make cal`. CI runs `make layout` in place of its own copy of the same steps,
  so a target that breaks in a fresh clone fails CI.
- Check: in a fresh clone of commit 4601b4b with an empty HOME, after the set-up command, each of
  `make cal`, `typ`, `layout`, `model`, `sweeps`, `flow`, `crossings` and `test` ran to its end
  (the times are in the README). `make crossings` exits 2 because rows miss at three crossings
  (the crossings note above); the others exit 0. `make sweeps` rewrote docs/model-sweeps.md with
  ss_cold's suppressions 0.1 to 0.2 dB higher than the committed table, which was generated at
  commit 6a0acbb, before later changes to the model bench and the calibration runs (which of them
  moved ss_cold was not traced); the regenerated table and plots are committed.
- Again with the DC restore in the whole circuit: benches/crossings.toml had its own cell list
  without the restore, so `make crossings` could no longer netlist ferdub_core; the restore was
  added to it. In a fresh clone of commit d0d24de with an empty HOME every target ran to its end
  again (`make crossings` exiting 2 for the same rows missed at the same crossings), each taking
  about twice its earlier time (README). `make sweeps` rewrote docs/model-sweeps.md, the model
  now fitted on the core with the restore's loads and its correction off; the table says so.

## Offset weights with the tone held and running (before the DC restore)
`make weights` ran the `weights` bench (tools/weights.py, through `signoff sim
signoff/ferdub.toml weights --corner C --samples 0`) at tt and ss_hot with no mismatch, on the core
with the follower and the Gilbert cell extracted and every other block, the splitter included,
from its schematic. Each case is one ngspice run of ferdub_core at codes 32 with HOLD and CAL low:
a 1 mV DC source in series with the gate of every finger of one side of one offset source, or one
trim moved by one code. The held value is an operating point with IN at REF's DC, the running
value the mean over the last 8 of 64 periods of the 1.22 GHz tone. A weight is the change of a
port's differential DC (port A at the quad gates, QP - QN; port B at the lower gates, BP - BN)
against the run with no source, and it meets the plan when it moves between held and running by
at most 5 % of itself or 0.05 mV (the ferdub architecture, section 4, row "Offsets with the tone
running").

The weights follow, in mV, with the running weight's change in % of the held one (negative where
the tone shrinks the weight); a dash marks a held weight under 1 uV.

| Source | A tt held | A tt running | A tt change | A tt | B tt held | B tt running | B tt change | B tt | A ss_hot held | A ss_hot running | A ss_hot change | A ss_hot | B ss_hot held | B ss_hot running | B ss_hot change | B ss_hot |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Stage 1's input pair (x1p, gate AP) | 3.160 | 2.734 | -13.5 % | missed | 3.107 | 2.673 | -14.0 % | missed | 3.111 | 2.623 | -15.7 % | missed | 3.056 | 2.627 | -14.0 % | missed |
| Up-shift source (xjp, gate QD) | -4.053 | -3.487 | -14.0 % | missed | -3.984 | -3.411 | -14.4 % | missed | -3.778 | -3.100 | -17.9 % | missed | -3.711 | -3.111 | -16.2 % | missed |
| Stage 1's load (xplp, gate PB2) | 2.554 | 2.230 | -12.7 % | missed | 2.511 | 2.182 | -13.1 % | missed | 2.506 | 2.094 | -16.4 % | missed | 2.462 | 2.101 | -14.6 % | missed |
| TIA pair (x2p, gate TA_P) | -0.877 | -0.794 | -9.5 % | missed | -0.862 | -0.776 | -10.0 % | missed | -0.883 | -0.779 | -11.7 % | missed | -0.867 | -0.780 | -10.1 % | missed |
| Follower, SP side (16 fingers) | 0.000 | -0.009 | - | met | 0.983 | 0.978 | -0.5 % | met | 0.000 | -0.013 | - | met | 0.982 | 0.983 | +0.0 % | met |
| Quad device xm3 (4 fingers, gate QP) | 0.000 | -0.008 | - | met | 0.000 | -0.004 | - | met | 0.000 | -0.011 | - | met | 0.000 | -0.004 | - | met |
| Lower-pair device xm1 (8 fingers, gate BP) | 0.000 | -0.009 | - | met | 0.000 | -0.004 | - | met | 0.000 | -0.013 | - | met | 0.000 | 0.001 | - | met |
| Trim A, code 32 to 33 | 0.830 | 0.728 | -12.2 % | missed | 0.816 | 0.713 | -12.6 % | missed | 0.824 | 0.705 | -14.5 % | missed | 0.809 | 0.705 | -12.9 % | missed |
| Trim B, code 32 to 33 | 0.000 | -0.020 | - | met | 0.842 | 0.835 | -0.8 % | met | 0.000 | -0.026 | - | met | 0.847 | 0.876 | +3.4 % | met |

The tone shrinks every weight made in the splitter, at both ports alike within 1.8 points: stage
1's own sources by 12.7 to 14.4 % at tt and 14.0 to 17.9 % at ss_hot, the TIA pair by 9.5 to
11.7 % and trim A by 12.2 to 14.5 %. Trim A, injected after stage 1, thus moves nearly as much as
the stage-1 offsets it cancels, and a stage-1 offset nulled with the input held comes back with
the tone at 0.5 to 3.4 % of itself (3.4 % for the up-shift at ss_hot), a TIA pair's at 2.6 to
2.8 % of itself with the other sign. What is made after SP/SN keeps its weight within 0.8 % at tt
and 3.4 % at ss_hot, and reaches port A, which it does not move with the tone held, by 9 to 26 uV
while the tone runs. A source at a quad or lower-pair gate sits behind the port nets, so this bench
reads no weight for it (13 uV at most, running), and its weight as the carrier sees it needs the
output's fundamental referred to a port.

Three checks ran on scratch copies of the tt decks. A carrier run with the tone held stayed within
1 nV of the operating point, a 0 V source in place of the 1 mV one at the quad's and at the
follower's gates moved the running port DC by 0.05 uV, and 256-period carrier runs moved the input
pair's, trim A's and the TIA pair's running weights by 1.6 uV or less against 64 periods. A bench
run took 90 s of ngspice CPU at tt and 74 s at ss_hot (10 runs of 7 to 10 s, the two corners side
by side).

## Start-up from power-up (design review T6)
- Symptom: the `top` bench starts from an operating point with the supply up, so nothing showed
  that ferdub starts, calibrates and doubles from power-up.
- Fix: the `startup` bench (benches/startup.sp) runs the top bench's calibration and carrier with
  the host's VDD and band-gap, and so IBIAS, ramped from zero in 100 ns and EN raised 200 ns
  later. The tone is held until after calibration, as in `top`. Both decks take their solver
  phases from benches/phases.inc. Rows startup_suppression (>= 30 dB) and startup_cal_time
  (<= 2 us) stand at ss_cold, the corner with the least headroom, in two mismatch samples.
- Check: `signoff sim signoff/ferdub.toml startup --corner ss_cold --samples 2` (follower and
  Gilbert cell extracted, the rest schematic, before the DC restore) gave 33.86 and 34.24 dB,
  1.540 us in samples 1 and 2, against 33.75 and 34.51 dB for the same samples of `top` at
  ss_cold, started from an operating point, in the whole run. `top` at tt gave the same
  figures to the printed digit before and after the decks were split into phases.inc.

## Controller: the DC restore's reference search
The controller searches the DC restore's 9-bit reference code CR in passes B+ and B-, with trim A
final and the input held (the ferdub architecture, sections 1 and 3). CR is 256 with bit 8 on
trial on rise 21, where trim A takes its mean and pass B+ starts. In the first schedule a trial
bit was decided on the second rise after the one that set it (RQ = 1 keeps it, RQ = 0 clears it),
and the next bit went on trial on the same rise, so bits 8 to 0 were decided on rises 23, 25 and
so on to 39, the rise at which DONE rises. DONE still rises 38 cycles after the first rise that
samples EN, at most 40 cycles after EN, and the trims' passes, the steps and every other output
are as before. A search that ends at 0 or 511 sets SAT. The search added 19 flops: CR, its one-hot
trial bit and the flop that marked the deciding rise. The figures below are those of the first
schedule; the note on the restore's first decision gives the schedule that replaced it.

The co-simulation wrapper's vectors, most significant bit first, are as follows.

| Vector | Bits |
|---|---|
| din[3:0] | clk, en, cmp, rq |
| dout[28:0] | hold, cal, sa[0], sa[1], sb[0], sb[1], ca[5:0], cb[5:0], cr[8:0], done, sat |

- sar bench (`sh benches/sar/run.sh`, and `signoff sim signoff/ferdub.toml sar`): 0 failures in
  9468 checks (5519 before), and 0 unknown bits in 50 looks at the 29 output bits. The model's
  SP - SN is port A's offset with its trim, less what is made behind SP/SN, through one 10 ns pole.
  The restore's latch compares it with (CR - 256) x 0.08 mV on every fall of the clock while CAL is
  high. CR is checked rise by rise in every case and its final value against the floor of
  256 + (SP - SN) / 0.08 mV. Each earlier case now has an SP - SN of its own, from -15.0 to
  +19.96 mV, and en is also dropped 2 ns after CR's first decision. The new cases are as follows.

| Case | SP - SN after trim A | CR | What it shows |
|---|---|---|---|
| restore-top, restore-bottom | 24.013, -23.087 mV | 511, 0 | SAT set on rise 39 by the restore's search alone |
| restore-510, restore-1 | 20.353, -20.357 mV | 510, 1 | SAT stays low next to the ends |
| restore-settle | -0.213 mV | 253 | trim A steps from 44 to 32 (9.6 mV down) on rise 21, and a decision read one rise early would keep bit 8 |
| twin-plus, twin-minus | 13.717, -13.717 mV | 427, 84 | every other output the same, rise by rise |

- Mutations, each in a copy: a controller that takes each decision on the first rise after the
  trial failed 208 checks and left 151 unknown bits in the reset test, and with the rise-by-rise
  check of CR taken out it still failed restore-settle and sat-cleared (CR 256 for 253 and 254).
  SAT without the restore's ends failed 22 checks, RQ's sense inverted 663, and CR left out of
  EN's reset 1067 (with 322 unknown bits). The planted fault (pass B- left plain) applies
  cleanly at its new line and fails 143 checks (84 before).
- cosim_smoke (`signoff sim signoff/ferdub.toml cosim_smoke --corner C --samples 0`): codes 22 and
  40, CR 225, SAT low and 1.540 us to DONE at all four corners. RQ comes from a bench model of the
  restore's decision, SP - SN of -2.437 mV at trim A's code 22 against the reference, latched on
  the clock's fall. The run at tt took 17820 time points (17770 before).
- The whole circuit was not run in this tree: ferdub_core does not have the restore's ports yet,
  and `rf` stops with "Too many parameters for subcircuit type ferdub_core". In a scratch copy
  whose ferdub_core took the new ports and made RQ from SP - SN with an ideal comparator and
  latch (80 uV a code), the calibration of `top` with the tone held gave codes 31 and 32 at tt
  and ss_hot (as the held calibration does today), and CR 250 at tt and 249 at ss_hot, the floors
  for SP - SN of -0.470 and -0.536 mV.
- `make flow`: 0 violations. Setup slack is 1.485 ns at slow (cb[5]'s output path) and 2.991 ns
  at fast, and hold slack 0.581 ns at slow and 0.1085 ns at fast. The flow placed 339 cells in
  3507 um2 (239 in 2514 um2 before) in the same 6277 um2 core and 8100 um2 die, in 108 s. The
  placer raised its target density from config.mk's 0.45 to 0.57 (warning GPL-0302), and the
  router met every rule at that density, so the configuration stays.

## Controller: RQ was not timed
- Symptom: in the first flow run with the restore's search, OpenSTA found no path from rq, and the
  floorplan's check_setup counted two inputs with no input delay (en and rq).
- Cause: the constraints gave cmp alone its input delay.
- Fix: rq gets cmp's budget (settled at most 6 ns and at least 1 ns after clk falls), because the
  restore's latch evaluates in the same low half. rq's worst setup slack is then 11.8 ns at slow,
  and the flow's figures did not move.

## Restore's first decision: SP - SN not settled
- Symptom: in the scratch run of the whole circuit above, SP - SN was still 0.09 to 0.15 mV (tt)
  and 0.12 to 0.16 mV (ss_hot) above its final value through the low half before rise 23, where
  the restore's latch took its first decision. It was 0.007 to 0.024 mV above it before rise 25,
  under 0.005 mV off before rises 27 and 29, and 0.003 to 0.020 mV below it before rise 31, after
  port A's step changed sign on rise 30.
- Cause: on rise 21 port B's step is released, port A's is switched on and trim A takes its mean,
  and SP - SN settles from the three with a tail of about 30 ns (a factor of about 3.7 a cycle).
  A search without redundancy keeps such an error in its code when SP - SN lies that close to a
  decision's reference. A learned point within 0.16 mV of 0 mV could then end up to 2 codes off,
  against the 0.05 mV that the plan gives the learned point's error.
- Fix: the restore's decisions moved within the same 18 cycles, and DONE still rises on rise 39.
  Bit 8 goes on trial on rise 21 as before and is decided on rise 25, four cycles after trim A's
  step, where less than 0.024 mV is left. Bits 7 to 2 are each decided on the second rise after
  their trial, on rises 27 to 37, and bit 5's decision on rise 31 sees up to 0.02 mV from port A's
  step. Bits 1 and 0 are each decided on the rise after their trial, on rises 38 and 39, because
  their reference steps of two and one LSB (0.16 and 0.08 mV) settle well inside a half cycle. The
  largest error measured at a decision is then the 0.024 mV before rise 25, within the 0.05 mV
  budget. The controller reads the deciding rises from the passes' own cycle count, so the flop
  that marked them is gone and the search has 18 flops.

The checks after the change are as follows.

- The sar bench ran with 0 failures in 10036 checks, and with 0 unknown bits in 50 looks at the
  29 output bits. The reset test's RQ is known only before rises 25, 27 and so on to 37, and
  before 38 and 39.
- The bench's model now follows a step of trim A at once but for 9 % of it, which reaches SP - SN
  with a 30 ns tail ahead of the restore's 10 ns low-pass. A 13 mV step thus leaves 0.16 mV at
  SP - SN before rise 23 and 0.011 mV before rise 25.
- restore-settle moved to an SP - SN of -0.028 mV under trim A's 9.6 mV step down. The latch sees
  +0.185, +0.023 and -0.015 mV before rises 23, 24 and 25, so a decision on rise 23 or 24 keeps
  bit 8 and the one on rise 25 clears it (CR 255).
- The new case restore-last-bits (SP - SN 3.551 mV) clears bits 1 and 0. CR is 302 after rise 37,
  301 after rise 38 and 300 from rise 39, so either bit decided a rise late is still on trial when
  DONE rises.
- EN is also dropped after rise 25, CR's first decision, and after rise 38, bit 1's.

The mutations, each in a copy, with the figures of the full bench and of the bench with the
rise-by-rise check of CR taken out, are as follows.

| Mutation | Failures | Unknown bits | Without the rise-by-rise check of CR |
|---|---|---|---|
| The first schedule, bits 8 to 0 on rises 23 to 39 | 328 | 23 | 2 (restore-settle, restore-last-bits) |
| Bit 8 decided on rise 23, the rest as designed | 67 | 23 | 1 (restore-settle, CR 256 for 255) |
| Bit 8 decided on rise 24, the rest as designed | 46 | 22 | 1 (restore-settle, CR 256 for 255) |
| Every decision one rise early, on rises 24 to 38 | 197 | 112 | 2 (restore-settle, restore-last-bits) |
| Bits 1 and 0 on the second rise after their trial, bit 1 on rise 39 and bit 0 not before DONE | 156 | 0 | 35 |
| Bit 0 on the second rise after its trial, not before DONE | 113 | 0 | 13 |
| RQ's sense inverted | 659 | 0 | 155 |
| SAT without the restore's ends | 22 | 0 | - |
| CR left out of EN's reset | 1127 | 316 | - |

The planted fault (pass B- left plain) applies with no offset or fuzz at its hunk's new line,
three lines down, and fails 154 checks (143 before). cosim_smoke was not run, because the whole
circuit still does not run in this tree (ferdub_core does not have the restore's ports yet).

`make flow` gave 0 violations. Setup slack is 1.474 ns at slow (cr[8]'s output path) and 2.987 ns
at fast, and hold slack 0.574 ns at slow and 0.106 ns at fast. RQ's worst setup slack is 11.4 ns
at slow. The flow placed 337 cells in 3562 um2 (339 in 3507 um2 with the first schedule) in the
same 6277 um2 core and 8100 um2 die, in 108 s, again at the placer's raised target density of
0.57.

## DC restore: first cut (schematic)
The restore (cells/restore.spice) holds SP - SN at a point learned as a 9-bit code while CAL is
high (the ferdub architecture, sections 1 to 3). It sits in ferdub_core on SP/SN, TA_P/TA_N and
NB, with estimated wire loads of 3 fF on SP/SN and 2 fF on TA_P/TA_N. The top-level `ferdub` and
the controller do not drive its ports yet, so the benches below force CR[8:0] and ON on
ferdub_core.

```
 SP ─50k─┬─50k─┬─50k─┬─50k─┬─ f4p ─► stage 1 (degenerated pair, 2.1 uA tails) ─► stage 2 ─► stage 3 ─ o3 ─┬─► StrongARM + SR latch ─► RQ
         27f   27f   27f   10f        source chain of 32 like units:                   (0.6 V drop)      │   (CLK low, CAL high)
 SN ─ same ───────────────── f4n ─►   s1p ─15 u─ tp ─2 u─ tn ─15 u─ s1n                                  │
                                      coarse bits 8..4 steer 50 nA units s1p/s1n,                          └─► transconductor (40k degeneration,
                                      fine bits 3..0 steer them tp/tn: ref = (code - 255.5) x LSB              on while ON is high) ─ y ─ 2.8 pF
                                                                                                               y reset to vr while ON is low
 TA_N ◄─ correction pair (y against vr, 46k + 46k degeneration, 4.2 uA tail switched by ON) ─ TA_P
```

Stage 1's pair is balanced when its gate difference equals the DAC's I x R across the source
chain, so the reference is a current of the V/R bias across res_high_po whatever the pair's gm.
The fine bits act across 2 of the chain's 32 like units, so a coarse step is 16 fine steps by
construction. The gain from SP - SN to o3 is 84 to 172 over the corners (noise bench), which
divides both the latch's offset and the transconductor's. The transconductor's N side is a
cascode mirror biased by its own stacked diode `m`, and the balance point `vr` is a replica of that
stack, so the mirror devices work at their diodes' drain voltages when y sits at vr. Y is held at
vr while ON is low, so the correction starts from zero with no windup. The correction steers
fully at about 0.25 V on y, which limits it to about +/-6.5 mV at SP - SN, and y slews at most
2.1 uA / 2.8 pF.

Benches (each `signoff sim signoff/ferdub.toml BENCH --corner C --samples 0`, schematic, the
follower and the Gilbert cell extracted): `restore` searches the code at CAL and HOLD high by
nine operating points (a bit stays when the amplifier's output says SP - SN lies above the
reference), forces it with ON high and CAL low, reads RQ after one clocked decision at the code
and one above, and runs the tone from 60 ns to 460 ns with the restore holding. `restorestab`
breaks the loop at the heads of the first low-pass resistors, as `servostab` does, with ON high
and the code at 256. `noise` searches the code at pass B+'s operating point and estimates the
noise at the latch's input from .noise. The figures at each corner follow.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Learned code | 260 | 260 | 261 | 260 |
| Held less learned point, zero_error_mv (restore_zero, 0.05) | -0.0004 | 0.0002 | -0.0002 | -0.0005 |
| Held step at the learned code, uV (plan 80 or less) | 77.0 | 73.0 | 63.4 | 83.9 |
| RQ at the code / one code above | 1 / 0 | 1 / 0 | 1 / 0 | 1 / 0 |
| Phase margin, deg (restore_stability, 45; plan 60) | 71.0 | 78.6 | 70.7 | 60.1 |
| Loop gain at DC (restore_loop_gain, 200) | 396 | 213 | 279 | 644 |
| Unity-gain frequency, MHz | 2.19 | 1.14 | 2.00 | 4.10 |
| Tone at the amplifier's input, dB down (plan 80) | 82.8 | 87.2 | 85.6 | 77.9 |
| Settling within 0.05 mV after the tone starts, ns (restore_settle, 150) | 216 | over 400 | 246 | 120 |
| SP - SN from the learned point 150 ns after the tone starts, mV | 0.214 | 1.383 | 0.275 | 0.004 |
| Decision noise referred to SP - SN, uV rms (estimate; plan 30) | 645 | 715 | 634 | 598 |
| Restore's supply current, uA (plan 150) | 50.7 | 41.5 | 41.0 | 63.7 |

The learned and the held zero agree within 0.6 uV at every corner with no mismatch, against the
0.05 mV row. The settling follows the unity-gain frequency: at ss_hot (1.1 MHz) SP - SN is still
1.4 mV off 150 ns after the tone starts and does not reach 0.05 mV in the 400 ns that the bench
runs, where 400 is printed. The decision noise is twenty times the plan's line and of the same
order as the port_noise estimate (535 to 585 uV at port A), which is mostly the splitter's
up-shift sources; it has not been broken down by source for the restore yet. The held step is the
local LSB at codes 260 and 261, and the DAC's span moves with it over the corners (63 to 84 uV a
step against a plan of 78.4 to 80). The restore's current is summed from its loads, its PMOS
devices from VDD and the correction tail at the held operating point. CPU time a run (user, the
two lanes side by side): `restore` 136 to 161 s, `restorestab` 5 to 8 s, `noise` 29 to 38 s.

The existing benches at tt with the restore idle (code 256, ON low) against the same commands
before it: `dac` and `stab` identical, `servostab` identical (68.35 deg), `noise` within 0.04 %
(port_noise 540.16 against 540.34 uV), `margins` within 4 mV (tail_margin -3.4 against -5.0 mV),
`holdleak` drive A 346.3 against 351.1 mV and drive B 331.5 against 336.1 mV (1.4 % less, the
restore's low-pass and wire loads on SP/SN and TA_P/TA_N, against the plan's 1 %), tone shift A
1.175 against 1.145 mV.

## DC restore: the StrongARM's output named like a port
- Symptom: the restore alone drew 0.61 mA at its first operating point, 0.34 mA of it in one
  StrongARM cross-coupled device, with CLK high and the tail off.
- Cause: the StrongARM's output node `on` and the block's port ON are one net in ngspice, whose
  names are not case sensitive, so ON at 0 V pulled the precharged output down.
- Fix: the StrongARM's outputs are `sa_op` and `sa_on`.

## DC restore: reference DAC not monotonic
- Symptom: in a scratch sweep of the restore alone (tt), the reference fell by 0.37 mV from code
  255 to 256 and by 1.4 mV from 271 to 272.
- Cause: two faults. The fine bits' resistor (w=1.41 l=5) against the coarse chain (two of l=20)
  gave a coarse step of 9.6 fine steps, since each res_high_po's head resistance is not in
  proportion to its length; and the units were W-scaled from 2 um, where the kit's width-dependent
  threshold put 24 % more current per um into bit 8 (W=32) than into bit 0.
- Fix: the chain is 32 like units (15, 2, 15), so the ratio is 16 by construction, and the units
  are 8 um wide or more (8 x 2^k at L=2), the kit's top width bin: bit 8 is then 2 % heavy, and
  the steps at 255/256 and 271/272 are 0.14 and 0.06 mV at tt. The unit resistor's length sets the
  LSB (l=2.1: 0.079 mV, range -20.1 to +20.1 mV at tt).

## DC restore: the transconductor's input pair out of saturation
- Symptom: with ON high the held SP - SN sat at 5.4 mV at tt, against a learned 0.42 mV, and the
  held step was 1.4 uV a code.
- Cause: the transconductor's PMOS diode loads (W=2 L=2, 1.23 V of Vsg) put its drains at 0.58 V
  under its sources at 0.95 V, since its gates sat at VDD - 0.25 V on the last gain stage; the
  correction ran at its end.
- Fix: the last gain stage drops 0.6 V (60 kohm at 10 uA a side), so o3 sits inside the window
  that an NMOS pair on PMOS diodes allows at ss_cold (about 0.95 to 1.10 V), and the diodes are
  W=8 L=1 (about 1 V of Vsg).

## DC restore: learned and held zero 0.30 mV apart
- Symptom: at tt the held SP - SN was 0.30 mV above the learned point, with 38 mV at the
  transconductor's input.
- Cause: in a plain mirror transconductor the two paths to y carried 12 % different gains, the
  PMOS output at 0.45 V of Vsd against its diode's 1.05 V and the NMOS output at 1.35 V against
  0.61 V; the degeneration (about 0.28 V of linear range) turned that into a large input offset.
- Fix: a cascode N-side mirror biased by its own stacked diode m, with the correction's balance
  point vr a replica of that stack, so both PMOS outputs and the NMOS output work at matched
  drain voltages when y sits at vr: -0.4 uV at tt, within 0.6 uV at the four corners.

## DC restore: loop gain under 200
- Symptom: restorestab at tt gave a loop gain of 127 at DC and 1.1 MHz of unity gain (81 deg).
- Cause: the transconductor, degenerated by 235 kohm, had about 7 uS against a y output
  resistance of about 9 Mohm.
- Fix: degeneration 100 kohm with 1.4 pF (239 at tt, but 134 at ss_hot and 56 deg at ff_cold),
  then 40 kohm with 2.8 pF, which raises the DC gain without moving the unity-gain frequency:
  213 (ss_hot) to 644 (ff_cold), 60.1 to 78.6 deg.

## DC restore: low-pass lag
- Symptom: three sections of 100 kohm and 33 fF took the tone 90 dB down but put 37 deg of lag on
  the loop at 4 MHz (scratch AC run of the restore alone, tt).
- Cause: an equal-section ladder's lowest pole sits near a fifth of each section's 1/RC.
- Fix: four sections of 50 kohm (27, 27, 27 and 10 fF, the last with stage 1's W=2 gate): 83 dB at
  1.22 GHz and 19 deg at 4 MHz at tt. At ff_cold it takes 77.9 dB (open).

## DC restore: the period mean of SP - SN read from the step points
- Symptom: in the first settling run at tt, SP - SN's mean over a tone period, from a
  linear interpolation of the simulated points, sat 0.08 mV under the mean that a spline, and the
  bench's own FFT, gave over the same periods.
- Cause: a 0.35 V tone sampled at 20 ps steps; the interpolation error does not average out over a
  period on unequal steps.
- Fix: the bench averages a probe of SP - SN behind two ideal 2 ns poles (bench parts, no load on
  the core), which take the tone 47 dB down first; the poles' delay puts a few ns on settle_ns.

## DC restore in the whole circuit
- Symptom: with the restore's first cut in ferdub_core, drive B at ss_hot and 1.25 GHz fell from
  252.1 to 248.0 mV (`signoff sim signoff/ferdub.toml rf --corner ss_hot --at fin=1.25e9`,
  schematic, the follower and the Gilbert cell extracted), under the 250 mV row.
- Cause: the restore's loads on the splitter. Taken one at a time on that run: its low-pass
  disconnected from SP/SN gave back 1.4 mV, the 3 fF wire estimates on SP/SN 0.9 mV, the 2 fF on
  TA_P/TA_N 0.9 mV, and its correction pair disconnected 0.4 mV. The first low-pass resistor's
  length does not help: 25 kohm gave 249.2 mV and 100 kohm 249.9 mV against 249.9 mV at 50 kohm
  (with the tighter wires below), since its own capacitance at the SP end grows as its
  resistance does.
- Fix: the restore's taps go inside the splitter's outline, its first resistors starting at the
  SP/SN pins and its correction pair at the TIA inputs (0.5 fF of wire each, which the drawn core
  must keep), and the correction pair at the least width (W=0.42): 250.1 mV. That narrower pair
  lowered the loop gain, so the integrating capacitor went from 2.8 to 2.0 pF.

The restore's loop after these changes (`signoff sim signoff/ferdub.toml restorestab --corner C
--samples 0`, schematic) is as follows.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Loop gain at DC | 349 | 182 | 243 | 581 |
| Unity-gain frequency, MHz | 2.70 | 1.38 | 2.46 | 5.09 |
| Phase margin, deg | 66.7 | 76.2 | 66.3 | 53.1 |
| Tone at the amplifier's input, dB down | 82.8 | 87.2 | 85.6 | 77.9 |

- With the controller's search and ON driven by DONE, the top bench's suppression after
  calibration, nominal, rose from 34.1 to 51.2 dB at tt and from 25.4 to 37.5 dB at ss_hot. The
  restore needs a few hundred nanoseconds after the tone restarts: at ss_hot the suppression read
  at 98, 164, 246, 328 and 402 ns after it was 30.8, 34.9, 36.5, 37.1 and 37.3 dB (2.8 pF, the
  same run's raw file). The spectrum's window now starts 352 ns after the tone restarts, in `top`
  and in `startup`.
- That window costs time points. Run at reltol 1e-4 throughout, `top` took 31042 accepted points
  at tt against 14828 before the restore. With reltol 5e-4 from the tone's restart to 30 periods
  before the window (benches/phases.inc) it takes 21211 at tt and 19656 at ss_hot, and gave
  51.237 and 37.462 dB against 51.36 (tt, 1e-4, 2.8 pF) and 37.398 dB (ss_hot, 1e-4 everywhere,
  2.0 pF), the port DCs within 0.012 mV.
- `hold` and `ledger` run their carrier at the calibrated codes with the restore holding at the
  code that the calibration found, for 440 periods, as after a calibration. The ledger's code-step
  runs keep the correction off, since with it on the restore would undo trim A's step. At ss_hot,
  nominal: hold_suppression 37.13 dB (26.52 before), nominal_suppression 37.13 dB, the ports'
  tone-on shifts 0.18 and 0.22 mV (2.44 and 2.48 mV with the correction off), nonoffset_leakage
  -39.9 dBc (-26.7 before), port A's HD2 -45.9 dBc now the largest term.
- The top bench over mismatch (`signoff sim signoff/ferdub.toml top --corner C --samples 10`): tt
  35.2 to 54.7 dB, ss_hot 31.6 to 40.7 dB, ss_cold 30.7 to 38.2 dB and ff_cold 39.3 to 64.8 dB, so
  every one of the 40 samples passes 30 dB (10 failed before). The worst sample at tt, ss_hot and
  ss_cold is sample 7, the one whose port A HD2 is the worst (the splitter's even-order product).
  The restore's learned codes run from 38 to 352 over the tt samples, inside its range.

## Start-up with the DC restore: its search saturates (open)
- Symptom: `signoff sim signoff/ferdub.toml startup --corner ss_cold --samples 2` with the restore
  in the whole circuit: the restore's search ended at code 511 (sample 1) and 0 (sample 2) and SAT
  rose, where `top` in the same samples, started from an operating point, found 300 and 197. The
  suppression still read 32.9 and 31.7 dB (33.5 and 33.8 dB in `top`), with 3.5 and 4.3 mV left
  at port A.
- Cause, likely and not yet shown by a run: the reference DAC's unit gates (about 740 um2 of gate
  at L=2, some 6 pF) are charged from the 0.25 uA of its diode, about 12 us by C V / I, while the
  search runs about 1.2 us after the supply ramp. A beta helper on that line would need its own
  compensation at these currents, and a larger diode current costs the restore's 150 uA.
- Fix: none yet. The row startup_sat (SAT low after a calibration from power-up) now stands on the
  pending list with these figures.

## CI time with the DC restore (open)
- Symptom: `.ci/run` in a fresh clone of commit 02265e8 (the DC restore and the controller's
  search in the whole circuit) exited 0 in 2321 s on 8 cores, with 273.1 run minutes for the
  rows, against 942 s and 106.7 run minutes in the run of commit 67bd03f. That is over the
  30-minute aim, and over the 240 run minutes that keep a 2-core machine inside CI's 120 minutes.
- Cause: two. The restore's 181 devices raise the cost of every iteration of every run that holds
  ferdub_core: the held calibration of `resid` at tt sample 1 took 59 s of device evaluation
  against 18 s before, for 6792 against 6425 time points, with eight runs side by side (two runs
  side by side, the same deck took 38 s of device evaluation with the restore and 27 s with its
  instance removed, so much of the rise comes from running eight such runs at once). And `top` reads its spectrum 352 ns after the tone
  restarts, against 98 ns before: 21096 accepted points at tt sample 1 against 14753.
- Attempts: the restore's settling in `top` at reltol 5e-4 (kept, a third fewer points than 1e-4
  at the figures' tolerances); at 1e-3 (`signoff sim` of top at tt and ss_hot): 11 to 12 % fewer
  points again, but 50.23 against 51.24 dB at tt and port A's DC 0.12 mV off, so not kept.
- Next: fewer devices in the restore's bias and DAC (twenty like PMOS diodes, eight in the
  balance-point replica and five in the DAC's diode, kept apart for their width bins), and a
  faster restore at ss_hot, so that the window can come earlier. Pending (ci-time).

## Trim DACs: every carry heavier than the LSB at the slow corners
- Symptom: `signoff sim signoff/ferdub.toml hold --corner ss_hot --samples 0` (schematic, no
  mismatch, the tone running through calibration): port B's null lay 0.03 mV above code 32, and
  the step from 31 to 32 was 0.995 mV against 0.847 mV for the steps beside it, so a pass off by
  0.03 mV ends on 31 and leaves 1.091 mV with the DC restore holding (residual_under_b, 1 mV). A
  DC sweep of every code of both trims in ferdub_core (scratch deck) put trim B's MSB carry at
  1.18 LSB at ss_hot, 1.30 at ss_cold, 1.07 at tt and 0.99 at ff_cold, and the carries of bits 3
  and 4 grew the same way.
- Cause: two effects that the binary weights add up. The units were scaled by W, and the kit's
  nfet_01v8 at L=1 carries 2.6, 3.9 and 4.5 % more current per um at W=16, 32 and 64 than at W=8
  at ss_cold (1.2 to 2.2 % at tt; lone devices, scratch deck). And at ss and 1.62 V the steering
  switches, their gates at VDD, pass no more than about 0.65 V to the cascodes' drains, while the
  unit drains sat at the diode's 0.6 V: 33 to 70 mV across the cascodes at ss_cold, in triode,
  so each bit's current followed its own switch and cascode.
- Attempts, each on the lone DAC with OP and ON at 0.7 V (MSB carry at ss_hot and ss_cold, in
  LSB): a low-voltage cascode bias alone, 1.14 and 1.19; W=8 unit cells alone, 1.05 and 1.13;
  both, 1.02 and 1.04, with bits 0 and 1 now 1 to 2 % heavy from their narrow cascodes' lower
  density; the same with those cascodes longer, 1.05 and 1.07, bits 3 to 5 now 1 % light from
  their wider cascodes; every cascode of W=0.5 fingers at one density, 0.98 and 0.98 (kept).
- Fix: each bit is one W=8 L=1 unit cell arrayed 2^k times with mult equal to m, which the kit
  divides into the mismatch as sqrt(W L mult): 120 samples of 32 separate cells against one cell
  with m = mult = 32 gave 0.147 and 0.145 uA sigma of 30.4 uA. The cascodes are W=0.5 L=0.5
  fingers at 4 Iu each (bits 0 and 1 at L=2 and 1), and a low-voltage cascode bias puts MD's and
  every unit's drain at about 0.3 V (6.25 uA over res_high_po), which leaves the cascodes 0.25 V
  or more at ss_cold. wd went to 786 (trim A) and 207 (trim B) to keep both spans over 24 mV with
  the least LSB. In ferdub_core every step of either trim now lies within 3 % of the others at a
  corner, 0.77 to 0.86 mV over the four corners (the sweep and `dac`: span A 24.8 to 26.7 mV,
  span B 24.8 to 26.9 mV). `hold` at the four corners then gave residual_under_a/b of 0.47 to
  0.53 mV and 0.11 to 0.94 mV (0.94 mV at ss_hot, where the restore's floored search adds
  0.07 mV), and drive B at ss_hot, 1.25 GHz, went to 252.3 mV (`rf`). The floored search still
  ends up to a whole step under a null: at tt trim B now lands on 31 with 0.82 mV left (`hold`,
  `ledger`), and the nominal suppression in `top` reads 42.1 dB against 51.2 dB before.
- The start-up bench then missed its row in sample 1: `signoff sim signoff/ferdub.toml startup
  --corner ss_cold --samples 6` gave 28.0 to 34.0 dB, two samples under 30 dB (sample 1 at
  27.98), where the design before this change gave 25.4 to 32.9 dB, four under 30, with samples
  1 and 2 at 32.9 and 31.7 dB. The restore's search saturates after a power-up in every sample
  of both (the start-up note above), and where it ends turns on tens of microvolts: sample 1 now
  ends at 0 where it ended at 511. startup_suppression stands on the pending list with
  startup_sat.

## Residual over mismatch: the trims' carries and the DC restore's learned zero
- Symptom: with mismatch, what a floored search and the DC restore leave can pass 1 mV where a
  null falls on a large step. `signoff sim signoff/ferdub.toml resid --corner ff_cold --samples
  10` (the resid bench with the rows of commit 1eddf6d, schematic): trim A's largest step near
  mid-scale 0.84 to 1.19 mV, trim B's 0.79 to 1.30 mV, and the restore's move from the
  calibration's state to holding 0.01 to 0.26 mV in size; residual_bound_a/b 1.27 and 1.43 mV.
- Cause, the trims: each unit (W=8 L=1 at 0.25 uA for trim A, 0.97 uA for trim B) worked in weak
  inversion, where its current follows the kit's threshold and weak-inversion offset mismatch
  most steeply: 3.1 to 3.5 % sigma a unit (a scratch deck of 30 lone units at each corner), and
  the MSB carry spreads by sqrt(63) of that.
- Fix, the trims: each unit is long and narrow, near strong inversion: trim A W=0.5 L=20 (nd
  100, its LSB 2 % under what nd 98 gave), trim B W=2 L=16 (1.0 to 1.6 % and 0.5 to 0.6 % a unit
  in the lone-unit deck at L=16). Attempts (largest step near mid-scale, a DC scratch deck of
  ferdub_core, 10 samples a corner): W=0.5 L=16 and W=2 L=16, A 0.70 to 0.96 mV, B 0.74 to
  0.92 mV; trim A at W=0.5 L=20 and nd 100, A 0.71 to 0.93 mV (kept). A larger unit would slow
  the units' gate line at start-up (each unit's own current charges its own gate). `dac`: span A
  24.8 to 26.1 mV, span B 25.2 to 27.0 mV over the four corners. In `resid` at the four corners,
  10 samples each: trim A's largest step 0.71 to 0.93 mV, trim B's 0.77 to 0.92 mV.
- Cause, the restore: the latch learns where the sense amplifier's output crosses its own
  threshold, and the integrator holds where its lvt pair and weak-inversion mirrors balance,
  about 15 mV apart at the amplifier's output (sigma), over a gain of about 100 (ss_cold) to 200
  (ff_cold) from SP - SN (a scratch copy of `restore`, 8 mismatch samples at ff_cold: -0.12 to
  +0.13 mV between the held zero and the amplifier's; the latch within a code of the amplifier).
- Attempts on the restore:
  1. The integrator's split tails at W=1.68 L=4, a quarter of their mismatch: the same spread
     (-0.13 to +0.10 mV), so the offset is the pair's and the mirrors'.
  2. The latch on the integrator's own output node (the plan change X1 to X8 of the design
     review): while CAL is high the integrator's capacitor sits on the balance point and its node
     returns to a replica through a resistor, so the node's voltage is the current it would
     integrate. In a DC search the held and learned zeros then met within 0.003 mV. Built in steps,
     each in `resid`: through 200 kohm to the balance point, the StrongARM's kickback put 0.4 V on
     the node and the clock edge's kick was still 34 mV at the next decision; a preamplifier
     (stage 4) between the node and the latch took the kickback; the balance point lagged the
     clamp's current by 60 ns and, at 2 uA, collapsed when the integrator sank more than it fed;
     a replica at 8 uA and 50, then 100 kohm; keep-alives of 0.5 uA on the mirrors' diodes. The
     node still needed tens of ns to come back from a large trial, and in 5 of 40 samples the
     controller's search ended 3 to 18 codes off (restore_move up to -1.45 mV at ss_hot). Not kept.
     On the way it showed that stage 1's lvt pair (W=2 L=1) can put the restore's zero outside its
     +/-20 mV in a sample at ss_cold (not kept with this attempt; not seen with the kept design).
  3. Half a fine reference unit moved to the N side while ON is high, so the held reference sits
     half a step above the floored code (the floor leaves at most half a step either way, design
     review X1), and the controller's bit 5 decided on R33, after port A's step changes sign on
     R30: with attempt 2's netlist the restore's amplifier output was still 73 mV (about 5 codes)
     off 20 ns after that change in a sample at ff_cold, where bit 5 used to be decided (X8).
     Every restore bit now takes two rises, so DONE comes at most 44 cycles after EN, 1.76 us.
     Kept. `resid` at the four corners, 10 samples each: the restore's move -0.31 to +0.30 mV,
     the offsets' spread, against 0.13 mV: restore_move_a/b and residual_bound_a/b stay on the
     pending list. The residual itself with the restore holding (residual_held_a/b) is 0.61 and
     0.76 mV at most over the 40 samples.
- Next for the restore's zero: an integrator whose offset is in what the latch learns without the
  latch reading a slow node, or a sense amplifier with several times the gain ahead of both.
- Whole run of commit c8517f9 (`.ci/run`, fresh clone, exit 0 in 2699 s): residual_held_a/b 0.67
  and 0.76 mV at most (ss_hot sample 10), restore_move_a/b -0.31 to +0.30 mV, residual_bound_a/b
  1.20 and 1.16 mV (pending), trim steps 0.71 to 0.93 mV (A) and 0.77 to 0.92 mV (B), calibration
  1.72 us at every corner, suppression 31.6 dB at worst (ss_cold sample 5), and 325.5 run minutes
  (resid now 64.7 of them, at 10 samples a corner).
