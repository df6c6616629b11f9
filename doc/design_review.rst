Design review
=============

The plan was reviewed before design work from the requirements and the plan alone. Each finding
below was shown with a failing case, and the plan was changed. A second reading of the plan and the specification
added the cases S1 to S5, and two later reviews of the first transistor cut and of the changed plan added
R13 to R30. Reviews of the calibrated loop and of the plan changed for it added R31 to R56. No limit was eased
for any of them.

The product has the TDC redrawn on the kit's devices, which keeps the third TDC's fixes of R15, R16, R26 and R28.
Figures in the last column of the first three tables are from design runs of the third TDC and the blocks before
they were redrawn, unless they say otherwise, and no longer stand for the product. The last table gives the
redrawn blocks' figures. The last column names the run or test that covers the case. A finding whose part is
not built yet names that part and stays on the pending list of the sign-off configuration.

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
     - tdc bench, a calibration arm between q1 and q2 (``cal_armed_between_laps``, design runs of the mended third
       TDC): 43 laps against 42.9 at tt, 27 against 27.8 at ss_hot and 66 against 66.5 at ff_cold, where the 6 GHz
       period has two slow edges before the fast release; logic bench ``cal_arm_sweep_n20``, 80 arm phases around
       the plant's q1, S right at every phase, and 4 of 4 arms between q1 and q2 wrong without the rule
   * - R2
     - Output latches transparent while the reference is high pass the re-armed outputs to the logic at the edge
       that samples them, so every sample reads a saturated error.
     - serious
     - Flip-flops capture the outputs on the reference's falling edge and hold them for a whole period.
     - tdc bench ``held_across_ref`` = 1 at every corner (outputs read after the capture and 50 ps after the next
       reference edge); loop bench lock rows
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
       ``overflow_*`` on the third TDC's sticky overflow, done = 0 and the flag set at every corner (design runs)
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
     - loop bench: preset codes from its own DCO points with the deck's loads and step, measured 6 to 8 ns after
       the enable with the coarse cell nets started at their bias, and S from its own TDC step run; ``lock_typical``
   * - R10
     - At 47% reference duty with T1/delta = 30, errors above 58 ps convert after the capture edge.
     - minor
     - T1/delta is at most 27 at every corner.
     - tdc bench ``t1_over_step`` (design runs of the mended third TDC): 23.9 at tt, 22.8 at ss_hot and 26.0 at
       ff_cold at trim 4, with the 60 ps conversions done in 1.60, 1.54 and 1.65 ns
   * - R11
     - The two-run method saves little while the counter stays transistors in its settling run.
     - minor
     - The settling run may use a behavioural counter as well.
     - the settling run at ss_hot and ff_cold has a behavioural DCO, divider and counter, with the TDC and the
       reference buffer as transistors (12.5 CPU s a simulated ns at ss_hot against 25 for the whole deck)
   * - R12
     - The DCO thermal noise and the TDC quantisation lines of the jitter budget were low.
     - minor
     - The budget was recomputed (1.5 ps at tt, 1.9 ps at ss_hot).
     - model bench ``jitter_ps`` (design runs of the mended third TDC: 0.72 ps at tt and 0.50 ps at ff_cold)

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
     - the third TDC compares the lap codes of both rings and stops on the catch where they agree; tdc bench
       ``cal_6ghz`` and ``cal_start`` at every corner within a lap of the expected count (design runs of the
       mended third TDC)
   * - S2
     - A never-zero code sign*laps jumps by two steps at zero error, so with 1.5 ps of jitter and a 4.5 ps step
       the small-signal TDC gain is about 2.4 times the linear 1/delta and the bandwidth passes 8 MHz.
     - serious
     - The logic takes e = sign*(laps - 1/2), the centre of the TDC bin, which halves the jump at zero. The
       bandwidth and phase margin rows must use the quantiser's average gain at the simulated jitter.
     - logic unit tests ``tb_loop_ctrl`` and ``tb_filter``; the model's TDC takes the measured curve and its
       average gain at the spread of the error in the locked cycle-level loop (tests of the model); model bench
       bandwidth 4.30 to 5.99 MHz at tt and 4.03 to 5.62 MHz at ff_cold (design runs of the mended third TDC)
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

