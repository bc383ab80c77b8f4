# ferdub datasheet

Self-calibrating 2.4 GHz frequency doubler on SKY130 at 1.8 V, for the Bluetooth-band
transmitter of a wearable sensor chip. Preliminary: the figures below come from simulation only,
and several rows of the ferdub specification are not met yet (section 9 and `signoff/pending`).

Every figure names the run that made it and what was simulated:

- **whole run**: `signoff run signoff/ferdub.toml` in `.ci/run` on a fresh clone (commit c8517f9,
  which also holds the model, noise and controller benches), ngspice 45, the kit's models at the
  four corners of section 3, with the specification's mismatch samples (fixed seeds 1 to 10). The
  follower and the Gilbert cell are simulated from their **extracted** layouts (C only), every
  other block, the DC restore included, from its **schematic** with estimated wire loads, the
  controller in co-simulation (Icarus);
- **model runs**: `make model` (the `model` bench at each corner, no mismatch) and `make sweeps`
  (the behavioural model alone), named with each figure;
- **noise runs**: `signoff sim signoff/ferdub.toml noise` at the four corners, **estimates** from
  `.noise` at a DC operating point (ngspice has no periodic noise analysis);
- **controller runs**: `signoff sim signoff/ferdub.toml sar` and `... flow` (Icarus; the stock
  OpenROAD flow on sky130hd).

## 1. What it is

ferdub squares the VCO tap (1.22 GHz for a 2.44 GHz carrier) in a Gilbert cell whose two ports
are driven by the same signal, and delivers the doubled carrier differentially to the next
divider. The VCO runs at half the carrier, so the power amplifier cannot pull it. A Cherry-Hooper
splitter turns the single-ended tap and its DC reference into the two ports' drives; source
followers shift the lower port's level; a CML buffer drives the divider. At enable, a
synchronous SAR controller nulls both ports' offsets through the real signal path with two 6-bit
trim DACs and a StrongARM comparator: the fundamental falls with the sum of the port offsets,
20 log(A / 2 |Vx + Vy|) below the carrier for a drive A. In the same calibration the splitter's DC
restore learns SP - SN as a 9-bit code; after it, the restore holds SP - SN at that point with the
tone running, so that the DC which the splitter's first stage rectifies from the tone does not
reach the ports as an offset.

```
 IN ──[hold]─┬─ splitter ─SP/SN─┬─[iso]─► port A: Gilbert quad ─┐
 REF ────────┘  trim A  ▲       ├─ followers ─RT─► port B: lower pair
                DC restore ◄────┘ (code CR, latch RQ; holds SP - SN while DONE)
                                       trim B                    │
 Gilbert loads (DC servo) ─► CML buffer ─► OUTP/OUTN ─► next divider (30 fF a side)
                                  └─[cal]─RC─► StrongARM ─► ferdub_cal (SAR) ─► HOLD CAL steps codes CR
```

## 2. Pins

| Pin | Direction | Level | Notes |
|---|---|---|---|
| IN | input | DC at REF, 0.2 V peak at 1.22 GHz open circuit from a 100-ohm source | the VCO tap, DC-coupled: its DC must equal REF (a difference is an offset that calibration never sees) |
| REF | input | 0.9 V through 100 ohm | the VCO tap's DC level |
| CLK | input | CMOS, 0 to VDD, 25 MHz | calibration clock (the benches keep it running after DONE) |
| EN | input | CMOS, asynchronous | high starts a calibration; low returns every output to reset at any time |
| IBIAS | input | 50 uA typical, a V/R current (band-gap voltage over res_high_po) into the pin | every tail, sink and trim unit is ratioed to it, so swings and trim spans hold over corners |
| OUTP, OUTN | output | common mode about VDD - 0.32 V, differential carrier at 2.44 GHz | CML, DC-coupled, into 30 fF a side |
| DONE | output | CMOS | high once calibration has finished, until EN falls; it also turns the DC restore's correction on |
| SAT | output | CMOS | a trim search ended at code 0 or 63 (an offset at or past the trim span), or the DC restore's search at 0 or 511, until EN falls |
| VDD, VSS | supply | 1.62 to 1.98 V | |

## 3. Operating conditions

