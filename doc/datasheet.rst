AddVernierSynth datasheet
=========================

AddVernierSynth is an integer-N all-digital PLL. A 250 MHz reference is multiplied by N = 20 to 30 to give 5.0
to 7.5 GHz. The phase detector is a Vernier ring-oscillator TDC. The reference edge releases its slow ring and
the retimed divider edge releases its fast ring, a sense-amplifier flip-flop flags the lap on which the fast
edge catches the slow edge, and an arbiter gives the sign. The control logic turns the TDC code into a phase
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

Blocks
------

========= ======= ===================================================================================
block     devices function
========= ======= ===================================================================================
REFBUF    4       squares the 250 MHz reference from a 50 ohm source with 50 ps edges
DCO       66      three-stage ring on its own supply, a 6-bit switched-capacitor coarse bank on every ring node
                  and an 8-bit fine bank of binary PMOS gate varactors on one node, code inputs buffered
DIV       130     four TSPC divide-by-2/3 cells, N = 16 + n[3:0], code latches loaded once a cycle
RETIME    24      two TSPC flops on ck giving q1 and q2 one DCO period apart, q2 loaded like q1
TDC       248     Vernier TDC with edge-triggered start latches, arbiter, two three-stage NAND-gated rings,
                  sense-amplifier flip-flop, 7-bit TSPC lap counter with sticky overflow, capture on the
                  falling reference edge and self re-arm, calibration inputs and a 3-bit trim
FCNT      125     11-bit ripple counter of DCO cycles with a glitch-free clock gate, counting down from zero
OUTBUF    8       four-stage buffer driving a 16-fin inverter and 20 fF of wire
========= ======= ===================================================================================

Results
-------

The measured figures, each with the run that made it, are in the results table of the README. The closed loop
at tt settles from preset codes and a 20 ps phase error in 4 reference cycles with every block as transistors,
and draws 3.38 mW from all supplies in lock at 6.0 GHz.

The fine bank differs from the plan's scaled switched-capacitor cell. A switched capacitor with a 0.15 fF wire
load on its inner net changes the ring node by C*C/(C + 0.15 fF), so cells small enough for a step of a few
hundred kHz are not binary. The gate varactors have no inner net, scale exactly with fins, and give 0.59 MHz per
LSB with a coarse step R of 104 fine LSBs near 6.0 GHz.

Figures not yet produced
------------------------

The phase-domain model is not built, so bandwidth, phase margin, jitter, the temperature ramp and cold start
have no figure yet. The slow and fast corners are run by the sign-off but the blocks are not yet designed for
them. Phase noise and supply pushing of the DCO are not simulated. The added jitter of the reference buffer
cannot come from a noiseless transient and is not estimated. All of these stand on the pending list of the
sign-off configuration.

Plots
-----

``plots/lock_transient.png`` shows the closed loop at tt from the preset codes and a 20 ps phase error: the
divider edge against the reference edge, the TDC code, and the fine code, cycle by cycle.
``plots/dco_tuning.png`` shows the simulated band ends over the coarse codes and the fine tuning of the band
nearest 6.0 GHz, from the DCO bench at tt.
Both files are generated. ``make run`` writes the lock transient (the committed copy comes from the loop bench
of the sign-off run), and ``make plots`` writes the tuning curves.
