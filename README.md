# ferdub

ferdub is a self-calibrating 2.4 GHz frequency doubler on SKY130 at 1.8 V, for the Bluetooth-band
transmitter of a wearable sensor chip. The VCO runs at half the carrier (1.22 GHz for 2.44 GHz) so
that the power amplifier cannot pull it; ferdub squares the VCO tap in a Gilbert cell and delivers
the carrier, differentially, to the next divider. A start-up calibration nulls both Gilbert ports'
offsets, which is what keeps the fundamental 30 dB or more below the carrier at every corner and
mismatch sample, once the calibration starts from a settled operating point; from power-up it is
not met yet (pending, startup_suppression) (the ferdub specification, section 1).

```
                HOLD
 IN ──Rsrc──[hold switch]────┐  (gate and body fed through large resistors; shunt to REF in HOLD)
                            ├─ splitter (Cherry-Hooper) ─SP/SN─┬─[iso]─► port A: Gilbert quad
 REF ──Rsrc─[matching sw]───┘   trim A (6 b) at its TIA inputs │
                                DC restore ◄── SP/SN ──────────┤
                                (9-b code CR, RQ; holds SP - SN │
                                 at TA_P/TA_N while DONE)       └─ followers ─RT─► port B: lower pair
                                                                  trim B (6 b) behind RT
 Gilbert loads ─GP/GN─► CML buffer ─OUTP/OUTN─► next divider (30 fF a side)
   ▲ (DC servo, off in CAL) ◄────────┤
                                     └─[cal sw]─RC─► StrongARM ─CMP─┐
 CLK (25 MHz), EN ─► ferdub_cal (SystemVerilog SAR) ─► HOLD CAL SA± SB± CA[5:0] CB[5:0] CR[8:0] DONE SAT
 IBIAS (a V/R current from the host) ─► bias ─► every tail and DAC
```

At enable the controller holds the input at REF and, for each port in turn, switches the other
port fully with a DC step of each sign and searches that port's 6-bit trim by successive
approximation; each port's code is the mean of its two nulls, which cancels every offset behind
the Gilbert cell. Each pass lets the new step settle for three cycles before its six decisions:
four passes in 38 cycles (the ferdub architecture, section 3, with the settle cycles the design
notes give the reason for). During the two B passes and four cycles after them, with trim A
final, the controller also searches the 9-bit reference code of the splitter's DC restore on its
latch output RQ, two cycles a bit: DONE at most 44 cycles of the 25 MHz clock after EN, 1.76 us.
From DONE on, the restore holds SP - SN at that learned point with the tone running,
which removes the DC that the splitter's first stage rectifies from the tone and that a
calibration with the input held cannot see.

## Layout of the repository

