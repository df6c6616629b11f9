CTRL control logic
==================

CTRL is synthesisable SystemVerilog on one clock, ``clk``, which is the buffered reference ``ref``. It starts
the DCO, normalises the TDC step to the DCO period, searches the coarse bands, measures the fine gain and the
coarse step, and then runs the PI filter, drift tracking and the lock detectors. The asynchronous active-low
reset ``rst_n`` is released through a two-flop synchroniser, so ``rst_n`` must be held low over at least two
rising edges of ``clk``. Every output is a flop output except ``prdata``, which is decoded from ``paddr``.

The top module is ``ctrl`` in ``rtl/ctrl.sv``. The submodules are the register block (``ctrl_regs``), the
sequencer with its counters and detectors (``ctrl_seq``), the normalisation jobs (``ctrl_norm``) with the shared
sequential multiplier and divider (``ctrl_arith``), the TDC error (``ctrl_tdc_error``), the PI filter
(``ctrl_pi``), the sigma-delta modulator (``ctrl_sdm``) and the reset synchroniser (``ctrl_reset_sync``).

Ports
-----

========================================= ===== ======== ====================================================
port                                      dir   width    meaning
========================================= ===== ======== ====================================================
clk, rst_n                                in    1        reference clock, asynchronous reset
psel, penable, pwrite, paddr, pwdata      in    1,1,1,   register bus, written when ``psel``, ``penable``
                                                4,16     and ``pwrite`` are high at a rising edge
prdata                                    out   16       read data, combinational from ``paddr``
tdc_laps, tdc_sign, tdc_done              in    7,1,1    TDC result, launched on the falling edge of ``clk``
                                                           and registered at the next rising edge
fcnt                                      in    11       FCNT count, read one cycle after the window closes
dco_en, coarse, fine                      out   1,7,8    DCO controls
n                                         out   5        divide ratio, equal to DIVN
tdc_cal, tdc_first, tdc_clr, tdc_trim     out   1,1,1,3  TDC calibration mode, first-catch mode, re-arm and
                                                           trim
fcnt_en, fcnt_clr                         out   1,1      counter window and clear
lock, cal_fail                            out   1,1      status
========================================= ===== ======== ====================================================

Parameters
----------

The power-on value of every writable register field is a parameter, so the SoC sets its boot configuration at
elaboration and the loop bench starts from preset codes without bus cycles. The power-on gains are worked out at
elaboration from INIT_N, INIT_S, INIT_KF, INIT_GAIN_P and INIT_GAIN_I with the formula below, so a preset start
needs no arithmetic after reset.

============= ======= ==================================================================================
parameter     default meaning
============= ======= ==================================================================================
INIT_ENABLE   1       CTRL.enable
INIT_HOLD     0       CTRL.hold
INIT_PRESET   1       CTRL.preset
INIT_N        24      DIVN
INIT_GAIN_P   141     GAIN_P
INIT_FINE     128     PRESET fine code
INIT_COARSE   64      PRESET coarse code (7 bits)
INIT_TRIM     4       TRIM
INIT_S        890     NORM_S
INIT_KF       1500    NORM_KF in kHz per fine LSB
INIT_R        160     NORM_R in fine LSBs
INIT_GAIN_I   47      GAIN_I
INIT_ACQ      64      ACQ
START_COARSE  98      coarse code of the DCO start, about 6.9 GHz at tt with fine 128
TRIM_RATIO    20      T1/Δ above which a trial of the trim bisection keeps its bit (raises the step)
============= ======= ==================================================================================

The start code must run the DCO between 1 and 2.9 slow-ring periods T1 at every corner, so that at least one
slow edge passes before the fast ring starts in calibration and the full conversion stays inside the TDC's range
(see normalisation). At code 98 T_dco/T1 is 1.64 at tt, 1.80 at ss_hot, 1.47 at ff_cold, 1.83 at SS,
0.665 V, −40 °C and 1.48 at FF, 0.735 V, 125 °C (tdc bench, which measures the DCO at the start code with its
loads), and the start runs at 10.6 GHz at ff_cold, inside the 12 GHz to which DIV, RETIME and FCNT are checked
there.

Registers
---------

