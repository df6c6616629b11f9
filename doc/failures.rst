Design failures
===============

Each entry is a design failure met while building the design, with its cause and its fix. Entries come
from schematic runs at tt (TT models, 0.70 V, 25 C) unless they say otherwise.

DCO
---

The entries below come from schematic runs at tt (TT models, 0.70 V, 25 C) with ck loaded by a 5 fF stand-in,
codes driven through 1 kohm and a maximum step of 0.5 ps.

Fine bank from the scaled cell
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A fine bank built from the coarse cell could not meet the 2 MHz step. An open cell of capacitance C still
loads the ring node with C in series with its 0.15 fF inner wire, so switching it changes the node by
C*C/(C + 0.15 fF). With about 1.1 pF of ring capacitance a 0.6 MHz step needs 0.11 fF of change, which
takes a 0.2 fF cell. The binary cells above it then change the node by more than their share, and the step
from code 127 to 128 comes to about 8 LSBs (5 MHz). Cells well above 0.15 fF would need a ring of several
pF. The fine bank is now made of PMOS gate varactors with source and drain on the buffered code line, which
scale exactly with fins and have no inner net.

Drift from the open coarse cells
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the inner net of an open coarse cell left floating, the ring pulled it below vss and the switch
clamped it, after which it charged back up through leakage for several ns. The period moved by 0.13 ps
(about 4 MHz, seven fine steps) between 1 ns and 4 ns after start and was still moving. Every inner net is
now held at vdd_dco/2 by two resistors scaled with the cell (1.28 Mohm for bit 0, halved per bit), and the
period settles within 0.01 ps in two cycles.

Operating point
~~~~~~~~~~~~~~~

The first bench deck stopped at the operating point with "singular matrix" at the varactors' internal
nodes, whose source and drain share one net and start at 0 V. With the ck loads in place, gmin and source
stepping also failed at the divider's dynamic nodes. Every run now starts from 0 V with ``uic`` and holds
en low for 300 ps, which is long enough for the supply and the ring to come to rest.

Ring not at rest when enabled
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The en pull-up of the nand had 4 fins, which took about 3 ns to pull its ring node high against the
banks, so an enable soon after power-up started the ring from an undefined state. The pull-up now has 64
fins and the ring is at rest 0.3 ns after the supply comes up.

Period count off by one
~~~~~~~~~~~~~~~~~~~~~~~

The first frequencies came out 17% low because the last edge was counted from the first measured edge, and
ngspice does not count a crossing that falls exactly at the ``from`` time. Both edges are now counted from
the same start time.

Range too high without fixed capacitors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The second DCO drops the three fixed 192 fF node capacitors so that the bank alone sets the range. With the bank
open and the first cut's 20 nm ring devices it ran at 31 GHz at tt, because open cells add little load. Every ring
device is now at l = 64 nm, which gives 13.3 GHz at tt and 9.65 GHz at ss_hot with the bank open (dco bench).

Fine step over 2 MHz at ss_hot
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the first cut's 6-fin varactor LSB, K_f near 7.6 GHz at ss_hot was 2.8 MHz and R only 84. A 3-fin LSB at
l = 23 nm gives 1.84 MHz and R = 140 there.

Carries larger than one coarse LSB
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With exactly binary coupling capacitors R at ss_hot was 170 at the carry from band 111 to 112, against 135 to 147
in the neighbouring bands, because the fixed 0.15 fF and the switch load on every inner net make a small cell
switch less than its share. Every coupling capacitor now carries 0.25 fF more than its binary weight, and R at
ss_hot lies between 139 and 150 in every band from 5.0 to 7.5 GHz.

DCO bench over its time budget
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With one deck per band at a 0.5 ps step the bench took over 6 CPU minutes at tt. Each band now runs at the longer
of the caller's step and a 200th of its period, the codes of one stage share a deck, and each code runs 2 periods
to settle and 3 to measure. The bench takes about 4 CPU minutes a corner and the frequencies moved by at most
1.3e-4.

Tuning fit off at the top of the range
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A fit cubic in the coarse code missed the ss_hot points by 2.7% near the top of the range. The fit is now of
degree 6 in the coarse code and 3 in the fine slope, within 0.45% of every simulated point at every corner.

TDC
---

No operating point
~~~~~~~~~~~~~~~~~~

The first transient stopped with "Transient op failed". A PMOS in the lap counter bit had lost its gate node, and the NAND-gated rings and dynamic flop nodes have no stable DC state in any case. The netlist was corrected and the testbenches start from zero with ``uic``, relying on the first re-arm to clear every node.

Outputs held at mid-rail
~~~~~~~~~~~~~~~~~~~~~~~~

The captured laps, sign and done settled at 0.4 to 0.6 V. The capture window was so short that its pulse peaked at 0.52 V. The window was widened to about 75 ps by loading the first delay stage with 3.5 fF, and the window gate was given 3-fin pull-up devices.

Sense amplifier stuck on one side
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With one input tied to a resistor-divided reference, every decision went to the same side. Charge left on the undriven input-pair drains outweighed the weak 0.35 V reference. The amplifier now compares two full-swing signals of opposite sense.

Codes in pairs
~~~~~~~~~~~~~~

Codes moved in steps of two laps. The slow lap parity came from a TSPC toggle whose output rises after two gate delays and falls after one, so the catch point moved by about 10 ps (two steps) with the parity of the lap. The sense amplifier now samples the slow ring nodes themselves, and the parity only decides which pass of a slow edge is the catch. It is clocked about half a lap late, so it is stable at every decision.

Decision cut short
~~~~~~~~~~~~~~~~~~

At some samples both amplifier outputs stopped at about 0.33 V, because the slow ring node fell back within the evaluation and switched off the input device. A shorting device between the input-pair drains was added, so a decision that has started always completes.

Runt count clock
~~~~~~~~~~~~~~~~

A lap bit was captured at 0.37 V. The stop path through the parity swap and a three-high stack took 65 to 73 ps from the sample, which is later than the mid-lap count edge, so stop cut a count pulse short. The parity check became a static mismatch gate that is settled before each decision, stop is set directly by the qualifying decision through 2-fin devices, and the count clock was slowed by 1 fF. Stop now arrives 50 to 65 ps after the sample and the count edge about 75 ps after it.

False stop at 60 ps
~~~~~~~~~~~~~~~~~~~

A 60 ps error of either sign read 7 laps. At the sample where the slow ring's falling edge met the fast edge, the sense amplifier hung near mid-rail for 40 ps, the latch of the decision set halfway and fell back, and the stop flop took that fall as the catch. Stop is now set only by a decision that finds the fast edge ahead on a parity match, after a decision has found it behind at least once, so a latch that falls back cannot end a conversion.

No conversion ended
~~~~~~~~~~~~~~~~~~~

After the sense amplifier was moved onto the ring nodes, every conversion still read done = 0 at the capture. The input pair compared slow1 with slow0, whose crossing lies half a stage ahead of slow1, and the fast ring enable still carried 0.6 fF. The fast edge started about 30 ps behind and needed more laps than the test cycle allowed. The reference side was moved to slow2 and the enable load was removed.

Offset that depends on the error
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At zero error the fast ring starts 7 to 10 ps after the slow ring, but only 3.5 to 5 ps at 20 ps of error. With both start latches setting together both pull-up devices of the slow ring enable conduct, and the series pull-up of the fast ring enable starts from a stack node whose charge depends on which latch set first. Four-fin release devices reduced the spread from 6 to 4 ps. The residual spread makes an error near zero read as 2 instead of 1.

Trim too weak to collapse the step
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The trim step is about 0.44 ps, so trim 0 still gives 3.5 ps and a 200 ps interval cannot overflow the lap counter through trim alone. The overflow testbench collapses the step to about 1.5 ps with extra load on the fast ring instead.

Laps captured at mid-rail
~~~~~~~~~~~~~~~~~~~~~~~~~

With a conversion still running at a falling edge of a, lap bit 0 was held at 0.36 V. The capture is a clocked inverter that holds the pin charge without regeneration, so a bit that moves inside the window keeps an intermediate level. This is not fixed in this cut. Done and sign are always clean, the laps are defined only with done high, and the testbench checks the laps only then.

False stop at 60 ps
~~~~~~~~~~~~~~~~~~~

A half-set seen latch fell back after a near-metastable decision, and the stop flop took the fall as the
catch, so a 60 ps error stopped early. Stop is now set by a "before" decision qualified by a lap parity match,
once the converter is armed.

Calibration and overflow read a wrap as the catch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The 167 ps calibration conversion reads 12 laps instead of about 37, and the 200 ps conversion with a collapsed
step ends with done = 1 instead of an overflow. The count parity settles only about 12 ps before the next
sample and the mismatch gate is evaluated through the whole decision, so a wrap of the slow ring is taken as
the catch. The second TDC below replaces the lap parity with a count of the slow edges that pass before the
fast release.

Captured laps at mid-rail
~~~~~~~~~~~~~~~~~~~~~~~~~

The capture has no regeneration, so a lap bit that moves inside the capture window keeps an intermediate level.
Laps are valid only with done = 1, and the bench checks them only then. The second TDC captures into
regenerative latches.

Offset near zero error
~~~~~~~~~~~~~~~~~~~~~~

The release of the fast ring through its series pull-up came 7 to 10 ps after the slow ring's, so an error
near zero read two laps. A 1.5 fF load on the slow ring's release balances the two, and errors of 0, 2, 4 and
8 ps of either sign then read one lap (conversions at a 1.5 ps step, tt). The margin of this load against a
fast ring that samples before the first slow edge is not yet checked over every error. The closed-loop entry
below gives the effect on the loop.

Second TDC
~~~~~~~~~~

The entries below come from schematic runs of the second TDC at tt unless they say otherwise. It counts the slow
edges that pass before the fast release, stops on the catch after the last of them through a static,
set-dominant latch, and counts laps in static flops. Several of its faults are still open and on the pending
list.

Lap flop would not toggle
  Keepers of 40 nm and then 100 nm length still held the master node at 0.2 to 0.37 V against a 1-fin pass
  gate, so the lap bit never moved. The keepers are now clocked inverters, which do not fight the write.

Sense amplifier too slow for its loads
  Driving the phase latch and the decision latch directly, its output fell only to 0.3 V within the 40 ps
  evaluation and no decision registered. Its outputs are now buffered by inverters and its tail has 4 fins.

Count pulse at the fast release
  The count clock was taken from fast0 low, and fast0 falls first when the fast ring starts, so every
  conversion stopped at one lap. The count clock is now gated by a latch that sets after the first decision.

Catch counter cancelled its own stop
  A catch counter that incremented on the final catch removed its own match before the stop window opened, and
  conversions ran to the capture. The catch count now starts at zero and stop sets a lap after the last catch.

Catch enable too late
  Enabling catches from the count gate lost the catch on the lap after the first decision. Catches are now
  enabled directly by an "after" decision, one gate after the phase latch moves.

Edge tracker reopened, then closed too early
  Closing the tracker of slow edges with fast1 or the decision latch left a gap in which a slow edge set the
  latch back. Closing it with fast_en through two plain inverters closed it about 30 ps before the effective
  sample, so a 40 ps error read one lap. It is closed by fast_en through two inverters loaded with 1.3 fF.

No decision with both inputs low
  Comparing slow1 with slow2 left the input pair off for a stage after slow1 fell, and decisions near the
  half-lap boundary stayed open for several laps. The amplifier now compares slow1 with its own complement.

Step spread over mismatch seeds
  With one 2-fin device for each ring device, 20 seeds at tt gave steps from -1.80 to 11.1 ps (3.3 ps rms), and
  the ring devices alone moved one seed from 4 to -1.5 ps. Each ring device is now four 1-fin instances, which
  gave 2.52 to 5.76 ps (0.90 ps rms) at tt (tdc_seeds bench).

Bins near zero (open)
  The release offset depends on the error near zero. With 0.6 fF on the slow release errors of 2 to 12 ps all
  read 3 laps, with 1.6 fF errors of 1 to 8 ps read 1 lap and -8 ps read 2. The final 1.1 fF lies between and
  was not swept. The model bench's transfer run at tt reads -2 laps from -4.7 to 0 ps and +2 from 0 to 5.6 ps.

Step that moves with the corners (open)
  The step comes from explicit capacitance added to the slow ring, which scales with cscale while the device
  capacitance does not. The step is 8.15 ps at ss_hot and 1.70 ps at ff_cold against 3.92 ps at tt. The
  difference should come from device loads, with equal explicit capacitors on both rings.

Late conversions in the b-first order (open)
  At tt a -61 ps error ran past its expected 16 laps and read done = 0, while +59 ps read 15 laps in 1.59 ns,
  so one slow edge is counted twice or a catch is missed in that order. Not traced yet.

