# Plant figures for the logic bench at tt. Each value names the run it came from in [source].
# The DCO law is linear in period over the codes, so fmin, fmax and R fix it. It puts band 90 at
# fine 128 within 3.5% of the dco bench's band map, and K_f at 6.0 GHz within 4.5% of the bench's.

[plant]
corner = "tt"
temperature_c = 25.0
reference_duty = 0.5
fmin_hz = 2.471e9
fmax_hz = 13.29e9
coarse_step_lsb = 113.8
coarse_codes = 128
slope_per_kelvin = -1478e-6
start_delay_s = 20e-12
retime_delay_s = 15.3e-12
step_s = 3.70e-12
slow_period_s = 93.10e-12
trim_step_s = 0.42e-12
conversion_overhead_s = 120e-12
rearm_delay_s = 231e-12

[source]
temperature_c = "corner definition"
reference_duty = "refbuf block bench at tt, first cut, schematic (50.0%)"
fmin_hz = "dco bench at tt, 7-bit DCO, schematic, stand-in 5 fF on ck, codes 0"
fmax_hz = "dco bench at tt, 7-bit DCO, schematic, stand-in 5 fF on ck, full-scale codes"
coarse_step_lsb = "dco bench at tt, 7-bit DCO, schematic, stand-in 5 fF on ck, R near 6.0 GHz"
coarse_codes = "dco bench at tt, 7-bit DCO, schematic, stand-in 5 fF on ck, 7-bit coarse bank"
slope_per_kelvin = "dco bench at tt, 7-bit DCO, schematic, stand-in 5 fF on ck, temperature slope at the code nearest 6 GHz"
start_delay_s = "estimate, no run"
retime_delay_s = "retime block bench at tt, first cut, schematic (q1 after ck)"
step_s = "tdc bench step() at tt, trim 4, 1 ps maximum step, third TDC, schematic, sign-off design run of 445bb75 (3.70 ps, 93.1 ps)"
slow_period_s = "tdc bench step() at tt, trim 4, 1 ps maximum step, third TDC, schematic, sign-off design run of 445bb75 (3.70 ps, 93.1 ps)"
trim_step_s = "tdc bench step() at tt at trims 4 and 5, 1 ps maximum step, third TDC, schematic, design runs of 445bb75 (3.70 and 4.12 ps)"
conversion_overhead_s = "estimate, no run"
rearm_delay_s = "third-TDC netlist, design run at tt, re-arm ends 231 ps after the capture edge"