Every register is 16 bits wide. Unused bits and unused addresses read as 0.

======= ======= ========== ====== ==========================================================================
address name    bits       access meaning
======= ======= ========== ====== ==========================================================================
0x0     CTRL    [0]        rw     enable
                [1]        rw     hold
                [2]        rw     relock, reads 1 for the cycle after the write and is then cleared
                [3]        rw     preset, start in fine lock from the PRESET codes and the stored S and K_f
0x1     DIVN    [4:0]      rw     N, 20 to 30. Another value is refused, N is kept and ERR set
0x2     GAIN_P  [15:0]     rw     proportional gain G_P in units of 2^-12 (141 is 0.034)
0x3     PRESET  [7:0]      rw     fine start code of a preset start
                [14:8]     rw     coarse start code of a preset start
0x4     TRIM    [2:0]      rw     TDC trim, written by calibration with the chosen code (reset INIT_TRIM)
0x5     STATUS  [0]        r      lock
                [1]        r/w1c  loss of lock, sticky
                [2]        r      cal_fail
                [3]        r/w1c  ERR, sticky
                [7:4]      r      sequencer state
                [8]        r      range, N times the reference lies beyond the DCO (state RANGE)
0x6     CODE    [7:0]      r      present fine code
                [14:8]     r      present coarse code
0x7     NORM_S  [15:0]     rw     S, laps in one reference period, written by calibration
0x8     NORM_KF [15:0]     rw     K_f in kHz per fine LSB, written by the gain counts
0x9     NORM_R  [15:0]     rw     coarse step R in fine LSBs, written by the gain counts and drift tracking
0xA     GAIN_I  [15:0]     rw     integral gain G_I in units of 2^-16 (47 is 0.00072)
0xB     ACQ     [7:0]      rw     acquisition gear length in finished conversions
======= ======= ========== ====== ==========================================================================

A sticky flag is cleared by writing 1 to its bit, and a new event in the same cycle wins over the clear. A
result of calibration wins over a bus write of the same register in the same cycle.

The outputs have reset values of their own. ``coarse`` resets to START_COARSE and ``fine`` to 128, and both
follow PRESET from the first cycle in IDLE. ``tdc_trim`` resets to 0 and follows TRIM from the cycle after
reset is released, so it differs from the TRIM register for that cycle. ``fcnt_clr`` resets high and every
other output low.

Sequencer
---------

===== ======= ==========================================================================================
code  state   behaviour
===== ======= ==========================================================================================
0     IDLE    ``dco_en`` low, codes follow PRESET
1     START   ``dco_en`` high, waits 8 cycles at START_COARSE and fine 128, or for a preset start 4 cycles
              at the PRESET codes and until the gains are ready
2     CAL     TDC normalisation in calibration mode: trim bisection, then S
3     BAND    binary search of the coarse code at fine 128
4     GAIN    counts for K_f and R of the chosen band
5     FINE    PI filter, drift tracking and lock detectors, from fine lock through lock
6     HOLD    both codes and the integrator frozen, detectors off
7     FAIL    calibration failed, or fine lock timed out with no finished conversion, ``cal_fail``
              high, DCO at the start code
8     RANGE   N times the reference lies beyond the DCO, STATUS range high, ``lock`` low, DCO parked at
              the end band and end fine code that it could not pass
===== ======= ==========================================================================================

A cold start (preset 0) runs START, CAL, BAND, GAIN and FINE. A preset start (preset 1) goes from START to
FINE, at the PRESET codes with the integrator at the PRESET fine code and the gains of the stored S and K_f.
After reset the sequencer leaves IDLE on the first cycle, so ``dco_en`` rises at the third rising edge after
``rst_n`` is released. A preset start enters FINE 4 cycles later and the first code update comes at the fifth
rising edge after ``dco_en``.

A cold start on the testbench plant (``tests/rtl/plant.sv``, a model and not a circuit) takes the reference
cycles below, counted from the release of ``rst_n``. The fine lock spread comes from the phase of the divider
when FINE is entered.

=================== ===================== ===========================================================
phase               cycles                note
=================== ===================== ===========================================================
reset release       3                     synchroniser and IDLE
START               8
CAL                 186 to 238            32 windows of 3 to 6 cycles and the S job, longer when the
                                          DCO is slow at the start code
