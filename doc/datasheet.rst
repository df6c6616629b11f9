AddVernierSynth datasheet
=========================

AddVernierSynth is an integer-N all-digital PLL. A 250 MHz reference is multiplied by N = 20 to 30 to give 5.0
to 7.5 GHz. The phase detector is a Vernier ring-oscillator TDC. The reference edge releases its slow ring and
the retimed divider edge releases its fast ring, the first of the two edges sets the sign, and an arbiter between
the rings stops the lap counter on the fast lap where the fast edge passes the slow edge of the same lap count. The control logic turns the TDC code into a phase
error in units of the DCO period, filters it with a proportional-integral filter, and drives the DCO's fine
bank through a first-order sigma-delta modulator.

Every figure below names the run that made it and whether it comes from the schematic (transistors, no
layout) or the model. No layout exists, so no figure is extracted.

Operating conditions
--------------------

========================= ============================================
reference                 250 MHz
divide ratio N            20 to 30
output                    5.0 to 7.5 GHz
supply                    0.70 V ±5%, with the DCO on its own supply
temperature               −40 to 125 °C
process                   ASAP7 FinFET (predictive models), pre-layout
========================= ============================================

Devices
-------

Every device is one the kit can draw. Its gate is 20 nm, the only length that the kit's design rules allow on the
54 nm gate pitch, and a longer device is a series stack of 20 nm devices. Each device has a whole number of fins
per finger (``nfin``) and of fingers (``nf``).

Every device carries its source and drain junction area and perimeter (``asej``, ``adej``, ``psej``, ``pdej``),
set by one rule from its fins and fingers. A source or drain region runs along each fin for 25 nm at an unshared
end and for 34 nm (the gate pitch less the gate) between two gates of the same device, where two fingers share it.
The junction lies at the fin's base, so its area is the fin width (6.5 nm) times the region's length and its
perimeter is the region's two long sides plus the end wall at an unshared end. The sides that face a gate belong
to the gate edge. Fins are not merged, and the two devices of a series stack each take their own ends, which errs
towards more capacitance. With an even finger count the drain lies inside. The rule is ``circuits/junctions.py``,
which fills the four parameters into the netlists, and a unit test fails on any device whose values differ from
it, whose gate is not 20 nm or whose fins or fingers are not whole.

The kit's model cards leave the junction section empty, so BSIM-CMG's default junction parameters apply
(0.5 fF/µm² of area and 0.5 fF/µm of perimeter at zero bias). A single-finger device then carries about 0.03 fF
a fin on each of its source and drain.

Blocks
------

========= ======= ===================================================================================
block     devices function
========= ======= ===================================================================================
REFBUF    4       squares the 250 MHz reference from a 50 ohm source with 50 ps edges
DCO       76      three-stage ring of two-high 20 nm stacks on its own supply, a 7-bit binary switched-capacitor
                  coarse bank on every ring node and an 8-bit fine bank of binary slvt PMOS gate varactors on one
                  node, code inputs buffered; no fixed capacitor
DIV       150     four TSPC divide-by-2/3 cells, N = 16 + n[3:0], code loaded through transmission gates
                  while state3 is high, once a cycle, and held by stacked keepers
RETIME    26      two TSPC flops on ck giving q1 and q2 one DCO period apart, q2 loaded like q1
TDC       563     Vernier TDC with static start latches and arbiter, first and second sets through footed
                  gates, two seven-stage NAND-gated rings of 20 nm devices whose step comes from the fast ring's
                  two-finger drains, a buffered ring arbiter, four-state lap codes on both rings compared at
                  each decision, static stop latch, 7-bit lap counter with clocked keepers and a sticky eighth
                  bit, holds that capture on the falling reference edge, self re-arm, calibration inputs with a
                  first-catch mode and a 3-bit trim
FCNT      169     11-bit ripple counter of DCO cycles with a glitch-free clock gate, counting down from zero,
                  with clocked keepers on the count bits
OUTBUF    8       four-stage buffer driving a 16-fin inverter and 20 fF of wire
CTRL      logic   registers, sequencer (start, calibration, band search, gain calibration, fine lock, hold,
                  failure, out of range), shared sequential multiplier and divider, PI filter, sigma-delta
                  modulator, lock and loss-of-lock detectors; 10,395 generic cells and 964 flip-flops after
                  Yosys synthesis
