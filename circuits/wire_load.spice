* Estimated wire load on each local net: the one setting that every Cw_ capacitor of the circuits takes,
* times cscale. The specification gives 0.15 fF for each local net. The margin run (make margins) gives
* signoff another file through its wire_load variable, with this load doubled.
.param cwire=0.15f
