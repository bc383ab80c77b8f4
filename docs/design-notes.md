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
