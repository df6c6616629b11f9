# Plant figures for the logic bench at ss_hot. Each value names the run it came from in [source].
# The DCO law is linear in period over the codes, so fmin, fmax and R fix it. fmin and fmax are not
# measured: they put the 6 GHz band at fine 128 exactly 6 GHz with the measured K_f there.

[plant]
corner = "ss_hot"
temperature_c = 125.0
reference_duty = 0.5
fmin_hz = 1.621e9
fmax_hz = 9.726e9
coarse_step_lsb = 123.3
coarse_codes = 128
slope_per_kelvin = -260e-6
start_delay_s = 35e-12
retime_delay_s = 26e-12
step_s = 5.121e-12
slow_period_s = 121.46e-12
trim_table = [
    [118.85e-12, 2.518e-12],
    [119.52e-12, 3.186e-12],
    [120.17e-12, 3.843e-12],
    [120.83e-12, 4.502e-12],
    [121.46e-12, 5.121e-12],
    [122.12e-12, 5.790e-12],
    [122.77e-12, 6.446e-12],
    [123.43e-12, 7.105e-12],
]
conversion_overhead_s = 200e-12
rearm_delay_s = 398e-12

[source]
temperature_c = "corner definition"
reference_duty = "refbuf block bench at tt, first cut, schematic (50.0%)"
fmin_hz = "codes 0 of the linear period law through the dco bench's 6 GHz band 112 at fine 128, K_f 1.163 MHz and R 123.3 at ss_hot, sign-off run of commit 8a6ad33, schematic"
fmax_hz = "full-scale codes of the linear period law through the dco bench's 6 GHz band 112 at fine 128, K_f 1.163 MHz and R 123.3 at ss_hot, sign-off run of commit 8a6ad33, schematic"
coarse_step_lsb = "dco bench at ss_hot, R of the 6 GHz band, sign-off run of commit 8a6ad33, schematic"
coarse_codes = "dco bench at ss_hot, 7-bit DCO, schematic, stand-in 5 fF on ck, 7-bit coarse bank"
slope_per_kelvin = "model bench dco tuning fit at ss_hot, temperature slope, sign-off run of commit 8a6ad33, schematic"
start_delay_s = "estimate, no run"
retime_delay_s = "retime block bench at tt, first cut, scaled by the DCO's ss_hot to tt speed ratio of 0.59"
step_s = "tdc bench at ss_hot, ring step at trim 4, design run of commit 25c80e9 (signoff sim), schematic (5.12 ps)"
slow_period_s = "tdc bench at ss_hot, T1 at trim 4, design run of commit 25c80e9 (signoff sim), schematic (121.5 ps)"
trim_table = "tdc bench at ss_hot, T1 and ring step at trim codes 0 to 7, design run of commit 25c80e9 (signoff sim), schematic"
conversion_overhead_s = "estimate, no run"
rearm_delay_s = "third-TDC netlist, design run at ss_hot, re-arm ends 398 ps after the capture edge"