No conversion at ss_hot (open)
  In a short check at ss_hot every conversion read done = 0 and the slow ring was already running before the
  first start edge, so the testbench's first re-arm did not clear the start latches. Not traced yet.

Bench cost (open)
  At 615 devices ngspice takes about 28 ms a time point, so the tdc bench as written (about 80 ns of conversions
  at 1 ps) needs an estimated 35 to 60 CPU minutes a corner against 5, and was never run to its end.

Benches of the second TDC on the first-cut TDC (open)
  With the first-cut TDC restored, the tdc bench's deck first asked for inner nets that only the second TDC
  has, and every bench that calls the TDC's step run stopped. The deck now saves only the probes that the TDC
  subcircuit has, and the step run works on both TDCs (5.52 ps at tt). In the sign-off run the tdc bench still
  stops on the first-cut TDC (its fit at tt finds the codes falling as the error rises), and the transfer run
  that the model bench takes does not finish a 0.20 ps conversion at tt or a -33.98 ps conversion at ss_hot.

Third TDC
~~~~~~~~~

The product TDC takes its step from device lengths alone and stops on a lap-code match instead of a
slow-edge counter. Each ring keeps a four-state twisted-ring code of its own laps, and the stop is taken at
the first decision that finds the fast edge ahead of the slow edge while both codes agree, so the count m of
slow edges passed before the fast release is held as the difference of the two codes and every near-edge
judgement is made by the arbiter alone. Each code moves three stages after its ring's tap node falls, so both
are steady through every decision. The entries below come from short conversion runs around the
TDC at a 1 ps step unless they say otherwise. A draft with the first of these fixes is kept on the branch
``tdc-third-cut``.

Step from device loads
  Plain rings of 2-fin inverters with 0.15 fF wire loads ran 1.48 times slower at ss_hot and 0.69 times
  faster at ff_cold than at tt for every stage count and length tried (3 to 9 stages, 20 to 64 nm). With one
  device at a time given 10 mV, the period spread (root sum of squares) was 0.77% for nine 20 nm stages,
  0.99% for five 40 nm stages and 1.25% for three 64 nm stages at tt, which at T1/step = 24 gives a step
  spread of 0.91, 1.16 and 1.46 ps. The rings have seven stages of 26 nm (slow) and 24.6 nm (fast) devices
  and no explicit capacitors, and the step came out at 3.70, 5.69 and 2.44 ps at tt, ss_hot and ff_cold
  (step runs, trim 4), with T1/step 25.1, 24.1 and 26.8.

Start latches that leak at ss_hot
  The armed and set nodes of the start latches were dynamic for up to a reference period, which an off device
  at 125 C discharges in far less. Both nodes now carry weak long-channel keepers.

Sense amplifier too slow for a moving input
  At a catch the slow edge arrives within a few ps of the fast edge, and the sense amplifier's decision
  followed the slow node as it kept rising, so the fast edge had to lead by about 10 ps to read as ahead. It
  was replaced by an arbiter of two cross-coupled NAND gates, which keeps whichever rising edge came first.

Rings pulled together
  With the arbiter and the count-clock gate on the ring nodes, a conversion of 37 ps closed at about 2.2 ps a
  lap against 4.4 ps for the free rings, and codes near zero read one to three laps high. The decisions of
  both gates kicked back into the rings. Both now reach the ring nodes through minimum inverters, and the
  conversions close at the free step.

Stray decision when slow1 falls
  The arbiter flips to "fast first" when slow1 falls while fast1 is still high, and a stop fired on that flip
  if the slow code had not yet moved. The stop stack now takes the buffered slow1, which is low by then.

Release offset that depends on the error
  With the first set formed by a parallel pull-up and the second by a series one, the release offset moved
  from +3.7 ps at an error of 1 ps to -8.8 ps at 40 ps. The first and second sets are now formed by small
  gates that each pull down through one minimum foot, with a symmetric pull-up, and two equal inverters drive
  the rings. The offset then stayed within -2.5 to +1.7 ps over errors of 2 to 31 ps at tt.

Count pulse too small, stop latch too slow, late lap code
  A count clock from a three-high PMOS stack reached 0.6 V and the lap bits missed counts, so it is a NAND with
  a 3-fin inverter. A four-high stop stack did not flip the latch within the decision, so the match is gated
  ahead of it. The ripple lap bits settled after the next decision at ss_hot, so both codes are twisted rings.

Holds that did not write
  The lap nodes are held only by weak keepers once the count clock parks, and the arbiter and the done gate
  could not overwrite a held output either. The lap holds now take the keepers' inverters and do not invert,
  and the sign and done holds take buffered or 2-fin signals.

Re-arm pulse at ff_cold
  The re-arm pulse peaked at 0.48 V at ff_cold with its first capacitors. They were raised, and the pulse now
  ends 231, 398 and 129 ps after the capture edge at tt, ss_hot and ff_cold.

Codes near zero at ff_cold
  In the sign-off design run the tdc bench at ff_cold found the codes within 5 steps of zero falling as the
  error rose, 7 codes beyond half a step of the wrong sign and a code of 0, at a 2 ps step and still at
  1.05 ps. The re-arm pulse cleared the lap counter, both codes, counting and the stop, and ended before the
  rings parked, because the rings stop only once the cleared start latches release them. The parking fast ring
  then gave one more count pulse, which set counting and the first lap bit for the next conversion, and in one
  conversion the stop stayed set through the re-arm and the next conversion read 0 laps (short conversion runs
  at ff_cold). Each ring's state is now held clear while its own enable is low (slow code, wrap bit and far
  flag on slow_en, fast code, counter, counting and stop on fast_en), and the re-arm clears only the start
  latches.

Two slow edges before the fast release at ff_cold
  A calibration conversion of 166.7 ps at ff_cold, with three slow edges before the first fast edge, stopped at
  the catch of slow edge j + 1 and read 42 laps against 68.6 at the ring step (tdc bench, sign-off design run). The fast
  code had jumped by two at the sixth fast edge (calibration run at ff_cold). Its flop outputs float while the
  flop clock is low, and one of them fed a pass gate of the code comparison, which shared its charge with the
  floating output when the slow code moved. The comparison now takes that polarity of the fast code from a
  second inverter. The edge times at tt showed two more races of the same kind. On fast2 the fast code moves
  within a few ps of the fall of before, which can give a false match on the catch of slow edge j + 1, and on
  slow5 the slow code moves while slow_tap is high, where the flop's glitch on the bit that stays can give
  one. Both codes are now clocked three stages after their tap node falls (slow4 and fast4).

Step after moving the code flops
  With the code flops on slow4 and fast4 the rings' loads moved, and the step at trim 4 fell to 3.37 ps at tt
  and 2.13 ps at ff_cold, where T1/step came to 30.5 (step runs). The step also shrinks faster than T1 towards
  ff_cold, so even the first rings gave T1/step = 26.8 there, close to the limit of 27. The fast ring's devices
  are now 1.65 nm shorter than the slow ring's instead of 1.4 nm, and the step came out at 3.98, 6.15 and
  2.56 ps at tt, ss_hot and ff_cold, with T1/step 23.3, 22.2 and 25.4 (tdc bench step runs).

Bins next to zero (open)
  The -1 and +1 bins are still wider than a step, 1.5 steps at tt and ff_cold and 1.5 and 1.75 steps at
  ss_hot (tdc bench design runs of 2834a34). Edge times at tt split the cause. The first-set gate switches
  2.5 ps sooner when both sets arrive together than when they are 10 ps or more apart (22.4 against 24.9 ps
  from the first set), and the second-set gate is 0.8 ps slower, so the fast release trails by about 3.5 ps
  more at zero error than at 9 ps. Set inverters of 4 fins, 80 nm pull-ups in both gates, 40 nm feet, a
  pull-down on the inner nodes of the second gate's stacks and a sign arbiter of 1-fin devices each left a
  change of 2.6 ps or more (design runs at tt and ff_cold).

Wrap bit clocked on the wrong edge
  The bit that marks four slow edges before the first count pulse was clocked by a code bit that falls after
  two edges, so every calibration conversion read done = 0 at tt and ss_hot in the first sign-off run. It is
  now clocked by the code bit that rises after four.

Cost
  The TDC has 466 devices and simulates at about 13 to 14 CPU s a ns at a 1 ps step, so the tdc bench cannot
  meet its 5-minute budget (figures under the tdc bench in the README).

Divider, retiming flops and counter
-----------------------------------

The entries below come from schematic runs at tt (TT models, 0.70 V, 25 C) with a 20 ps clock edge through an
inverter pair, except the second, which was found in a cycle model of the divider chain.

Divider operating point
~~~~~~~~~~~~~~~~~~~~~~~

The first divider deck stopped at the operating point with "timestep too small" after gmin and source stepping
had failed. The output stage of a TSPC flop floats while its clock is low, so with ck held low the DC solution
is not defined. The benches of these blocks start the transient with ``uic`` from 0 V on every node, as the
loop deck does, and ``.ic`` sets any other start state.

Code change inside a cycle
~~~~~~~~~~~~~~~~~~~~~~~~~~

With n applied straight to the 2/3 cells, a change of n in the first three ck periods after a div edge gave
one interval that mixed old and new bits (23 to 24 gave 19). The cells use their bits at different times,
from four ck periods before the cycle boundary to three after it, and the control logic writes n at the
reference edge, about one ck period after the div edge in lock. Four code latches now take n while mod3 is
high (ck periods N - 12 to N - 5 of each interval), so every interval is wholly old or wholly new.

Retimed edges one period apart
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With equal output inverters, q2 - q1 came out 3.8 ps short of one ck period at 6 GHz, because q1 also drives
the second flop and the TDC b input. q2 now carries a copy of that load (a gate pair as large as the second
flop input and 1 fF for the b input), which leaves an error of 0.12 ps.

Code window overlapping the cells' reads
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The code latches loaded while mod3 was high, but cells 2 and 3 read their bits inside that window and cells 0
and 1 just after the div edge. At tt and 6 GHz a change from 23 to 24 counted 21 (1.2 ck cycles after the div
edge) and 20 (2.2 cycles before it). The code is now loaded while state3 is high, between the reads of one cycle
and the next, and twelve changes between 23 and 24 at 9 GHz then counted only 23 or 24.

Code bit slow to pass a one
~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the state3 window and an NMOS pass device, ff_cold at 12 GHz counted 28 once, on a change from 29 to 30 near
the end of the window, because the NMOS passes a one slowly against the keeper. Each code bit now passes through
a full transmission gate, and the same schedule passed at ff_cold.

Runt check on the supply ramp
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The RETIME and FCNT benches flagged runts in the first 0.1 ns, while the supplies charge from 0 V. The check now
starts after the first clear (FCNT) and two periods before the first data pulse (RETIME).

Buffers
-------

The entries below come from schematic runs at tt (TT models, 0.70 V, 25 C) with the output buffer loaded
by 20 fF of wire and an inverter of 16 fins on each device, and the reference buffer by 3 fF.

Output buffer edges too slow
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A three-stage chain of RVT inverters with 2, 6 and 16 fins gave 25.7 ps rising and 20.3 ps falling edges
(20 to 80%) at 6 GHz, against a 20 ps limit. The last stage was too small for the load, and its pmos is
weaker than the nmos at equal fins. The chain now has four stages that grow by about 2.5 each, ending in
28 pmos and 24 nmos fins, which gives 15.2 ps rising and 13.8 ps falling edges.

Reference buffer delay at its limit
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Two RVT inverters of 2 fins each gave 29.5 ps of delay from the 50 ps input edge, against a 30 ps limit,
because the first stage only switches once the slow input edge passes its trip point. Both stages now use
LVT devices (4 and 3 fins, then 6 and 5), which gives 16.9 ps.

Control logic
-------------

Unknown outputs after a reset without clock edges
   A testbench that released ``rst_n`` before any ``clk`` edge left the codes unknown, because the reset
   synchroniser never saw a falling edge. ``rst_n`` must be held low over at least two rising edges of ``clk``.

Saturated error ends lock at once
   An unfinished conversion reads as 253 half-laps, which in the acquisition gear moves the fine value by
   about 80 LSBs and can drive the fine code to an end, so loss of lock is flagged before the fourth cycle.
   This is the intended behaviour, and the 4-cycle rule is tested with errors of 17 laps instead.

``$isunknown`` in Icarus 13
   ``$isunknown`` on a concatenation of outputs reported unknown values that none of the printed signals showed. The start-up
   unit test uses a reduction XOR compared with ``1'bx`` instead.

Integrator windup during phase acquisition
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the first cold starts closed around the unit-test plant, saturated errors at a random divider phase drove
the integrator past 231 within 6 cycles, so the coarse code moved back and forth over 2 to 4 bands and fine lock
took up to 312 cycles. Fine lock now starts at the fine code interpolated to 128·N between the counts at fine 32
and 224, and the acquisition gear counts finished conversions only. Fine lock then took at most 206 cycles.

