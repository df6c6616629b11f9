DCO failures
============

The entries below come from schematic runs at tt (TT models, 0.70 V, 25 C) with ck loaded by a 5 fF stand-in,
codes driven through 1 kohm and a maximum step of 0.5 ps.

Fine bank from the scaled cell
------------------------------

A fine bank built from the coarse cell could not meet the 2 MHz step. An open cell of capacitance C still
loads the ring node with C in series with its 0.15 fF inner wire, so switching it changes the node by
C*C/(C + 0.15 fF). With about 1.1 pF of ring capacitance a 0.6 MHz step needs 0.11 fF of change, which
takes a 0.2 fF cell. The binary cells above it then change the node by more than their share, and the step
from code 127 to 128 comes to about 8 LSBs (5 MHz). Cells well above 0.15 fF would need a ring of several
pF. The fine bank is now made of PMOS gate varactors with source and drain on the buffered code line, which
scale exactly with fins and have no inner net.

Drift from the open coarse cells
--------------------------------

With the inner net of an open coarse cell left floating, the ring pulled it below vss and the switch
clamped it, after which it charged back up through leakage for several ns. The period moved by 0.13 ps
(about 4 MHz, seven fine steps) between 1 ns and 4 ns after start and was still moving. Every inner net is
now held at vdd_dco/2 by two resistors scaled with the cell (1.28 Mohm for bit 0, halved per bit), and the
period settles within 0.01 ps in two cycles.

Operating point
---------------

The first bench deck stopped at the operating point with "singular matrix" at the varactors' internal
nodes, whose source and drain share one net and start at 0 V. With the ck loads in place, gmin and source
stepping also failed at the divider's dynamic nodes. Every run now starts from 0 V with ``uic`` and holds
en low for 300 ps, which is long enough for the supply and the ring to come to rest.

Ring not at rest when enabled
-----------------------------

The en pull-up of the nand had 4 fins, which took about 3 ns to pull its ring node high against the
banks, so an enable soon after power-up started the ring from an undefined state. The pull-up now has 64
fins and the ring is at rest 0.3 ns after the supply comes up.

Period count off by one
-----------------------

The first frequencies came out 17% low because the last edge was counted from the first measured edge, and
ngspice does not count a crossing that falls exactly at the ``from`` time. Both edges are now counted from
the same start time.
