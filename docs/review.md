# ferdub review table

Each finding of the ferdub design review, the test or run that shows it closed, and its state.
"Schematic" means the figure comes from the hand-written netlists with estimated wire loads (no
block is drawn yet); every figure names the `signoff` run (bench and corner) that made it.

| # | Finding | Shown by | State |
|---|---|---|---|
| R1 | Trim span window: 24 to 27.4 mV at every corner, with IBIAS a V/R current and each span an I x R of res_high_po | `dac` bench, rows trim_span_a and trim_span_b, at all four corners | R1_STATE |
| R2 | Headroom at 1.62 V, ss, -20 C: followers in deep n-well with body to source; lower gates >= 0.83 V | `rf` at ss_cold (drive_b, h2); `dac` prints the lower gates' level (bp_cm_v) | R2_STATE |
| R3 | Hold switch in the RF path: port HD2 <= -51 dBc at every corner | `rf` prints hd2_a_dbc and hd2_b_dbc at every corner (stretch rows port_a_hd2, port_b_hd2) | R3_STATE |
| R4 | Stage 1 at IN's trough and ss_cold: tails starve, CM modulates the tail | as R3, and `top`'s suppression before calibration | R4_STATE |
| R5 | The doubled carrier must cross zero: DC-cancel sink on one Gilbert load, off while CAL is high | `rf`, the project's row output_crosses_zero (dc_ratio <= 0.3) at every corner | R5_STATE |
| R6 | Comparator and SAR timing; both minus passes inverted; rounding; SAT | `top` (cal_us, sup_db); the controller's own bench (`sar`) is not built yet | R6_STATE |
| R7 | Tone leaking through the held input, sampled at fixed phases | `hold` at tt and ss_cold, the project's row hold_codes (codes agree within one) | R7_STATE |
| R8 | Step B must switch the lower pair fully (>= 99.9 % of its tail) | `resid` over mismatch (residual_a) | R8_STATE |
| R9 | Offset arithmetic: stage-1 pair W x L >= 15 um2; 4 sigma plus half the split <= 22 mV | `resid` prints raw offsets over mismatch; `top` prints sat | R9_STATE |
| R10 | CI length (tone held at its DC while HOLD is high) and the model's non-offset leakage | CI time printed by `.ci/run`; the `model` bench is not built yet | R10_STATE |