Limit cycle at a small K
~~~~~~~~~~~~~~~~~~~~~~~~

With K = 21 (S = 612, N = 29) the proportional kick of a full 127-lap error moved the phase across the whole
conversion range within the two cycles of latency, and 1 of 33 slow-plant cold starts held a limit cycle of
about ±100 ps until the fine-lock timeout. Dropping unfinished conversions from the integrator stopped pull-in of
50 MHz and more, and clamping the kick to 15 or 31 half-laps stopped phase acquisition. The proportional path
now limits an unfinished conversion to ±min(253, floor(29·S/(5·N))) half-laps, about 2.9 DCO periods, while the
integrator still takes 127 laps. Every reachable case then locked with the same pull-in.

R corrected from moves made during pull-in
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Coarse moves made before lock corrected R to 112 and 136 against the plant's 160, because the integrator had not
settled. Only a move made while locked now starts a correction, 256 cycles after the move.

Loss-of-lock flag a cycle late
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The sticky loss-of-lock bit of STATUS was set one cycle after the sequencer entered band search. It is now set at
the same edge.

Simulator crash on a formatted string
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Icarus 13 crashed on a ``$sformatf`` inside a conditional expression in an initial block of a generate loop. The
reset testbench uses an if/else statement instead.

Unit-test plant after the DCO redesign
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The unit-test plant spread its bands geometrically, with code 64 near 6 GHz. With the start code moved to 90
for the 7-bit DCO, its cold starts began at 14 GHz on the fast plant and failed calibration. The plant's bands
now fall linearly in period from 2.47 to 13.3 GHz, as a bank of equal capacitor steps gives, and the expected
K_f of the cold-start test follows the same law.

False loss of lock at the end of the fine range
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the logic bench a target 0.4 fine LSB into band 0, with the preset one code on the far side, locked within
2 laps and then declared loss of lock, because the integrator reached code 0 with no coarse code left while the
phase was still settling. The case failed at every corner's plant. The rail now counts as loss of lock only while
the TDC reads outside the lock window, and the unit test of the rail holds the error at 5 laps, inside the far
limit, so that only the rail detector can end lock there.

Trim bisection run to its end at ff_cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model bench at ff_cold in the sign-off run ended its co-simulated cold start at N = 20 in ``cal_fail``. The
first-cut TDC read 29 laps of the 100.6 ps start period at trim 4 against the target of 44, so the bisection ran
to trim 0, where the measured 0.38 ps a code left a 2.0 ps step, and S came out at 2007, above the limit of
2000. The same start failed at N = 24 and 30. The logic bench's ff_cold plant passed only because its trim step
was an estimate of 0.24 ps. The laps of a DCO period follow the DCO's capacitor spread, which the TDC's rings do
not share, so the target of 44 laps asks for a 2.3 ps step at ff_cold and a 6.4 ps step at ss_hot whatever the
TDC. A trial now also raises the step when its own S is above TRIM_S (1053, the S of a 3.8 ps step), which the
rings' device speed moves the other way. With the sign-off run's block figures the cold starts at N = 20, 24 and
30 kept trim 4 and locked within 4.14 µs (co-simulation, design run). Two tb_cold plants with the DCO faster than
the rings hold the case, and on them the old rule chose trims 2 and 0 and left 60 ps converting in 2.0 and 2.7
ns.

Acquisition gear spent on a move of the pull-in
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

tb_track started at other divider phases (4.7 to 7.9 DCO cycles) gave a peak phase error of 41 ps through the
drift instead of 25 ps, against the 30 ps limit. A coarse move during pull-in had taken the one reload of the
acquisition gear that the first move after entering FINE was given, so the first move in lock, which carries
the 10 LSB error of R, was taken at the tracking gains. Moves of the pull-in now leave the reload to the first
move made in lock, and 11 start phases gave 24.6 to 26.5 ps. tb_modes checks the gear on the first move in lock
after a move of the pull-in.

Rail flagged late with a finer step
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the third TDC's figures in the plant files (3.70 ps at tt), the logic bench's beyond_top_flagged case failed
in a design run. The target moving past fine 255 of band 127 was flagged at 64.4 ps (17.4 laps) through the
far-error path, past the window of 16 laps (59.2 ps). While the target moves, the integrator trails
the code by the proportional term, about 1.3 LSB at the 45 ps tracking error of the case, so the code sat at 255
for about 45 cycles before the integrator saturated. With the first-cut step the window was 88 ps and the
saturation came first, at 73.4 ps. The rail is now the integrator within its last LSB of an end band, with a TDC
reading outside the lock window and pushing outwards, and the case is flagged at 49.0 ps. A target inside the
last code holds the phase within the lock window, so fine_top_end and fine_bottom_end still hold at every corner,
and tb_modes checks that an error pushing inwards keeps lock there. At ff_cold the case's own move gives a
tracking error of about 45 ps, past the 16 laps of a 2.43 ps step while the target is still inside the range, so
the bench moves the target at half the rate at ss_hot and ff_cold (flagged at 28.6 and 25.7 ps against windows of
91 and 39 ps).

No outcome for an N beyond the DCO
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With N = 30 on the logic bench's tt plant cut to a 7.3 GHz top, a co-simulated cold start (design run, 8000
cycles) went from band search to fine lock at fine 255 of band 127, timed out after 512 cycles and went back to band
search every 1188 cycles, with no flag and no lock. The logic bench's cases n30_above_dco_range_flagged (top at
7.4 GHz) and n20_below_dco_range_flagged (bottom at 5.1 GHz) failed on that logic with no RANGE within 5000
cycles. The sequencer now has a RANGE state, shown by STATUS bit 8. It is entered from the gain counts when the
fine start code's crossing lies more than 16 LSB past the end of the last band (R more for the bottom, because the
search never measures band 0 and ends in band 1), and from fine lock after four timeouts in a row that each saw the
integrator in the last code of an end band. RANGE parks the DCO at the end it could not pass, holds lock low and is
left on a new N, relock or enable. Both cases now reach RANGE 3.4 to 3.5 µs after enable and lock once N = 24 is
written.

Model and logic bench
---------------------

TDC read as a relay
~~~~~~~~~~~~~~~~~~~

The model bench at tt found no code of ±1 in the second TDC's transfer curve: errors from -4.7 to 0 ps read -2
laps and from 0 to +5.6 ps read +2, so the code jumps by 6 half-laps at zero. With 0.87 ps of jitter in front of
it the TDC's average gain is 5.6 times the linear gain, and the loop's bandwidth is 35.9 MHz with 24.9 degrees of
margin. Even centred bins act as a relay here, because the DCO is quiet (-92 dBc/Hz at 1 MHz) and the jitter in
front of the TDC is 0.4 to 1 ps against a 2 to 7 ps step. The filter gains must be set for the TDC's average gain
at its own jitter, and the TDC must read ±1 near zero. Both are open, and the rows are on the pending list.

Filter gains for a TDC of one-step bins
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model took the TDC's average gain at a Gaussian jitter found with the linearised loop. It now reads the gain
from the cycle-level loop in lock with the gains under study and the corner's random noise, as the regression of
the code on the error in front of the TDC, so the loop's own quantisation and the modulator's wander are in the
spread. Against the jitter transfer measured on the same loop with a 0.2 ps reference modulation, this gain read
at most 10% high. The design runs below take an ideal TDC with one-step bins (3.8, 5.0 and 2.9 ps at tt, ss_hot
and ff_cold, T1 of 24 steps) and the dco bench's tuning and DCO noise at each corner, over every N, band and count
error of the model bench.

=================== ================= ================= ================= ===============================
G_P, G_I            tt                ss_hot            ff_cold           settling at tt, 20 ps steps
=================== ================= ================= ================= ===============================
299, 100 (former)   13.8 to 19.9 MHz, 9.8 to 16.9 MHz,  16.6 to 22.8 MHz, 6 cycles on target, 13 to 31 with
                    54.1 deg          56.7 deg          51.2 deg          the DCO 2.8 MHz off
150, 50             3.9 to 5.4 MHz,   3.1 to 4.6 MHz,   4.9 to 6.9 MHz,   10 to 12 cycles on target, 39 at
                    63.2 deg          61.1 deg          63.8 deg          0.4 MHz off, not within 42 in one
                                                                          direction from 0.7 MHz off
150, 38             3.8 to 5.3 MHz,   2.9 to 4.4 MHz,   4.7 to 6.8 MHz,   10 to 12 cycles on target, not
                    67.2 deg          65.7 deg          66.3 deg          within 42 in one direction from
                                                                          0.4 MHz off
=================== ================= ================= ================= ===============================

The settling is the co-simulation of CTRL with the plant at tt and N = 24, from preset codes with the acquisition
gear of 2 kp and 4 ki and a divider edge 20 ps early or late, counted as the loop bench counts it, with the DCO on
target at the preset codes or off by the given amount. The TDC's gain near zero is about twice its linear gain in
lock (1.5 to 2.9), so the gains that keep the bandwidth within 2 to 8 MHz give half the former gain to the large
errors of acquisition. A preset a fine LSB off then leaves a phase offset that the slow integral removes only
after the 42-cycle window, and the last whole deck at tt started 2.8 MHz off. An acquisition gear of 4 kp and 8 ki
with G_P = 150 and G_I = 50 acquires as the former gains did, and it settled in 6 to 32 cycles for offsets up to
2.8 MHz of either sign, with the logic bench passing its 40 cases (design runs on a copy of the logic). The logic
now takes these gains and this gear (next entry).

Loop bandwidth above 8 MHz
~~~~~~~~~~~~~~~~~~~~~~~~~~

G_P = 299 and G_I = 100 were chosen for the TDC's linear gain, which put the crossover near 2.9 MHz. In lock the
TDC reads small errors at 1.5 to 2.9 times that gain, and the design runs of the model with one-step bins
(previous entry) put the bandwidth at 9.8 to 22.8 MHz over the three corners, above the 8 MHz limit at every
corner. The power-on gains are now G_P = 150 and G_I = 50, which gave 3.1 to 6.9 MHz and at least 61.1 degrees in
the same runs, and the acquisition gear is now 4 kp and 8 ki, which keeps the acquisition gains of the former
defaults. On the logic bench's tt plant (first-cut TDC figures) the co-simulation at N = 24 settled 20 ps steps of
either sign in 5 to 24 cycles with the DCO up to 2.8 MHz off at the preset codes, as the former gains and gear did
on the same plant (design runs of the product logic). The logic bench passed its 40 cases, and tb_modes checks the
gear at 4 kp and 8 ki. The loop bench has not been run with the new gains, so its figures for lock_typical,
lock_corners and model_agreement still come from the former ones.

Clustered charge kicks
~~~~~~~~~~~~~~~~~~~~~~

The first impulse-sensitivity deck spaced its kicks by a guessed period. With the true period 1% off, each
node's 16 kicks fell into 4 clusters and the flicker coefficient came out 9 times too high. A short run now
measures the period first, and the kicks are placed at exact phases.

DCO drift after a start from rest
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A DCO started with ``uic`` drifts for about 2 ns while its coarse cells' bias nets charge. The kick deck sets
those nets to vdd_dco/2 with ``.ic`` and reads each kick as the difference between a kicked and a quiet copy on
one time grid.

Shared state of simulator runs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

cocotb's runner keeps the state of its last test, so two simulations started from threads shared one log and
one job file. The co-simulation now starts the simulator directly with the cocotb environment.

Register write lost after reset
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A register write on the second edge after reset release was lost in CTRL's reset synchroniser. The harness waits
3 cycles after release.

Hold case missing its targets
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The frozen fine code is up to one LSB from the integrator, which alone moves the divider edge by up to 1 ns in
10 us, so the first hold case missed its release phases by 0.6 ns. The drift is now set from the frozen code's
own frequency, and the release phase is checked within 50 ps.

Gain check that could not see R3
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first measure of the loop gain after a change of N (the integrated error after a 30 ps step) moved only 14%
for a gain 1.5 times too high. The share of the step removed in the 5 cycles after the first response moves 1.52
times for a 1.5 times gain, and is checked within 20%.