BAND                126                   7 windows of 18 cycles
GAIN                550                   4 windows of 130 cycles and the R job
FINE to lock        52 to 204             over N = 20 to 30, 19 divider phases and four plant speeds
total               947 to 1133
=================== ===================== ===========================================================

Counting windows
~~~~~~~~~~~~~~~~

CAL, BAND and GAIN measure in windows of three phases. In the arm cycle ``fcnt_clr`` is high and, in CAL,
``tdc_clr`` re-arms the TDC. Codes change at the start of the arm cycle, so the DCO has one reference period to
settle. ``fcnt_en`` is then high for the window, and in the read cycle after it both ``fcnt_en`` and
``fcnt_clr`` are low and the count is taken at the end of that cycle. FCNT counts down from zero, so a window of
k DCO cycles reads (2048 - k) mod 2048 and CTRL takes the count as the 11-bit negation of ``fcnt``. Outside
these windows ``fcnt_clr`` is held high, because the idle counter's nodes are otherwise held only by charge.

Normalisation
~~~~~~~~~~~~~

In CAL ``tdc_cal`` is high. Each window ends at the first cycle that sees ``tdc_done`` high, with a limit of 8
cycles. A window that reaches 8 cycles without done, which includes an overflowed lap counter and a TDC that
reports done = 0 from reset, ends calibration in FAIL.

T1/Δ is read through the TDC's first-catch mode. A conversion of one DCO period with ``tdc_first`` low stops
on the catch of the slow edge that started with it, after T_dco/Δ laps, and with ``tdc_first`` high it stops on
the catch of the next slow edge, after (T_dco − T1)/Δ laps, so the difference is T1/Δ whenever one to three slow
edges pass before the fast release. ``tdc_first`` is set in the arm cycle with ``tdc_clr`` and held for the
window. Below T1 the first catch reads one lap, and an interval that lets four slow edges pass before the first
count reads done low, so the start code must keep T_dco between T1 and 2.9 T1, the longest interval that the
TDC's window check converts (datasheet, TDC).

The trim is bisected over three codes, starting at code 4. A larger trim gives a larger step and a smaller
T1/Δ. Each trial makes two full and two first-catch conversions, in turn, and keeps its bit when the full laps
less the first-catch laps exceed 2 TRIM_RATIO. The bisection therefore keeps the largest code whose reading of
T1/Δ is above TRIM_RATIO. The reading is whole laps, T1/Δ rounded up or down by the fractional parts of the two
conversions, so a code whose T1/Δ lies between 20 and 21 may be kept or not. The TDC's trim codes are evenly
spaced, each adding 0.8% of T1 to the step at ff_cold, 0.7% at tt and 0.5% at ss_hot, so the code below one that
reads 21 or less has T1/Δ of at most about 25. The tdc bench prints T1 and the step at every code and the codes
that the bisection chooses for readings rounded either way, at each corner and at the other end of its
temperature range, and the tdc_seeds bench bisects the mismatch seeds with the least and the largest step the
same way; the rows tdc_trim_ratio_low and tdc_trim_ratio_high and their tdc_seeds counterparts hold the chosen T1/Δ
within 20 to 27. The design runs of commit 25c80e9 chose T1/Δ of 20.7 or 24.6 at ff_cold, 22.5 at tt and 21.1 at
ss_hot, and 20.5 to 24.5 on those seeds. The chosen code is written to TRIM, and
4 first-catch and then 16 full conversions follow at that code. Over the 16 full windows the logic sums the laps
L, the DCO cycles C counted by FCNT and the window lengths W in reference cycles. The mean of laps − 1/2 is
T_dco/Δ and C/W is f_dco/f_ref, so

.. math::

   S = \left\lfloor \frac{(L - 8)\,C}{16\,W} \right\rfloor

which is saturated at 4095. With F the sum of the 4 first-catch laps, L − 4F is 16 T1/Δ. Calibration ends in
FAIL when L − 4F lies outside 320 to 432 (T1/Δ outside 20 to 27) or S outside 470 to 2350, and otherwise goes to
BAND. The bounds on S are what T1/Δ of 20 to 27 allows with T1 of 46 to 170 ps.

