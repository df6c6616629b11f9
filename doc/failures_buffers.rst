Buffer failures
===============

The entries below come from schematic runs at tt (TT models, 0.70 V, 25 C) with the output buffer loaded
by 20 fF of wire and an inverter of 16 fins on each device, and the reference buffer by 3 fF.

Output buffer edges too slow
----------------------------

A three-stage chain of RVT inverters with 2, 6 and 16 fins gave 25.7 ps rising and 20.3 ps falling edges
(20 to 80%) at 6 GHz, against a 20 ps limit. The last stage was too small for the load, and its pmos is
weaker than the nmos at equal fins. The chain now has four stages that grow by about 2.5 each, ending in
28 pmos and 24 nmos fins, which gives 15.2 ps rising and 13.8 ps falling edges.

Reference buffer delay at its limit
-----------------------------------

Two RVT inverters of 2 fins each gave 29.5 ps of delay from the 50 ps input edge, against a 30 ps limit,
because the first stage only switches once the slow input edge passes its trip point. Both stages now use
LVT devices (4 and 3 fins, then 6 and 5), which gives 16.9 ps.
