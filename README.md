# ferdub

ferdub is a self-calibrating 2.4 GHz frequency doubler on SKY130 at 1.8 V, for the Bluetooth-band
transmitter of a wearable sensor chip. The VCO runs at half the carrier (1.22 GHz for 2.44 GHz) so
that the power amplifier cannot pull it; ferdub squares the VCO tap in a Gilbert cell and delivers
the carrier, differentially, to the next divider. A start-up calibration nulls both Gilbert ports'
offsets, which is what keeps the fundamental 30 dB or more below the carrier at every corner and
mismatch sample (the ferdub specification, section 1).

```
                HOLD
 IN ──Rsrc──[hold switch]────┐  (gate and body fed through large resistors; shunt to REF in HOLD)
                            ├─ splitter (Cherry-Hooper) ─SP/SN─┬─[iso]─► port A: Gilbert quad
 REF ──Rsrc─[matching sw]───┘   trim A (6 b) at its TIA inputs │
                                                               └─ followers ─RT─► port B: lower pair
                                                                  trim B (6 b) behind RT
 Gilbert loads ─GP/GN─► CML buffer ─OUTP/OUTN─► next divider (30 fF a side)
   ▲ (DC servo, off in CAL) ◄────────┤
                                     └─[cal sw]─RC─► StrongARM ─CMP─┐
 CLK (25 MHz), EN ─► ferdub_cal (SystemVerilog SAR) ─► HOLD CAL SA± SB± CA[5:0] CB[5:0] DONE SAT
 IBIAS (a V/R current from the host) ─► bias ─► every tail and DAC
```

At enable the controller holds the input at REF and, for each port in turn, switches the other
port fully with a DC step of each sign and searches that port's 6-bit trim by successive
approximation; each port's code is the mean of its two nulls, which cancels every offset behind
the Gilbert cell. Each pass lets the new step settle for three cycles before its six decisions:
at most 40 cycles of the 25 MHz clock, 1.6 us (the ferdub architecture, section 3, with the
settle cycles the design notes give the reason for).

## Layout of the repository