Model bench plant with the typical delays
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model bench's plant took the step, T1 and trim step from its own TDC runs but left the reference duty, the
DCO start delay, the retiming delay, the conversion overhead and the re-arm delay at the plant's defaults, which
are typical-corner values (150 ps of conversion overhead and 240 ps of re-arm delay at ff_cold, against 70 and 140
ps in the corner's case file). These figures now come from the corner's case file, as in the logic bench. They
did not cause the ``cal_fail`` at ff_cold.

Closed loop
-----------

The loop was first closed with stand-ins for the DCO (a phase integrator fitted to the DCO bench), the divider
and retiming flops, and the TDC (both in SystemVerilog), and the blocks were then replaced by their
transistors one at a time. The entries below are the decks that failed on the way.

Two co-simulations in one ngspice
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first stand-in deck loaded the control logic and the stand-ins as two Icarus co-simulations. ngspice
printed "This VVP simulation has already run and can not be reused" and crashed (exit code -11), because the
Icarus library holds one simulation in a process. One top module now holds the control logic and the
stand-ins together.

Co-simulation hung at time 0
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With one top module whose output port was 38 bits wide, ngspice never advanced past time 0, because its
Icarus link reads at most 32 bits of a port. The top modules now split their outputs into ports of at most
32 bits. The same run showed that ngspice lists the nodes of a port from its most significant bit, and the
deck writer now orders them that way.

Counter outputs on the retimed edge
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The deck writer first named the counter outputs q0 to q10, so its bit 1 was joined to the retimed divider
edge q1 that feeds the TDC. It was found in the generated deck before a run with the counter. The counter
outputs are now cnt0 to cnt10.

Initial error of 10 ps instead of 20 ps
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The reference is delayed once, before tracking starts, so that the divider edge arrives 20 ps after the
reference edge. The first stand-in run started from 10 ps, because the delay was computed from the source's
edge times and left out the reference buffer. The pre-run now measures the buffer delay, and the stand-in run
then started from 20.4 ps.

Whole deck hunting at three laps
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first deck with every block as transistors (tt, preset codes from its own DCO and TDC runs) started from
20 ps and pulled in within about 9 cycles, but then hunted between -3 and +3 laps, with the last reading of 3
laps 21 cycles after tracking began. The run was stopped after 33 of its 45 cycles, so its settling figure was
not taken. The TDC read two laps at zero error, because the fast ring's release through a series pull-up came 7
to 10 ps after the slow ring's, so the code jumped from -2 to +2 across zero and the relay gain was three times
that of a TDC reading one lap. A stand-in TDC with the same 8.5 ps offset reproduced the hunting (lock after 43
cycles), and one with an offset below a step locked in 5. The slow ring's release now carries
1.5 fF, so that errors of 0, 2, 4 and 8 ps of either sign read one lap and 20 ps reads 3 and 4 laps (TDC at a
1.5 ps step, tt).

Divider edge taken in a long reference gap
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the pre-run gone, only the tracking edge of the reference was placed at first, so the reference period
before it was 6.8 ns. The TDC re-arms on the falling edge before the edge it measures and took a stale divider
edge, the first conversion in tracking read done = 0, and the acquisition gear drove the fine code to 0. The deck
now places the edge before the tracking edge as well.

Preset 12 fine LSBs off in the loop deck
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The DCO bench's preset gave 6.0005 GHz and the loop deck ran at 6.0102 GHz, which read as a phase ramp of 2 laps a
cycle. The deck started the coarse cell nets at 0 V instead of their bias, and the DCO bench measured periods 2 to
6 ns after the enable while those nets still settled. The deck now sets the cell nets with ``.ic``, and the loop
bench runs its own DCO points with the deck's loads and step and measures them 6 to 8 ns after the enable.

Logic probe with every output unknown
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The logic-alone probe held rst_n low from time 0, so the asynchronous reset saw no falling edge and every register
stayed unknown. The probe, like the deck, pulses rst_n low after time 0.

Pauses read as failures
~~~~~~~~~~~~~~~~~~~~~~~

A deck that pauses with ``stop when`` prints "simulation interrupted", which the project's run check treats as a
failure, and the stop stays armed after ``resume``. The loop bench counts exactly the pauses it set, removes only
those notices before the usual checks, and deletes each stop before resuming.

Whole deck with the second TDC
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the second TDC (567 transistors in that run) the whole deck had 935 transistors and ran at 25 to 30 CPU s a
simulated ns, against 17.6 with the first-cut TDC, so 42 cycles at tt need about 85 CPU minutes. A 2 ps maximum
step took as long as 1.5 ps, because the step is set by the truncation error in the TDC rings, and 2.5 ps stopped
with "timestep too small" at the DCO ring. A 20-cycle run at tt (2 ps step) had not locked by its last cycle: the
acquisition gear overshot, and the error sat at -9 to -12 ps for about 10 cycles while the TDC read -3 laps. The
first-cut TDC with the same DCO and logic locked in 7 cycles, so the product keeps the first-cut TDC until the
second holds the loop.

Block runs stopping at ff_cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At ff_cold (FF models, 0.735 V, -40 C) the loop bench's own DCO run, with the deck's loads on ck and a 2 ps
maximum step, stopped with "timestep too small" at node vdd within 0.7 ns of the enable, so neither run of the
two-run method was made. The stops examined came on a rising edge of ck, which takes about two 2 ps steps at this
corner, and the singular-matrix warnings before them named nodes all over the deck, most often the inner nodes of
the fine varactors and of the load copy on q2. The DCO ran with no loads and stopped with any one of the divider,
retiming flops, counter or output buffer on ck. An ideal supply, a larger gmin, rshunt, a tighter reltol,
trapezoidal damping and Gear all stopped as well. The same deck ran at 25 C, and at -40 C it stopped at 1.75 ps
and ran at 1.5 ps (two fine codes for 30 ns each, within 0.01% of their frequencies at 1.25 ps).

The closed-loop decks run at 1.5 ps at every corner, but the bench's block runs used 2 ps. At ff_cold the block
runs (tuning law, DCO points and TDC step) now take the deck's 1.5 ps, while tt and ss_hot keep 2 ps. The ff_cold
loop bench then ran to its end in 1,968 CPU s (design run, two-run method). The settling run locked in 7 cycles
and the model agreed with it within 7.7%, and the run in lock gave no count or sign errors and a -66.5 dBc spur.

Divider, retiming flops and counter on 20 nm devices
----------------------------------------------------

The entries below come from schematic runs with junction areas on every device and 0.15 fF on every inner net,
at the corner each entry names, with the benches' 20 ps clock edge through an inverter pair.

Flop input stage lifted by its pull-up node
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With junctions and the new wire loads the divider bench at ff_cold counted intervals of 2 and 10 ck cycles at
12 GHz and made a single div edge at 6 GHz. At tt and 6 GHz (N = 24) the state flop of cell 2 toggled on every
edge of its clock, its first-stage node x never rose above 0.33 V and mod2_b made runts down to 0.35 V. The
clocked pmos of every TSPC input stage sat at vdd, with the data pmos between it and x. When the fed-back output
fell while the clock was high, the node between them, now carrying its own wire load and two junctions, shared
its charge onto x. The 0.33 V on x then discharged y slowly through the long high phase of a slow cell. The
same netlist with junctions but no inner wire loads divided right. The clocked pmos now connects to x and the
logic network to vdd, in every flop of the divider, the retiming flops and the counter. With no change of size
the divider then counted 24, 20, 30, 27 and 21 right at 12 GHz at ff_cold and at 6 GHz at tt.

Bumps on q1 at every ck fall
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The divider bench at tt and 6 GHz found 276 runts on q1, which rose to 0.16 V (above 20% of vdd) at every ck
fall. While ck is low, q1_b floats high and the y nmos joins it to the discharged node of the clocked stack,
whose capacitance the junctions and the wire load had doubled. A 1-fin pmos gated by q1 now holds q1_b high
while q1 is low, with its copy on q2_b so that q2 - q1 stays one period. The retime bench at tt then passed with
q2 - q1 within 0.05 ps of one period.

Count bit lost during the hold read
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The fcnt bench at tt stopped on its last read, 4.5 ns after the window closed, with q0 at 0.54 V. A high count
bit floats while its clock is low, and the off clocked stack and clear device leak it down, faster with the
junctions on the stack node. An unclocked half keeper (an inverter and a two-pmos stack) held the falling q1 of
a 1-fin stage near 0.23 V, and the next stage then sat between the rails. The keeper pmos stack is now gated by
the stage clock, so it holds q only while the clock is low and never fights the stack. The fcnt bench at tt then
counted every window within one cycle and held the count through the read.

Counter first stage too slow for its next stage
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At ss, 0.665 V and -40 C the fcnt bench read 50 for a window of 128 cycles at 12 GHz and about 0.4 of every
other window. q0 toggled 64 times but reached only 0.56 V with a 53 ps rising edge, because the first stage
drove the next stage's clock, its keeper and the bench load through the 1-fin pull-up that was kept small for
the clear. Stage 1 then toggled 50 times on the slow edges. The clear only comes while the gated clock is idle,
when every y is high and the pull-up is off, so the pull-up now has as many fins as the stage's stack (2 in
stage 0). The same run then counted every window within one cycle.

Runt on the gated clock after the window
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The same run then found one runt of 0.14 V on the gated clock, 100 ps after en fell in the 19-cycle window.
The 1-fin RVT enable flop drove the gate's 6 fins, so en_b settled near the end of the 42 ps half period, and
its output floated onto the flop's stack node while ck was high. The flop is now LVT with 2 fins in its second
stage and 3 in its output, the clocked nmos sits next to en_b, and the ck_b inverter is LVT at the same 2 and
2 fins. The fcnt bench then passed at 12 GHz with no runt and an idle power of 7.1 uW (4.2 before).

Divider miscounts after power-up at the fast, hot, high-supply crossing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At FF, 0.735 V, 125 C with passives at 0.8, the DCO itself on ck and every load that ck carries in the top
level, the divider counted 10, 20, 10 for N = 20 and 22, 24, 22 for N = 24 after supplies ramped from 0 V in
0.05, 0.2 and 1 ns; N = 30 counted right (div bench ``--power-up``, design run on the netlist of ac88401, three
intervals judged). From the tap stand-in at 6 GHz, six of seven random power-up states of the flop nodes counted
20, 22 or 24 for N = 24. The benches had run FF only at 0.735 V with -40 C and at 0.665 V with 125 C.

Two charge-sharing paths in the TSPC flops caused it. The output stage had its y nmos next to q and the
clocked nmos at vss, so at every clock fall a high q was joined to the discharged node between them and sank to
0.52 to 0.59 V for the whole low phase. In the AOI and OAI first stages the modulus device sat next to x with the
code device below it, so the node between them, charged while the modulus input was high, was joined to x when
the modulus input rose again while x floated low with the clock high. In cell 1 x then rose to 0.27 V, y
discharged through the long high phase of state0 at 125 C, state1 took the wrong value at the reload and two ck
cycles were skipped. At 0.70 V the same deck counted right.

The clocked nmos of every output stage now sits next to q and the y nmos at vss, and in each series pair the
code device (steady between code loads) sits next to x or top, with no change of size. The same power-up runs
then counted every interval right (0 of 18 wrong, design run, two intervals judged), and all seven random
states at 6 GHz and 60 runs from random states at 5 to 12 GHz for N = 20, 24 and 30 counted right there. A high
q that floats now sits above vdd after the clock falls instead of below it (mod1 reached 0.93 V at 0.735 V),
because y's rise couples into it through the pmos.

Output buffer edges at the slow cold crossing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At ss, 0.665 V and -40 C, with the junctions, the output buffer's edges were 22.5 ps (20 to 80%) at 6 and
7.5 GHz against the 20 ps limit, although they were 16.0 ps at tt. Its last two stages now have 38 and 32
fins, and 14 and 12, with 5 and 5 before them, which gives 17.1 ps there with the same 4 fins on ck.

Output buffer edges at ss_hot
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With 38 and 32 RVT fins at the end, the buffers bench at ss_hot still gave 21.7 ps edges at 6 and 7.5 GHz. The
last two stages are now LVT at the same fins, which gives 17.8 ps at ss_hot with no change on ck.
DCO on drawn devices
--------------------

The entries below come from dco bench runs of the third DCO, with every device at l = 20 nm, whole fins and
fingers and junction areas from circuits/junctions.py, ck loaded by the 5 fF stand-in and codes driven through
1 kohm.

Range too low at the top with the first 20 nm ring
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A ring of two-high stacks of 96 fins with a 3 fF coarse unit ran from 1.0 to 8.7 GHz at tt, so the bank was far
too large for the ring and the top missed the 12.6 GHz that ss_hot needs. With 192 fins and a 2 fF unit the range
was 2.67 to 12.8 GHz at tt, 1.58 to 9.13 GHz at ss_hot and 4.58 to 17.3 GHz at ff_cold, but the band for 6 GHz at
tt was 87. The ring now has 184 fins, which puts 6 GHz at tt in band 89 and code 90 at 6.11 GHz.

Fine step over 2 MHz with 3-fin varactors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With a fine LSB of 3 slvt fins, K_f near 7.5 GHz at ss_hot was 2.51 MHz and R only 83 to 87. The LSB is now 2
fins, which gives 1.77 MHz and R = 124 there, and R of 141 to 147 at SS, 0.665 V, -40 C.