Band search and gain counts
~~~~~~~~~~~~~~~~~~~~~~~~~~~

BAND is a 7-step binary search of the coarse code with fine at 128 and windows of M = 16 cycles. A count at or
above 16 N clears the trial bit. The band whose count lay nearest 16 N among the codes tried is kept, which
includes both neighbours of the crossing.

GAIN then counts four windows of M = 128 cycles each: the chosen band at fine 32 and 224, and the bands below and
above at fine 128 (the band itself stands in for a missing neighbour at code 0 or 127). The 11-bit counter may
wrap, and differences are taken modulo 2048. With ΔC_f the count at 224 less the count at 32, and ΔC_b the
count of the upper band less the lower,

.. math::

   K_f = \left\lfloor \frac{15625\,\Delta C_f}{1536} \right\rfloor\ \mathrm{kHz}, \qquad
   R = \left\lfloor \frac{192\,\Delta C_b}{s\,\Delta C_f} \right\rfloor

where s is the number of bands between the two counts (2, or 1 at either end), and R is saturated at 511. The
fine code that fine lock starts from lies on the line through the two fine counts at the count 128 N, limited
to 0 to 255. FINE is entered once the gains of the new K_f are ready, unless that line crosses 128 N more than
16 LSBs past fine 255 of band 127 or past fine 0 of band 0, in which case the sequencer goes to RANGE. The
search never measures band 0, so a target below it ends the search in band 1, where the crossing must lie R + 16
LSBs below fine 0.

Fine lock, tracking and lock
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

FINE starts in the acquisition gear, which lasts for ACQ finished conversions. An unfinished conversion is
always filtered at the tracking gains and does not count down the gear, because the kick of a saturated error at
the gear's gain crosses the whole ±70 ps conversion range within the two cycles of latency (see the loop filter).

Lock is declared after 32 consecutive cycles with a finished conversion of 2 laps or less, so the 32nd such
conversion declares it 33 cycles after the TDC first reads it. Fine lock that has not declared lock within 512
cycles goes to BAND, or to RANGE as described below. A timeout with no finished conversion in its 512 cycles
goes to FAIL with ``cal_fail`` set, because a TDC that never reports done would otherwise send a preset start
through band search and gain calibration for ever.

Drift tracking is active from the start of FINE and looks at the integrator, never at the dithered code. When
the integrator is below 24 and the coarse code above 0, the coarse code steps down and R is added to the
integrator in the same cycle. Above 231 with the coarse code below 127 the coarse code steps up and R is
subtracted. Every move of the pull-in and the first move made in lock reload the acquisition gear, so the first
move in lock, which carries the error of the counted R, is always taken in the gear. A move made while locked starts an
R correction, and 256 cycles later, unless another move came first, R is replaced by the integrator's settled
jump (the integer part after the move less the integer part before it, with the sign of the move).

Loss of lock is armed only while ``lock`` is high. It is 4 consecutive cycles of an unfinished conversion or
more than 16 laps, or the rail. The rail is the integrator below 1 with coarse code 0 and a negative error, or at
254 or above with coarse code 127 and a positive error, while the TDC reads outside the lock window (more than 2
laps or an unfinished conversion). A target within the last fine code of an end band keeps the integrator there
while the phase holds, so the integrator's position alone is not loss of lock. The rail takes the last code rather
than the integrator's limit because the integrator trails the code by the proportional term, so a target that
moves past the end would otherwise run the phase past 16 laps first. Loss of lock sets the sticky STATUS bit and
goes to BAND with S kept.

A fine-lock timeout after the integrator has been in the last code of an end band, with no coarse move since,
counts towards RANGE. The fourth such timeout in a row goes to RANGE instead of BAND, and lock, any other
timeout, START and a new N clear the count. One timeout is not taken as proof, because the rail also slows the
pull-in of a target just inside the end. RANGE is left for BAND on a new N, for START on relock and for IDLE when
enable is cleared.

Mode changes
~~~~~~~~~~~~

=============================== ===========================================================================
event                           response
=============================== ===========================================================================
hold set in FINE                HOLD, codes and integrator frozen, lock cleared (set earlier, it takes
                                effect when FINE is reached)