| Condition | Range | Corners simulated (whole run) |
|---|---|---|
| Supply | 1.62 to 1.98 V | tt 1.8 V 27 C; ss 1.62 V 85 C (ss_hot); ss 1.62 V -20 C (ss_cold); ff 1.98 V -20 C (ff_cold); resistors and capacitors high at ss, low at ff |
| Temperature | -20 to 85 C | as above |
| Input | 0.8 to 1.25 GHz (output 1.6 to 2.5 GHz), 0.2 V peak from 100 ohm | |
| Load | 30 fF a side (the next divider) | |

## 4. Calibration

The calibration runs once at enable, with the input held at REF, in four passes of a 6-bit
successive-approximation search (the ferdub architecture, section 3):

1. EN rises (asynchronously). Two flops synchronise it; the codes sit at 32 (mid-scale).
2. HOLD and CAL rise: the splitter's input is held at REF, the comparator's input switches close
   and the output's DC servo holds its state.
3. **A+**: port B is switched fully with a DC step of one sign (SB_P); three cycles let the step
   settle; six cycles decide trim A's bits 5 to 0, one a cycle (the trial bit is set on CLK's
   rise, the analog settles while CLK is high, the StrongARM decides while CLK is low). Result a.
4. **A-**: port B stepped the other way (SB_N), the comparator's sense inverted. Result b.
   Trim A = (a + b + 1) >> 1: the sign alternation cancels every offset behind the Gilbert cell.
5. **B+** and **B-**: the same for trim B, port A stepped each way (SA_P, SA_N). Trim B =
   (c + d + 1) >> 1. Trim A moves port B a little (through the followers); B's search absorbs it.
   In the same 18 cycles and four more, with trim A final, the controller searches the splitter's
   DC restore's 9-bit reference code CR from 256, bit 8 first. The restore's latch decides while
   CLK is low (RQ is 1 when the filtered SP - SN lies above the reference). Bit 8 is decided four
   cycles after trim A's final step, once SP - SN has settled from it; every other bit takes two
   cycles, and bit 5 waits two more, since port A's step changes sign just before it and the
   closing iso switch kicks SP. The search ends on the highest code
   whose reference lies below SP - SN; port A stays stepped and the input held until it ends.
6. Release: HOLD and CAL fall, the steps open, DONE rises. From then on the restore holds SP - SN
   at the learned code plus half a reference step, so its floor leaves at most half a step. A
   trim pass that ended at 0 or 63, or a restore search that ended at 0 or 511, sets SAT.