Drift of the open cells after the start
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the inner nets started at vdd_dco/2, the ring nodes rising from 0 V kicked every open net about 0.25 V
above its bias, and at ss_hot band 112 the frequency fell by 150 ppm over the next 8 ns. Started at the bias less
the coupling times the ring's mean, the nets came within 12 to 36 mV, with their low peak only about 20 mV above
vss, and the count at tt still read 74 ppm below a count taken after 8 ns. The dividers now hold the nets at 0.6
of vdd_dco, which keeps the low peak about 90 mV above vss, and a second probe moves each start by the offset it
still shows. The count now lies within 18 to 28 ppm (0.2 fine LSB) of one taken after 5 ns at every
corner.

Supply started from a current measured too soon
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first runs set vdd_dco from a current measured in the first periods after the enable, which was 3% off, so
they started 0.058 mV from their loaded voltage (0.9 MHz at the measured pushing of 15.7 MHz/mV at tt). The
probe now counts after two periods, every run records its current for the runs after it, and a run that started
more than 10 uV from its loaded voltage is run again. The largest start error is now 0.0098 mV.

Carries lighter than the coarse LSB
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With every coupling capacitor 0.25 fF above its binary weight, the carries at SS, 0.665 V, -40 C stepped 0.90 to
0.96 of the LSB step (R = 131 at the carry from band 111 to 112 against 146 beside it), and R reached 149. With
0.2 fF, R lies between 141 and 147 there and between 119 and 128 at ss_hot (``benches.dco --bands``).

DCO bench over its time budget
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The bench with supply probes of four periods, a settling check after 8 ns and a second run of every push took
125 CPU s at tt. The probes now count after two periods, the check counts after 5 ns, and pushing is taken
against the mean of vdd_dco that each run counted at, so a push needs no second run. The bench takes 78 to 90 CPU
s a corner.
TDC on drawable devices
-----------------------

The third TDC was redrawn with every gate at 20 nm, whole fins and fingers, and junction areas by the project's
rule on every device. The 80 nm keepers became stacks of two 20 nm devices, the lap bits and output holds took
keepers that do not fight their writes, and a calibration mode that stops on the first catch was added. The
entries below come from tdc bench runs and short conversion and step runs of this netlist unless they say
otherwise.

Step from two-finger devices
  With every ring device at 20 nm and two fins, the slow ring ran at 94.8 ps at tt with its junctions. Drawing
  every fast-ring device as two fingers of one fin, whose shared drain carries less junction, gave a step of
  6.71 ps. With only the fast pull-ups drawn that way the step was 3.63, 5.47 and 2.33 ps at tt, ss_hot and
  ff_cold, with T1/step 28.5 at ff_cold, and the pull-down of the middle stage was then drawn the same way,
  which gave 4.07 ps at tt (step runs, trim 4).

Lap bit held at mid-rail by its new keeper
  The first keeper on the hold node of the lap flops was a weak inverter from out_n. Its pull-down fought the
  precharge, hold rose only to 0.49 V, lap 0 never toggled and every code read 0 laps (short conversion run at
  tt). The keeper's pull-down is now gated by the clock, so it acts only while the clock is high and the node is
  dynamic.

Capture pulse too short at ff_cold
  The clocked feedback of the output holds put nine more gates on capture and capture_n, and at ff_cold the
  capture pulse shrank to 10 ps. A -61 ps error read a sign of 1 and the next conversion kept the previous laps.
  The capture_n pull-downs now have 2 fins and the capture inverter 4, and the pulse is 38 ps wide at ff_cold
  and 70 ps at tt.

Release offset at ss_hot (open)
  At ss_hot an 18 ps error released the fast ring only 10 ps after the slow ring, because the first-set gate took
  21 ps from set_a while the second-set gate, whose stack was already discharged by set_a, took 13 ps from set_b.
  Codes within 5 steps of zero read one or two laps low in the a-first order, and the bin centres of the tdc
  bench read 2 laps for errors up to 2.4 steps at tt and ss_hot.

Calibration read before the conversion ended
  With the calibration reads 3 laps and 0.2 ns after the expected count, the two-edge calibration at ss_hot was
  still counting at its read, which found no done edge and then a lap bit 232 mV from its rail. The expected
  count came from the step fitted over normal conversions, which lies up to 4% above the ring step where the
  release offset moves with the error. Calibration is now judged against the ring step of the same run and read
  5 laps and 0.3 ns after the expected count.

Trim too narrow for the mismatch seeds
  With varactors of 1, 2 and 4 fins the trim moved the step from 2.86 to 5.21 ps at tt, and the tdc_seeds bench
  at tt gave steps from 1.13 to 6.56 ps over its 20 seeds (1.58 ps rms). The bisection chose code 7 with
  T1/step 40.8 on the least step and code 0 with 17.6 on the largest. The varactors are now 3, 6 and 14 fins,
  about 1 ps of step a code at tt. A first try with the larger varactors on the slow ring alone raised the step
  at code 0 to 5.0 ps from their off-state load, and copies on the fast ring tied to vdd took 4.6 ps too much,
  because the bare slow ring is about 4 ps faster than the bare fast ring and a varactor on a driven trim node
  loads less than one on vdd. The copies now hang on nets driven like the trim nodes, and the two-finger devices
  set the step at code 0.

Mismatch spread wider than the trim (open)
  With the wider trim the tdc_seeds bench gave steps from 1.29 to 7.24 ps at tt (1.72 ps rms) and from 0.81 to
  10.0 ps at ss_hot (2.63 ps rms). The bisection brought the least step at tt to T1/step 24.8 at code 7, but left
  the largest at 29.3 (code 1), since one code moves T1/step from 29.3 to about 21 there, and at ss_hot the least
  step reached only 32.6 at code 7. A 3-bit trim cannot both span these seeds and land within 20 to 27, so the
  spread must come down towards the planned 0.9 ps, for example with more device instances in each ring stage.

Sense-amplifier flip-flop for the coincidence (open)
  A sense-amplifier flip-flop clocked by fast_tap on slow_tap and its complement, with a set-reset latch, read
  one to two laps more than the NAND arbiter at every error (17 against 15 laps at +-60 ps at tt). Its decision
  took 14 to 16 ps from the clock with steady inputs and up to 32 ps when the slow edge came within a few ps of
  the fast edge, and the slow data that moved during that time turned a decision with the fast edge 3 ps ahead
  into "after". A later decision also crossed the precharge, so the latch fell back and the catch came a lap
  late. A 6-fin tail, 3-fin cross-coupled pair and 3-fin tap drivers, one or two more inverters of data delay and
  count taps two inverters later each left the codes at +-60 ps unchanged (short conversion runs at tt and
  ff_cold, six variants). The product keeps the NAND arbiter until a flip-flop resolves within a step.

Bench cost
  The tdc bench's run time follows the simulated time over the maximum step almost exactly (about 13 ms a point
  for 552 devices), and the first bench on this netlist took 6.5 to 7.3 CPU minutes a corner. The conversions
  now run at 36 points a fast lap and the counting runs at 30 points a lap with no absolute cap (the conversions
  at ss_hot ran at 2.95 ps with no stop), the bins are checked at the centres of codes 1, 3 and 5 on each side,
  the 16-code fit points are run only where 60 ps gives fewer codes, and a calibration read waits for its own
  expected count, so the first-catch conversion no longer waits for a full interval. The quarter-step transfer
  is the bench's --transfer option (make tdc_transfer).

Sense-amplifier flip-flop with a delayed slow input
  The flip-flop now takes the slow edge three and four inverters after slow_tap, so its inputs hold still for
  about 16 ps after fast_tap rises at tt, and the count pulse comes two inverters after its taps, so the later
  decision still sets the stop ahead of it. Its codes then matched those of the NAND arbiter at +-60 ps and 16
  steps (15 laps for 72.4 ps at tt with both), and the tdc bench passed at tt, ss_hot and ff_cold with every
  calibration within 1.5 laps of its count. It still reads 2 laps for errors up to 2.7 steps of either sign,
  since no stop can come before the second decision. With it the fitted step rose to 1.06 to 1.08 times the ring
  step (6.72 ps at ss_hot against the limit of 7), so the largest trim varactor went from 14 to 13 fins.

Overflow load sized short at ff_cold
  With the flip-flop and the 13-fin varactor the trial load of 0.12 fF left the step at ff_cold far above the
  target, and the load extrapolated from it gave a collapsed step of 1.29 ps, so 200 ps needed only 155 laps
  against 160. The trial load is now 0.16 fF and the load is sized for 200 laps, which gave 186 to 197 laps at
  tt, ss_hot and ff_cold. In the same runs the bench took 4.0 to 4.5 CPU minutes on a loaded machine with the
  flip-flop's 22 more devices, so the conversions now take 32 points a fast lap and the counting runs 25, which
  gave 3.5 to 3.7 CPU minutes with the same codes and calibration counts within 1.4 laps.

Fit short of 15 codes at ss_hot
  With the flip-flop and the 13-fin varactor the fit point at 15.5 steps read 14 laps at ss_hot (88.9 ps, a-first,
  with the release offset above), so the step fit spanned 14 codes a side against 15 and the bench failed there.
  The fit points now lie at 17.5 steps and are run unless 60 ps is already 16.5 steps.

Flip-flop that never reads one lap (open)
  The quarter-step transfer at tt with the flip-flop read 2 laps for every error from -15.2 to +16.8 ps (about
  -3.5 to +3.8 steps), so no code of +-1 appeared and the largest bin error within 5 steps of zero was 2.75 steps,
  against +-1 bins of 2.25 steps and 1.25 steps with the NAND arbiter (tdc bench --transfer). An error below one
  step must read +-1, and a TDC reading 2 laps at zero made the whole loop deck hunt before, so the product keeps
  the NAND arbiter, with its largest trim varactor back at 14 fins. Two more inverters of count-pulse delay still
  left 2 laps at 0.3 steps at ss_hot, so the flip-flop misses the catch at the second decision, where the fast
  edge leads by less than a step.

Maximum step bound by nodes without junctions
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The whole deck was held at 2 ps because 2.5 and 3.3 ps stopped with "timestep too small". The loop bench's DCO
run with its loads on ck (tt, fine 157 of band 90, 8 ns) was repeated at several steps on the present blocks and
on a copy of them with the junction rule applied to every device and a 0.15 fF wire on every inner net, as the
redrawn blocks will have. On the present blocks it stopped at 3.3 ps 0.45 ns into the run (singular matrix at a
divider flop device) and at 2.5 ps after 3.3 ns (at a fine varactor input), and ran at 2, 1.5 and 1 ps within
0.03% of one frequency. The copy with wires alone stopped at 3.3 ps, and the copy with junctions alone stopped at
6.8 ns. With both it ran at 2, 2.5 and 3.3 ps within 0.07% of its frequency at 1 ps, and stopped at 4 ps. The stop
therefore comes from stack and drain nodes whose only charge is the devices' own, which the 7 ps ck edge switches
within one or two steps, and not from a transistor wired as a capacitor. The TDC alone ran at 3.3 ps.

The bench now takes the largest of 3.3, 2.5, 2, 1.5 and 1 ps that gives the TDC's fast ring 40 points a lap (as the
tdc bench requires for counting) and at which the TDC rings and the DCO with its loads both run, falling back a
step when a block run stops. On the present blocks this is 2 ps at tt (fast lap 89.1 ps) and 1.5 ps at ff_cold,
as before, and 2.5 ps at ss_hot, where the DCO with its loads ran and both closed-loop decks ran to their end. The
period limit is not reached: at 3.3 ps a 6 GHz period has 50 points and was 0.07% long.

TDC offset in the settling runs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At ff_cold the TDC in the settling run read about three steps above the true error, while its own bench read none,
and the loop parked about 12 ps early. A short deck at ff_cold (1.5 ps) converted errors of -20 to +20 ps with the
TDC driven three ways. With REFBUF on a and the transistor RETIME on b (cal_a on q1, as in the loop) the codes
matched the tdc bench's drivers within half a step, with cal_a on q1 or held low and at 1.5 or 1 ps alike. With q1
and q2 driven as in the settling run, through 1 kohm from a source with a 30 ps edge, 14 ps read 9 laps and 22 ps
read 12, against 6 and 9 on the transistor edges, although the edges inside the TDC's input select stood within
0.8 ps of the true error. The start latch is set by a stack whose gate is the input edge, so a slow b edge sets
its latch late. The cause was the settling run's behavioural divider edge, not the TDC. The settling run now
drives the transistor RETIME from the behavioural ck and a behavioural divider output, so q1 and q2 reach the TDC
with the same edges as in the whole deck. The first such deck gave ck a 3 ps edge and stopped at ff_cold (1.5 ps)
with "timestep too small" 3 ns after the placement pause. With ck taking 7 ps from 20 to 80%, as the DCO's does,
the same deck ran, and its first conversion in tracking read 9 laps for a 20 ps error (2.54 ps step). The
ff_cold settling run then locked at cycle 7 instead of 25 and settled to about -6 ps with the TDC at -2 laps, and
the model's quarter-error time came within 6.7% of it (design run, two-run method).