Findings on the first transistor cut
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R13
     - The first DCO covered 4.40 to 8.75 GHz at tt, 7.80 to 14.9 GHz at ff_cold and 2.56 to 5.22 GHz at ss_hot,
       so neither extreme corner reached 5.0 to 7.5 GHz. Three fixed 192 fF node capacitors set its top.
     - serious
     - No fixed capacitor, a 7-bit coarse bank covering about 2.8 to 12.6 GHz at tt.
     - dco bench rows ``fmin_ghz``, ``fmax_ghz`` and ``overlap_min_mhz`` and the band map at every corner, met:
       2.47 to 13.3 GHz at tt, 1.36 to 9.65 at ss_hot, 4.66 to 17.9 at ff_cold
   * - R14
     - The dco bench counted edges in a fixed window, so a band below 2.75 GHz stopped the bench at ss_hot.
     - serious
     - The bench times a fixed number of periods for every code.
     - dco bench at ss_hot, band 0 measured at 1.36 GHz
   * - R15
     - The 167 ps calibration conversion read 11 laps instead of about 37, because a stale lap parity was taken
       as the catch.
     - serious
     - A count of the slow edges that pass before the fast release, a stop on the (m + 1)-th catch, and a
       static, set-dominant stop latch that sets only while the count clock is low.
     - tdc bench calibration conversions of one DCO period (design runs of the mended third TDC): 43 laps against
       42.9 at 6 GHz and 43 against 43.2 at the start code at tt, 27 against 27.8 and 46 against 46.7 at ss_hot, 66
       against 66.5 (two slow edges before the fast release) and 40 against 40.1 at ff_cold; the product compares
       two lap codes in place of the slow-edge counter (failure notes, third TDC)
   * - R16
     - A 200 ps conversion with a collapsed step ended with done = 1, the parked count walked, and a captured
       bit sat at 0.16 V.
     - serious
     - Static counter bits, static regenerative capture flops, a sticky overflow.
     - tdc bench (design runs of the mended third TDC): captured outputs within 0.12 mV of a rail at every corner,
       and the collapsed-step conversion (1.01, 0.89 and 0.99 ps steps, 198 to 224 laps needed) ends with done = 0
       and the overflow bit set at every corner
   * - R17
     - S, K and the gain scaling were one-cycle chains of 439 gate levels, and the TDC inputs reached the code
       flops through 159 levels in half a period.
     - serious
     - One sequential arithmetic unit over several cycles, and the TDC inputs registered on the rising
       reference edge, with two cycles of loop latency in the model.
     - logic unit test ``tb_norm`` (exact results, at most 130 cycles a job); the model's filter matches CTRL's
       fine codes only with two cycles of latency; the flow's slack rows, +121.9 ps of setup at the slow corner
       (sign-off run of a1486ea)
   * - R18
     - The rail detector looked at the dithered fine code and flagged loss of lock 14 times in 600 cycles.
     - serious
     - The detector looks at the integrator, and only with no coarse code left.
     - logic unit test ``tb_modes``; logic bench, lock held at both ends of the fine range at every plant
       corner, which found a false loss of lock at the bottom end and now passes, and a target moved past
       either end flagged inside the far-error window at every plant corner (``beyond_*`` cases)
   * - R19
     - A write of N while locked went straight to the divider, and the loop never relocked.
     - serious
     - A new N sends the sequencer to band search with K recomputed.
     - logic unit tests ``tb_modes`` and ``tb_retune``; logic bench ``n_30_to_20_locked``
   * - R20
     - A TDC reporting done = 0 from reset raised no flag.
     - serious
     - Normalisation has a cycle limit and sets cal_fail.
     - logic unit test ``tb_fail`` and logic bench ``done_low_from_reset``
   * - R21
     - The tdc bench took 15 CPU minutes at tt.
     - minor
     - At most 5 CPU minutes a corner.
     - CPU time printed by the tdc bench at every corner: 18.3, 19.2 and 19.3 CPU minutes at tt, ss_hot and
       ff_cold in design runs after the bench's high times were cut to the expected conversion, so the 5-minute
       budget is missed (listed miss, pending)
   * - R22
     - The whole transistor loop at tt took 66 CPU minutes and a 7-minute pre-run.
     - serious
     - At most 190 ns simulated at tt, pre-runs included, and the two-run method at ss_hot and ff_cold.
     - loop bench: no pre-run (the reference edge is placed at a pause inside the one run), about 182 ns simulated
       for 42 cycles at tt; its CPU time is recorded in the README, and it exceeds 50 minutes (pending)
   * - R23
     - A spur fit over an odd number of reference periods picks up a half-rate tone, a 6-code Vernier fit reads
       3% high, and ``lock_cycle`` accepted a NaN limit.
     - minor
     - An even number of reference periods, at least 15 codes a side, NaN refused.
     - measurement unit tests of the spur fit (even number of periods, half-rate tone fitted apart), the
       Vernier fit over at least 15 codes a side, and ``lock_cycle`` (NaN or infinite limit and N refused)
   * - R24
     - Four wrong variants of the logic passed its unit tests.
     - minor
     - Unit checks of the gear values and every detector.
     - logic unit tests, which catch each of 11 variants planted in copies of the logic, the review's four among
       them; the logic bench catches three of the four (the doubled acquisition integral gain passes it)