Four passes of nine cycles, four more cycles for the restore's last bits and the synchroniser:
DONE at most 44 cycles after EN, 1.76 us at 25 MHz; 1.72 us at every corner (whole run, `top`). EN low at any time returns every output to
reset (trim codes 32, CR 256, DONE low, so the restore's correction is off); a later EN starts
again.

![calibration at tt](calibration.png)

*The calibration at tt with no mismatch (whole run, `top` bench, transistors; plotted by
`make plots`, tools/plots.py): EN, DONE and the bench's tone gate; the ports' differential DC as
the steps switch (port B stepped + and -, then port A); both codes as the searches run; the
output, with the carrier before and after. The bench holds the tone off while HOLD is high to keep
CI short; the `hold` bench runs it through calibration at every corner and finds the same codes.*

## 5. Figures against the specification

Limits are the ferdub specification's, section 4, and the locked rows of its check. "Worst" is
the worst over the corners and samples that the row names; the source says what was simulated.

| Row | Limit | Worst (where) | Range | Source, run | State |
|---|---|---|---|---|---|
| Second harmonic at 2.44 GHz into 30 fF a side, extracted core | >= 200 mVpp | 240.4 mVpp (ss_hot) | 240 to 565 | follower and Gilbert cell extracted, splitter schematic; whole run, `rf` | met with the splitter schematic; with it extracted too 190 mVpp at ss_hot before the restore, and it misses also at 1.98 V, 85 C on slow and on typical transistors, lower there than at ss_hot (pending, layout-core) |
| Second harmonic across 1.6 to 2.5 GHz | >= 120 mVpp | 223.8 mVpp (ss_hot, 2.5 GHz) | 224 to 756 | transistors; whole run, `rf` | met |
| Suppression after calibration, every corner, 10 samples | >= 30 dB | 31.6 dB (ss_cold sample 5) | 31.6 to 66.5 | transistors, the DC restore holding; whole run, `top` | met from a settled operating point; missed from power-up with EN 200 ns after the supply ramp (pending, startup_suppression) |
| Main function at tt, 10 samples | >= 30 dB | 36.8 dB (sample 7) | 36.8 to 58.8 | transistors; whole run, `top` | met |
| Suppression before calibration (printed) | - | 14.2 dB (ss_hot) | 14.2 to 41.6 | transistors; whole run, `top` | printed |
| Residual offset after calibration, port A / B, 10 samples | within 1 mV | 0.48 / 0.51 mV | 0.00 to 0.48 / 0.02 to 0.51 | transistors; whole run, `resid` (with the DC restore holding, 10 samples at every corner: 0.67 / 0.76 mV at ss_hot) | met in the noiseless runs; with the comparator path's noise (section 7) some calibrations end over 1 mV (pending, port_noise) |
| Calibration time, 25 MHz | <= 2 us | 1.72 us | 1.72 at every corner | transistors and the controller; whole run, `top` | met |
| Supply current at tt, carrier running | <= 7.5 mA | 7.24 mA | | transistors; whole run, `top` | met |
| Model against transistors on suppression, tt, 5 samples | within 3 dB | 20.0 dB (sample 1) | 0.28 to 20.0 | model and transistors, the restore's correction off; whole run, `model` | missed: 2 of 5 within 3 dB (pending; section 8) |
| Drive at port A / port B, 0.8 to 1.25 GHz | >= 250 mV | 270.9 / 252.4 mV (ss_hot, 1.25 GHz) | 271 to 502 / 252 to 486 | transistors; whole run, `rf` | met with the splitter schematic; missed with it extracted at ss_hot, 1.25 GHz (pending, layout-core) |
| Trim span, port A / port B | >= 24 mV | 24.8 (ss_hot) / 25.2 mV (ss_cold) | 24.8 to 26.1 / 25.2 to 27.0 | transistors; whole run, `dac` | met |
| Splitter loop phase margin | >= 45 deg | 89.5 deg (ss_cold) | 89.5 to 97.1 | transistors; whole run, `stab` | met |
| Controller bench failures | 0 | 0 of 10693 checks | | Icarus; `sar` | met |
| Unknown outputs after reset | 0 | 0 (52 looks at 29 bits) | | Icarus; `sar` | met |
| Controller routing and DRC violations | 0 | 0 | | stock OpenROAD flow, sky130hd; `flow` | met |
| Worst setup / hold slack, slow and fast, 5 % derate | >= 0 ns | 1.498 ns (slow) / 0.108 ns (fast) | | OpenSTA on the routed controller; `flow` | met |
| Stretch: suppression after calibration | 40 dB | 31.6 dB | | as above | not reached |
| Stretch: second harmonic at 2.44 GHz | 300 mVpp | 240.4 mVpp (ss_hot) | | as above | not reached at ss_hot |

Offsets, input-referred at each port, 10 samples at tt (whole run, `resid`): before calibration
-13.6 to 9.7 mV (port A) and -9.1 to 8.7 mV (port B), median magnitude 5.3 and 6.5 mV; after
calibration 0.05 to 0.62 mV and 0.02 to 0.45 mV, median 0.12 and 0.20 mV.

With no mismatch each trim's LSB is 0.79 to 0.86 mV over the four corners (`dac`: span A 24.8
to 26.1 mV, span B 25.2 to 27.0 mV, over 31.5 codes each way). Over mismatch the steps spread:
each trim's largest step near mid-scale (the carries from 15-16 to 47-48) is 0.71 to 0.93 mV for
trim A and 0.77 to 0.92 mV for trim B over 10 samples at each corner (`signoff sim` of `resid` at
the four corners, schematic), and a floored search ends at most one such step under a port's
null. In the same runs each port's residual with the DC restore holding is 0.61 mV (port A) and
0.76 mV (port B) at most over the 40 samples; the restore's move from the calibration's state to
holding is -0.31 to +0.30 mV there, so the sum of the largest step and that move passes 1 mV in
some samples (1.20 mV at ss_hot; pending, residual_bound_a/b and restore_move_a/b). With no mismatch, after a calibration with the tone running, `hold` at ss_hot gives each port's residual with the restore holding 0.44 and 0.01 mV, and over the codes that a search whose decisions are off by up to 0.1 LSB can end on, 0.44 and 0.86 mV (`signoff sim`, schematic; the four corners are in the whole run).

