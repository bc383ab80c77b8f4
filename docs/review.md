# ferdub review table

Each finding of the ferdub design review (R1 to R10, and the second review's S1 and S2), the test
or run that shows it closed, and its state. The follower, the Gilbert cell and the splitter are
drawn; "extracted" means the follower's and the Gilbert cell's extracted netlists (C only) with
the other blocks on the schematic, which is what `signoff run signoff/ferdub.toml` simulates; "schematic" means the
hand-written netlists alone. Every figure names the bench that made it; "the whole run" is
`signoff run signoff/ferdub.toml` in `.ci/run` on a fresh clone of this round's final design, and
a "quick run" is `signoff sim signoff/ferdub.toml BENCH --samples 0` at the four corners on the
same design. The splitter is drawn but simulated from its schematic in the whole circuit (its
extraction is pending, layout-core).

| # | Finding | Shown by | State |
|---|---|---|---|
| R1 | Trim span window: 24 to 27.4 mV at every corner, each span an I x R of res_high_po | `dac` at the four corners, rows trim_span_a and trim_span_b | Closed at the four corners: span A 26.4 to 27.8 mV, span B 24.8 to 27.2 mV (quick run of `dac`). RT is now 300 ohm and trim B's unit larger (design notes); at two crossings outside the four corners a span passes the 27.4 mV window by 0.3 mV (`make crossings`, design notes). |
| R2 | Headroom at 1.62 V, ss, -20 C: lower gates >= 0.83 V, every tail Vds >= Vdsat + 50 mV at the signal's peaks | `margins`: every tail's least Vds - Vdsat with the tone running, and the lower gates' level on `dac` (bp_cm_v) | Open (row tail_headroom, pending). Stage 1's tails keep 102 to 141 mV since the up-shift fix, the TIA, followers and buffer more; the Gilbert cell's lower-pair tails sit at -3 mV (tt) to -119 mV (ss_cold) against the 50 mV asked (the whole run): the lower pair needs 0.70 V of Vgs at ss_hot. Two resizings tried (design notes). |
| R3 | Hold element in the RF path: port HD2 small at every corner (the plan's budget, now -60 dBc after S1) | `rf` prints port HD2 at every corner (stretch rows port_a_hd2, port_b_hd2); `holdleak` prints the hold element's tone-on shift | Open for the HD2 budget: the hold is a series switch whose gate and body follow the channel, which adds no tone-on shift of its own (within 0.08 mV of a network without it, `holdleak`), but port HD2 is -41.4 to -59.0 dBc (A) and -50.3 to -59.0 dBc (B) (quick run of `rf`) against -60 dBc; the HD2 comes from the splitter's stages (S1). |
| R4 | Stage 1 at IN's trough and ss_cold: tails starve; the input common mode modulates the tail | `margins` (stage 1's tails); `ledger` and `holdleak` (the tone-on shift, S1) | Tails closed: stage 1's least Vds - Vdsat 102 to 141 mV with the tone running after the up-shift's reference was taken out of triode (it had left the shift at 0.09 V at ss_hot; design notes). The common-mode term is open under S1. |
| R5 | The doubled carrier must cross zero | `rf`, row output_crosses_zero at 0.8, 1.0, 1.22 and 1.25 GHz at every corner; `servostab`, row servo_stability | Closed: a differential servo on the Gilbert loads, held in CAL with its correction off; dc_ratio 0.010 to 0.045 over the four corners and four frequencies and phase margin 57.6 to 76.1 deg (quick runs of `rf` and `servostab`). |
| R6 | Comparator and SAR timing, both minus passes inverted, rounding, SAT | `top` (cal_us, sup_db), `cosim_smoke` (codes 22 and 40 at every corner); `sar` (rows logic_bench and logic_reset): the controller in Icarus around a model of the DC path and comparator, with offsets across the span and past it, comparator offset and seeded noise, both minus passes, rounding against a reference, SAT, EN dropped in each pass and raised twice; the planted fault `sar_minus_not_inverted` (B- left plain) | Closed: cal_us 1.56 us with three settle cycles a pass (a forced-step run showed 0.27 mV of unsettled output at the first decision with one; design notes); `cosim_smoke` lands on 22 and 40 at the four corners; `sar` 0 failures in 5519 checks and 0 unknown outputs in 50 looks after reset (`signoff sim signoff/ferdub.toml sar`); the planted B- fault gives 84 failures (a scratch configuration with the two locked rows, `signoff run --only spec,faults`; the whole run checks it again). |
| R7 | Tone leaking through the held input, sampled at fixed phases | `hold` at every corner (hold_codes); `holdleak` (hold_leak_a/b <= 1 % of the drive); `cmpfilt` (the comparator's filter) | Closed for the codes: with the tone running through calibration the codes equal the held ones at all four corners (`hold`, the whole run; 2 at tt and 14 at ss_cold before). Tone at the ports in HOLD 0.08 to 0.74 % of the drive (quick run of `holdleak`), from 12 to 29 % with the old network. The comparator's three-section filter takes 41.1 to 50.7 dB off 1.22 GHz against the plan's 50 (row cmp_filter_db, pending) and settles to 0.049 LSB at ss_cold. |
| R8 | Step B must switch the lower pair fully (>= 99.9 %) | `margins`: current left in the stepped-off device (row step_b_split <= 1000 ppm); `resid` over mismatch | Closed: 72 ppm at worst (quick run of `margins`); the step switches went to W=8 when RT came down (W=4 left 3600 ppm at ss_hot). residual_a 0.62 (A) and 0.76 (B) mV worst of 10 samples. |
| R9 | Offset arithmetic: raw offsets inside the trim span with room for the pass split | `resid` prints raw offsets over mismatch; `top` prints sat | Shown: raw offsets -13.7 to 9.8 mV (A) and -9.2 to 8.7 mV (B) (`resid`, 10 samples, extracted); no SAT in the whole run's `top` runs. |
| R10 | CI length, and the model's non-offset leakage | CI time printed by `.ci/run`; `model` (model_agreement at tt over 5 samples; printed rows at the four corners) | Open. CI: `top` holds the tone while HOLD is high, but its runs last about 480 s (40 calibration cycles, and the tone runs 64 and 128 periods so that the servo and the ports' own DC shift settle); the last whole run took 72 minutes on 8 cores against the 30-minute aim, before the model bench added 13 runs of about 10 minutes. Model: built as the plan has it, with the ports' amplitude and phase from block runs and one non-offset leakage phasor; it agrees within 0.6 to 2.3 dB at the four corners with no mismatch (`make model`), but not over mismatch: 20.8 dB worst of 5 samples at tt (2 of 5 within 3 dB), because the non-offset leakage follows the splitter's own offset, a quarter of which is lost under the tone (design notes; three forms tried). Pending, model_agreement. |
| S1 | Leakage budget without the tone's own DC shift at each port | `ledger` at every corner: each port's DC with the tone on against off at the calibrated codes, port HD2, HOLD's move of each port, the carrier's best codes against the calibrated ones (rows nonoffset_leakage, nominal_suppression, code_gap_a/b); `holdleak` (tone_shift_a/b); `rf` (port_a_hd2, port_b_hd2) | The case held, and larger than assumed: each port's DC moves by 0.25 to 2.5 mV (ff_cold 0.25/0.59, ss_cold 0.81/0.87, tt 0.97/1.14, ss_hot 2.48/2.53 mV for ports A/B, `ledger` in the whole run) with the tone on, the same sign at both ports, built up over about 20 ns in stage 1 of the splitter (a probe of 200 periods: stage 1's rectification reaches the TIA inputs and the outputs; design notes). Non-offset leakage -26.7 dBc (ss_hot) to -44.0 dBc (ff_cold) against the plan's -45 dBc; nominal suppression after calibration 36.3 dB (tt), 26.5 (ss_hot), 38.7 (ss_cold), 56.1 (ff_cold) against the plan's 40. Still open and listed (nonoffset_leakage, nominal_suppression, suppression); six attempts on the splitter are recorded in the design notes. |
| S2 | The running-tone calibration must hold the residual and the suppression at the codes it finds | `hold` at every corner: codes with the tone running against held (hold_codes), and at the tone-running codes each port's residual (hold_residual_a/b <= 1 mV) and the suppression with the tone on (hold_suppression >= 30 dB) | The check is built and runs at every corner; at the tone-running codes the residuals are 0.47/0.01 (tt), 0.54/0.03 (ss_hot) and 0.61/0.10 mV (ss_cold) for ports A/B, met; the suppression there is 36.3 dB (tt), 26.5 (ss_hot) and 38.7 (ss_cold) (`hold`, the whole run): hold_suppression is open and listed at ss_hot, for S1's cause, not the hold's (the codes do not move). |
