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
BLOCK_TABLE
========= ======= ===================================================================================

Results
-------

RESULT_TABLE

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