========= ======= ===================================================================================

The sequencer, its registers and its timing are described in ``ctrl.rst``. STATUS (0x5) bit 8, range, is high
when N times the reference lies beyond the DCO's range. Lock is then never asserted, and the DCO stays at the end
band and end fine code that it could not pass until another N is written, relock is set or enable is cleared.

DCO
---

Every ring stage is a two-high stack of 20 nm gates of 184 fins (8 fins a finger, 23 fingers), which gives the
flicker noise of a 40 nm gate and sets the top of the range with every capacitor switched out. Each coarse cell
is a coupling capacitor of 2 fF times its binary weight plus 0.2 fF, switched to ground by an NMOS of 2 fins for
every fF, with its inner net held at 0.6 of vdd_dco by a resistive divider, so that its low peak stays about
90 mV above vss. The 0.2 fF offsets the wire and junction load of the inner net, so that a carry steps like one
coarse LSB. The fine bank is slvt PMOS gate varactors of 2 fins for the LSB, binary up to 256 fins, whose low
threshold keeps the spread of the fine step over the corners small. A higher code gives a higher frequency.
The start code is coarse 98, fine 128, where the DCO period lies between T1 and 2 T1 of the TDC at every corner
and crossing, as normalisation needs (CTRL document, parameters).

The figures below are schematic, from the dco bench (``python3 -m benches.dco``) in the sign-off run of
8a6ad33 and, for the start code, 5983fba, with the divider, retiming flops, counter and output buffer and its next
stage on ck, and each supply started at its loaded voltage. R in every band used and the slow cold crossing are from ``make dco_bands`` in
design runs.

================================ ============ ============ ============ ==========================
figure                           tt           ss_hot       ff_cold      limit
================================ ============ ============ ============ ==========================
lowest frequency                 2.611 GHz    1.536 GHz    4.513 GHz    at most 5.0 GHz
highest frequency                12.90 GHz    9.242 GHz    17.48 GHz    at least 7.5 GHz
least overlap of adjacent bands  29.5 MHz     10.0 MHz     92.4 MHz     at least 0
band for 6.0 GHz, K_f, R         89, 0.945    112, 1.163   41, 0.808    K_f at most 2 MHz,
                                 MHz, 93.2    MHz, 123.3   MHz, 58.8    R at most 176
K_f and R near 7.5 GHz           1.447 MHz,   1.775 MHz,   1.246 MHz,
                                 90.2         124.1        57.5
R in every band from 5 to 7.5    86.3 to      119.0 to     50.9 to      at most 176
GHz                              93.5         127.9        59.0
start code at fine 128           6.899 GHz    4.430 GHz    10.61 GHz
supply pushing at 6 GHz          15.7 MHz/mV  15.6 MHz/mV  14.2 MHz/mV
count against one after 5 ns     -28 ppm      -20 ppm      -18 ppm
temperature slope at 6 GHz       -841 ppm/K   -260 ppm/K   -1300 ppm/K
power with tap buffer, 6 GHz     1.29 mW      0.80 mW      2.12 mW      5 mW budget
bench CPU time                   93 s         89 s         97 s         2 minutes
================================ ============ ============ ============ ==========================

At SS, 0.665 V, -40 C with the passives at 1.2 the DCO covers 1.712 to 10.72 GHz, the bands from 5.0 to 7.5 GHz
(98 to 116) have R of 140.8 to 147.1 fine LSBs, and the least fine range is 1.73 coarse steps (``make dco_bands``,
design run). At 6 GHz, 1 mV on vdd_dco moves the output by about 16 fine LSBs. A ripple at the reference rate gives
sidebands of Δf/(2·250 MHz) for a peak deviation Δf, so the ripple on vdd_dco at 250 MHz must stay below about
0.55 mV peak for a reference spur under -35 dBc, and below 0.18 mV for the -45 dBc target.

DCO noise
~~~~~~~~~

ngspice has no periodic noise analysis and its devices are silent in transient, so the DCO's noise is an estimate
from simulated sensitivities and device noise. It is made in two ways that share only the device noise of
``.noise``. Both give A_th, the thermal coefficient of the free-running DCO's one-sided time-deviation density
S_x(f) = A_th/(2πf)², from which L(f) = (2πf0)²·S_x(f)/2.

