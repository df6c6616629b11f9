# Plant figures for the logic bench at tt. Each value names the run it came from in [source].
# The DCO law is linear in period over the codes, so fmin, fmax and R fix it. fmin and fmax are not
# measured: they put the 6 GHz band at fine 128 exactly 6 GHz with the measured K_f there.

[plant]
corner = "tt"
temperature_c = 25.0
reference_duty = 0.5
fmin_hz = 2.579e9
fmax_hz = 14.211e9
coarse_step_lsb = 93.2
coarse_codes = 128
slope_per_kelvin = -841e-6
start_delay_s = 20e-12
retime_delay_s = 15.3e-12
step_s = 3.799e-12
slow_period_s = 85.64e-12
trim_table = [
    [83.39e-12, 1.560e-12],
    [83.96e-12, 2.133e-12],
    [84.52e-12, 2.691e-12],
    [85.10e-12, 3.267e-12],
    [85.64e-12, 3.799e-12],
    [86.21e-12, 4.374e-12],
    [86.76e-12, 4.924e-12],
    [87.33e-12, 5.492e-12],
]
conversion_overhead_s = 120e-12
rearm_delay_s = 231e-12

[source]
temperature_c = "corner definition"
reference_duty = "refbuf block bench at tt, first cut, schematic (50.0%)"
fmin_hz = "codes 0 of the linear period law through the dco bench's 6 GHz band 89 at fine 128, K_f 0.945 MHz and R 93.2 at tt, sign-off run of commit 8a6ad33, schematic"
fmax_hz = "full-scale codes of the linear period law through the dco bench's 6 GHz band 89 at fine 128, K_f 0.945 MHz and R 93.2 at tt, sign-off run of commit 8a6ad33, schematic"
coarse_step_lsb = "dco bench at tt, R of the 6 GHz band, sign-off run of commit 8a6ad33, schematic"
coarse_codes = "dco bench at tt, 7-bit DCO, schematic, stand-in 5 fF on ck, 7-bit coarse bank"
slope_per_kelvin = "model bench dco tuning fit at tt, temperature slope, sign-off run of commit 8a6ad33, schematic"
start_delay_s = "estimate, no run"
retime_delay_s = "retime block bench at tt, first cut, schematic (q1 after ck)"
step_s = "tdc bench at tt, ring step at trim 4, design run of commit 25c80e9 (signoff sim), schematic (3.80 ps)"
slow_period_s = "tdc bench at tt, T1 at trim 4, design run of commit 25c80e9 (signoff sim), schematic (85.6 ps)"
trim_table = "tdc bench at tt, T1 and ring step at trim codes 0 to 7, design run of commit 25c80e9 (signoff sim), schematic"
conversion_overhead_s = "estimate, no run"
rearm_delay_s = "third-TDC netlist, design run at tt, re-arm ends 231 ps after the capture edge"