hold cleared in HOLD            FINE from the held codes in the acquisition gear, with a new 512-cycle timeout
DIVN written in BAND, GAIN,     BAND with the new N, and the gains are recomputed with K = S/N
FINE, HOLD or RANGE
DIVN written with N outside     refused, N kept, ERR set, no change of state
20 to 30
relock written                  START, then a full cold start (or a preset start when preset is set)
enable cleared                  IDLE at once, ``dco_en`` low
=============================== ===========================================================================

Lock is cleared on entering HOLD, FINE and BAND. A state reached through these rules always starts its windows
from the arm phase.

Gain normalisation
------------------

The filter works in fine LSBs per half-lap of TDC error. One lap is T_dco/K of a DCO period with K = S/N, and a
phase error of one DCO period per reference cycle needs f_ref/K_f fine LSBs, so at unit gain

.. math::

   \mathrm{scale} = \left\lfloor \frac{250000\,N\,2^{16}}{2\,S\,K_f} \right\rfloor, \qquad
   k_p = \left\lfloor \frac{G_P\,\mathrm{scale}}{2^4} \right\rfloor, \qquad
   k_i = \left\lfloor \frac{G_I\,\mathrm{scale}}{2^8} \right\rfloor

with K_f in kHz. ``scale`` has 16 fraction bits and is all ones (just below 32) when the quotient overflows or
S K_f is 0. kp and ki have 24 fraction bits in fine LSBs per half-lap, and kp saturates at 2^32 - 1. At the TDC's
linear gain the loop gain per reference cycle is G_P 2^-12 (0.037 for 150), which puts the crossover near 1.5 MHz.
The integral to proportional ratio is G_I 2^-4 / G_P (0.021 for the defaults), which puts the zero near 0.83 MHz.
In lock the TDC reads small errors at 1.5 to 2.9 times its linear gain (model), which moves the crossover to 2.2
to 4.2 MHz. The defaults are set for that gain, and the failure notes (model and logic bench, filter gains for a
TDC of one-step bins) give their bandwidth and margin in the model.

S, K_f, R, the fine start code, the gains and e_kick come from one sequential unit, a shift-and-add multiplier
and a restoring divider that share one 49-bit adder and give one bit a cycle. A product of b bits takes about
b + 3 cycles and a quotient of q bits about q + 4. The gains are recomputed whenever N, S, K_f, G_P or G_I
differ from the values they were made from, and kp, ki and e_kick change together at the end of the job, about
120 cycles after the change. Calibration jobs (S, K_f with the fine start code, R) go first.

Gain calibration in lock
------------------------

In lock the TDC reads nearly every error as one lap of either sign, so it acts as a sign detector whose gain falls
as the jitter in front of it grows, and with fixed gains the loop's bandwidth follows the DCO noise.
``ctrl_gaincal`` holds the bandwidth by scaling kp and ki by a multiplier m. Every update compares the sign of the
error with the sign 8 updates earlier. An agreement adds 2m to an accumulator and a disagreement takes 3m from it,
shifted down by 2^10 for the first 4096 updates after a restart and by 2^14 after them, and m is the accumulator's top
12 bits. m therefore settles where the signs' correlation at a lag of 8 cycles is (3 - 2)/(3 + 2) = 0.2. That
correlation follows the error's own correlation time, which the loop's bandwidth sets, so holding it holds the
bandwidth whatever the noise and the errors of S and K_f. Because kp and ki are scaled alike, the zero stays where
it is against the crossover.

m is updated only while lock is declared, the filter runs and the tracking gear is selected. The acquisition
gear takes kp and ki unscaled, because the TDC is linear there. The products are registered every cycle, so the
filter takes a new m or a new kp one cycle later, and the scaled gains are zero in the first cycle after reset.
m restarts at 1.0, with its history and update count cleared, whenever the integrator is loaded for a start of
fine lock (after reset, at a preset start and at the end of gain calibration, so after every band search and new
N), because an m learnt at one N, band or S does not suit the gains computed for the next. It is kept through
loss of lock that returns to fine lock, hold and coarse moves, and it is not in the register map.

