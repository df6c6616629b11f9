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
DCO       71      three-stage ring of 64 nm devices on its own supply, a 7-bit binary switched-capacitor
                  coarse bank on every ring node and an 8-bit fine bank of binary PMOS gate varactors on one
                  node, code inputs buffered; no fixed capacitor
DIV       134     four TSPC divide-by-2/3 cells, N = 16 + n[3:0], code loaded through transmission gates
                  while state3 is high, once a cycle
RETIME    24      two TSPC flops on ck giving q1 and q2 one DCO period apart, q2 loaded like q1
TDC       466     Vernier TDC with static start latches and arbiter, first and second sets through footed
                  gates, two seven-stage NAND-gated rings of 26 and 24.35 nm devices, a buffered ring arbiter,
                  four-state lap codes on both rings compared at each decision and held clear with their ring's
                  enable, static stop latch, 7-bit lap counter with keepers and a sticky eighth bit, holds that
                  capture on the falling reference edge, self re-arm, calibration inputs and a 3-bit trim
FCNT      125     11-bit ripple counter of DCO cycles with a glitch-free clock gate, counting down from zero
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

The ring's devices are 64 nm long, which sets the top of the range with every capacitor switched out and no fixed
capacitor. Each coarse cell is a coupling capacitor of 3 fF times its binary weight plus 0.25 fF, switched to
ground by an NMOS of 2 fins for every fF, with its inner net held at vdd_dco/2 by a resistive divider. The 0.25 fF
offsets the 0.15 fF wire load and switch capacitance of the inner net, so that a carry steps like one coarse
LSB. The fine bank is PMOS gate varactors of 3 fins at 23 nm for the LSB, binary up to 384 fins. A higher code
gives a higher frequency. The start code is coarse 90, fine 128.

The figures below are schematic, from the dco bench (``python3 -m benches.dco``) at each corner with a 5 fF
stand-in on ck, and from its ``--bands`` option for R in every band used.

================================ ============ ============ ============ ==========================
figure                           tt           ss_hot       ff_cold      limit
================================ ============ ============ ============ ==========================
lowest frequency                 2.471 GHz    1.360 GHz    4.656 GHz    at most 5.0 GHz
highest frequency                13.29 GHz    9.650 GHz    17.90 GHz    at least 7.5 GHz
least overlap of adjacent bands  20.2 MHz     6.10 MHz     71.7 MHz     at least 0
band for 6.0 GHz, K_f, R         90, 0.835    113, 1.179   37, 0.643    K_f at most 2 MHz,
                                 MHz, 114     MHz, 145     MHz, 71      R at most 176
K_f and R near 7.5 GHz           1.281 MHz,   1.844 MHz,   0.985 MHz,
                                 105          140          60
R in every band from 5 to 7.5    99 to 114    139 to 150   60 to 74
GHz
start code at fine 128           5.967 GHz    3.572 GHz    9.938 GHz
temperature slope at 6 GHz       -1478 ppm/K  -565 ppm/K   -2274 ppm/K
power with tap buffer, 6 GHz     1.78 mW      1.02 mW      3.22 mW      5 mW budget
bench CPU time                   244 s        236 s        241 s        6 minutes
================================ ============ ============ ============ ==========================

DIV, RETIME and FCNT were run at the highest DCO frequency that calibration and band search can visit: 12 GHz
at ff_cold, 10 GHz at tt and 9 GHz at ss_hot (``python3 -m benches.div``, ``retime`` and ``fcnt``, schematic). The
divider counted every N from 20 to 30 with changes at spread phases and no runt pulse, q2 followed q1 by one
period within 0.25 ps, and the counter read windows of 128, 37 and 23 cycles exactly and windows whose enable
edge falls within 5 ps of its sampling edge within one count.

Results
-------

The results table with every row of the specification at every corner, and the run and kind of each figure, is
in the README, with the run that made each figure.

Plots
-----

Every plot is generated, by ``make plots`` unless it says otherwise.

``plots/dco_tuning.png`` shows the band ends over the coarse code at the three corners and the fine tuning of the
band nearest 6.0 GHz at each, from the DCO bench's own runs.

``plots/jitter_by_source.png`` shows the output phase noise by source at tt and 6 GHz, and
``plots/jitter_transfer.png`` the jitter transfer, both from the model fed by the model bench's block runs at tt
in the sign-off run of be6e364, drawn by ``python3 -m benches.model --replot`` from the inputs that run saved.
They are estimates from simulated sensitivities and device noise.

``plots/lock_transient_tt.png``, ``plots/lock_transient_ss_hot.png`` and ``plots/lock_transient_ff_cold.png``
show the divider edge against the reference edge, the TDC code and the fine code cycle by cycle, at tt from the
whole transistor deck and at ss_hot and ff_cold from the settling run of the two-run method. They are drawn by
``python3 -m benches.loop --replot`` from the cycles that the loop bench saved in the sign-off run of be6e364.

``plots/tdc_transfer.png`` shows the TDC's signed code against the time error in quarter steps from -5 to +5
steps at tt, drawn by ``python3 -m benches.tdc --replot`` from the transfer that the tdc bench saved in the
sign-off run of be6e364 (schematic). The +1 and -1 bins are 1.5 steps wide.
