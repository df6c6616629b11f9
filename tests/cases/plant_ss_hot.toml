# Plant figures for the logic bench at ss_hot. Each value names the run it came from in [source].
# The DCO law is linear in period over the codes, so fmin, fmax and R fix it. It puts band 90 at
# fine 128 within 3.5% of the dco bench's band map, and K_f at 6.0 GHz within 4.5% of the bench's.

[plant]
corner = "ss_hot"
temperature_c = 125.0
reference_duty = 0.5
fmin_hz = 1.360e9
fmax_hz = 9.650e9
coarse_step_lsb = 145.1
coarse_codes = 128
slope_per_kelvin = -565e-6
start_delay_s = 35e-12
retime_delay_s = 26e-12
step_s = 5.69e-12
slow_period_s = 137.10e-12
trim_step_s = 0.50e-12
conversion_overhead_s = 200e-12
rearm_delay_s = 398e-12

[source]
temperature_c = "corner definition"
reference_duty = "refbuf block bench at tt, first cut, schematic (50.0%)"
fmin_hz = "dco bench at ss_hot, 7-bit DCO, schematic, stand-in 5 fF on ck, codes 0"
fmax_hz = "dco bench at ss_hot, 7-bit DCO, schematic, stand-in 5 fF on ck, full-scale codes"
coarse_step_lsb = "dco bench at ss_hot, 7-bit DCO, schematic, stand-in 5 fF on ck, R near 6.0 GHz"
coarse_codes = "dco bench at ss_hot, 7-bit DCO, schematic, stand-in 5 fF on ck, 7-bit coarse bank"
slope_per_kelvin = "dco bench at ss_hot, 7-bit DCO, schematic, stand-in 5 fF on ck, temperature slope at the code nearest 6 GHz"
start_delay_s = "estimate, no run"
retime_delay_s = "retime block bench at tt, first cut, scaled by the DCO's ss_hot to tt speed ratio of 0.59"
step_s = "tdc bench step() at ss_hot, trim 4, 1 ps maximum step, third TDC, schematic, sign-off design run of 445bb75 (5.69 ps, 137.1 ps)"
slow_period_s = "tdc bench step() at ss_hot, trim 4, 1 ps maximum step, third TDC, schematic, sign-off design run of 445bb75 (5.69 ps, 137.1 ps)"
trim_step_s = "tdc bench step() at ss_hot at trims 4 and 5, 1 ps maximum step, third TDC, schematic, design runs of 445bb75 (5.69 and 6.19 ps)"
conversion_overhead_s = "estimate, no run"
rearm_delay_s = "third-TDC netlist, design run at ss_hot, re-arm ends 398 ps after the capture edge"