Suppression, each corner and sample, before and after calibration (whole run, `top`):

![suppression over corners and samples](suppression.png)

The splitter's first stage rectifies the single-ended tone into a DC shift at both ports (0.25
to 2.5 mV a port over the corners with the restore's correction off, 2.5 mV at ss_hot), which a
calibration with the input held cannot see (`holdleak`). With the DC restore holding SP - SN, what
is left of it at the ports is 0.16 and 0.19 mV at ss_hot (`ledger`), and every sample passes
30 dB; the worst is ss_cold sample 5 at 31.6 dB (whole run). Port A's HD2, the splitter's
even-order product (-41.4 dBc at ss_cold, codes 32), sets the nominal suppression at ss_hot and
ss_cold (36.2 and 37.1 dB against the project's 40 dB).

## 6. Supply current and area

Supply current at tt with the carrier running after calibration: 7.24 mA, the VDD pin and IBIAS
(whole run, `top`, transistors). The DC restore draws 41 to
64 uA of it over the corners (`restore` bench, schematic).

| Block | Area | Source |
|---|---|---|
| splitter | 18614 um2 | drawn (layout/draw.py), `make layout` |
| follower | 1938 um2 | drawn, `make layout` |
| Gilbert cell | 4338 um2 | drawn (common-centroid quad), `make layout` |
| calibration controller | 6277 um2 core (8100 um2 die), 3562 um2 of standard cells, 337 cells | stock OpenROAD flow, sky130hd; `flow` |
| buffer, servo, trim DACs, comparator, bias, DC restore | not drawn yet | - |

![drawn core](core.png)

*The drawn splitter, follower and Gilbert cell (`make layout`; layout/picture.py).*

![routed controller](controller.png)

*The calibration controller routed by the stock OpenROAD flow on sky130hd (`make flow`;
flow/picture.py).*

## 7. Noise (estimate)

Estimates from `.noise` at a DC operating point (noise runs, `noise` bench, four corners; the
follower and Gilbert cell extracted, the rest schematic). ngspice's devices are silent in
transient and it has no periodic noise analysis, so these are estimates, not simulations of the
clocked comparator or of the mixing carrier.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Noise at the StrongARM's gates during calibration, 1 kHz to 100 GHz (uV rms) | 1223 | 1005 | 1334 | 1385 |
| The same referred to port A (uV rms) | 539 | 576 | 584 | 533 |
| Output noise density at 2.44 GHz, quiescent point, CAL low (nV/rtHz) | 13.0 | 13.6 | 13.8 | 12.0 |
| DC restore's decision noise referred to SP - SN, pass B+ (uV rms) | 645 | 715 | 634 | 597 |

The port-referred figure is 18 times the 30 uV that the residual budget holds for noise (the
ferdub architecture, section 4): 89 % of it comes from the splitter's up-shift sources, flat to
about 13 MHz, below the comparator filter's corner. It spreads the calibrated offsets, which the
noiseless transient benches do not show. It is most of a trim step at every decision, so once it
is counted some calibrations end over 1 mV (pending, port_noise). The DC restore's
decision noise is twenty times the plan's 0.03 mV and is not broken down by source yet (pending,
restore).

## 8. The behavioural model

model/ferdub.va (OpenVAF, loaded by ngspice as OSDI) is a compressing squarer with the two port
offsets, each port's gain, compression and phase at the tone, an output pole, the input's
admittance, and one non-offset leakage phasor that stands for the ports' tone-on DC shift and
what their HD2 mixes down (it grows with the tone's power and builds up with a fitted time
constant). The `modelfit` bench fits it at each corner from block runs of the transistors with
no mismatch (codes 32, and each trim 4 codes up, tone running) and runs the model once at the
offsets that codes 32 leave (row model_h2). The `model` bench makes the same fit, calibrates the
transistors in the run's own sample, and gives the model the offsets that the codes leave.