The model uses the impulse-sensitivity estimate. Charge kicks of 2 fC at 16 phases on each ring node give the
edge shift per unit charge h(t) over the cycle, and ``.noise`` with the three ring nodes held at 24 points of
the cycle gives the white current noise S_i(t) into each node at 1 GHz. A_th is the sum over the nodes of the
cycle average of h²·S_i. The flicker coefficient comes from the same runs.

The second estimate is a transient of the DCO at the same band and fine code, in which every transistor carries a
white noise current between drain and source and every resistor one of 4kT/R. A transistor's density is read at
every time step from its own terminal voltages, in a table of its drain-terminal noise made by ``.noise`` at 1 GHz
on a grid of the magnitudes of V_gs and V_ds from 0 to 0.75 V in 50 mV steps at zero body bias, flicker removed. The fine
varactors carry none, because their source and drain are tied, so their channel noise circulates and their terminal
noise is about seven orders below that of a ring device. The samples are seeded unit normals every 0.5 ps,
interpolated linearly by an XSPICE ``filesource``, and the maximum step is 0.5 ps. The interpolation keeps the
density within 1.6% of white up to 100 GHz. The steps are not aligned to the samples, and in a small deck the
charge that one column put into an ideal integrator over 1 to 10 ns came within 5% of its white value (a design
run, not kept as a target), as did the current noise of one ring NMOS and PMOS held at a fixed bias against its
table value, within 3%. Flicker noise is left out of this run. Over k cycles the variance of the period sum grows
as 2σ_w² + k·A_th·T0/2, where σ_w is the white jitter on each edge that does not accumulate, so A_th is twice the
fitted slope over the period T0. The slope is fitted over k = 1 to 16 in blocks of 240 cycles, about the mean
period of all seeds, and its error is the standard error over the blocks. On synthetic walks with the same cycle
count and white jitter this estimator is unbiased within 1% and its stated error matches its spread (unit tests).

The table gives both at tt from ``make dco_noise_check`` (design run, schematic, band 89, fine 103, four seeds
of 1400 cycles after 3 ns of settling). L(1 MHz) and the figure of merit there are from A_th alone, and the
figure of merit is L(1 MHz) − 20·log(f0/1 MHz) + 10·log(P/1 mW) with P the supply power of the DCO in its own
run, tap buffer and its 5 fF load included.

=================================== ===================== =====================
figure at tt                        impulse sensitivity   seeded transient
=================================== ===================== =====================
A_th                                3.78e-17 s            4.05e-17 s ± 0.32e-17
L(1 MHz) at 6.0 GHz, thermal        −91.7 dBc/Hz          −91.4 dBc/Hz
DCO power                           1.30 mW               1.30 mW
figure of merit, thermal            −166.1 dB             −165.8 dB
CPU time                            73 s                  7,780 s
=================================== ===================== =====================

The transient's A_th is 1.07 ± 0.08 times the impulse-sensitivity figure (0.3 dB), so the two agree within the
statistical error. A fit over k = 4 to 32 gives 4.07e-17 s ± 0.48e-17, and the white edge jitter is 75 fs rms.
The transient took 7,780 CPU s for its four seeds on two cores (about 8.3 CPU s a simulated ns), and the whole
check 1 hour 9 minutes of wall time. The model keeps the impulse-sensitivity figure, and the loop must hold its
bandwidth over the noise range from the lower of the two estimates to 10 dB above the higher
(``TRANSIENT_THERMAL_RATIO`` and ``thermal_range`` in ``model/noise.py``).

The model bench prints the figure of merit at every corner from L(1 MHz) with flicker, at 6.0 GHz
(``dco_fom_db``), with the power of the kick deck's DCO (``dco_power_mw``). The figures below come from the
model bench's noise runs alone, at each corner with the DCO tuning of the sign-off run of 8a6ad33 (design runs,
schematic, 69 to 94 CPU s a corner). The thermal limit of an inverter ring is 10·log(7.33kT/1 mW).

