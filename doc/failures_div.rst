Divider, retiming and counter failures
======================================

The entries below come from schematic runs at tt (TT models, 0.70 V, 25 C) with a 20 ps clock edge through an
inverter pair, except the second, which was found in a cycle model of the divider chain.

Divider operating point
-----------------------

The first divider deck stopped at the operating point with "timestep too small" after gmin and source stepping
had failed. The output stage of a TSPC flop floats while its clock is low, so with ck held low the DC solution
is not defined. The benches of these blocks start the transient with ``uic`` from 0 V on every node, as the
loop deck does, and ``.ic`` sets any other start state.

Code change inside a cycle
--------------------------

With n applied straight to the 2/3 cells, a change of n in the first three ck periods after a div edge gave
one interval that mixed old and new bits (23 to 24 gave 19). The cells use their bits at different times,
from four ck periods before the cycle boundary to three after it, and the control logic writes n at the
reference edge, about one ck period after the div edge in lock. Four code latches now take n while mod3 is
high (ck periods N - 12 to N - 5 of each interval), so every interval is wholly old or wholly new.

Retimed edges one period apart
------------------------------

With equal output inverters, q2 - q1 came out 3.8 ps short of one ck period at 6 GHz, because q1 also drives
the second flop and the TDC b input. q2 now carries a copy of that load (a gate pair as large as the second
flop input and 1 fF for the b input), which leaves an error of 0.12 ps.
