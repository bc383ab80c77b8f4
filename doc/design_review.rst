=====================
ferdub design review
=====================

1. Findings
===========

The plan was reviewed three times before the circuits it changed were built (R1 to R10 before any
design work, S1 and S2 after the first whole circuit ran, T1 to T10 for the splitter's DC restore),
once more when the restore gained its ON port and the controller's search its timing (U1 to U7),
and once more before the restore's latch was to move to its integrator's output and the trims'
units towards strong inversion (X1 to X8; the latch's move was built, tried and not kept, the
design notes say why); V1 and W1 are faults found later in the built design.
The table below gives each finding's failing case, its severity, the fix or the reason for none,
and the test or run that covers it. Severity is high where a row of the ferdub specification would
fail, medium where a project row or its margin would, and low where only the flow or the record
would. A row still open stands in ``signoff/pending`` with its best figure, and the README's
results table gives the figures of the last whole run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - A fixed bench current lets the trim spans follow res_high_po and the followers' 1/gm, so
       span A falls under 24 mV at ff_cold or the LSB passes 0.87 mV at ss_hot.
     - high
     - IBIAS is a V/R current and both spans are I x R. Closed at the four corners.
     - ``dac`` (trim_span_a, trim_span_b); ``make crossings``
   * - R2
     - At 1.62 V, ss, -20 C the followers' shift starves the lower pair and its tails.
     - high
     - Followers in deep n-well with body to source. The lower-pair tails still miss
       Vdsat + 50 mV (open).
     - ``margins`` (tail_headroom, pending)
   * - R3
     - A plain hold switch in the RF path gives port HD2 of several percent.
     - high
     - Series switches with gate and body following the channel. Port HD2 still misses the
       -60 dBc aim (open under S1).
     - ``rf`` (port_a_hd2, port_b_hd2); ``holdleak``
   * - R4
     - Stage 1's tails starve at IN's trough at ss_cold, and the input common mode modulates
       them.
     - high
     - Deep n-well stage 1 with split tails. The tails are closed; the common-mode term is
       open under S1.
     - ``margins``; ``ledger``; ``holdleak``
   * - R5
     - The doubled carrier never crosses zero, so the next divider never switches.
     - high
     - A differential DC servo on the Gilbert loads, held in CAL. Closed.
     - ``rf`` (output_crosses_zero); ``servostab`` (servo_stability)
   * - R6
     - The SAR reads the previous trial, and B- left plain runs to a rail.
     - high
     - Trial on CLK's rise, both minus passes inverted, rounded mean, SAT. Closed.
     - ``top`` (cal_time); ``cosim_smoke``; ``sar`` (logic_bench, logic_reset); fault
       ``sar_minus_not_inverted``
   * - R7
     - The tone leaks through the held input and is sampled at fixed phases.
     - medium
     - Series hold network and the comparator's input low-pass. The codes are closed; the
       filter's loss at ff_cold is open.
     - ``hold`` (hold_codes); ``holdleak`` (hold_leak_a, hold_leak_b); ``cmpfilt``
       (cmp_filter_db, pending)
   * - R8
     - Step B at 90 % switching leaves the chop signs' gains unequal.
     - medium
     - Step B switches the lower pair fully. Closed.
     - ``margins`` (step_b_split); ``resid``
   * - R9
     - Raw offsets fill the trim span with no room for the pass split.
     - high
     - Input pair of 15 um2 or more, other pairs sized to 2.5 mV sigma. Shown, SAT never set.
     - ``resid`` (offset_a_before, offset_b_before); ``top`` (sat)
   * - R10
     - A calibration with the tone running takes 100 to 150 thousand time points, and a model of
       offsets alone cannot agree within 3 dB.
     - low
     - ``top`` holds the tone while HOLD is high, and each bench runs at the cheapest setting
       that keeps its figures; CI took 942 s in the whole run. The model carries a non-offset
       leakage phasor, which is still open.
     - CI time printed by ``.ci/run``; ``model`` (model_agreement, pending)
   * - S1
     - The tone's own DC shift at each port is an offset that a held calibration never sees.
     - high
     - Budget (hA + hB) + 2 (dA + dB). The shift is stage 1's rectification, and the fix is the
       DC restore (T1 to T10), not built yet.
     - ``ledger`` (nonoffset_leakage, nominal_suppression); ``holdleak`` (tone_shift_a,
       tone_shift_b); ``top`` (suppression, pending)
   * - S2
     - The running-tone calibration checked only that the codes agree within one.
     - medium
     - ``hold`` holds the residuals and the suppression at the tone-running codes. Residuals
       closed, suppression open under S1.
     - ``hold`` (hold_residual_a, hold_residual_b, hold_suppression)
   * - T1
     - Trim A behind a series resistor at the quad gates gives span A of 15 mV.
     - high
     - Trim A stays at the TIA inputs.
     - ``dac`` (trim_span_a)
   * - T2
     - Trial steps through an always-running loop leave 1.3 to 2.7 LSB at the next decision.
     - high
     - The restore's correction runs only while ON (the controller's DONE) is high, so it is off
       through every decision.
     - ``resid`` (residual_a, residual_b); ``hold`` (hold_codes, the residuals)
   * - T3
     - A series element in the RF path drops port A's drive under 250 mV at ss_hot.
     - high
     - No series element is added to the RF path.
     - ``rf`` (drive_a)
   * - T4
     - Loop noise on SP - SN during the decisions exceeds the residual budget's noise term.
     - medium
     - No correction runs during CAL, and the restore's decision noise is estimated: 0.6 to
       0.7 mV rms referred to SP - SN against the plan's 0.03 mV. Open.
     - ``noise`` (restore_decision_noise, printed; pending)
   * - T5
     - The leakage line sums to -44.4 dBc at its own limits, and port A's HD2 at ss_cold alone
       exceeds it.
     - medium
     - The budget says so, and port A's HD2 at ss_cold needs its own fix. Open.
     - ``rf`` (port_a_hd2); ``ledger`` (nominal_suppression, nonoffset_leakage)
   * - T6
     - Start-up is not shown, because ``top`` starts from an operating point.
     - medium
     - The ``startup`` bench runs the top bench's calibration and carrier with VDD and IBIAS
       ramped from zero in 100 ns and EN 200 ns later: 33.9 and 34.2 dB, 1.54 us, at ss_cold in
       mismatch samples 1 and 2 (``signoff sim``, before the DC restore).
     - ``startup`` (startup_suppression, startup_cal_time)
   * - T7
     - A learned value kept as charge drifts after DONE.
     - high
     - The learned value is a code of the restore's 9-bit reference DAC, searched by the
       controller in passes B+ and B-.
     - ``top``; ``hold``; ``restore`` (restore_zero); ``sar`` (logic_bench); ``cosim_smoke``
       (controller_code_r)
   * - T8
     - Charge storage freezes 0.10 mV rms of noise at 1 pF and 85 C.
     - medium
     - No charge storage. The latch's decision noise is estimated (T4).
     - ``noise`` (restore_decision_noise, printed; pending)
   * - T9
     - ``top`` reads the suppression before a restore that settles in 150 ns has settled.
     - high
     - The spectrum's window starts 352 ns after the tone restarts. The restore settles within
       0.05 mV in about 170 ns at tt and is still moving at ss_hot there. Partly open.
     - ``top`` (window_ns); ``restore`` (restore_settle, printed; pending)
   * - T10
     - Loop gain 100 leaves more than the restore's 0.05 mV of a 6.5 to 8.6 mV change.
     - medium
     - Loop gain of 200 or more at DC: 182 (ss_hot) to 581 (ff_cold) in the first cut. Open at
       ss_hot.
     - ``restorestab`` (restore_loop_gain, printed; pending); ``restore`` (restore_zero)
   * - U1
     - The restore's first decision came two cycles after trim A's final step, which moves SP - SN
       by up to its span: 0.09 to 0.16 mV was still to settle there, and the search has no
       redundancy.
     - high
     - Bit 8 is decided four cycles after the step (R25), bits 7 to 2 two cycles after their
       trial, bits 1 and 0 one cycle after; DONE still rises at R39.
     - ``sar`` (the restore-settle case, which a decision at R23 or R24 fails); ``cosim_smoke``
       (controller_code_r)
   * - U2
     - Port A's step changing sign at the start of pass B- kicks SP - SN through the iso switches
       before a decision.
     - medium
     - None beyond U1: the kick leaves 0.02 mV before the next decision (a whole-circuit run),
       under the restore's budget.
     - ``top`` (suppression); not modelled in ``sar``
   * - U3
     - The floored search leaves the held point 0 to 1 LSB (up to 0.08 mV) under the learned one,
       the same sign at both ports, outside the 0.05 mV term.
     - high
     - Not built yet: a half-LSB reference step while ON is high. The restore's own learned-to-held
       error is under 1 uV, so the floor is the term. Open.
     - ``restore`` (restore_zero reads the analog part only; pending)
   * - U4
     - With ON = DONE the correction starts inside the hold network's recovery, and a window
       150 ns after the tone reads an unsettled restore.
     - medium
     - The window is 352 ns after the tone restarts (T9).
     - ``top`` (window_ns); ``restore`` (restore_settle)
   * - U5
     - DONE and the restore's code unknown at power-up could set the correction anywhere.
     - medium
     - EN low resets every flop, DONE and the code included, asynchronously; the start-up bench
       ramps the supply from zero.
     - ``sar`` (logic_reset over 29 bits); ``startup``
   * - U6
     - The controller's bench did not model the restore's search.
     - medium
     - The bench models the restore's latch and checks the code rise by rise, both signs, the
       ends of the range and EN dropped during the search.
     - ``sar`` (logic_bench)
   * - U7
     - The plan's wording still said the restore holds from CAL's fall, and left the latch's state
       while CAL is low open.
     - low
     - The correction runs while ON is high; the restore's latch is cleared (RQ low) and its
       StrongARM idle while CAL is low.
     - ``restore``; the datasheet's calibration procedure
   * - V1
     - Trim B's MSB carry of 1.18 LSB at ss_hot left 1.09 mV one code under port B's null.
     - high
     - Unit-cell bits under a low-voltage cascode bias keep each step within 3 % of the LSB.
     - ``hold`` (residual_under_a, residual_under_b); ``dac``
   * - W1
     - Over mismatch trim A's MSB carry reached 1.19 mV and the restore moved the ports 0.26 mV
       off its learned zero, so a null on a large carry could leave over 1 mV.
     - high
     - Trim units near strong inversion (steps 0.71 to 0.93 mV); the restore's zeros still part by
       up to 0.31 mV (open).
     - ``resid`` (residual_held_a/b, residual_bound_a/b, restore_move_a/b, pending)
   * - X1
     - The restore's floored search holds up to one reference step (0.08 mV) under the point it
       learned, more than the 0.05 mV that the residual budget gives it.
     - medium
     - Half a fine unit moves to the N side while ON is high: the held reference sits half a step
       above the floored code.
     - ``resid`` (restore_move_a/b); ``restore`` (restore_zero)
   * - X2
     - With EN low the integrator's tail is off; a capacitor left floating in CAL could bring a
       wound-up voltage to the integrator's node when ON rises.
     - high
     - The latch stays on the amplifier's output, and the integrator's node is held at the balance
       point whenever ON is low, as before; no floating capacitor was kept.
     - ``startup``; ``top``; ``restore`` (restore_settle)
   * - X3
     - CAL and HOLD fall together, so the correction starts inside the hold network's recovery.
     - medium
     - None in this change: the spectrum's window is 352 ns after the tone restarts (T9); the
       settling stays open (pending, restore).
     - ``top`` (window_ns); ``restore`` (restore_settle, printed)
   * - X4
     - The zero is learned with the correction's tail off and the tone held, and held with the tail
       on and the tone running: the sense amplifier's common mode moves between the two.
     - medium
     - No separate fix: the residual with the restore holding after a calibration with the tone
       running is a row at the four corners, no mismatch.
     - ``hold`` (hold_residual_held_a/b); ``ledger``
   * - X5
     - The latch's share of the held error is stated only as "over 1000", and its kickback lands on
       a 100 kohm node against a stiff other input.
     - medium
     - In the attempt, a preamplifier's like loads took the kickback; the node still lagged large
       trials by codes, so the latch stays on the amplifier's output.
     - ``restore`` (rq_at_code, rq_above_code); ``resid`` (restore_move_a/b, pending)
   * - X6
     - A bias diode of another geometry than the units moves the mirror ratio over corners, and the
       span window is narrow.
     - high
     - The diode is nd of the units' own cells at their drain voltage, in each trim.
     - ``dac`` (trim_span_a, trim_span_b)
   * - X7
     - A carry's step spreads with mismatch, and ten samples a corner rarely show its tail.
     - medium
     - The largest step plus the restore's move is a row in every sample at the four corners; the
       steps are printed. A 200-sample run is not built (CI time).
     - ``resid`` (residual_bound_a/b, trim_step_a/b)
   * - X8
     - Port A's step changes sign on R30, 20 ns before the restore's bit 5 was decided; the closing
       iso switch's kick stays in the code.
     - medium
     - Bit 5 waits to R33 and every restore bit takes two rises: DONE within 44 cycles, 1.76 us.
     - ``sar`` (logic_bench, case restore-swap); ``resid``
   * - W2
     - The documents called the suppression row met without saying that from power-up, EN 200 ns
       after the supply ramp, the start-up bench reads under 30 dB in some samples.
     - low
     - The README's opening and the datasheet's sections 5 and 9 now say so.
     - ``startup`` (startup_suppression, pending)