The model has no DC restore yet, and its bench runs the transistors with the restore's
correction off. The two tables below come from the whole run of commit 4842585, before the
restore went in. At each corner with no mismatch, after a calibration of the transistors (`make
model`: the `model` bench, `signoff sim signoff/ferdub.toml model --corner C --samples 0`; both
read over the last 8 of 64 periods at the calibrated codes, 31/32 at every corner):

| Corner | Suppression, transistors / model | Error | Second harmonic, transistors / model | 4th harmonic against the 2nd, transistors / model | Port lags A / B at 1.22 GHz | Leakage phasor (as a port-A offset) |
|---|---|---|---|---|---|---|
| tt | 36.3 / 37.4 dB | 1.05 dB | 362.5 / 363.2 mVpp | -22.6 / -24.1 dBc | 93 / 107 deg | 2.40 mV, -0.5 deg |
| ss_hot | 26.5 / 27.1 dB | 0.57 dB | 234.6 / 235.1 mVpp | -25.4 / -24.1 dBc | 118 / 134 deg | 5.25 mV, -3.3 deg |
| ss_cold | 38.7 / 39.4 dB | 0.67 dB | 469.4 / 469.3 mVpp | -20.2 / -16.8 dBc | 99 / 118 deg | 2.90 mV, -47.9 deg |
| ff_cold | 56.1 / 58.4 dB | 2.29 dB | 562.2 / 562.2 mVpp | -20.5 / -23.6 dBc | 63 / 83 deg | 0.27 mV, 22.3 deg |

Over mismatch the model does not follow the transistors (locked row model_agreement, 5 samples at
tt, `signoff sim signoff/ferdub.toml model --corner tt --samples 5`):

| Sample | Codes | Transistors | Model | Error |
|---|---|---|---|---|
| 1 | 37 / 34 | 61.4 dB | 40.6 dB | 20.8 dB |
| 2 | 31 / 29 | 44.3 dB | 44.9 dB | 0.6 dB |
| 3 | 49 / 26 | 30.9 dB | 25.7 dB | 5.3 dB |
| 4 | 28 / 36 | 41.4 dB | 53.3 dB | 11.9 dB |
| 5 | 32 / 28 | 36.5 dB | 36.6 dB | 0.04 dB |

After calibration the offsets are small and the fundamental is set by the non-offset leakage,
which moves with mismatch and follows the splitter's own offset from sample to sample (the
design notes, "Model against transistors over mismatch", where the mechanism is still open). The bench takes each sample's leakage phasor from its block
runs at codes 32; three forms were tried (the design notes). Until the splitter's fault is
mended, the model is good for what it carries at each corner (the carrier, its band, its
spectrum, and the suppression with the corner's own leakage), not for the spread of the
suppression over mismatch.

A long run of the transistors themselves (448 periods at the calibrated codes, tt and ss_cold, no
mismatch; a run of the `model` bench's carrier deck outside the sign-off) settles at 35.5 and
38.4 dB; the model's long runs (`make sweeps`) give 36.6 and 38.7 dB.

Input sweeps and long spectra on the model (`make sweeps`): docs/model-sweeps.md holds the table,
the failures and the runs.

![model across the band](model-band.png)

![long spectrum on the model](model-spectrum.png)

## 9. Open items

Every row not met and every part not built stands in `signoff/pending` with its best figure: the
nominal suppression and the non-offset leakage budget at ss_hot and ss_cold, the restore's start-up
(its search saturates after a power-up, startup_sat, and the start-up suppression follows where it
ends, so that after a start-up from power-up the suppression misses 30 dB in some samples), its
held against its learned zero over mismatch (restore_move_a/b, with residual_bound_a/b), its
settling and decision noise, the tails' headroom, the comparator filter's loss
at ff_cold, the noise estimate, the model's agreement over mismatch (the model has no restore), the
drawn splitter in the whole circuit's benches, and CI's length. Not drawn yet: the buffer, the
servo, the trim DACs, the comparator and the bias, and the wiring between the blocks (estimated
loads stand in).