=================================== ============== ============== ==============
figure                              tt             ss_hot         ff_cold
=================================== ============== ============== ==============
band, fine code                     89, 103        112, 172       41, 102
A_th                                3.78e-17 s     8.41e-17 s     1.82e-17 s
L(1 MHz) at 6.0 GHz                 −90.4 dBc/Hz   −87.5 dBc/Hz   −92.9 dBc/Hz
L(1 MHz) from A_th alone            −91.7 dBc/Hz   −88.2 dBc/Hz   −94.8 dBc/Hz
DCO power                           1.30 mW        0.81 mW        2.13 mW
figure of merit                     −164.8 dB      −164.0 dB      −165.2 dB
figure of merit from A_th alone     −166.1 dB      −164.7 dB      −167.1 dB
thermal limit at the temperature    −165.2 dB      −163.9 dB      −166.3 dB
=================================== ============== ============== ==============

From A_th alone the impulse-sensitivity estimate sits 0.75 to 0.9 dB past that limit at every corner, and the
transient puts tt 0.6 dB past it. Both estimates take their device noise from the kit's model cards, whose noise
section is empty, so BSIM-CMG's default thermal noise applies. In a design run of one ring NMOS and PMOS at tt (a
dc sweep and ``.noise``, not kept as a target) it came within 8% of 4kT·g_ds0 at zero V_ds, and in saturation it
was 0.45 to 1.5 times 4kT·g_m for the NMOS and 0.5 to 1.0 for the PMOS over V_gs from 0.3 to 0.7 V. Neither
estimate checks those defaults, and noise parameters measured for the process could move both.

TDC
---

The slow and fast rings are seven NAND-gated stages of the same 20 nm devices, each device repeated as a second
instance on the same nets, so that the devices outweigh the wire on each node and the threshold offsets of the two
instances average. On the fast ring the pull-ups and one pull-down are drawn as two fingers of one fin, whose
shared drain carries less junction than the slow ring's single fins. That saving offsets the count clock's buffers
on fast0 and fast5 and a copy of them on fast2 and fast6, so the step at trim code 0 is near zero. The buffers'
load falls against the ring's own from ff_cold to ss_hot and with more wire, as the trim varactors' load does, so
T1/Δ moves less over the corners and the wire. The trim adds NMOS varactors of 6, 12 and 24 fins to the slow
ring, about 1 ps of step a code at tt, with held-off copies on the fast ring so that their off-state load leaves
the step alone. With ``cal`` and ``first`` high a conversion stops on the first catch, so that it reads
(d - m·T1)/Δ, and T1/Δ follows from a normal calibration conversion by difference.

The figures below are schematic, from the tdc bench (``python3 -m benches.tdc``) and the tdc_seeds bench in the
sign-off run of 9285dba, trim code 4. The bins near zero are from ``python3 -m benches.tdc --transfer`` in design
runs.

================================= ============ ============ ============ =====================
figure                            tt           ss_hot       ff_cold      limit
================================= ============ ============ ============ =====================
Vernier step, fit                 4.04 ps      5.50 ps      3.22 ps      2 to 7 ps
slow-ring period T1, ring step    88.4, 4.14   125.3, 5.60  64.1, 3.30
                                  ps           ps           ps
T1 over the step: fit, first      21.8, 22     22.8, 23     19.9, 19.5
catch
+-60 ps converted within          1.49 ns      1.61 ns      1.33 ns      at most 2 ns
codes at +60 and -60 ps           14, -15      10, -11      18, -19
calibration of 2.5 T1             54 laps      57 laps      49 laps
(expected)                        (53.4)       (55.9)       (48.6)
first catch of 2.5 T1 (expected)  10 (10.7)    11 (11.2)    10 (9.7)
overflow: step collapsed to,      1.00 ps,     1.01 ps,     1.00 ps,
laps needed, done                 200, 0       197, 0       200, 0
held count read 4 ns after done   not run      57 laps,     not run
                                               done 1
least step over 20 seeds          2.33 ps      2.93 ps      1.89 ps      above 0
step spread over 20 seeds         0.97 ps rms  1.46 ps rms  0.65 ps rms
trimmed T1/step, least and        22.3, 20.4   20.6, 23.9   23.9, 22.7   20 to 27
largest step seed, aim of 20
tdc bench CPU time                3.0 min      3.1 min      2.9 min      4 minutes
tdc_seeds bench CPU time          2.1 min      2.4 min      1.8 min      4 minutes
================================= ============ ============ ============ =====================

