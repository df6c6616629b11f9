Design failures
===============

Each entry is a design failure met while building the first cut, with its cause and its fix. Entries come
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

Calibration and overflow read a wrap as the catch (open)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The 167 ps calibration conversion reads 12 laps instead of about 37, and the 200 ps conversion with a collapsed
step ends with done = 1 instead of an overflow. The count parity settles only about 12 ps before the next
sample and the mismatch gate is evaluated through the whole decision, so a wrap of the slow ring is taken as
the catch. Holding the match at the sample and moving the count parity earlier is the next step. Both cases are
on the pending list.

Captured laps at mid-rail (open)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The capture has no regeneration, so a lap bit that moves inside the capture window keeps an intermediate level.
Laps are valid only with done = 1, and the bench checks them only then. The case is on the pending list.

Offset near zero error
~~~~~~~~~~~~~~~~~~~~~~

The release of the fast ring through its series pull-up came 7 to 10 ps after the slow ring's, so an error
near zero read two laps. A 1.5 fF load on the slow ring's release balances the two, and errors of 0, 2, 4 and
8 ps of either sign then read one lap (conversions at a 1.5 ps step, tt). The margin of this load against a
fast ring that samples before the first slow edge is not yet checked over every error. The closed-loop entry
below gives the effect on the loop.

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