Findings on the changed plan
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R25
     - At the start code at ss_hot a calibration conversion lasts 7.8 ns and the next q1 comes up to 8.6 ns
       later, so a fixed 4-cycle window failed calibration at every N.
     - serious
     - Each calibration window ends on done, with a limit of 8 reference cycles.
     - logic bench cold starts with the ss_hot plant (start code near 3.5 GHz), locked in 3.8 to 4.2 us; tdc
       bench calibration conversion at the ss_hot start-code period, 46 laps against 46.7 (design run of the
       mended third TDC)
   * - R26
     - A trim chosen for the S nearest nominal raised T1/delta to 39 at ss_hot, so errors above 43 ps read
       done = 0.
     - serious
     - The trim is chosen for T1/delta, designed near 24.
     - tdc bench ``t1_over_step`` 23.9, 22.8 and 26.0 at tt, ss_hot and ff_cold at trim 4 (design runs of the
       mended third TDC); logic bench and model bench cold starts choose the trim by bisection
   * - R27
     - Eight trim codes of 16 conversions made cold start 5.2 to 7.1 us.
     - serious
     - The trim is bisected over 3 codes with 4 conversions each.
     - logic bench cold starts (3.8 to 4.2 us at every plant corner and N); model bench ``cold_start_us``
       (4.28 us at tt and 4.17 us at ff_cold, design runs of the mended third TDC)
   * - R28
     - At ff_cold T1 is inside the 60 ps range, and the edge counter and the SAFF could judge a slow edge at
       the fast release differently.
     - serious
     - The SAFF's decision at the fast release sets the last count of m.
     - tdc bench conversions at T1 - delta/2 and T1 + delta/2 (design runs of the mended third TDC): 23 and 24
       laps against 23.4 and 24.4 at tt, 22 and 23 against 22.3 and 23.3 at ss_hot, 26 and 26 against 25.5 and 26.5
       at ff_cold; the arbiter alone judges a slow edge near a decision (failure notes, third TDC)
   * - R29
     - The 190 ns loop deck left no room for pre-runs, and its cost was measured with about 600 devices.
     - minor
     - At most 50 CPU minutes for the loop bench at tt with its block runs and pre-runs, the rate measured again.
     - the loop bench prints its rate (``whole_cpu_s_per_ns``): 17.6 CPU s a simulated ns with the first-cut TDC
       (616 devices) and 25 to 30 with the second (935); with the mended third TDC (834 devices) 18.4 CPU s a ns
       and 3,497 CPU s for the bench at tt in a design run on a loaded machine, so the 50-minute budget is missed
       (pending)
   * - R30
     - The first TDC read one lap from 0 to about +-10 ps, so its +-1 bins were about twice the step and the
       loop parked 10 to 14 ps from zero.
     - serious
     - Release delays of both rings matched for both input orders.
     - tdc bench transfer curve in quarter steps (design runs of the mended third TDC): the -1 and +1 bins are
       1.5 steps wide at tt, 1.5 and 1.75 at ss_hot and 1.25 and 1.5 at ff_cold, so the largest bin error is 0.5
       step at tt and ff_cold and 0.75 at ss_hot against 0.5 (listed miss, pending); the release gates were matched
       in both orders and the rings decoupled from the arbiter, and five sizing attempts on the release gates are
       in the failure notes (third TDC)


Findings on the kit's devices and the calibrated loop
-----------------------------------------------------