The -1 and +1 bins are 2.5 steps wide at tt, 2.75 at ss_hot and 2.25 at ff_cold, so the largest bin error
within 5 steps of zero is 1.5, 1.75 and 1.25 steps, against half a step (pending). These come from design runs
of the same netlist (f87aea6). The coincidence is
flagged by the NAND arbiter between the rings. A sense-amplifier flip-flop in its place read 2 laps for every
error within about 16 ps of zero, and is described in the failure notes.

DIV, RETIME and FCNT
--------------------

DIV, RETIME and FCNT were run at the highest DCO frequency that calibration and band search can visit: 12 GHz at
ff_cold and at both crossings, 10 GHz at tt and 9 GHz at ss_hot (``python3 -m benches.div``, ``retime`` and
``fcnt``, design runs, schematic). The divider counted every N from 20 to 30 with changes at spread phases and no
runt pulse, q2 followed q1 by one period within 0.15 ps, and the counter read windows of 128 and 37 cycles
exactly and windows whose enable edge falls next to its sampling edge within one count. REFBUF delays the
reference by 14.3 to 25.9 ps with a duty of 50.0%, and OUTBUF gives 6.1 to 17.8 ps edges into its next stage
(``python3 -m benches.buffers``, design runs).

Loop bandwidth and gain calibration
-----------------------------------

The bandwidth is the -3 dB point of the jitter transfer of the model's cycle-level loop in lock, which runs
CTRL's fixed-point filter and modulator, the TDC's measured transfer and the corner's DCO noise. The reference is
phase-modulated by tones and read at the divider edge, in pairs of runs modulated with opposite signs. A first
pass with tones at 1.5, 3, 6 and 12 MHz gives a rough TDC gain, and a second pass puts three tones at 0.85, 1 and
1.18 times the rough -3 dB point, each at 0.12 of the spread in front of the TDC, over 131072 cycles. The TDC gain
is fitted to the measured magnitudes there and raised by the ratio of the spread with the tones to the spread
without them. The bandwidth is the -3 dB point of the linear loop (filter, two cycles of latency and DCO) with
that gain, and the phase margin is that linear loop's margin at its unity-gain crossing. On the nominal loop at
tt this read 4.08 to 4.35 MHz over six seeds against 4.17 MHz from single tones swept through the crossing, and a
unit test holds it to a direct sweep within 8%.

The DCO noise range runs from the lower of the two noise estimates to 10 dB above the higher, and the flicker
noise is scaled with the thermal noise. The seeded transient's A_th is 1.07 times the impulse-sensitivity
estimate at tt (``TRANSIENT_THERMAL_RATIO`` in ``model/noise.py``, from ``make dco_noise_check``), so the range
is 1 to 10.7 times the estimate. The bench
measures every N, every band that holds the target in its drift window, and the stored K_f and S at both ends of
their count errors, at the estimate and at both ends of the range.

In lock the TDC acts as a sign detector, so with fixed gains the bandwidth falls as the noise grows. CTRL
therefore scales kp and ki in lock by a multiplier that holds the correlation of the TDC's signs at a lag of 8
cycles at 0.2 (CTRL document, gain calibration in lock). The bench's rows come from the loop with that
calibration running from its reset value for 16384 cycles before the measurement.

=========================== ============= ============= ============= ==========
figure                      tt            ss_hot        ff_cold       limit
=========================== ============= ============= ============= ==========
bandwidth at the estimate   3.88-4.35 MHz 3.96-4.35 MHz 3.60-4.26 MHz 2 to 8 MHz
bandwidth over the range    3.88-4.48 MHz 3.96-4.53 MHz 3.60-4.49 MHz 2 to 8 MHz
least phase margin, range   63.1°         63.3°         62.6°         at least 50°
multiplier over the range   1.00-4.09     1.09-4.56     0.87-3.52
CPU time of these rows      19.9 s        17.8 s        25.2 s
=========================== ============= ============= ============= ==========

