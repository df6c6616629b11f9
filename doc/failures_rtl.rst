CTRL failure notes
==================

Wide port hangs the Icarus co-simulation
   A ``d_cosim`` top with a 38-bit output port hung ngspice at time 0, because the Icarus shim reads only
   the low 32 bits of a port. The top loaded by ``d_cosim`` must have no port wider than 32 bits.

Unknown outputs after a reset without clock edges
   A testbench that released ``rst_n`` before any ``clk`` edge left the codes unknown, because the reset
   synchroniser never saw a falling edge. ``rst_n`` must be held low over at least two rising edges of ``clk``.

Saturated error ends lock at once
   An unfinished conversion reads as 253 half-laps, which in the acquisition gear moves the fine value by
   about 80 LSBs and can drive the fine code to an end, so loss of lock is flagged before the fourth cycle.
   This is the intended behaviour, and the 4-cycle rule is tested with errors of 17 laps instead.

``$isunknown`` in Icarus 13
   ``$isunknown`` on a concatenation of outputs reported unknown values that none of the printed signals showed. The reset test
   uses a reduction XOR compared with ``1'bx`` instead.