=================== ======== ===================== ==========================================================
quantity            width    format                range
=================== ======== ===================== ==========================================================
m                   12       unsigned, 8 fraction  0.125 to 7.996, 1.0 after reset
accumulator         26       unsigned, 22 fraction m with 14 more fraction bits
sign history        8        one sign a bit        the signs of the last 8 updates
update count        13       unsigned integer      0 to 4096, saturating, selects the gear
kp m, ki m          32       unsigned, 24 fraction saturate at 2^32 - 1
=================== ======== ===================== ==========================================================

In the model (``model/gaincal.py``, the same arithmetic) the nominal loop at tt and N = 24, with DCO noise of 1 to
10 times the estimate and K_f stored 0.75 to 1.25 times its value, brought its 256-update mean within 5% of
its final value in 65 to 3999 updates (16 µs at most), and m then wandered by 1.5 to 2.4% rms (design runs). A sign sequence held at
one sign drives m to its ceiling and one that disagrees at the lag on every update drives it to its floor.

Loop filter
-----------

The TDC error in half-laps is the centre of the TDC bin.

.. math::

   e = \pm(2\,\mathrm{laps} - 1)

The sign is positive when ``tdc_sign`` is 1 (the divider edge is late and the DCO must speed up). A conversion
with ``tdc_done`` low reads as 127 laps (253 half-laps) with the arbiter's sign. An error just under four
slow-ring periods can still finish with ``tdc_done`` high on a one-lap code (seen failing at tt), so done does
not flag every error beyond the range. The integrator takes it at
that value, so a frequency residual of 50 MHz or more is pulled in. Its proportional kick is limited to 2.9 DCO
periods, which is 127 laps at the typical K of 44.

.. math::

   e_\mathrm{kick} = \pm\min\left(253, \left\lfloor \frac{29\,S}{5\,N} \right\rfloor\right)

At a slow corner's K (21 at S = 612 and N = 29) 127 laps is 6 periods. At G_P = 299 the kick moved the phase
by about 0.44 of a period a cycle even in the tracking gear, and with two cycles of latency it jumped across the
whole ±70 ps conversion range. In a plant scaled to that corner one cold start in 33 then held a limit cycle of
±100 ps and never locked, which the limit removed.

Each update adds ki e to the integrator I, which saturates at 0 and 255. The fine value is I plus ki e plus
kp e (kp e_kick for an unfinished conversion), saturated to 0 to 255 plus 63/64, which is the updated integrator
plus the proportional term except while the integrator is clipped. In the acquisition gear a finished
conversion takes 5 kp and 12 ki, which raises the crossover five times and the zero 2.4 times. Every start
error within ±60 ps with every preset offset within ±2 MHz then locks within 31, 29 and 36 cycles at tt,
ss_hot and ff_cold over N = 20 to 30, and half of them within 7, 5 and 8 (model, ``model.loop.lock_cycles_worst``
on the inputs of the sign-off run of 8a6ad33, schematic). At the TDC's gain for a few steps of error the gear
has 50° of phase margin, and at its locked gain 17° at ff_cold to 35° at ss_hot (model, N = 24), which the
gear's exit after ACQ finished conversions bounds. The failure notes give the gears that were compared.

The modulator adds the 6 fractional bits of the fine value and one dither bit from a 16-bit LFSR (x^16 + x^14 +
x^13 + x^11 + 1, seed 0xACE1) one place below them to a 7-bit accumulator. The fine code is the integer part plus
the carry, saturated at 255. The dither bit raises the mean code by 1/256 LSB, which the integrator removes.

=================== ======== ===================== ==========================================================
quantity            width    format                range
=================== ======== ===================== ==========================================================
e                   9        signed integer        -253 to 253 half-laps
e_kick              8        unsigned integer      0 to 253 half-laps, worked out with the gains
scale               21       unsigned, 16 fraction 0 to 32
kp, ki              32       unsigned, 24 fraction fine LSBs per half-lap
integrator          32       unsigned, 24 fraction 0 to 255 fine LSBs
fine value          14       unsigned, 6 fraction  0 to 255 + 63/64, input to the modulator
=================== ======== ===================== ==========================================================

Timing
------