These are model figures from the model bench in the sign-off run of 5983fba, over 1 to 10.7 times the
estimate. The least bandwidth is at the estimate and the greatest at 10.7 times it at every corner. With fixed
gains, replayed with ``python3 -m benches.model --replay --fixed-gains`` from the block runs and noise sources
that the model bench saved in the sign-off run of 8a6ad33 over 1 to 10 times the estimate, the bandwidth spanned
1.24 to 5.29, 1.17 to 4.49 and 1.32 to 6.94 MHz with a least margin of 41.9°, 40.5° and 43.6°, at ten times the
noise. With one-step TDC bins in place of the measured ones (an ideal Vernier of the tt step) the calibrated
bandwidth at tt spans 3.93 to 6.23 MHz over the range, because codes beyond ±1 come in at ten times the noise and
the signs then undercount the spread (design run). Had the second estimate come out 6 dB below the first, the
range would start at a quarter of the estimate, where the calibrated bandwidth falls to 2.93 MHz at tt and 2.59
MHz at ff_cold with at least 58.7° (design runs with the ratio set to 0.25).

Wire load and crossings
-----------------------

No analog block is drawn, so every local net carries an estimated wire load, 0.15 fF times the passive spread,
from one setting that every circuit, bench and behavioural fit takes. The layout step doubles it to 0.30 fF
and runs the whole sign-off again (``make margins``). Every row held its limit at 0.30 fF at every corner. The
margins that moved most were the model's agreement at tt (1.6% to 15.9% against 20%), the TDC's conversion time
at ss_hot (1.61 to 1.76 ns against 2 ns) and at tt (1.49 to 1.60 ns), and the slowest lock over the start errors
(35 to 36 cycles at tt and 30 to 32 at ss_hot, against 40). The TDC's rings carry each device as two instances,
so that the devices outweigh the wire on every ring node. With single instances the doubled wire lengthened T1
by 21% against 7% for the step and left the least mismatch step at −0.70 ps at ss_hot (margin run of 8ce5a22). The margin report
(Margins with doubled wire loads) gives every row and the main design figures at both loads.

The blocks' benches were also run at the crossings that the operating conditions allow (``make crossings``):
SS at 0.665 V and −40 °C, FF at 0.665 V and 125 °C, SS with passives 20% small and FF with passives 20% large.
Every block met its limits and its own checks at every crossing. The least margin against its limit was the
DCO's coarse step in fine LSBs at the slow and cold crossing (147 against 176), where the model bench and the
loop bench were run too. There the loop locked in 4 cycles with no count or sign error, a spur of −63.2 dBc and an
agreement of 8.5%, and the model gave 3.85 to 4.39 MHz with at least 63.1° over the noise range and a cold
start in 4.54 µs. The crossing report (Crossings) gives every figure.

Results
-------

The results table with every row of the specification at every corner, and the run and kind of each figure, is
in the README, with the run that made each figure.

Plots
-----

Every plot is generated, by ``make plots`` unless it says otherwise.

``plots/dco_tuning.png`` shows the band ends over the coarse code at the three corners and the fine tuning of the
band nearest 6.0 GHz at each, from the dco bench's own runs of the redrawn DCO (``python3 -m benches.dco --plot``,
design runs, schematic).

``plots/jitter_by_source.png`` shows the output phase noise by source at tt and 6 GHz, and
``plots/jitter_transfer.png`` the jitter transfer at N = 24 with the gain calibration running, at the noise
estimate and at 10.7 times it, as tones measured on the cycle-level loop (points) and the linear loop with the
fitted TDC gain (lines). Both come from the model fed by the model bench's block runs at tt in the sign-off run of
5983fba, drawn by ``python3 -m benches.model --replot`` from the inputs that run saved. They are estimates from
simulated sensitivities and device noise.

``plots/lock_transient_tt.png``, ``plots/lock_transient_ss_hot.png`` and ``plots/lock_transient_ff_cold.png``
show the divider edge against the reference edge, the TDC code and the fine code cycle by cycle, at tt from the
whole transistor deck and at ss_hot and ff_cold from the settling run of the two-run method. They are drawn by
``python3 -m benches.loop --replot`` from the cycles that the loop bench saved in the sign-off run of 5983fba.

``plots/tdc_transfer.png`` shows the TDC's signed code against the time error in quarter steps from -5 to +5
steps at tt, from ``python3 -m benches.tdc --transfer`` and ``--replot`` (a design run, schematic). The +1 and
-1 bins are 2.5 steps wide.
