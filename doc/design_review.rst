Design review
=============

The plan was reviewed before design work from the requirements and the plan alone. Each finding
below was shown with a failing case, and the plan was changed. A second reading of the plan and the specification
added the cases S1 to S5, and two later reviews of the first transistor cut and of the changed plan added
R13 to R30. No limit was eased for any of them.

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
     - tdc bench, a calibration arm between q1 and q2 (``cal_armed_between_*``), written for the second TDC but
       not yet run to its end (pending); logic bench ``cal_arm_sweep_n20``, 80 arm phases around the plant's q1,
       S right at every phase, and 4 of 4 arms between q1 and q2 wrong without the rule
   * - R2
     - Output latches transparent while the reference is high pass the re-armed outputs to the logic at the edge
       that samples them, so every sample reads a saturated error.
     - serious
     - Flip-flops capture the outputs on the reference's falling edge and hold them for a whole period.
     - short checks of the second TDC at every corner (outputs compared after the capture and 50 ps after the
       next reference edge, held); tdc bench ``held_across_ref`` not yet run to its end (pending); loop bench
       lock rows
   * - R3
     - The laps per DCO period K, measured once at the start frequency, is wrong by N_old/N_new after a change of N, so
       the bandwidth reaches 9.6 MHz.
     - serious
     - The logic stores S, the laps per reference period, and uses K = S/N, recomputed whenever N changes.
     - logic unit tests ``tb_norm``, ``tb_modes`` and ``tb_retune`` (N from 30 to 20 while locked, exact gains,
       S kept); logic bench ``n_30_to_20_locked``; model bench bandwidth rows over every N and band (built; the
       rows miss for another cause, see S2)
   * - R4
     - The 7-bit lap counter wraps when the step collapses, so a 1.1 ps step reads as a plausible 6.9 ps.
     - serious
     - The counter's carry sets a sticky overflow that reads as done = 0.
     - logic unit test ``tb_fail`` and logic bench cases at 1.1 and 0.3 ps (cal_fail, never lock); tdc bench
       ``overflow_*`` on the second TDC's sticky overflow, not yet run to its end (pending)
   * - R5
     - In hold the phase walks past the loss-of-lock threshold, band search runs on frozen codes and the gain
       scaling overflows on release.
     - serious
     - Hold is a sequencer state with the lock and loss-of-lock detectors gated off, and release returns to fine lock.
     - logic unit test ``tb_track`` (10 us hold, no loss of lock, relock 65 cycles after release); logic bench
       ``hold_release_*`` at phases from -1.95 to +1.95 ns
   * - R6
     - Band search ending on one side of the target leaves up to a whole coarse step for the fine code, which rails.
     - serious
     - The search ends on the band nearest N*M, and drift tracking runs from the start of fine lock.
     - logic unit test ``tb_cold`` (N 20 to 30 at three plant speeds); logic bench cold starts at N = 20, 24
       and 30 with each corner's plant, no coarse move after lock; model bench ``cold_start_us``
   * - R7
     - A tracker window exactly R wide, with the true R larger than assumed, ping-pongs and loses lock in the ramp.
     - serious
     - R is measured and corrected after each move, and the thresholds are wider than R by 32 LSBs.
     - dco bench ``r_*_lsb`` and ``--bands`` at every corner (at most 150); logic unit test ``tb_track``
       (R started 10 LSBs short, corrected to 157); logic bench ramps at every plant corner; model bench ramp
       rows
   * - R8
     - A never-zero TDC code and an integer fine code limit-cycle, with tones near -27 dBc.
     - serious
     - A first-order sigma-delta modulator with LFSR dither drives the fine code from 6 fractional bits.
     - model bench deterministic jitter and largest tone from a noiseless cycle-level run with CTRL's own
       modulator (tt: 0.72 ps, -37.3 dBc at 22.9 MHz); loop bench spur row
   * - R9
     - Preset codes from a 0.5 ps DCO bench start a 1.5 ps loop deck tens of fine LSBs off frequency.
     - serious
     - The loop bench takes its preset codes, S and K_f from its own DCO and TDC runs at its own step and loads.
     - loop bench, ``lock_typical`` row
   * - R10
     - At 47% reference duty with T1/delta = 30, errors above 58 ps convert after the capture edge.
     - minor
     - T1/delta is at most 27 at every corner.
     - ring periods of the second TDC: T1/delta 23.0 at tt, 18.2 at ss_hot and 32.0 at ff_cold, which misses at
       ff_cold (pending); tdc bench ``t1_over_step`` not yet run to its end
   * - R11
     - The two-run method saves little while the counter stays transistors in its settling run.
     - minor
     - The settling run may use a behavioural counter as well.
     - CPU time of the loop run, recorded in the README
   * - R12
     - The DCO thermal noise and the TDC quantisation lines of the jitter budget were low.
     - minor
     - The budget was recomputed (1.5 ps at tt, 1.9 ps at ss_hot).
     - model bench ``jitter_ps`` (tt 0.84 ps, ff_cold 0.75 ps; ss_hot gave no figure, pending)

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
     - the second TDC counts the slow edges before the fast release and stops on the catch after them; tdc
       bench ``cal_6ghz`` and ``cal_start`` at every corner, not yet run to its end (pending)
   * - S2
     - A never-zero code sign*laps jumps by two steps at zero error, so with 1.5 ps of jitter and a 4.5 ps step
       the small-signal TDC gain is about 2.4 times the linear 1/delta and the bandwidth passes 8 MHz.
     - serious
     - The logic takes e = sign*(laps - 1/2), the centre of the TDC bin, which halves the jump at zero. The
       bandwidth and phase margin rows must use the quantiser's average gain at the simulated jitter.
     - logic unit tests ``tb_loop_ctrl`` and ``tb_filter``; the model's TDC takes the measured curve and its
       average gain at the jitter found with the loop (tests of the model). It shows the bandwidth rows missed,
       because the second TDC reads no ±1 code near zero (pending)
   * - S3
     - With sigma(delta) = 1.2 ps, about 16% of parts convert 60 ps too slowly and about 4% leave the allowed S
       range and set cal_fail, though trim could restore them.
     - serious
     - Normalisation must search the trim codes for the S nearest nominal and set cal_fail only when no code
       works, with the +-60 ps conversion checked after trim on the mismatch seeds.
     - the trim is bisected over 3 codes for T1/delta (through the laps of one DCO period at the start code);
       logic unit test ``tb_cold`` and logic bench cold starts; tdc_seeds bench (20 seeds, least step 2.52 ps at
       tt and 0.62 ps at ff_cold)
   * - S4
     - R comes from half the difference of two counts, each a sum of four windows with up to one count of error
       in each, so R can be wrong by 5.9 MHz and the first coarse move gives up to 39 ps of phase error.
     - serious
     - Each count must be one continuous 128-cycle window with the counter allowed to wrap, the first move must
       use the acquisition gains, and the ramp must run with worst-case count errors, N = 20 included.
     - logic bench ramps with windows one count high and one low in both orders at N = 20, every plant corner
       (no flag, peaks 4.0 to 11.0 ps); model bench ramp rows
   * - S5
     - After a 10 us hold with 0.3 MHz of drift the divider edge is 500 ps off. On release four unfinished
       conversions count as loss of lock, and band search swings the output across bands.
     - serious
     - Loss of lock is armed only once lock has been declared again, and lock is cleared on entering hold or fine
       lock. A timeout from fine lock to band search waits for band search.
     - logic unit tests ``tb_hold`` and ``tb_modes`` (fine-lock timeout of 512 cycles); logic bench releases at
       phases from -1.95 to +1.95 ns after 10 us of hold