The TDC launches its result on the falling edge of ``ref`` and holds it to the next falling edge. CTRL registers
``tdc_laps``, ``tdc_sign`` and ``tdc_done`` at the next rising edge and computes the error, the filter and the
modulator from the registered values in the following cycle, so a code update at rising edge k uses the edges
measured at rising edge k - 2. The paths from the TDC inputs have half a reference period and must be
constrained as launched on the falling edge. The error's magnitude and sign and the gear select (from the next
state, the next gear count and ``tdc_done``) are decoded ahead of the input flops, and the geared gains are
registered with the error, so a new kp or ki reaches them one cycle after the job writes it. Every other path has
one full reference period. From the registered error to the code there are two products side by side (8 bits by
36 for kp and 8 bits by 36 for ki), one sum of four terms with the integrator and the move, the limit to 0 to 255
and the modulator. No divider or chained multiplier is in a single cycle. The gain calibration's products (32 by 12 bits) end in
registers. The longest path after layout runs from ``tdc_done`` through the gear select to ``seq.fine`` in its
half period (layout below).

Layout
------

``make flow`` runs ``benches/flow.py``, which takes CTRL through the stock OpenROAD flow on the ASAP7 cells with
``flow/config.mk`` and ``flow/ctrl.sdc`` and works in ``build/flow``. Synthesis maps to the slow library (WC), and
placement, the clock tree, routing and the final report time a slow corner (WC Liberty) and a fast corner (BC
Liberty) together, with a hold margin of 20 ps in repair. ``ref`` has a period of 4 ns and every cell and net
delay carries a 5% derate, 0.95 early and 1.05 late. The port delays count from the clock at the reset
synchroniser's last flop, which stands for the clock at every register, because the bus master, the TDC and FCNT
are clocked from ``ref`` behind a tree of their own.

========================================= ================= ========= ========= ==========================
ports                                     launched on        max (ps)  min (ps)  reason
========================================= ================= ========= ========= ==========================
psel, penable, pwrite, paddr, pwdata      ``ref`` rising     1600      0         bus master's flops on ref
tdc_laps, tdc_sign, tdc_done              ``ref`` falling    200       0         TDC capture flops
fcnt                                      ``ref`` rising     1500      0         count settles after
                                                                                 ``fcnt_en`` falls
rst_n                                     false path                             asynchronous, synchronised
every output (10 fF)                      ``ref`` rising     1000      0         code inputs of the blocks
========================================= ================= ========= ========= ==========================

The final stage adds ``flow/corner_slacks.tcl``, which writes the worst setup and hold slack of each corner after
extraction, and the bench reads them with the detailed router's violation count. The layout plot
(``doc/plots/flow_layout.png``) is generated by ``make flow_plot`` from the final GDS, with M2 to M7 shown.

Loop bench wrapper
------------------

``benches/loop_ctrl.sv`` wraps ``ctrl`` for ngspice's ``d_cosim`` with Icarus, with one 22-bit input vector and
one output vector whose bit order is given at the top of that file. The Icarus shim of ngspice 45 reads only the
low 32 bits of a port and hangs at time 0 when a wider port changes, so the module that ``d_cosim`` loads as its
top must split the outputs into ports of 32 bits or less.

Verification
------------

``tests/test_rtl.py`` runs the Icarus testbenches in ``tests/rtl``, the reset test's own checks and a Yosys
synthesis that must give no latch. The testbenches marked plant close the loop around ``tests/rtl/plant.sv``, a
cycle-level DCO (2.47 GHz at code 0, 5.38:1 over 127 bands, R = 160, fine 128 at mid-band), divider, TDC (3.8 ps
step, 6% of the step a trim code added to the step and to T1 = 90 ps, first-catch mode, capture limit 1.88 ns)
and FCNT.

=================== ========================================================================================
testbench           checks
=================== ========================================================================================
tb_regs             N of 31 and 19 refused with ERR set, ERR cleared by a write of 1, relock self-clears
tb_start            preset codes and ``dco_en`` after reset, FINE 4 cycles after ``dco_en``, lock after
                    32 cycles, no lock in 200 cycles of 3-lap errors and lock 33 cycles into 2-lap errors,
                    loss of lock on the fourth error of 17 laps, no unknown output after reset