Supplies sagging through the lock window
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every deck started both decoupled supplies at the source voltage, so vdd_dco sagged by about 1.3 mV (2.5 mA
through 0.5 ohm at tt) with a 50 ns time constant through the preset measurement, the settling and the cycles in
lock, which at the DCO's supply pushing is about 20 MHz. The source currents also read low while the capacitors
gave up their charge, so the power figure was low. The bench now measures the DCO's current and that of the
divider, retiming flops, counter and output buffer in a short run of the DCO with its loads, and that of REFBUF
and the TDC over a reference period with an error of a few picoseconds. Each current is taken as the resistor's
current less the charge that the capacitor gave up, so a supply that has not yet sagged still gives the load's
current. Every deck, the DCO runs of the preset included, starts each supply at its loaded voltage, and the DCO
runs from 0.3 ns whatever the logic's enable.

Loop bench over its time budget
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The loop bench took 3,345 CPU s at tt against 40 CPU minutes, and 2,644 and 3,318 CPU s at ss_hot and ff_cold
against 20, because every deck ran a fixed 42 cycles after tracking began, where the tt deck locked in 6, and
spent 14 to 18 ns before its first conversion in tracking. The logic in the deck now judges each cycle once both
its conversion and its closing divider edge are in (the TDC within 2 laps, and in the whole deck the DCO cycles
between divider edges equal to N, counted from ck and q1). It raises a flag that ends the run once 16 cycles in a
row have held and at least 26 (24 after the first correction) were judged, or at the first cycle out of lock from
cycle 40 on. The bench judges the same rule again on the analog edges and fails if the logic stopped sooner. Every
edge up to t-2 comes at 1 ns, the placement pause comes once the DCO has run 0.5 ns at the preset codes (which the
logic sets on the edge that enables it), and edge t-1 comes 1.5 ns before edge t. The first conversion in tracking
now comes about 7.7 ns into the deck, and the run in lock needs 10 cycles and about 49 ns.

Design runs of the present blocks (834 devices) gave the figures below. The ss_hot run was made while the logic
still judged on the falling reference edge and edge t-1 still came a whole period ahead, so its decks ran about
6 ns longer each.

=================== ======= ======== ================================= ==========
corner              step    lock     closed-loop decks                 bench CPU
=================== ======= ======== ================================= ==========
tt, whole deck      2 ps    cycle 6  26 cycles, 112.7 ns, 992 s        1,106 s
ss_hot, two runs    2.5 ps  cycle 4  119.6 and 53.0 ns, 431 and 331 s  866 s
ff_cold, two runs   1.5 ps  cycle 7  113.5 and 48.6 ns, 691 and 550 s  1,370 s
=================== ======= ======== ================================= ==========

The ff_cold bench is still over its 20 minutes, because the TDC's 62.5 ps fast lap holds it at 1.5 ps and the
run in lock alone costs about 11 CPU s a simulated ns there. The rate at a given step also moved with the machine's
load by about 15% between runs.

Whole deck started outside the drift window
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

On the redrawn blocks the whole deck at tt ran all 42 cycles without lock, with the true error at 656 ps rms
(design run of the merged blocks, before the TDC's last changes). The deck took its preset band as the logic's
start code, 90, where the old DCO reached 6.0 GHz at fine 157. The redrawn DCO runs at 6.11 GHz at band 90 and
fine 128, so the preset came out at fine 13, below the drift window of 24 to 231, from a fine code extrapolated
far below the two measured ones, and the deck ran 20 MHz off its preset. The whole deck now takes the band whose
mid-scale frequency lies nearest 6.0 GHz, stepped from the start code one band at a time as band search would
find it, and the fine code is found about mid-scale.

Noise operating point at ff_cold on the redrawn DCO
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model bench at ff_cold failed in the sign-off run of the merged blocks (7963a28), because the operating
point of the DCO with its ring nodes held at the cycle's bias points did not converge at some points. ngspice
reported a singular matrix at the fine varactors' inner nodes and at the tap, and gmin stepping, source stepping
and the transient operating point all failed, so the noise runs of those points were never made. The noise deck
now shunts every node with 1 Tohm (``rshunt``). The failing deck then ran with no error, and at tt the total noise
density moved by under 0.02% at every bias point.

Bandwidth above 8 MHz at ff_cold on the drawable TDC
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the noise runs mended, the model bench at ff_cold gave a greatest bandwidth of 8.018 MHz against 8 MHz
(design run, G_P = 150 and G_I = 50), where the third TDC had given 5.62 MHz. The drawable TDC's step at ff_cold
is 3.69 ps against the third TDC's 2.51 ps, while the jitter in front of it stays near 0.6 ps, so in lock its
average gain as a bang-bang detector rose to 2.61 times 1/Δ (2.17 at tt, 1.81 at ss_hot). The model replayed
from the saved block runs of the three corners gave 3.22 to 7.13 MHz and at least 61.5 degrees with G_P = 141
and G_I = 47, and 2.99 to 6.61 MHz with 135 and 45, whose slower tracking would bring the ss_hot ramp's peak
phase nearer its 30 ps. The power-on gains are now G_P = 141 and G_I = 47, with the zero where it was. The model
bench then gave 3.91 to 5.58, 3.22 to 4.80 and 4.96 to 7.13 MHz at tt, ss_hot and ff_cold, at least 61.5
degrees, and a ramp peak of 26.3 ps at ss_hot (design runs). A gain that holds over the whole noise range
needs the subtractive dither or the calibration in lock, which is not built yet.

Preset start with a TDC that never finishes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With done = 0 from reset and the power-on preset start, CTRL went from fine lock to band search at every
512-cycle timeout and never set ``cal_fail``, because only calibration failed on an unfinished conversion and a
preset start skips it. Fine lock now notes whether any conversion finished in its window, and a timeout with none
goes to FAIL. The unit test ``tb_fail`` and the logic bench case ``done_low_from_reset_preset`` show it (logic
bench design run, cal_fail 2.06 µs after enable).

Trim bisection on proxies of an earlier TDC
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The bisection steered on the laps of a DCO period against 44 and on S against 1053, figures of an earlier TDC
whose ratios to T1/Δ move over the corners. It now reads T1/Δ as a full conversion of one DCO period less a
first-catch conversion (``tdc_first``). Aimed at T1/Δ = 24, the bisection keeps the largest code above the aim,
and the drawable TDC's trim moves T1/Δ by 20 to 30% a code (1.0 to 1.3 ps of step a code, model bench runs of
8a6ad33), so from the sign-off figures it would have chosen 30.0 at tt, outside the bound of 27. The aim is now
21, which chooses 23.2 at tt, 25.0 at ss_hot and 26.7 at ff_cold from the tdc bench figures of that run. The
margin to 27 at ff_cold is small, and a finer trim step is the remedy. The first-catch difference is T1/Δ only
while one slow edge passes before the fast release, so the start code must run the DCO between T1 and 2 T1. A
plant DCO that ran 243 ps at the start code against T1 = 90 ps gave twice T1/Δ and failed calibration in the
unit tests, which now give that plant a T1 of 130 ps.

Slow lock after the acquisition gear's overshoot
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With 4 kp and 8 ki in the acquisition gear the model locked a start of −60 ps with a −2 MHz preset offset at
cycle 42 at ff_cold and one of +60 ps with +2 MHz at cycle 40 at tt (lock as the loop bench counts it, model on
the inputs of the sign-off run of 8a6ad33, N = 20, 24 and 30), because once the TDC read a few steps the error
fell at the integrator's rate. Holding the gear until the error is inside ±2 steps changed nothing, because these
starts lock inside the gear's 64 conversions, and applying the gear only to errors beyond 2 laps left the
integrator too slow near zero, so the worst starts had not locked by cycle 40. Over N = 20 to 30 the gears compared gave these
worst and median lock cycles at tt, ss_hot and ff_cold, and this phase margin at the locked TDC gain at N = 24.

========== ================ ================ ================
gear       worst            median           margin
========== ================ ================ ================
4 kp 8 ki  40, 36, 42 (*)   9, 6, 10 (*)     39, 44, 31°
4 kp 16 ki 32, 31, 32       26, 6, 26        31, 35, 24°
5 kp 10 ki 33, 32, 39       7, 5, 8          30, 36, 19°
5 kp 12 ki 31, 29, 36       7, 5, 8          28, 35, 17°
6 kp 14 ki 31, 24, 32       6, 5, 6          19, 27, 5°
========== ================ ================ ================

(*) N = 20, 24 and 30 only. A zero raised four times (16 ki) met the worst case with the most margin, but took
a start of 45.9 ps at tt from 7 to 29 cycles and failed the co-simulation unit test of a 20 ps step on the
default plant (21 cycles against 12). The gear is now 5 kp and 12 ki, which keeps the typical starts fast and
the worst within 36 cycles, at the cost of the margin at the locked gain at ff_cold.
Bandwidth read from the regression operating point
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model bench took the TDC's gain in lock as the regression of its code on the error in front of it in the
locked cycle-level loop, and the bandwidth as the -3 dB point of the linear loop with that gain. In lock that error
is correlated with the codes that came before it, so the regression is not the gain that a small reference
modulation sees. At tt and N = 24 it gave 4.61 MHz where single tones on the cycle-level loop crossed -3 dB at
4.0 to 4.2 MHz (design runs on the inputs of the sign-off run of
8a6ad33). The gain is now fitted to the jitter transfer measured on the cycle-level loop, many cases at once
(``model/transfer.py``), and with it the least bandwidth at tt fell from 3.91 to 3.59 MHz with fixed gains.

Two cheaper estimates were tried first and dropped. The density of the error at the TDC's threshold (the gain that
an independent small perturbation sees) read 6% above the regression, and the linear loop with it crossed -3 dB at
4.9 MHz where the cycle-level loop's transfer was 0.63. The cross-spectrum of the reference path's own white noise
against the divider edge gave gains from 0.1 to 1.4 times the regression over three seeds, because that noise is
0.14 ps beside a 0.9 ps spread.

Tones that widen the spread
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first fit put five tones of 0.12 of the spread each about the expected -3 dB point in one run. It read the
nominal loop at tt at 3.97 MHz against 4.17 MHz from single tones (mean of six seeds each), because the tones
together widened the spread in front of the TDC by an estimated 3.5%, and a sign detector's gain falls as the spread
grows. Three tones of 0.07 of the spread read 4.17 MHz but scattered by 6% over the seeds. The fit now uses three
tones of 0.12 of the spread, raises the fitted gain by the ratio of the spread with the tones to the spread
without them, and runs 131072 cycles, which read 4.08 to 4.35 MHz over six seeds (design runs).

Bandwidth below 2 MHz at ten times the DCO noise
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the power-on gains G_P = 141 and G_I = 47 the least bandwidth over DCO noise from the estimate to 10 dB
above it was 1.24, 1.17 and 1.32 MHz at tt, ss_hot and ff_cold, with 41.9, 40.5 and 43.6 degrees of phase margin,
all at ten times the noise, while the greatest was 5.29, 4.49 and 6.94 MHz at the estimate (model bench replayed
from the inputs of the sign-off run of 8a6ad33). The TDC reads nearly every error in lock as one lap of either
sign, so its gain falls as the jitter in front of it grows, from 2.1 times the linear gain at the estimate to
0.4 to 0.6 at ten times the noise (fitted gains). A fixed gain cannot hold a 4:1 window across that and the ±25% of
calibration. The cure is the gain calibration in lock (``ctrl_gaincal``), which gave 3.92 to 4.57, 4.01 to 4.51 and
3.58 to 4.47 MHz with at least 62.6 degrees over the same range and cases.

Sign correlation at a short lag
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The gain calibration was first sized on the lag-1 correlation of the TDC's signs. Held at one value it left the
bandwidth of the nominal loop at tt at about 4.4 MHz at the estimate and about 7.5 MHz at 3.2 times the noise,
because with two cycles of latency the signs' correlation at short lags is set by the loop's own dither as much
as by the noise. At lags of 4 and 8 the bandwidth at a fixed correlation moved by 3.40 to 4.34 MHz and 3.94 to 4.39
MHz over 1 to 10 times the noise (design runs with fixed multipliers, tt). The calibration uses a lag of 8 with a
correlation of 0.2. Above a multiplier of about 1.6 at the estimate the lag-8 correlation turns back up, but up to
a multiplier of 5 (the largest tried) it stays below 0.03, far under the target, so the servo has no second
resting point there.