A review of the calibrated loop against the specification and the kit found R31 to R50, and a second reading of
the changed plan added R51 to R55. R56 came from loop runs from other start errors. The blocks were redrawn on
the kit's devices for R31 to R33, so every figure below is from the redrawn blocks unless it says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R31
     - No device carries junction areas, so every drain simulates with no junction capacitance. A rough
       estimate took the DCO's top at ss_hot from 9.65 to 6.72 GHz and stopped the divider at ff_cold.
     - serious
     - Junction area and perimeter on every device from its fins and fingers by one rule (datasheet, Devices),
       and every block re-centred with them.
     - ``tests/test_circuits.py`` (every device's four values equal the rule's, every inner net carries its
       0.15 fF); dco, tdc, tdc_seeds and loop benches at every corner in the sign-off run of 8a6ad33, and the div,
       retime, fcnt and buffers benches at every corner and both crossings (design runs)
   * - R32
     - 70 devices are drawn at lengths the kit cannot draw, and the Vernier step comes from a 1.65 nm length
       difference.
     - serious
     - Every gate at 20 nm, longer devices as stacks. The DCO ring is a two-high stack, and the Vernier step
       comes from the fast ring's two-finger devices, whose shared drain carries less junction than the slow
       ring's single fins.
     - ``tests/test_circuits.py``; tdc bench step and T1 over the step at every corner (sign-off run of 8a6ad33)
   * - R33
     - The coincidence detector is a NAND arbiter, where the specification names a sense-amplifier flip-flop.
     - serious
     - A flip-flop was drawn and tried in seven forms. The one that passed the rows read 2 laps for every
       error within about 16 ps of zero, because its sense stage decides 16 to 32 ps after its clock and
       misses the catch at the second decision, so the product keeps the NAND arbiter for now.
     - not met, pending (``case_tdc_saff``); failure notes, drawable TDC
   * - R34
     - The DCO noise estimate is at or past the thermal limit of an inverter ring.
     - serious
     - A second estimate from a transient with seeded noise sources sized from ``.noise`` on every device,
       and the figure of merit at every corner. The two agree at tt (A_th 4.05e-17 s ± 0.32e-17 against
       3.78e-17 s), so the impulse-sensitivity figure is kept. Both rest on the kit's default device noise.
     - ``make dco_noise_check`` (design run); model bench ``dco_fom_db``: -164.8, -164.0 and -165.2 dB at tt,
       ss_hot and ff_cold (sign-off run of 018bb7b on 2 cores); datasheet, DCO noise
   * - R35
     - The bang-bang TDC's gain follows the jitter, and with four times the DCO noise the least bandwidth is
       1.82 MHz.
     - serious
     - Gains or a calibration in lock that hold the bandwidth over the noise range (see R51).
     - project rows ``bandwidth_low_noise``, ``bandwidth_high_noise`` and ``phase_margin_noise`` over 1 to
       10.7 times the estimate: 3.85 to 4.47, 4.04 to 4.46 and 3.61 to 4.47 MHz, at least 63.1, 63.4 and 62.6
       degrees at tt, ss_hot and ff_cold with the gain calibration running (model bench, sign-off run of 018bb7b on 2 cores)
   * - R36
     - The bandwidth is read from an operating-point approximation about 13% above the jitter transfer's
       -3 dB point.
     - minor
     - The -3 dB point of the jitter transfer.
     - model bench, TDC gain fitted to tones on the cycle-level loop about its -3 dB point;
       ``tests/test_model_transfer.py`` against a direct sweep
   * - R37
     - At ff_cold the TDC inside the loop read about 7.5 ps above the true error, and the model missed the
       settling run by 26.5%.
     - serious
     - Traced to the bench. The settling run fed q1 and q2 through 1 kOhm from a behavioural source with a slow
       edge, which set the TDC's start latch late. It now drives the transistor RETIME from a behavioural ck
       with a 7 ps edge, and the codes match the tdc bench's within half a step (short ff_cold deck, design
       run). The loop bench now measures the TDC's transfer and offset with the loop's REFBUF and RETIME edges
       at its own step and supply, and the model takes them.
     - loop bench ``tdc_offset_ps`` and ``agreement_pct``: -2.03, -1.30 and -0.68 ps, and 27.5%, 10.3% and
       0.2% at tt, ss_hot and ff_cold (design runs); with the DCO's start frequency taken from the first
       cycles, model_agreement is met: 9.1%, 12.6% and 4.9% with offsets of -2.03, -1.30 and -0.62 ps (loop
       bench, sign-off run of 018bb7b on 2 cores)
   * - R38
     - The agreement is taken about zero, so a loop that parks at an offset crosses late or never.
     - minor
     - Settling about the settled value, with the rms difference of the trajectories over 15 cycles.
     - loop bench ``quarter_cycles`` about the mean of the last 8 cycles and ``trajectory_rms_ps``: 2.23, 1.69
       and 0.47 ps at tt, ss_hot and ff_cold (sign-off run of 018bb7b on 2 cores)
   * - R39
     - A TDC that reports done = 0 from a preset start cycles fine lock and band search forever.
     - serious
     - A fine-lock timeout with no finished conversion in its window ends in failure with ``cal_fail`` set.
     - ``tb_fail`` (``done_low_cal_fail``, ``done_low_preset_cal_fail``); logic bench ``done_low_from_reset`` and
       ``done_low_from_reset_preset`` (cal_fail 2.06 µs after enable from a preset start, design run)
   * - R40
     - A lock threshold of 4 laps and a start that does not reload the integrator pass every test, and the
       reset test checks one edge after reset.
     - serious
     - Unit checks of both, the logic bench from preset starts, and the reset test at once at every address.
     - ``tb_start`` (``no_lock_at_3_laps``, ``lock_at_2_laps``), ``tb_modes`` (``start_reloads_integrator``);
       the logic bench runs its start-dependent cases from cold and from preset starts (66 cases); the reset
       test checks every output and reads all 16 addresses 50 ps after reset is asserted, with every wait
       bounded. A lock threshold of 3 laps, a start without reload and ``fcnt_clr`` without reset were each
       planted in a copy and caught (design runs)
   * - R41
     - The slow-corner path to ``fine`` has about 90 ps left after a 5% derate and no wires.
     - serious
     - Register the gear select and the geared gains a cycle ahead.
     - gear select and geared gains registered from the next state (``ctrl_pi``), with the loop's latency held
       by ``tb_modes`` and ``tests/test_model_rtl.py``; the flow's setup slack rows, +121.9 ps at the slow corner and
       +1,058.2 ps at the fast (sign-off run of a1486ea, routed and extracted)
   * - R42
     - The overflow case collapses the step with a fixed 0.13 fF, which left 113 laps at one crossing.
     - serious
     - The bench sizes the collapse from a trial step run with it, aiming for 200 laps, and corrects the load
       from a second run at the sized load, because one trial left 146.8 laps at SS, 125 C with passives at 0.8.
       It needs at least 160.
     - tdc bench ``overflow_*`` at every corner (sign-off run of 9285dba) and at the four crossings of
       ``make crossings`` (crossing run of 9285dba)
   * - R43
     - The lap counter's hold nodes float while the clock parks, and ``enable_b`` has pull-ups only.
     - serious
     - A clocked keeper on each bit's output and a weak keeper on its hold node, clocked feedback in the
       output holds, and a static NAND for ``enable_b``.
     - tdc bench ``held_read_laps`` and ``held_read_done``, read 4 ns after done whenever the header's temperature is above 85 C
       (ss_hot in the sign-off run of 8a6ad33, and FF, 0.665 V, 125 C in a design run)
   * - R44
     - The dco bench counted while the open cells' inner nets were still settling, 0.24 to 0.49% fast at
       ss_hot.
     - serious
     - Two short runs find where each cell's inner net must start to run at its bias from the first cycle,
       and a 5 ns run checks the count.
     - dco bench ``settle_ppm`` at every corner (sign-off run of 8a6ad33)
   * - R45
     - At SS, 0.665 V, -40 C the fine range was 1.33 coarse steps against 1.45.
     - serious
     - The fine bank of slvt varactors of 2 fins a fine LSB, and the coarse bank re-weighted.
     - ``make dco_bands`` and ``make crossings`` (dco bench ``--bands`` at SS, 0.665 V, -40 C and the three
       other crossings, crossing run of 9285dba); the figures are in the crossing report
   * - R46
     - Supply pushing of about 16 GHz/V is never measured.
     - serious
     - The dco bench prints pushing at the 6 GHz code.
     - dco bench ``pushing_mhz_per_mv`` at every corner (sign-off run of 8a6ad33)
   * - R47
     - The mismatch step spreads to 1.17 ps rms, and untrimmed 60 ps would take 3.4 ns at ff_cold.
     - serious
     - The tdc_seeds bench runs the trim bisection on the seeds with the least and the largest step.
     - tdc_seeds rows ``tdc_seeds_trim_ratio_low`` and ``tdc_seeds_trim_ratio_high`` at every corner. The step
       spreads by 0.78 ps rms at tt, and bisected as CTRL reads, rounded either way, the trimmed values lie
       within 20.5 to 24.5 (sign-off run of d54b4ab); the wire load doubled was last run on the former trim
   * - R48
     - The sign-off took 303 CPU minutes, which replays to 176 minutes on 2 cores.
     - serious
     - At most 180 CPU minutes and 100 minutes on 2 cores, design checks moved to make targets.
     - the tdc bench's transfer near zero moved to ``make tdc_transfer`` and the dco bench's band map and
       temperature sweep to ``make dco_bands``; the sign-off run of 018bb7b on 2 cores (``taskset -c 0,1 bash .ci/run``) took 57 minutes
       48 seconds and 104 CPU minutes, and the sign-off run of 5983fba on 5 cores took 32 minutes 39 seconds and
       98 CPU minutes, before the flow and the faults. With them the sign-off run of a1486ea on 8 cores took 50
       minutes 34 seconds and 239 CPU minutes, 102 of them the flow and its fault, so ``budget_signoff`` and
       ``budget_flow`` stay pending
   * - R49
     - The loop's maximum step was said to be bound by a transistor wired as a capacitor.
     - minor
     - A small deck of the DCO with its loads found that nodes with no charge of their own, switched within one
       or two steps by the ck edge, stop it. With junctions and wire loads on every node the same deck runs at
       3.3 ps. A short deck of REFBUF, RETIME and the TDC at ff_cold read the same codes from -6 to +6 steps
       at 3.3 and 1.5 ps, and the ff_cold settling deck cost least at 2.5 ps, so the bench takes the largest
       step that gives the fast ring 28 points a lap and at which every block run completes.
     - loop bench ``max_step_ps``: 2.5 ps at tt, 3.3 ps at ss_hot and 2.0 ps at ff_cold with the TDC's repeated
       ring devices (sign-off run of 5983fba); failure notes
   * - R50
     - ``vernier_step`` accepts a short span and reads 10.32 ps for a 10 ps step.
     - minor
     - Refuse fewer than 15 codes a side in the function.
     - ``tests/test_measure_tdc.py`` (a 4.5 ps and a 10 ps step over +-60 ps and a sweep of one sign are
       refused, and a 10 ps step over +-160 ps reads within 3%); the tdc bench also fails a fit of fewer than
       15 codes a side
   * - R51
     - No fixed gain holds the bandwidth over the noise.
     - serious
     - A subtractive dither of the TDC's input, or a gain calibration in lock from the signs.
     - gain calibration in lock (``ctrl_gaincal``), ``tb_gaincal``, ``tests/test_model_gaincal_rtl.py`` and the
       model bench rows as for R35 over 1 to 10.7 times the estimate, the range that the second noise estimate
       sets; with fixed gains the least bandwidth there was 1.17 to 1.32 MHz (replayed, failure notes)
   * - R52
     - The supplies start unloaded and drift through the lock window, while the dco bench counts a few ns
       after enable.
     - serious
     - Every deck of the dco and loop benches starts its decoupling nodes at the loaded voltage from currents
       measured in the same bench, and the loop's DCO runs from the start of the deck.
     - dco bench ``supply_start_error_mv``; loop bench ``dco_supply_drift_mv`` and ``vdd_supply_drift_mv`` (sign-off run of 8a6ad33)
   * - R53
     - CTRL never sees T1/Δ.
     - serious
     - A TDC input ``first`` that, in calibration, stops on the first catch.
     - tdc bench ``first_two_edges_laps`` against its expected value at every corner (sign-off run of 8a6ad33);
       CTRL's ``tdc_first`` output drives it, and the trim bisection steers on full less first-catch laps
       (``tb_cold``: T1/Δ within 20 to 27 at the chosen trim; logic bench ``t1_over_step_18`` and
       ``t1_over_step_30``)
   * - R54
     - The failure test on S leaves a working TDC 6 to 8% from failure.
     - serious
     - ``cal_fail`` on T1/Δ outside 20 to 27, overflow or no conversion, with S bounded by what that allows.
     - ``tb_fail`` (``ratio_30_cal_fail``, ``ratio_18_cal_fail``); logic bench ``ss_hot:s_low_t1_155ps`` (S 622)
       and ``ff_cold:s_high_t1_53ps`` (S 1816), both locking within the bounds of 470 to 2350
   * - R55
     - The budget lines summed to 165 CPU minutes before the faults, and the tt deck alone was 44 to 54.
     - serious
     - Loop 40 at tt and 20 at ss_hot and ff_cold, tdc and tdc_seeds 4, dco 2 CPU minutes a corner.
     - each bench prints its CPU time (README, run time): in the sign-off run of 5983fba on 5 cores of a fully
       loaded machine the loop took 972, 953 and 1,595 s, the model 258, 254 and 255 s, tdc 3.2 to 3.8 and
       tdc_seeds 2.0 to 2.9 minutes and dco 110 to 116 s; the loop at ff_cold is over and pending
       (``case_loop_bench_cpu``)
   * - R56
     - From +45.9 ps the tt deck locked only at cycle 31, and at ff_cold a 20 ps start took 25 cycles.
     - serious
     - Place the filter's zero or hold the acquisition gear until the error is inside 2 steps. Holding the gear
       changed nothing, because these starts lock inside it; the gear's integral factor was raised from 8 to 12
       and its proportional factor from 4 to 5, which moves the zero up (failure notes).
     - project row ``lock_cycles_worst``: 33, 29 and 34 cycles at tt, ss_hot and ff_cold over starts within
       60 ps and 2 MHz at every N (model bench, sign-off run of 018bb7b on 2 cores); ``tests/test_model_rtl.py`` holds the model's gear to
       CTRL's