tb_filter           a positive error raises the fine value and code, a negative one lowers them
tb_sdm              mean code over 1024 cycles within 1/64 of the input, no wrap at code 255
tb_norm             exact scale, kp, ki and e_kick for three sets of N, S and K_f, the job length, S, K_f and R from
                    known counts, saturation when K_f is 0, recomputation after a new N
tb_hold             codes frozen and no loss of lock in HOLD, release to FINE, lock again
tb_modes            exact gear values (12 ki and 5 kp, then ki and kp, and ki and kp for an unfinished conversion
                    in the gear, which counts finished conversions only), done = 0 as 253 half-laps of either sign,
                    3 and 4 unfinished conversions, 16 laps kept in lock, a new N while locked, a refused N,
                    relock and enable from FINE, the 512-cycle timeout, the rail at both ends with no coarse code
                    left, a move instead of loss of lock with one left, dithered code 255 kept in lock, in the top
                    code an error of 5 laps pushing inwards kept in lock and one pushing outwards lost within 3
                    cycles, the gear reloaded by the first move in lock after a move of the pull-in, the
                    integrator reloaded from PRESET by a preset start
tb_cold (plant)     cold start to lock within 1500 cycles at N = 20 to 30 on the typical plant and at three N on
                    plants scaled to the slow and fast corners (0.58 and 1.75 of typical speed), with S, K_f, R
                    and the final frequency, and at N = 20 with the DCO 1.665 times as fast as typical over rings
                    1.31 and 1.08 times as fast (trim step 17%), each with T1/Δ within 20 to 27 and 60 ps
                    converted before the capture edge at the chosen trim, and the integrator at the fine start
                    code on entering FINE
tb_fail (plant)     ``cal_fail`` for done = 0 from reset (within 30 cycles) and for done = 0 from a preset start
                    (at the fine-lock timeout), steps of 1.1 and 0.3 ps, S above 2350 and below 470 with T1/Δ
                    near 24, T1/Δ of 30 and 18 with a trim too weak to correct it, the trim bisection against
                    the plant's own full and first-catch laps, RANGE parked at band 127 and fine 255 for a DCO
                    that stops at 5.7 GHz and at band 0 and fine 0 for one that starts at 6.3 GHz (N = 24)
tb_track (plant)    two coarse moves down through a 144 MHz drift with R started 10 LSBs short, R corrected,
                    lock kept, peak phase error below 30 ps, 10 µs of hold and lock again after release
tb_retune (plant)   N from 30 to 20 while locked: band search at once, S kept, lock again at 5 GHz, gains for
                    the new N and K_f
tb_loop_ctrl        bit positions of the loop bench wrapper, including ``tdc_first`` and ``error_half``
tb_gaincal          m of 1.0 after reset with unscaled gains, its ceiling for one sign held and its floor for
                    signs that disagree at the lag on every update, m held while the update is low, the
                    acquisition gear's unscaled gains, a product past 32 bits saturated
=================== ========================================================================================

``tests/test_model_gaincal_rtl.py`` runs ``tests/cases/model_gaincal_tb.sv``, which feeds ``ctrl_gaincal`` 9000
pseudo-random signs with gaps in the updates, acquisition pulses and a change of kp, and requires the model's
multiplier and gains to equal the logic's on every edge. It also requires a lag, step, shift or gear length
changed by one step in the model to miss.

Reset test
----------

``python3 -m benches.reset`` compiles ``tests/rtl/tb_reset.sv`` with the plant and runs it in Icarus. It
asserts ``rst_n`` at power-up and in each of the 9 sequencer states, each at 0.1 ns and 2.7 ns after a rising
edge. 50 ps after the assertion, and again three cycles later, it compares every output with its reset value
and reads all 16 register addresses against their power-on values. It checks every output for unknown bits on
both clock edges from the assertion until 300 cycles after the release. An output is unknown when the reduction
XOR of the outputs is x, because ``$isunknown`` on a concatenation is wrong in Icarus 13. Every wait has a limit
of 3000 cycles. It prints ``unknown_outputs``, ``reset_value_errors``, ``cases`` (19) and the unknown samples of
each case, and exits with 1 when it cannot compile, run, reach a state or finish a case, when its log has a
line it does not know, or when a reset value is wrong.
