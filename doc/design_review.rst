Design review
=============

The plan was reviewed before design work from the requirements and the plan alone. Each finding
below was shown with a failing case, and the plan was changed. A second reading of the plan and the specification
added the cases S1 to S5. No limit was eased for any of them.

The last column names the run or test that covers the case. A finding whose part is not built yet names that part
and stays on the pending list of the sign-off configuration.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - In calibration at N = 20 an arm between q1 and q2 lets the b latch take q2 and the a latch the next q1, so
       (N - 1) DCO periods are measured, the conversion never ends and calibration fails on about half of cold starts.
     - serious
     - In calibration mode the b start latch is enabled only by the a latch.
     - tdc bench, calibration conversion armed between cal_a and cal_b (``cal_armed_between_laps``). One pair was
       measured on an earlier revision of the TDC, but the bench stops before this case on the present one,
       which is listed as pending
   * - R2
     - Output latches transparent while the reference is high pass the re-armed outputs to the logic at the edge
       that samples them, so every sample reads a saturated error.
     - serious
     - Flip-flops capture the outputs on the reference's falling edge and hold them for a whole period.
     - tdc bench ``held_across_ref`` (the bench stops before it on the present TDC, listed as pending); loop
       bench lock rows, where the logic took a finished conversion in every tracking cycle
   * - R3
     - The laps per DCO period K, measured once at the start frequency, is wrong by N_old/N_new after a change of N, so
       the bandwidth reaches 9.6 MHz.
     - serious
     - The logic stores S, the laps per reference period, and uses K = S/N, recomputed whenever N changes.
     - logic unit test of the gain normalisation; the model bench bandwidth rows over every N (not built yet)
   * - R4
     - The 7-bit lap counter wraps when the step collapses, so a 1.1 ps step reads as a plausible 6.9 ps.
     - serious
     - The counter's carry sets a sticky overflow that reads as done = 0.
     - tdc bench, a 200 ps conversion with a collapsed step (``overflow_done``), which still ends with done = 1
       and is listed as pending; logic bench collapsed-step cases (not built yet)
   * - R5
     - In hold the phase walks past the loss-of-lock threshold, band search runs on frozen codes and the gain
       scaling overflows on release.
     - serious
     - Hold is a sequencer state with the lock and loss-of-lock detectors gated off, and release returns to fine lock.
     - logic bench hold case (not built yet)
   * - R6
     - Band search ending on one side of the target leaves up to a whole coarse step for the fine code, which rails.
     - serious
     - The search ends on the band nearest N*M, and drift tracking runs from the start of fine lock.
     - logic bench cold starts, cold_start row (not built yet)
   * - R7
     - A tracker window exactly R wide, with the true R larger than assumed, ping-pongs and loses lock in the ramp.
     - serious
     - R is measured and corrected after each move, and the thresholds are wider than R by 32 LSBs.
     - dco bench ``coarse_step_lsb``; model ramp rows (not built yet)
   * - R8
     - A never-zero TDC code and an integer fine code limit-cycle, with tones near -27 dBc.
     - serious
     - A first-order sigma-delta modulator with LFSR dither drives the fine code from 6 fractional bits.
     - loop bench: fine code sequence and spur in lock (``doc/plots/lock_transient.png``)
   * - R9
     - Preset codes from a 0.5 ps DCO bench start a 1.5 ps loop deck tens of fine LSBs off frequency.
     - serious
     - The loop bench takes its preset codes, S and K_f from its own DCO and TDC runs at its own step and loads.
     - loop bench, ``lock_typical`` row
   * - R10
     - At 47% reference duty with T1/delta = 30, errors above 58 ps convert after the capture edge.
     - minor
     - T1/delta is at most 27 at every corner.
     - tdc bench ``t1_over_step`` and ``conversion_max_ns`` (the bench stops before them on the present TDC,
       listed as pending); the loop bench's own TDC run gives T1 = 118.3 ps and a 5.52 ps step, a ratio of 21.4
   * - R11
     - The two-run method saves little while the counter stays transistors in its settling run.
     - minor
     - The settling run may use a behavioural counter as well.
     - CPU time of the loop run, recorded in the README
   * - R12
     - The DCO thermal noise and the TDC quantisation lines of the jitter budget were low.
     - minor
     - The budget was recomputed (1.5 ps at tt, 1.9 ps at ss_hot).
     - model bench jitter row (not built yet)

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - In calibration with T1 = 120 ps and q1 to q2 = 167 ps, the slow ring passes one lap before the fast ring
       starts, so the SAFF can flag the earlier slow edge after about 10 laps instead of 37. S then reads about
       250, below 571, and a good part sets cal_fail.
     - serious
     - The lap counter must ignore the slow-ring coincidences that come before the fast ring starts, so that the
       catch is the slow edge that the fast edge started behind. The calibration conversion of 167 ps is not yet
       shown right on transistors.
     - tdc bench calibration conversion of 167 ps (still open, listed as pending); transistor conversions of q1 to
       q2 at every corner (not built yet)
   * - S2
     - A never-zero code sign*laps jumps by two steps at zero error, so with 1.5 ps of jitter and a 4.5 ps step
       the small-signal TDC gain is about 2.4 times the linear 1/delta and the bandwidth passes 8 MHz.
     - serious
     - The logic takes e = sign*(laps - 1/2), the centre of the TDC bin, which halves the jump at zero. The
       bandwidth and phase margin rows must use the quantiser's average gain at the simulated jitter.
     - logic unit tests ``tb_loop_ctrl`` (five laps read as 9 half-laps with the arbiter's sign) and ``tb_filter`` (sign of the
       correction); the model bench rows (not built yet, listed as pending)
   * - S3
     - With sigma(delta) = 1.2 ps, about 16% of parts convert 60 ps too slowly and about 4% leave the allowed S
       range and set cal_fail, though trim could restore them.
     - serious
     - Normalisation must search the trim codes for the S nearest nominal and set cal_fail only when no code
       works, with the +-60 ps conversion checked after trim on the mismatch seeds.
     - not built yet (calibration states and the tdc_seeds bench), listed as pending
   * - S4
     - R comes from half the difference of two counts, each a sum of four windows with up to one count of error
       in each, so R can be wrong by 5.9 MHz and the first coarse move gives up to 39 ps of phase error.
     - serious
     - Each count must be one continuous 128-cycle window with the counter allowed to wrap, the first move must
       use the acquisition gains, and the ramp must run with worst-case count errors, N = 20 included.
     - not built yet (band search, drift tracking and the model ramp), listed as pending
   * - S5
     - After a 10 us hold with 0.3 MHz of drift the divider edge is 500 ps off. On release four unfinished
       conversions count as loss of lock, and band search swings the output across bands.
     - serious
     - Loss of lock is armed only once lock has been declared again, and lock is cleared on entering hold or fine
       lock. A timeout from fine lock to band search waits for band search.
     - logic unit test ``tb_hold`` (release after 40 cycles of hold with unfinished conversions); releases across
       the whole +-2 ns range in the logic bench (not built yet, listed as pending)