Gain calibration carried over a new N
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the gain calibration merged with the registered gear, the logic bench's change of N from 30 to 20 gave a step
response 0.74 of a fresh start's (tolerance 20%). The multiplier learnt at N = 30 was kept through the band search
and scaled the gains recomputed for N = 20. Fix: the multiplier restarts at one whenever the integrator is loaded
for a start of fine lock. The case still compared a step taken 300 cycles after lock with one taken 200 cycles
after a fresh lock, with the multiplier moving in between (1.24 and, taken at lock, 0.50 from a preset start, where
lock came inside the acquisition gear). Both steps are now taken 40 cycles after lock is declared, past the gear
and before the multiplier has moved much: 1.00 from a cold start and 1.12 from a preset start (logic bench, design
run).
Noise samples not read by the transient noise check
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first short run of the DCO with seeded device noise (3 ns at tt, design run) gave periods that moved by 1 to
3 fs from one cycle to the next, far below the device noise. The XSPICE ``filesource`` that plays the noise
samples did not read its file. In a small deck it read lines of 60 columns (about 490 characters) and failed on
100 (about 810), and the DCO deck had 110 in one file. It printed "some error occured during reading the data
values" and the transient went on with no noise, while ngspice exited 0 and the deck reached its end. The samples
are now written 48 columns to a file, and the check fails when that message is in the log.
Model bench over its time budget
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model bench took 403, 400 and 423 CPU s against 5 CPU minutes in the sign-off run of 8a6ad33. At ff_cold its
transfer near zero took 21 conversions in half steps at 60 points a fast lap (about 143 s), each ring run 1.6 ns
at 1 ps, the DCO kicks came three periods apart, and the two ramps of each divide ratio ran as two simulator
processes at once, one more than the core that signoff gives a bench. In the kick run the kicked ring's edge
difference moved by under 2% of a kick's shift at the second and third edges after it, so the kicks now come two
periods apart. The transfer takes 17 conversions (half steps within 2.5 steps of zero, whole steps out to five) at
the 32 points a fast lap of the tdc bench's own conversions, the ring runs take the tdc bench's 0.8 ns window, and
the cold starts and ramps run one after another in one simulator process.

Design runs of e9011ef then took 353 CPU s at ff_cold and 306 s at ss_hot, on a machine on which the same
settling deck ran 1.27 times slower than in the sign-off run, so about 280 and 240 s at the sign-off run's speed.
The bench is still over 4 minutes at ff_cold. There the step is now 3.888 ps (the tdc bench's figure) against
3.858 ps over the longer window, the least and greatest bandwidth 5.05 and 7.24 MHz against 4.96 and 7.13, the
least phase margin 63.6 against 63.7 degrees, the jitter 0.596 against 0.599 ps, the cold start 3.83 against
4.11 µs and the ramp's peak phase 14.9 against 14.4 ps. At ss_hot they are 3.19 and 4.79 MHz against 3.22 and
4.80, 61.4 against 61.5 degrees, 1.390 against 1.395 ps, 4.30 against 4.12 µs and 25.8 against 26.3 ps. The DCO
tuning at 0.5 ps (about 65 s), the model's own cycle-level runs of 65,536 locked cycles for each loop case (22 to
59 s with the start-up) and the Verilator build and ramps (54 to 55 s) are the largest parts left.

Loop decks held at 1.5 ps at ff_cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The loop bench took 2,307 CPU s at ff_cold against 20 CPU minutes in the sign-off run of 8a6ad33, because it
wanted 40 points on the TDC's 71 ps fast lap and so ran its decks at 1.5 ps. A short deck of REFBUF, RETIME and
the TDC at ff_cold, with ck from an ideal source and the divider edge placed at 19 offsets from -6 to +6 steps in
one transient, ran at 1.5, 2.5 and 3.3 ps (design runs). The codes were the same at 1.5 and 3.3 ps at every
offset, and at 2.5 ps the +6 step read one lap more. The ring step was 3.854, 3.809 and 3.667 ps and the skew of
the two paths 4.1, 4.0 and 3.9 ps. The DCO with its loads ran 3.5 ns at 3.3 and 2.5 ps with periods within
0.06%. Nothing in the loop needs 40 points a lap, which came from the tdc bench's counting in calibration, and the
loop does not calibrate.

At 20 points a lap (3.3 ps at every corner) the ff_cold bench took 2,054 CPU s (design run of 0b96284): 131 s of
block runs, 86 s for the transfer deck below, 1,368 s for the settling run (113.5 ns) and 467 s for the run in
lock (49.8 ns). The settling run took 35,410 points against 76,143 at 1.5 ps, yet cost 12.1 CPU s a simulated ns
against 12.3, so each point cost about twice as much. The first 21 ns of that settling deck took 263, 192 and 272
CPU s at 2.0, 2.5 and 3.3 ps, and 259 s at 3.3 ps with ``xtrtol=7``, which lets the truncation error rule as
without XSPICE devices. The bench now takes the largest step that gives the fast ring 28 points a lap, which is
2.5 ps at ff_cold and 3.3 ps at tt and ss_hot, and its step, S and the model's step all come from the ring run at
that step. The ff_cold bench at 2.5 ps then took 1,752 CPU s (design run of 4dce9ce): 141 s of block runs, 62 s
for the transfer deck, 1,037 s for the settling run (9.1 CPU s a simulated ns) and 510 s for the run in lock. It
locked at cycle 6 with no count or sign error in lock and a -65.1 dBc spur. At the sign-off run's speed that is
about 1,380 s, still over 20 minutes, and the settling run alone is about 820 s of it.

Model against an ideal quantiser
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The loop bench handed the model ``blocks.get("transfer")``, which no block run set, so in every sign-off run the
model took an ideal Vernier of the ring step, and the agreement was taken about zero, so a loop that parked at an
offset crossed late or never. The bench now runs a transfer deck at its own step and supply: REFBUF and RETIME as
the loop connects them, ck as the settling run's behavioural edge from an ideal source, and the divider edge placed
so that the measured error covers -3 to +5 steps (half steps within 2), one offset a reference cycle in one
transient. A run of REFBUF and RETIME alone first finds the skew of the two paths, so that the offsets land about
zero. The model takes the codes against the measured errors, and beyond them an ideal Vernier shifted by the
measured offset (the error midway between the largest that reads negative and the smallest that reads positive).
The agreement is the time for the true error to come within a quarter of the initial step of its settled value
(the mean of the last 8 cycles), and the bench prints the rms difference of the two trajectories over the first
15 cycles beside it.

In design runs of 0b96284 (ss_hot, ff_cold) and e9011ef (tt, the same loop code) the TDC's offset was -2.03,
-1.30 and -0.68 ps at tt, ss_hot and ff_cold, so the three-step offset that the settling runs once showed is gone.
The model came within 10.3% of the settling run at ss_hot (0.81 ps rms) and 0.2% at ff_cold (0.79 ps rms), but
missed the tt whole deck by 27.5% (15.4 ps rms), settling at -21.3 ps where the deck settled at -3.0 ps. The model
had started the DCO 3.48 MHz fast, from the period measured at the placement pause, while the deck's error rose by
0.25 ps a cycle before the first correction, so its DCO ran 0.37 MHz slow by then. The transistor DCO still drifts
between the pause and the first edge in tracking. The model now starts from the frequency given by the error's
slope over the cycles before the first correction reaches the DCO. Replayed from the saved cycles and block figures
of the same three runs with the bench's own model_trajectory, which gives the printed figures back with the old
start, the agreement is 1.4% at tt (1.63 ps rms), 11.6% at ss_hot (0.47 ps rms) and 2.9% at ff_cold (1.26 ps
rms). No bench run has yet printed these. The transfer deck of 15 offsets took 64, 144 and 86 CPU s. It now has
13 (the -4 and -5 steps left out, which no run reached), and at ss_hot took 77 s alone with the same codes.
The ff_cold run at 2.5 ps (4dce9ce, 13 offsets, the old start) read an offset of -0.62 ps and printed 1.3% (0.52
ps rms), and replayed with the new start it gives 4.2% (0.71 ps rms). The tt bench run of 4de6d0b
printed 1.42% (1.63 ps rms) and took 1,157 CPU s. The ss_hot run of 4de6d0b printed 11.6% (0.47 ps rms)
and took 1,298 CPU s.

Overflow case sized from one trial load
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The tdc bench sized the load on fast3 for its collapsed-step case from one trial run, on a line through the
unloaded step. At SS, 0.665 V, 125 °C with passives at 0.8 (a crossing run of 320f5b9) the load it gave left a
step of 1.36 ps against the 1.0 ps aimed at, so 200 ps needed 146.8 laps against the 160 that the case requires,
and the bench failed although the TDC overflowed with done low as it should. The step bends away from the line
between the trial load and the sized one. The bench now runs the step once more at the sized load and corrects
the load along the line through the two loaded runs.

Conversion deck ended before its last read
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the wire load doubled to 0.30 fF, the tdc bench at ss_hot and the model bench's transfer at ss_hot stopped
with "no output sample" (margin run of 8ce5a22). The conversion deck stopped 0.35 ns after the last source fall
and read the outputs 0.3 ns after the driven fall, and the bench driver's slower inner net moved that fall more
than 50 ps later. The deck now runs 0.45 ns past the last source fall.

Noise deck's operating point at SS and −40 °C
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model bench at the slow and cold crossing (SS, 0.665 V, −40 °C, passives 1.2) stopped in the DCO's noise
deck, because the operating point with the ring held at its first bias point did not converge (singular matrix at
the varactors' inner nodes, with gmin and source stepping failing too), although the 1 TΩ shunt on every node had
served at ff_cold. A 1 GΩ shunt converges there, and on the first noise point of the sign-off run's tt deck of
018bb7b it moved the output noise by 3.5 parts in 10⁷ (design runs of the one point). The noise deck now takes
1 GΩ.
First catch at the start code
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In first-catch mode the code match was bypassed, so the stop came on the first decision from lap 1 that found
the fast edge ahead of a slow edge. A fast release that came later than slow1's high time after the slow edge
that passed was judged ahead of the next slow edge, and the conversion stopped after one lap. The DCO at the
start code runs at 1.80 T1 at ss_hot and 1.83 T1 at SS, 0.665 V, -40 C, and there the tdc bench read one
first-catch lap against 41 and 39 full laps, so T1/Δ read 40 and 38 against 22.4 and 21.5 from the rings. At tt
(1.64 T1) the bench's drivers gave 13 laps, right, while a deck driven by RETIME had read one lap at 1.63 T1, so
the margin there was a few ps. The plant had read (d - m·T1)/Δ at any phase. Given this TDC's rule, the logic
bench's cold starts with the rings of the sign-off run of a1486ea took the trim to code 7 and cal_fail at
ss_hot (S of 423) and to code 6 with T1/Δ of 14.5 at tt, and a 62 ps ring at tt went to code 7 with 10.7.

The fast lap code is now cleared one state ahead in first-catch mode, so that fast lap j is matched with slow
edge j + 1, and the bypass is gone. The first run of that change read 23 against 21.5 at SS, -40 C: the code,
moved as the fast ring fell, matched the next slow edge while the decision ahead of it was still held, pulled
stop_n to 0.35 V and cut one count pulse. fast_tap then closed the stop stack in every mode. The sign-off run of
f3ef092 met every row with it, but its load on fast_tap moved the arbiter's codes near zero (-12.4 ps read -2
against -1 at ss_hot), the loop's agreement at ss_hot rose from 6.3% to 18.4%, the ff_cold settling run cost
19.1 CPU s a simulated ns against 10.7, and the planted release fault no longer took lock_cycles_worst past 40
(37, 34 and 39 cycles). A window taken from fast0_n lost count pulses (a full conversion of 1.83 T1 read 10 to
16 laps). The window is now an inverter on the count clock's fast5 tap, which falls about three stages after
fast1 rises, and it gates the stop in first-catch mode only, with a 6-fin bypass in every other conversion. The
normal conversions at ss_hot then read the codes of the TDC before the change on a half-step grid from -18 to
+16 ps, and stop_n sagged to 0.55 V at most in a first catch at SS, -40 C. The first catch reads (d - T1)/Δ
within 1.5 laps at 1.95 and 2.9 T1 and one lap at 0.95 T1 at every corner (``make tdc_window``), and the plants
of the model and logic benches and the RTL testbenches read it so.

The row compares full less first-catch laps with T1/Δ of the rings as they ran in the full conversion, at its
own step of a 25th of a lap, which at SS, -40 C is 21.7 against 21.5 from the 1 ps ring run. Four start
intervals a quarter step apart there read 0.1 to 0.7 laps off at 25 and at 50 points a lap (design runs of the
mended TDC).

TDC with the wire load doubled
------------------------------