| path | what |
|---|---|
| `cells/*.spice` | one block a file, hand-written SPICE: `bias`, `splitter`, `follower`, `gilbert`, `servo` (the output's DC servo on the Gilbert loads), `buffer`, `trimdac`, `comparator`; `ferdub.spice` is the analog top the benches include, `ctl.spice` the controller's co-simulation glue |
| `rtl/` | `ferdub_cal.sv` (the calibration controller) and its one-vector wrapper for ngspice's d_cosim |
| `benches/` | ngspice decks: `top`, `rf`, `dac`, `stab`, `servostab` (the DC servo's loop gain), `margins` (tails' headroom, step B's split), `holdleak` (the tone at the ports in HOLD, the tone-on shift), `cmpfilt` (the comparator's input filter), `cosim_smoke`, and each drawn block's own deck; `host.inc` is the host's supply and V/R bias current, `tone.inc` (the VCO tap and REF, shared by `top`, `rf`, `margins` and the calibration decks) and `stim.inc` (clock, enable, the whole ferdub); `crossings.toml` runs the shortest benches at the crossings outside the four corners (`make crossings`) |
| `tools/` | Python measurement code: raw-file reader and harmonics by FFT over whole periods (`ferdub_meas.py`), the RF benches' figures (`rfpost.py`), the calibration command benches (`calbench.py`: `resid`, `hold`, `ledger`), the hold bench's figures (`holdpost.py`) |
| `layout/` | `draw.py`, the one klayout.db script that draws the core's blocks (follower, Gilbert cell, splitter) into `build/gds/`; `picture.py`, the picture `docs/core.png` |
| `signoff/` | `ferdub.toml` (cells, benches, the project's own rows, planted faults), the locked `ferdub.limits.toml`, `pending` (what is not met or not built yet), and one configuration of kind analog for each drawn block (`follower.toml`, `gilbert.toml`, `splitter.toml`) |
| `tests/` | pytest cases for the measurement code; `cases/` holds the generator of their raw-file inputs (made at test time), `faults/` the planted test bugs |
| `docs/` | `design-notes.md` (each design failure: symptom, cause, fix), `review.md` (the design review's findings and what shows each closed) |

## Set-up and use

Tools the project needs, all on this machine's image: ngspice 45 with XSPICE and d_cosim,
Icarus Verilog, the SKY130 kit under `$PDK_ROOT`, Python 3.11 with numpy (scipy and pytest are
installed by the first command below), and **`signoff`**, the machine's sign-off command. Only a
run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means every failure is on
`signoff/pending`.

The main job (builds the controller's image, then runs every bench of the sign-off):

    python3 -m pip install scipy pytest && make signoff

The tests:

    make test

Other targets: `make typ` runs the whole doubler at typical with a 1.22 GHz sine from a 100-ohm
source (codes at mid-scale) and prints its figures; `make cal` runs the calibration and then the
RF transient, and prints both codes and the suppression before and after calibration.
`make layout` draws the core's blocks, runs each drawn block's own sign-off (DRC in KLayout and
Magic, LVS, extraction, the block's row) and prints each block's area and wiring capacitance.
`.ci/run` does all of the above on a fresh machine.

## Results

What the design is: the follower and the Gilbert cell **extracted** from their drawn layouts (C
only), the splitter drawn and signed off on its own but simulated from its **schematic** in the
whole circuit (its extraction is not balanced yet: `signoff/pending`, layout-core), every other
block **schematic** with estimated wire loads. No model exists yet. Corners: tt; ss 1.62 V 85 C;
ss 1.62 V -20 C; ff 1.98 V -20 C. Each figure names the run that made it:

- *whole run*: `signoff run signoff/ferdub.toml` in `.ci/run` on a fresh clone of this design
  (every bench, every corner, the rows' mismatch samples); its verdict and time are below;
- *quick*: `signoff sim signoff/ferdub.toml rf dac stab servostab margins holdleak cmpfilt
  cosim_smoke --samples 0` on this design, four corners, no mismatch;
- *ledger*: `signoff sim signoff/ferdub.toml ledger --samples 0`, four corners, no mismatch, on
  this design but with the hold switch's body resistor at 220 kohm (now 110 kohm);
- *top tt*: `signoff sim signoff/ferdub.toml top --corner tt --samples 10` on this design.

| Row (the ferdub specification, section 4) | Limit | Figure (worst, where; run) | State |
|---|---|---|---|
| Main function at tt, 10 samples (function_typ) | >= 30 dB | 30.05 dB (sample 3); 30.05 to 48.1 dB (top tt) | met, extracted follower and Gilbert cell |
| Suppression after calibration, every corner, 10 samples | >= 30 dB | 23.4 dB (ss_hot); 10 of 40 under 30 (9 at ss_hot, 29.6 dB at ss_cold); per corner worst / nominal: tt 30.05 / 34.1, ss_hot 23.4 / 25.4, ss_cold 29.6 / 37.4, ff_cold 35.4 / 51.6 (whole run) | pending |
| Suppression before calibration (printed) | - | 17.4 to 31.6 dB over the tt samples (top tt) | printed |
| Second harmonic at 2.44 GHz into 30 fF a side, extracted core | >= 200 mVpp | 242 mVpp (ss_hot; quick) with the splitter schematic; 190 mVpp with all three blocks extracted | met with the splitter schematic; the extracted core is pending (layout-core) |
| Second harmonic across 1.6 to 2.5 GHz | >= 120 mVpp | 225.7 mVpp (ss_hot, 2.5 GHz; quick) | met |
| Drive at port A / port B, 0.8 to 1.25 GHz in | >= 250 mV | 273.0 / 252.1 mV (ss_hot, 1.25 GHz; quick) | met |
| Trim span, port A / port B | >= 24 mV | 26.4 (tt) / 24.8 mV (ss_cold; quick) | met |
| Residual offset after calibration, 10 samples at tt, port A / port B | <= 1 mV | 0.62 / 0.76 mV (whole run) | met |
| Offset before calibration (printed), port A / port B | - | -13.7 to 9.8 / -9.2 to 8.7 mV (whole run) | printed |
| Calibration time after enable, 25 MHz | <= 2 us | 1.56 us (top tt) | met |
| Supply current, tt, carrier running (VDD pin plus IBIAS) | <= 7.5 mA | 7.18 mA (top tt, no mismatch); 7.01 to 7.31 mA over the samples | met |
| Splitter loop phase margin | >= 45 deg | 89.5 deg (ss_cold; quick) | met |
| Model against transistors | within 3 dB | no model yet | pending |
| Controller bench, reset test, flow | 0, 0, 0, slack >= 0 | not built yet | pending |

The project's own rows, from the design review (the review table, docs/review.md, says which
finding each answers):

| Row | Limit | Figure (worst, where; run) | State |
|---|---|---|---|
| Output DC against the carrier, 0.8 to 1.25 GHz in (output_crosses_zero) | <= 0.3 | 0.045 (ss_hot, 0.8 GHz; quick) | met |
| Output DC servo's phase margin (servo_stability) | >= 45 deg | 57.6 deg (ss_cold; quick) | met |
| Tone at each port while HOLD is high (hold_leak_a/b) | <= 1 % | 0.74 / 0.75 % (ss_hot; quick) | met |
| Codes with the tone running through calibration against held (hold_codes) | <= 1 | 0 at all four corners (whole run) | met |
| Residual at the tone-running codes (hold_residual_a/b) | <= 1 mV | 0.61 / 0.10 mV (ss_cold) (whole run) | met |
| Suppression at the tone-running codes (hold_suppression) | >= 30 dB | 26.5 dB (ss_hot); tt 36.3, ss_cold 38.7 dB (whole run) | pending |
| Nominal suppression after calibration (nominal_suppression) | >= 40 dB | 26.5 dB (ss_hot); 35.9 tt, 38.5 ss_cold, 57.2 ff_cold (ledger) | pending |
| Leakage other than offsets (nonoffset_leakage) | <= -45 dBc | -26.5 dBc (ss_hot; ledger) | pending |
| Each port's DC shift with the tone on (tone_shift_a/b, printed) | 0.3 mV | 2.59 / 2.67 mV (ss_hot; quick) | printed |
| Port HD2 at 1.22 GHz (port_a_hd2, port_b_hd2, printed) | -60 dBc | -41.4 / -50.3 dBc (ss_cold; quick) | printed |
| Tails' headroom with the tone running (tail_headroom) | >= 50 mV | -119.3 mV (ss_cold, the lower pair's tails; quick) | pending |
| Stepped-off lower-pair device's current (step_b_split) | <= 1000 ppm | 72 ppm (ss_hot; quick) | met |
| Comparator filter's loss at 1.22 GHz (cmp_filter_db) | >= 50 dB | 41.1 dB (ff_cold; quick) | pending |
| Comparator filter's settling at ss_cold (cmp_filter_settle) | <= 0.1 LSB | 0.049 LSB (quick) | met |
| Controller and comparator around a bench model (controller_code_a/b) | 22, 40 | 22 and 40 at the four corners (quick) | met |

The drawn core (`make layout`, about a minute: each block's `signoff run signoff/NAME.toml`, the
follower's with its planted layout fault, which LVS catches, then the extractions, the areas and
`rf` at tt on the extracted blocks). Every block is DRC clean in the kit's KLayout deck and in
Magic's full rules, and LVS matched:

| Block | Area | Wiring (extracted) | Own row, worst of the four corners |
|---|---|---|---|
| follower | 1938 um2 | 280 fF | gain 0.98 (>= 0.93) |
| gilbert | 4338 um2 | 357 fF | step symmetry 1.000 (0.95 to 1.05) |
| splitter | 18614 um2 | 1341 fF | DC gain 2.9 (>= 1.5); gain at 1.22 GHz, outputs unloaded, 1.8 (printed) |

Planted faults: `tests/faults/trim_msb_half.patch` (the trim DAC's bit 5 at half weight), caught
by `dac` in the whole run; `tests/faults/follower_body_open.patch` (the followers' body taps on
the wrong net), caught by LVS in `signoff/follower.toml`.

The whole run: `.ci/run` in a fresh clone with an empty HOME (install, `make rtl`, `make gds`,
24 pytest cases passed, then `signoff run` on each configuration) exited 0 in 4379 s on 8
cores: `signoff/ferdub.toml` SIGNOFF OPEN in 4339 s (23 of 35 rows met; every row missed is on
`signoff/pending`; the planted trim fault caught), `follower`, `gilbert` and `splitter` SIGNOFF
PASS in 9 to 13 s each. Bench run times in it, eight side by side with one ngspice thread each:
`top` about 8 minutes a run (44 runs, 47 minutes in all), `hold` about 15 minutes, `ledger`
about 10, `resid` about 3, `rf` under a minute. The 30-minute aim is missed (pending, ci-time).