| path | what |
|---|---|
| `cells/*.spice` | one block a file, hand-written SPICE: `bias`, `splitter`, `follower`, `gilbert`, `servo` (the output's DC servo on the Gilbert loads), `buffer`, `trimdac`, `comparator`, `restore` (the splitter's DC restore); `ferdub.spice` is the analog top the benches include, `ctl.spice` the controller's co-simulation glue |
| `rtl/` | `ferdub_cal.sv` (the calibration controller) and its one-vector wrapper for ngspice's d_cosim |
| `model/` | `ferdub.va`, the behavioural model (Verilog-A, compiled by OpenVAF): a compressing squarer with the two port offsets, port gains, compression and lags, an output pole and one non-offset leakage phasor |
| `flow/` | the controller through the kit's stock OpenROAD flow on sky130hd: `config.mk`, `constraint.sdc` (25 MHz, 5 % derate), `run.sh` (the `flow` bench), `picture.py` (docs/controller.png) |
| `benches/` | ngspice decks: `top`, `startup` (the same from power-up; both take their solver phases from `phases.inc`), `rf`, `dac`, `stab`, `servostab` (the DC servo's loop gain), `restore` (the restore's learned and held zero, its settling with the tone on), `restorestab` (its loop gain), `margins` (tails' headroom, step B's split), `holdleak` (the tone at the ports in HOLD, the tone-on shift), `cmpfilt` (the comparator's input filter), `cosim_smoke`, and each drawn block's own deck; `host.inc` is the host's supply and V/R bias current, `tone.inc` (the VCO tap and REF, shared by `top`, `rf`, `margins` and the calibration decks) and `stim.inc` (clock, enable, the whole ferdub); `crossings.toml` runs the shortest benches at the crossings outside the four corners (`make crossings`); `sar/` the controller's self-checking Icarus bench, its reset test and their runner; `noise.sp` the `.noise` estimate |
| `tools/` | Python measurement code: raw-file reader and harmonics by FFT over whole periods (`ferdub_meas.py`), the RF benches' figures (`rfpost.py`), the calibration command benches (`calbench.py`: `resid`, `hold`, `ledger`), each offset source's weight at the ports with the tone held and running (`weights.py`, the `weights` bench), the hold bench's figures (`holdpost.py`), the model's fit and bench (`model.py`), its sweeps (`sweeps.py`), the datasheet's plots from a whole run (`plots.py`), each bench's run minutes from a sign-off's run folders (`runtimes.py`, printed by CI) |
| `layout/` | `draw.py`, the one klayout.db script that draws the core's blocks (follower, Gilbert cell, splitter) into `build/gds/`; `picture.py`, the picture `docs/core.png` |
| `signoff/` | `ferdub.toml` (cells, benches, the project's own rows, planted faults), the locked `ferdub.limits.toml`, `pending` (what is not met or not built yet), and one configuration of kind analog for each drawn block (`follower.toml`, `gilbert.toml`, `splitter.toml`) |
| `tests/` | pytest cases for the measurement code; `cases/` holds the generator of their raw-file inputs (made at test time), `faults/` the planted test bugs |
| `docs/` | `datasheet.md` (read first), `design-notes.md` (each design failure: symptom, cause, fix), `model-sweeps.md` (generated by `make sweeps`), and the plots |
| `doc/` | `design_review.rst`, the design review's record: each finding's failing case, its severity, the fix or the reason for none, and the test or run that covers it |

## Set-up and use

Tools the project needs, all on this machine's image: ngspice 45 with XSPICE and d_cosim,
Icarus Verilog, OpenVAF, OpenROAD-flow-scripts under `$FLOW_HOME` (with OpenROAD, Yosys and
KLayout), Magic and Netgen, the SKY130 kit under `$PDK_ROOT`, Python 3.11 with numpy and a Python
with the klayout module (`$PYTHON_EXE`), and **`signoff`**, the machine's sign-off command. Only a
run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means every failure is on
`signoff/pending`.

The main job installs the Python packages that the targets use (scipy, pytest, matplotlib), then
builds the controller's image and the drawn blocks and runs the calibration and the carrier at
typical:

    python3 -m pip install scipy pytest matplotlib && make cal

The tests:

    make test

The whole sign-off, every bench at every corner and mismatch sample, is `make signoff`. Every
target builds what it needs first and stops, with the command that mends it, when a tool or a
Python package is missing. The times below were taken in a fresh clone of commit d0d24de with an
empty HOME, after the set-up command, one target at a time in the order listed, on this
machine's 8 cores.

| Target | What it does | Time |
|---|---|---|
| `make cal` | calibration, then the RF transient at tt: both codes, the suppression before and after calibration, the supply current | 174 s (the first target also builds the controller's image and the GDS, and extracts two blocks) |
| `make typ` | the whole doubler at tt, codes 32, a 1.22 GHz sine from a 100-ohm source: second harmonic, drives, port HD2 | 25 s |
| `make layout` | draws the core's blocks, runs each drawn block's own sign-off (DRC in KLayout and Magic, LVS, extraction, its row), prints each block's area and wiring capacitance, then `rf` at tt on the extracted blocks | 48 s |
| `make model` | the `model` bench at the four corners with no mismatch, four side by side; each corner's fitted parameters with the run that made them (build/model/params.json) | 174 s |
| `make sweeps` | the model alone across the band, over the VCO tap's amplitude and for long spectra, into docs/model-sweeps.md and docs/model-*.png; runs `make model` first when its parameters are missing | 40 s after `make model` |
| `make flow` | the controller through the stock OpenROAD flow, and docs/controller.png | 136 s |
| `make crossings` | each block's shortest bench at the crossings outside the four corners (benches/crossings.toml) | 138 s; exits 2 because rows miss at some crossings (design notes) |
| `make weights` | the `weights` bench at tt and ss_hot with no mismatch: each offset source's weight at each port with the tone held and running (outside CI; the design notes give its table) | 191 s |
| `make test` | the pytest cases of the measurement code | 3 s |
| `make signoff` | `signoff run signoff/ferdub.toml`: every bench of the sign-off | 2009 s in the whole run (below) |
| `make plots` | the datasheet's plots from the last whole run; runs `make signoff` first when there is none | 2 s after a whole run |

`.ci/run` runs the install, the build, the tests, `make layout` and `make signoff` on a fresh
machine, then prints each bench's run minutes and the pending list.

## Results

What the design is: the follower and the Gilbert cell **extracted** from their drawn layouts (C
only), the splitter drawn and signed off on its own but simulated from its **schematic** in the
whole circuit (its extraction is not balanced yet: `signoff/pending`, layout-core), every other
block, the DC restore included, **schematic** with estimated wire loads; the behavioural model
(model/ferdub.va) fitted from them at each corner. Corners: tt; ss 1.62 V 85 C; ss 1.62 V -20 C;
ff 1.98 V -20 C. The datasheet (docs/datasheet.md) gives every row with its source. Every figure
in the tables below comes from one run, the *whole run*: `.ci/run` in a fresh clone of commit
c8517f9 with an empty HOME (every bench of `signoff run signoff/ferdub.toml` at every corner, the
rows' mismatch samples, the model, the controller's bench and flow, the noise estimate); its
verdict, time and each bench's run minutes are given below the tables.

The specification's rows are as follows.

| Row (the ferdub specification, section 4) | Limit | Figure (worst, where; run) | State |
|---|---|---|---|
| Main function at tt, 10 samples (function_typ) | >= 30 dB | 36.8 dB (sample 7); 36.8 to 58.8 dB (whole run) | met, extracted follower and Gilbert cell |
| Suppression after calibration, every corner, 10 samples | >= 30 dB | 31.6 dB (ss_cold sample 5); 31.6 to 66.5 dB over the 40 samples (whole run); 10 of 40 were under 30 before the DC restore | met from a settled operating point; missed from power-up with EN 200 ns after the supply ramp (pending, startup_suppression) |
| Suppression before calibration (printed) | - | 14.2 to 41.6 dB over the corners and samples (whole run) | printed |
| Second harmonic at 2.44 GHz into 30 fF a side, extracted core | >= 200 mVpp | 240.4 mVpp (ss_hot; whole run) with the splitter schematic; 190 mVpp with all three blocks extracted, before the restore | met with the splitter schematic; with the splitter extracted it misses at ss_hot and also at 1.98 V, 85 C on slow and on typical transistors, lower there than at ss_hot (pending, layout-core) |
| Second harmonic across 1.6 to 2.5 GHz | >= 120 mVpp | 223.8 mVpp (ss_hot, 2.5 GHz; whole run) | met |
| Drive at port A / port B, 0.8 to 1.25 GHz in | >= 250 mV | 270.9 / 252.4 mV (ss_hot, 1.25 GHz; whole run) | met with the splitter schematic; missed with it extracted at ss_hot, 1.25 GHz (pending, layout-core) |
| Trim span, port A / port B | >= 24 mV | 24.8 (ss_hot) / 25.2 mV (ss_cold); over mismatch each trim's largest step near mid-scale 0.71 to 0.93 mV (A) and 0.77 to 0.92 mV (B), 10 samples a corner (whole run, `resid`) | met |
| Residual offset after calibration, 10 samples at tt, port A / port B | <= 1 mV | 0.48 / 0.51 mV (whole run); with the DC restore holding, 10 samples at every corner, 0.67 / 0.76 mV (ss_hot sample 10; residual_held_a/b) | met in the noiseless runs; with the comparator path's noise (the datasheet, section 7) some calibrations end over 1 mV (pending, port_noise) |
| Offset before calibration (printed), port A / port B | - | -13.6 to 9.7 / -9.1 to 8.7 mV (whole run) | printed |
| Calibration time after enable, 25 MHz | <= 2 us | 1.72 us (whole run; at most 44 cycles, 1.76 us) | met |
| Supply current, tt, carrier running (VDD pin plus IBIAS) | <= 7.5 mA | 7.24 mA (whole run, no mismatch) | met |
| Splitter loop phase margin | >= 45 deg | 89.5 deg (ss_cold; whole run) | met |
| Model against transistors on suppression, tt, 5 samples (model_agreement) | within 3 dB | 20.0 dB (sample 1); 2 of 5 within; 0.15 to 3.6 dB at the four corners with no mismatch (whole run); the model bench runs the core with the restore's correction off | pending |
| Controller's self-checking bench (logic_bench) | 0 failures | 0 of 10693 checks (whole run) | met |
| Unknown outputs after reset (logic_reset) | 0 | 0 in 52 looks at 29 bits (whole run) | met |
| Controller through the stock flow: violations (logic_route) | 0 | 0 (whole run) | met |
| Worst setup / hold slack, slow and fast, 5 % derate (logic_setup, logic_hold) | >= 0 ns | 1.498 ns (slow) / 0.108 ns (fast) (whole run) | met |

The project's own rows, from the design review (the design review's record, doc/design_review.rst,
says which finding each answers), are as follows.

| Row | Limit | Figure (worst, where; run) | State |
|---|---|---|---|
| Output DC against the carrier, 0.8 to 1.25 GHz in (output_crosses_zero) | <= 0.3 | 0.044 (ss_hot, 0.8 GHz; whole run) | met |
| Output DC servo's phase margin (servo_stability) | >= 45 deg | 57.6 deg (ss_cold; whole run) | met |
| DC restore's phase margin after calibration (restore_stability) | >= 45 deg | 53.1 deg (ff_cold); loop gain at DC 185 (ss_hot) to 583, against 200 printed (whole run) | met |
| DC restore's held against learned zero, tone off (restore_zero) | within 0.05 mV | -0.008 mV (ss_cold; whole run), the held reference half a step above the learned code | met |
| DC restore's settling within 0.05 mV after the tone starts (restore_settle, printed) | 150 ns | 163 ns (ff_cold) to over 400 ns (ss_hot) (whole run) | printed |
| DC restore's decision noise referred to SP - SN, estimate (restore_decision_noise, printed) | 30 uV | 597 to 715 uV rms (whole run) | printed |
| Controller and comparator around a bench model (controller_code_a/b/r) | 22, 40, 225 | 22, 40 and 225 at the four corners (whole run) | met |
| Tone at each port while HOLD is high (hold_leak_a/b) | <= 1 % | 0.74 / 0.75 % (ss_hot; whole run) | met |
| Codes with the tone running through calibration against held (hold_codes) | <= 1 | 0 at all four corners (whole run) | met |
| Residual at the tone-running codes (hold_residual_a/b) | <= 1 mV | 0.51 (ss_cold) / 0.83 mV (ff_cold) (whole run) | met |
| The same with the DC restore holding (hold_residual_held_a/b) | <= 1 mV | 0.49 (ss_cold) / 0.86 mV (ff_cold) (whole run) | met |
| Worst residual over the codes a floored search can end on, a decision off by up to 0.1 LSB, the restore holding (residual_under_a/b) | <= 1 mV | 0.49 (ss_cold) / 0.86 mV (ff_cold) (whole run); port B 1.09 mV at ss_hot before the trims' unit cells (`signoff sim` of hold) | met |
| Residual with the DC restore holding, 10 samples at every corner (residual_held_a/b) | <= 1 mV | 0.67 / 0.76 mV (ss_hot sample 10; whole run) | met |
| Largest trim step near mid-scale plus the restore's move, each sample (residual_bound_a/b) | <= 1 mV | 1.20 / 1.16 mV (ss_hot sample 10; whole run) | pending |
| The restore's move from the calibration's state to holding, each sample (restore_move_a/b) | within 0.13 mV | -0.31 / -0.31 mV (ss_hot sample 10); -0.31 to +0.30 mV (whole run) | pending |
| Suppression at the tone-running codes, the restore holding (hold_suppression) | >= 30 dB | 36.2 dB (ss_hot) to 42.8 dB (ff_cold) (whole run) | met |
| Nominal suppression after calibration, the restore holding (nominal_suppression) | >= 40 dB | 36.2 dB (ss_hot) to 42.8 dB (ff_cold) (whole run) | pending |
| Leakage other than offsets, the restore holding (nonoffset_leakage) | <= -45 dBc | -36.6 dBc (ss_cold) to -48.0 dBc (tt) (whole run) | pending |
| Each port's DC shift with the tone on, the restore off (tone_shift_a/b, printed) | 0.3 mV | 2.61 / 2.67 mV (ss_hot; whole run) | printed |
| Port HD2 at 1.22 GHz (port_a_hd2, port_b_hd2, printed) | -60 dBc | -41.4 (ss_cold) / -49.4 dBc (ss_hot) (whole run) | printed |
| From power-up, ss_cold, 2 samples: suppression, calibration time (startup_suppression, startup_cal_time) | >= 30 dB, <= 2 us | 28.1 and 29.7 dB, 1.70 us (whole run); before this design 28.0 to 34.0 dB over six samples (`signoff sim`) | suppression pending with startup_sat; time met |
| From power-up: SAT low after calibration (startup_sat) | 0 | 1 in both samples: the restore's search saturates (whole run) | pending |
| Tails' headroom with the tone running (tail_headroom) | >= 50 mV | -119.1 mV (ss_cold, the lower pair's tails; whole run) | pending |
| Stepped-off lower-pair device's current (step_b_split) | <= 1000 ppm | 73 ppm (ss_hot; whole run) | met |
| Comparator filter's loss at 1.22 GHz (cmp_filter_db) | >= 50 dB | 41.1 dB (ff_cold; whole run) | pending |
| Comparator filter's settling at ss_cold (cmp_filter_settle) | <= 0.1 LSB | 0.049 LSB (whole run) | met |
| The model's second harmonic at 2.44 GHz, fitted at the corner, codes-32 offsets (model_h2, `modelfit`) | >= 200 mVpp | 233.7 mVpp (ss_hot; whole run) | met |
| Model against transistors at each corner, no mismatch (model_suppression_error, model_h2_error, printed) | 3 dB, 10 % | 3.57 dB (ff_cold), 0.37 % (ss_hot) (whole run) | printed |
| Noise at the comparator referred to port A, estimate from .noise (port_noise) | <= 30 uV | 584 uV rms (ss_cold; whole run) | pending: the splitter's up-shift sources (design notes) |

The drawn core (`make layout`, about a minute: each block's `signoff run signoff/NAME.toml`, the
follower's with its planted layout fault, which LVS catches, then the extractions, the areas and
`rf` at tt on the extracted blocks). Every block is DRC clean in the kit's KLayout deck and in
Magic's full rules, and LVS matched:

| Block | Area | Wiring (extracted) | Own row, worst of the four corners |
|---|---|---|---|
| follower | 1938 um2 | 280 fF | gain 0.98 (>= 0.93) |
| gilbert | 4338 um2 | 357 fF | step symmetry 1.000 (0.95 to 1.05) |
| splitter | 18614 um2 | 1341 fF | DC gain 2.9 (>= 1.5); gain at 1.22 GHz, outputs unloaded, 1.8 (printed) |

Planted faults, each caught in the whole run: `tests/faults/trim_msb_half.patch` (the trim DAC's
bit 5 at half weight) by `dac` (span A 18.5 mV at worst); `tests/faults/follower_body_open.patch`
(the followers' body taps on the wrong net) by LVS in `signoff/follower.toml`;
`tests/faults/buffer_load_half.patch` (the buffer's loads at half their length) by model_h2 on
`modelfit` (154.2 mVpp at ss_hot; 231.7 mVpp at tt, still over); and
`tests/faults/sar_minus_not_inverted.patch` (pass B- left plain) by `sar` (175 failures).

The whole run (commit c8517f9): `.ci/run` in a fresh clone with an empty HOME (install, `make
rtl`, `make va`, 68 pytest cases passed, `make layout` with the three drawn blocks' sign-offs,
then `make signoff`) exited 0 in 2699 s on 8 cores: `make layout` 47 s (follower, gilbert and
splitter SIGNOFF PASS), `signoff/ferdub.toml` SIGNOFF OPEN in 2648 s (spec 41 of 53 items in
2534 s, every miss on `signoff/pending`; the three planted faults caught in 112 s). The
30-minute aim is still missed (pending, ci-time): the DC restore's devices raise the cost of every
run that holds ferdub_core, `top` reads its spectrum 352 ns after the tone restarts, and `resid`
now runs 10 samples at each of the four corners. The run minutes of each bench, eight runs side
by side with one ngspice thread each, as `tools/runtimes.py` prints them in CI, are as follows.

| Bench | Runs | Median minutes a run | Run minutes in all |
|---|---|---|---|
| top | 44 | 3.33 | 145.4 |
| resid | 40 | 1.62 | 64.7 |
| hold | 4 | 7.61 | 29.7 |
| model | 9 | 3.19 | 27.8 |
| ledger | 4 | 4.04 | 16.3 |
| restore | 4 | 3.09 | 12.7 |
| rf | 16 | 0.51 | 7.9 |
| startup | 2 | 3.50 | 7.0 |
| modelfit | 4 | 1.14 | 4.5 |
| flow (two cores) | 1 | 2.11 | 2.1 |
| the ten others | 37 | 0.00 to 0.61 | 7.5 |
| all the rows | 165 | - | 325.5 |
| planted faults (modelfit, dac, sar) | 9 | - | 4.3 |

The whole run of commit cbc6866, before the residual's rows over mismatch, took 2063 s and 243.7
run minutes; that of commit 02265e8, before the trims' unit cells, 2321 s and 273.1 run minutes;
the one before the DC restore (commit 67bd03f) took 942 s and 106.7 run minutes.