The margin run with 0.30 fF on every local net left the least step over the mismatch seeds at -0.70 ps at
ss_hot (sign-off run of 8ce5a22), because the wire was about a fifth of each ring node, so T1 grew by about 21%
while the step grew by 7%, and the spread of the step grew with T1. The entries below come from design runs of
the tdc and tdc_seeds benches and from ring runs (the benches' own step measurement, trim 4, 1 ps maximum step),
all on the schematic. A load of 0.30 fF is written as "with doubled wire".

Step too large with every ring device repeated
  Every ring device was repeated as a second instance on the same nets and every trim varactor drawn as two
  fingers. The tdc_seeds bench at ss_hot with doubled wire then gave a least step of 5.66 ps (1.71 ps rms), but
  the step at tt was 6.63 ps with T1 at 89.8 ps, so T1/step fell to 13.3 and the tdc bench failed. At trim code 0
  the step rose from -0.05 to 2.06 ps, because the junction saving of the fast ring's two-finger devices doubled
  while the count clock's buffers, which it had offset, became half as heavy against each node. At ss_hot with
  doubled wire the ring step was about 9 ps, and the bench's fit point at 17.5 steps put the driven b edge
  outside its 0.2 ns search window, so that run stopped. The step was then set back near zero at code 0 (next
  entries).

T1/step spread over corners and wire from the trim alone
  With half of the fast ring's two-finger instances drawn as one finger of two fins, and the largest trim
  varactors at 12 fins a finger pair, so that the trim is binary at 6, 12 and 24 fins, the step at code 0 was
  near zero and T1/step at trim 4 was 22.2 at tt, 18.8 at ff_cold and 24.8 at ss_hot, and 24.5, 20.2 and 28.2
  with doubled wire (ring runs). The varactors' share of the node falls from ff_cold to ss_hot and with more wire
  (24 fins gave 5.8% of T1 at ff_cold, 4.6% at tt and 3.8% at ss_hot, and 3.3% at ss_hot with doubled wire),
  so a step from the trim alone spreads T1/step by 1.5 times, as wide as the bench's 18 to 27. Two rings drawn
  alike with dummy buffers on the slow ring spread it further (18.2 at ff_cold to 31.4 at ss_hot with doubled
  wire), and LVT varactors only moved it (15.3 to 23.3). All the fast ring's two-finger instances are now kept,
  and two more copies of the count clock's buffers hang on fast2 and fast6 as a balancing load. That load
  falls against the ring's own as the varactors' does, and since it slows the fast ring it offsets their drift
  in the step. T1/step at trim 4 is then 21.4 at tt, 19.4 at ff_cold and 22.4 at ss_hot, and 23.3, 20.7 and
  25.3 with doubled wire (ring runs).

No error read one lap with the faster rings
  With the rings at two instances a device and the balancing taps, every row of the tdc and tdc_seeds benches
  passed at tt, ss_hot and ff_cold with both wire loads, but the quarter-step transfer (tdc bench --transfer) read
  2 laps for every error from 0 to about 3.5 steps of either sign at all three corners, so no code of +-1
  appeared. At the second decision the match, which waits for counting, came 54 ps after counting rose through a
  stack of three 1-fin devices, 1 ps before slow_tap fell (tt, an error of half a step), so the stop waited for
  the third decision. The netlist before this change took 57 ps there, but its slower rings left 19 ps between the
  match and the fall of slow_tap. With doubled wire at ss_hot that netlist also read 2 laps at half a step (short
  conversion runs). Counting now drives the top of the match stack with 2 fins, where the nodes below it are
  already discharged, and the inverter that gives counting has 2 fins. Errors of 0.5, 1.5 and 2.5 steps then read
  one lap at ss_hot with both wire loads and at tt with doubled wire (short conversion runs).

Early stops from a faster match stack
  A first fix drew every device of the match stack and the counting inverter with 2 fins. It read one lap near
  zero at tt, ff_cold and ss_hot with doubled wire, but the tdc bench then stopped early in calibration (6 laps
  for 20 at ff_cold with doubled wire, 42 for 56 at ss_hot), ended the collapsed-step conversion without an
  overflow at ss_hot with both wire loads, and read 14 laps at the fit point of 17.5 steps at tt with doubled
  wire. With the equal inputs back at 1 fin the tdc bench passed at ss_hot and at tt and ff_cold with doubled
  wire, but the counting device at 2 fins at the bottom of the stack still read 2 laps near zero at ss_hot and
  with doubled wire at tt, which the reordered stack of the entry above mends.

Wider +-1 bins with the repeated ring devices (open)
  With the reordered match stack the quarter-step transfer (tdc bench --transfer, 0.15 fF) gave -1 and +1 bins of
  2.5 steps at tt, 2.75 at ss_hot and 2.25 at ff_cold, a quarter to half a step wider than before this change, so
  the largest bin error within 5 steps of zero is 1.5, 1.75 and 1.25 steps against half a step. The release gates
  were not sized again, and the rings' enable nets now carry twice the gate load, which was not examined as a
  cause. The transfer with doubled wire was not run.

Trim codes unevenly spaced
~~~~~~~~~~~~~~~~~~~~~~~~~~

At ff_cold the trim's bits, varactors of 6, 12 and 24 fins on slow2, slow3 and slow4 with slow5, added 0.83,
1.35 and 3.64 ps of step, because a fin loads each node differently (0.14, 0.11 and 0.15 ps a fin). The step
rose 1.43 ps from code 3 to 4 and 0.52 ps from 1 to 2, so T1/Δ fell from 33.5 at code 3 to 19.4 at code 4 and no
code lay within 20 to 27 (tdc bench trim table, design run of 1f30128). CTRL's bisection kept code 3 and
calibration ended in cal_fail at N = 20, 24 and 30. The plants of the model and logic benches had added the step
of codes 4 to 5 for every code, which put code 3 near 26, and no bench measured code 3. The tdc bench now measures
T1 and the step at every code at the corner and at the other end of its temperature range, and bisects them for
readings of T1/Δ rounded up and down; the plants take that table.

Each bit now loads slow2, slow3 and slow4 with 1, 2 and 4 fins a node, so every bit loads the same nodes in the
same proportion and the codes are evenly spaced, 0.52 ps at ff_cold and 0.66 ps at ss_hot. The bits spread over
slow2 to slow5 were even too, but at 0.69 ps a code at ff_cold (1.1% of T1) a code read at 21 could leave the
code below it at 27.4. A varactor always on slow5 sets the step at code 0. With 10 fins the mismatch seed with
the largest step at ss_hot needed code 0 and read 20.2, and with 7 fins the seeds with the least and the largest
step read 20.5 to 24.5 at tt, ss_hot and ff_cold (tdc_seeds design runs of 25c80e9).

The ring periods of the trim table are taken over four whole laps, because the lap codes load the rings in a
pattern that repeats every four laps (119.4 to 119.9 ps a fast lap at ss_hot), and over three laps the step read
0.2 ps off there. Every ring period of the tdc benches is now taken over a multiple of four laps.

Trim table too short for a slow ring
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the wire load doubled at SS, 0.665 V, 125 °C and passives at 0.8, the tdc bench stopped in its trim table
(design run of 2d8d275): ring periods are now taken over four whole laps after the first, and the 0.8 ns window
of code 4 and the 0.7 ns segments left too few laps of the slow ring. Before the four-lap rule two laps had
served. The table is now run again with the window and the segments 1.5 times as long wherever a ring makes too
few laps, which leaves the corners' runs as they were.

Lock at the top fine code with the measured step
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Once the logic bench's tt plant took the TDC's measured table (3.80 ps at trim 4, design run of 25c80e9) in
place of the first cut's 4.54 ps, its case fine_top_end, a preset start at N = 30 in band 127 with the target at
fine 254.6, went to band search and then to RANGE. On that plant it holds lock with steps from 4.0 ps and fails
with 3.9 ps and less (design runs of the case): the error at the dithered top code leaves CTRL's lock window of
2 laps pushing outwards, which CTRL takes as the rail. The case stays in the bench as a listed miss (pending
list). The repair belongs to CTRL's rail test and has not been made.

Re-arm allowance tied to the ring lap
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The tdc bench spaces its conversions by a re-arm time scaled from the fast lap, 0.25 ns at 89 ps to the power
1.5, plus 60 ps. Once every ring device was repeated, the rings ran 14 to 17% faster while the start latches'
re-arm path stayed as it was, so the bench's allowance shrank and the time left after the latches armed fell from
116, 166 and 99 ps to 46, 27 and 63 ps at tt, ss_hot and ff_cold (sign-off runs of 018bb7b and 67a1ba0). At SS,
0.665 V, −40 °C with passives at 1.2 the next start edge came before latch a had armed, so only the b latch set, the
fast ring never started, and every conversion after the first ended with done low (crossing run of 67a1ba0). In
the product the next reference edge comes about 2 ns after the re-arm starts, so the TDC itself was not at fault.
The allowance is now scaled from a 75 ps lap, which gives back about the former spacing, in the tdc bench and in
the loop bench's transfer deck.

Calibration after the TDC's rings were repeated
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The sign-off run of 1eaed39, the first with every TDC ring device repeated, ended every cold start of the model
bench's co-simulation in cal_fail at tt and ss_hot, and the crossing run ended the same at SS, 0.665 V, −40 °C,
so the cold-start and ramp rows had no value. Two causes were found by replaying the saved inputs. At tt the trim
bisection read T1/Δ as exactly 21 at code 4 (40 less 19 laps), did not keep the bit, and ended on code 3 at
T1/Δ = 27.4, above the bound of 27, because a trim code now moves T1/Δ by about 6 near 21 and the bisection keeps
the last code above its aim. At ss_hot T1 fell to 125 ps while the DCO at the start code (band 90) ran at
3.86 GHz, a period of 2.07 T1, so two slow edges passed before the fast release and the bisection saw twice T1/Δ.
The aim TRIM_RATIO is now 20, the lower bound, so the chosen T1/Δ lies between 20 and about 26. The start code is
now 98, which gives T_dco/T1 of 1.47 to 1.83 over the corners and the slow cold crossing. Both replays then locked
at N = 20, 24 and 30 at tt, ss_hot, ff_cold and SS, 0.665 V, −40 °C.

The logic bench's case n20_below_dco_range_flagged raises the plant's lowest frequency to 5.1 GHz at tt with the
highest unchanged, so that N = 20 lies below the DCO's range. With the start code at 98 that plant runs at
10.0 GHz there, a period of 0.95 T1, so no slow edge passes before the fast release and normalisation ends in
cal_fail before band search can flag RANGE. At the former start code the period was 1.02 T1. The case stays in the
bench as a listed miss (pending list). A DCO that fast still never reports lock.

First conversion of a deck before the latches armed
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the wire load doubled, the model bench at ss_hot stopped on "conversion of -29.99 ps did not finish" in its
TDC transfer (margin run of 9285dba). The deck's reference falls at 0.2 ns and its first conversion started at
0.7 ns whatever the re-arm time, and an early b came before that. At ss_hot with doubled wire the re-arm allowance
is about 0.7 ns, and the b latch armed 9 ps before its edge, so the fast ring never started. Every later
conversion of the same deck had 230 ps or more. The first start edge, an early b included, now waits out the
re-arm after the first fall too.

Control logic in the stock flow
-------------------------------

The entries below come from the stock OpenROAD flow on the ASAP7 cells (``make flow``), slow corner WC and
fast corner BC, 4 ns, 5% derate.

Hold repair stopped on input paths
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first constraints gave every input a minimum delay of 0 from the ideal edge of ``ref``, while the registers
sit 90 to 190 ps down the built clock tree. After clock tree synthesis 198 endpoints missed hold, the worst by
142 ps at the fast corner (``fcnt`` into ``start_counts`` and ``pwdata`` into the gain registers), and the
resizer's hold repair stopped the flow with ODB-1200 (InsertBufferBeforeLoads: a half adder's SN pin not
connected to its net) after 130 iterations. The port delays now count from the clock at the reset synchroniser's
last flop, which stands for the arrival at every register, because the bus master, the TDC and FCNT are clocked
from ``ref`` too. The worst input hold before repair was then +2.4 ps, and the flow ran to the end.

Flow over its CPU budget
~~~~~~~~~~~~~~~~~~~~~~~~

The flow was planned at 15 CPU minutes and takes 42 to 45 with the settings of c4d8a69 (2,527 CPU s on 1 core, 2,670
CPU s in 18.2 minutes on 3 cores). Detailed routing takes three quarters of it. On 1 core its pin access took about
3.3 minutes and its iterations 0 to 3 took 9.7, 10.0, 6.1 and 2.3 minutes, with 3,029, 340, 243 and 3 violations and
none after iteration 4, and global routing took another 5 minutes, most of it in its own pin access. The first two
iterations each route every net again, and neither the utilisation nor the placement density changed their cost: at
50% and 0.55, 40% and 0.50, and 35% and 0.45 the first iteration took 12.5 CPU minutes with 2,900 to 3,100
violations, and the run at 40% and 0.50 took 2,759 CPU s in all. Synthesis for area gave 14,844 cells against
14,462. The settings stay at 50% and 0.65, and the budget is open.
