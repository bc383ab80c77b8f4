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
| `benches/` | ngspice decks: `top`, `rf`, `dac`, `stab`, `servostab` (the DC servo's loop gain), `margins` (tails' headroom, step B's split), `holdleak` (the tone at the ports in HOLD, the tone-on shift), `cmpfilt` (the comparator's input filter), `cosim_smoke`, and each drawn block's own deck; `host.inc` is the host's supply and V/R bias current, `tone.inc` and `stim.inc` the VCO tap, REF, clock and enable that the calibration benches share; `crossings.toml` runs the shortest benches at the crossings outside the four corners (`make crossings`) |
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

Every figure below comes from one `signoff run signoff/ferdub.toml` on this machine (8 cores,
23.8 minutes), on the **schematic**: the hand-written netlists with junction areas and estimated
wire loads. That run was made before any block was drawn; no model exists yet. The drawn blocks
and their extracted figures are in the next section. Worst values over the corners (tt; ss 1.62 V 85 C; ss 1.62 V -20 C; ff 1.98 V -20 C)
and, where a row asks, ten fixed-seed mismatch samples at each. `signoff/pending` lists what is
not met and what is not built.

The whole run above predates the output DC servo (cells/servo.spice), which replaced a fixed
DC-cancel sink, and the longer tone intervals that `rf` and `top` now run so that the servo has
settled in each spectrum window. Runs since, one bench at a time with `signoff sim`, schematic,
nominal: `top` at tt 39.3 dB after calibration and 31.0 dB before it, 7.35 mA; after calibration
29.9 dB at ss_hot, 35.4 dB at ss_cold, 43.2 dB at ff_cold. The fixed sink in the same `top` timing gave 38.8 dB at tt and 29.0 dB at
ss_hot: the drop from the 42.8 dB of the whole run is the ports' own DC settling with the tone
on, which a spectrum taken 5 periods after the tone starts did not see (design notes). `top` at tt
over the 10 fixed-seed samples of function_typ: 31.7 to 50.7 dB after calibration (sample 8
worst), 7.18 to 7.46 mA. The rows of the table for
suppression, current and second harmonic have not been rerun whole since.

| Row (the ferdub specification, section 4) | Limit | Figure (worst, where) | State |
|---|---|---|---|
| Fundamental suppression after calibration, tt, 10 samples (function_typ) | >= 30 dB | 32.9 dB (sample 10); 32.9 to 54.9 dB | met, schematic |
| Fundamental suppression after calibration, every corner, 10 samples each | >= 30 dB | 28.0 dB (ss_cold sample 1); 4 of 40 under | pending |
| Fundamental suppression before calibration (printed) | - | 21.2 to 54.9 dB over 40 runs | printed |
| Second harmonic at 2.44 GHz into 30 fF a side | >= 200 mVpp, extracted core | 232 mVpp (ss_hot) | met on the schematic; the core is not drawn (pending) |
| Second harmonic across 1.6 to 2.5 GHz | >= 120 mVpp | 217 mVpp (ss_hot, 2.5 GHz) | met, schematic |
| Drive at port A / port B, 0.8 to 1.25 GHz in | >= 250 mV | 281 / 252 mV (ss_hot, 1.25 GHz) | met, schematic |
| Trim span, port A / port B | >= 24 mV | 26.3 (tt) / 24.5 mV (ss_cold) | met, schematic |
| Residual offset after calibration, port A / port B, 10 samples | <= 1 mV | 0.73 / 0.58 mV | met, schematic |
| Raw offset before calibration, port A / port B (printed) | - | -8.2 to 3.6 / -5.4 to 3.8 mV | printed |
| Calibration time after enable, 25 MHz | <= 2 us | 1.24 us | met, schematic |
| Supply current, tt, carrier running (VDD pin plus IBIAS) | <= 7.5 mA | 6.69 mA | met, schematic |
| Splitter loop phase margin | >= 45 deg | 90.2 deg (ss_cold) | met, schematic |
| Model against transistors | within 3 dB | no model yet | pending |
| Controller bench, reset test, flow | 0 failures, 0 unknowns, 0 violations, slack >= 0 | not built yet | pending |

The drawn core (`make layout`, 57 s; each block's `signoff run signoff/NAME.toml` took 13 to 27 s
with other runs on the machine, the follower's including its planted layout fault, which LVS
catches). Every block is DRC clean in the kit's KLayout
deck and Magic's full rules, and LVS matched:

| Block | Area | Wiring (extracted) | Own row, worst of the four corners |
|---|---|---|---|
| follower | 1938 um2 | 279 fF | gain 0.982 (>= 0.93) |
| gilbert | 4338 um2 | 357 fF | step symmetry 1.000 (0.95 to 1.05) |
| splitter | 19432 um2 | 1347 fF | DC gain 2.94 (>= 1.5); bandwidth, outputs unloaded, 1.16 to 1.63 GHz (printed) |

`rf` with all three drawn blocks extracted (run rfx), against the same run with the splitter
schematic (run rf0, follower and Gilbert cell extracted), at 1.22 GHz: tt 308 / 369 mVpp, drive A
317 / 347 mV, drive B 291 / 318 mV; ss_hot 190 / 238 mVpp, 251 / 278 mV, 219 / 240 mV. The
extracted core misses h2_core, drive_a (at 1.25 GHz) and drive_b at ss_hot (pending; design
notes, "The drawn splitter against the drive"). `stab` on the extracted splitter: 101.1 deg at
tt and 94.6 deg at ss_cold. `top` at tt with the follower and Gilbert cell extracted: 43.2 dB of
suppression after calibration with no mismatch, and 35.0 to 51.9 dB over the ten fixed-seed
samples of function_typ (the schematic's run gave 32.9 to 54.9 dB); `top` was not rerun with the
reworked splitter.

The project's own rows, from the design review:

| Row | Limit | Figure | State |
|---|---|---|---|
| Output DC against the second harmonic, 0.8 to 1.25 GHz in (output_crosses_zero, R5) | <= 0.3 | 0.059 (ss_hot, 0.8 GHz); 0.017 to 0.059 over four corners and four frequencies, `signoff sim` of `rf`, after the DC servo | met, schematic |
| Output DC servo, phase margin of its loop (servo_stability) | >= 45 deg | 64.2 deg (ss_cold); 64 to 80 deg over the four corners, `signoff sim` of `servostab` | met, schematic |
| Codes with the tone running through calibration against held (hold_codes, R7) | <= 1 | 2 at tt, 14 at ss_cold | pending |
| Controller and comparator around a bench model: codes 22 and 40 | = 22, = 40 | 22 and 40 at all four corners | met, schematic comparator |
| Port HD2 at 1.22 GHz (printed, budget -51 dBc) | - | -41.3 (A), -45.8 dBc (B) at ss_hot | printed |

`.ci/run` in a fresh clone of this repository (tests, then the same whole sign-off run, ending
`SIGNOFF OPEN`) took 1409 s on 8 cores. Bench run times in the whole run (one ngspice thread each): `top` 112 to 171 s, `resid` 117 to
147 s, `hold` 451 to 530 s, `rf` 7 to 14 s, `dac` 5 to 7 s, `stab` under 2 s. Since the output DC servo, which needs the tone to run longer
(64 periods) before each spectrum: `rf` 33 to 57 s over its 16 runs (two at a time), and `top` 271 s
against 238 s for the fixed-sink version run side by side on the same load (+14 %); `servostab` 5 to
9 s. The planted fault
(`tests/faults/trim_msb_half.patch`, the trim DAC's bit 5 at half weight) was caught by the `dac`
bench.