Findings on the drawable blocks
-------------------------------

A review of the blocks on drawable devices read and ran the TDC, the DCO and the plain blocks, the logic and the
model on 4ceb04b, and found R57 to R70. A fresh reading of the changed plan against the specification added R71 to
R75, a run of CTRL through the stock flow gave R76, a crossing run of the TDC and FCNT with the wire load doubled
gave R77 to R79, loop runs from small start errors gave R80, a normalisation run at the start code gave N1, a trim table at ff_cold gave N2 and a power-up run of DIV at FF, 0.735 V, 125 °C gave N3. Most fixes belong to the TDC with the SAFF, the
flicker estimate and the DCO's supply, which are not built yet. Each such row names the part that will cover it,
and the parts that are rows or cells of the specification stand on the pending list of the sign-off
configuration.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R57
     - The slow ring is released 2.4 to 4.5 ps after the fast ring at tt through unlike gates, and the sign is
       applied after the count, so every error below about 8 ps reads ±1 and the ±1 bins are 2.25 to 2.75 steps
       wide.
     - serious
     - Both rings released through identical gates that the arbiter steers, with equal delays from each start
       latch.
     - not built yet; the tdc bench's release offset and bin widths at every corner will cover it, and
       ``case_tdc_bins_near_zero`` stands pending
   * - R58
     - The flip-flop that was tried for the coincidence held its first decision, and its stop missed that
       decision, so every error within ±16 ps read 2 laps.
     - serious
     - A SAFF clocked by the fast tap samples the slow ring, its decision registered on the next fast tap with
       the lap counter preset for the lap of latency, sized for an offset of at most 1 ps.
     - not built yet; tdc and tdc_seeds benches with the SAFF, and ``case_tdc_saff`` stands pending
   * - R59
     - The flicker noise comes from BSIM-CMG's default noise parameters, one to three orders below published
       FinFET figures. With a 10 MHz 1/f³ corner the jitter row's method with fixed gains gives 8.71 ps at
       ss_hot.
     - serious
     - A cited project estimate of FinFET flicker noise in a noise include of the project's own, the 1/f³
       corner printed and the jitter row computed on the calibrated loop.
     - not built yet; the model bench's jitter row with the project's flicker estimate
   * - R60
     - The DCO pushes 15.7 MHz/mV on a bare ``vdd_dco`` pin, so 1 mV of ripple at 250 MHz gives a −30.1 dBc
       spur and a 0.5 mV step trips loss of lock.
     - serious
     - The datasheet gives the ripple, step and noise allowed on ``vdd_dco``, and the loop bench runs a small
       supply step in lock.
     - not built yet; the datasheet's supply table and a supply-step case of the loop bench
   * - R61
     - The T1/Δ failure test lets 27.75 and 27.87 through, because the reading is the floor or the ceiling of the
       ratio.
     - serious
     - Readings accepted only within a narrower window, or the bound shown by conversions at every corner.
     - not built yet; logic cases at T1/Δ of 27.9 and 19.4
   * - R62
     - The agreement takes its settled value from a run that has not settled, and neither the model's latency
       nor its integral gain moves it enough to fail.
     - serious
     - A settled value only from a run shown to have settled, and the larger of the settling-time and the
       trajectory differences.
     - not built yet; loop bench ``agreement_pct`` and unit tests of the settling measure
   * - R63
     - The lock sweep covers ±2 MHz of preset error where the tt deck's presets ran 4.0 MHz off, and ten starts
       within ±65 ps and ±4 MHz exceed 40 cycles at ff_cold.
     - serious
     - A gear held until the error is within ±2 steps, and a sweep over at least ±4 MHz and the count-error ends.
     - not built yet; model bench ``lock_cycles_worst`` over the wider set
   * - R64
     - The jitter row uses fixed gains and a TDC transfer with no offset.
     - minor
     - Jitter, bandwidth and lock rows on the calibrated loop with the measured offset.
     - not built yet; model bench
   * - R65
     - ``d_cosim`` in the loop deck has no ``delay``, so CTRL's outputs arrive 1.01 ns after ref↑.
     - minor
     - The delay set to the logic's clock-to-output from the flow, and the agreement run again.
     - not built yet; loop bench
   * - R66
     - The gear select is decoded in the half cycle, the registered sign drives 75 loads and the reset
       synchroniser drives 1158 pins through one inverter.
     - minor
     - Geared gains held in registers, and the flow buffers the reset tree and times recovery.
     - the flow's slack rows (``make flow``, the flow bench in the sign-off); the registered gains are not built yet
   * - R67
     - The junction rule takes 25 nm of unshared end diffusion where the kit draws 34 nm.
     - minor
     - 34 nm, and the datasheet says the junction capacitances are the model's defaults.
     - not built yet; ``tests/test_circuits.py``
   * - R68
     - The plan gave the supply filter a 50 ns time constant where 0.5 Ω with 100 pF is 50 ps.
     - minor
     - The documents give the right figure.
     - not built yet; dco and loop benches
   * - R69
     - Nets between blocks carry no wire load, the logic bench's plant figures are typed from an old run, and the
       power excludes CTRL.
     - minor
     - Wire load on every net between blocks, plant files from a committed generator, and CTRL's power from the
       flow.
     - not built yet; ``tests/test_circuits.py``, logic bench and flow
   * - R70
     - The gain calibration cannot see white noise in front of the TDC, so 1 ps of white reference jitter lowers
       the bandwidth to 2.60 MHz with the multiplier at 1.05.
     - minor
     - The bandwidth reported at 1 and 2 ps of white noise in front of the TDC.
     - not built yet; model bench
   * - R71
     - A gear that ends after a few cycles inside ±2 steps ends during a fast zero crossing, and 444 of 675
       starts then take more than 40 cycles.
     - serious
     - The gear ends after 16 cycles inside ±2 steps with the integrator nearly still, or at 64 cycles, and the
       model's sweep uses the logic's own rule.
     - not built yet; model bench ``lock_cycles_worst`` and a logic unit test of the exit rule
   * - R72
     - A registered SAFF adds a fast lap to every conversion, so at ss_hot a T1/Δ of 26 converts 60 ps after the
       capture edge.
     - serious
     - The accepted T1/Δ window and the trim aim follow from that conversion time, and the release and SAFF
       offsets are budgeted together within half a step.
     - not built yet; tdc bench conversion and offsets, tdc_seeds bin widths
   * - R73
     - Nothing shows that exactly one slow edge passes before the fast release at the start code at the
       crossings or on the seeds.
     - minor
     - The tdc bench prints m at the start code, and a logic case with m = 2 measures right or fails cleanly.
     - tdc bench figures ``start_edges_passed`` and ``other_edges_passed`` (1 at each corner and at the other
       end of its temperature range) and row ``tdc_normalisation``; logic bench case ``start_two_edges_passed``;
       ``make tdc_window`` at 1.95 and 2.9 T1. The seeds are not converted at the start code.
   * - R74
     - The ff_cold settling run needs 23.5 CPU minutes for 40 cycles against its 20.
     - serious
     - Find what sets the step while the rings idle, and budget each corner from its measured rate.
     - README run-time table; ``case_loop_bench_cpu`` stands pending
   * - R75
     - The ripple, step and noise that ``vdd_dco`` may carry are far below what an unregulated rail gives.
     - serious
     - The datasheet states the limits, and a regulated DCO supply is the first work after the specification.
     - not built yet; the datasheet's supply table
   * - R76
     - After global route the stock flow showed −34.4 ps of setup slack at the slow corner, but the finished
       run closed with positive slack and no violation.
     - withdrawn
     - None. The flow rows judge the finished run only.
     - flow bench rows ``flow_routing``, ``flow_setup_slow``, ``flow_hold_slow``, ``flow_setup_fast`` and
       ``flow_hold_fast``, read from the reports of the routed design
   * - R77
     - At SS, 0.665 V, −40 °C with the wire load doubled, bit 0 of the TDC's lap counter sets once and never
       toggles back, so every conversion reads a magnitude of 1. At FF, 0.735 V, −40 °C it drops counts.
     - serious
     - The counter's toggle and keepers sized with margin there, and the cold crossings with doubled wire join
       the crossing run.
     - not built yet; tdc bench at both cold crossings with 0.30 fF
   * - R78
     - At SS, 0.665 V with the wire load doubled, FCNT's bits q0 and q1 hold their low at 15 and 24% of the
       supply after the window closes.
     - serious
     - The ripple stage sized so that a held low stays below a tenth of the supply.
     - not built yet; fcnt bench at SS, 0.665 V, −40 and 125 °C with 0.30 fF
   * - R79
     - At FF, 0.665 V, 125 °C with the wire load doubled, FCNT's gated clock peaks at 0.58 V at 12 GHz and q0's
       high sags.
     - serious
     - The first ripple stage and the clock gate sized for full swing there.
     - not built yet; fcnt bench at FF, 0.665 V, 125 °C with 0.30 fF
   * - R80
     - At ff_cold from −10 ps the agreement is 20.4%, because the quarter-step band lies inside one TDC step.
     - minor
     - The agreement computed from a start near 3 steps as a make target, with a band never narrower than a
       step.
     - not built yet; a make target of the loop bench at a small start error
   * - N1
     - A first catch at the start code stopped after one lap at ss_hot, so T1/Δ read 40 against 22.4.
     - serious
     - First-catch code cleared one state ahead, its stop window closed from the fast5 tap (failure notes).
     - tdc bench row ``tdc_normalisation``; logic bench cases ``start_1p64_t1``, ``start_1p78_t1``
   * - N2
     - At ff_cold trim codes 3 and 4 gave T1/Δ of 33.5 and 19.4: cal_fail.
     - serious
     - Each trim bit spread evenly over three nodes, 0.8% of T1 a code.
     - rows ``tdc_trim_ratio_low``, ``tdc_trim_ratio_high`` and their tdc_seeds pair; logic bench cold starts
   * - N3
     - At FF, 0.735 V, 125 °C after power-up DIV counted 22, 24, 22 for N = 24: TSPC nodes shared charge.
     - serious
     - Clocked nmos next to q; code device next to x in each series pair.
     - row ``div_power_up_fast_hot``; ``make div_conditions``
