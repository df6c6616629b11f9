# Plant figures for the logic bench at ff_cold. Each value names the run it came from in [source].
# The DCO law is linear in period over the codes, so fmin, fmax and R fix it. fmin and fmax are not
# measured: they put the 6 GHz band at fine 128 exactly 6 GHz with the measured K_f there.

[plant]
corner = "ff_cold"
temperature_c = -40.0
reference_duty = 0.5
fmin_hz = 4.471e9
fmax_hz = 19.873e9
coarse_step_lsb = 58.8
coarse_codes = 128
slope_per_kelvin = -1300e-6
start_delay_s = 12e-12
retime_delay_s = 8.8e-12
step_s = 2.999e-12
slow_period_s = 62.13e-12
trim_table = [
    [60.04e-12, 0.912e-12],
    [60.57e-12, 1.447e-12],
    [61.09e-12, 1.965e-12],
    [61.63e-12, 2.505e-12],
    [62.13e-12, 2.999e-12],
    [62.64e-12, 3.518e-12],
    [63.16e-12, 4.042e-12],
    [63.69e-12, 4.556e-12],
]
conversion_overhead_s = 70e-12
rearm_delay_s = 129e-12

[source]
temperature_c = "corner definition"
reference_duty = "refbuf block bench at tt, first cut, schematic (50.0%)"
fmin_hz = "codes 0 of the linear period law through the dco bench's 6 GHz band 41 at fine 128, K_f 0.808 MHz and R 58.8 at ff_cold, sign-off run of commit 8a6ad33, schematic"
fmax_hz = "full-scale codes of the linear period law through the dco bench's 6 GHz band 41 at fine 128, K_f 0.808 MHz and R 58.8 at ff_cold, sign-off run of commit 8a6ad33, schematic"
coarse_step_lsb = "dco bench at ff_cold, R of the 6 GHz band, sign-off run of commit 8a6ad33, schematic"
coarse_codes = "dco bench at ff_cold, 7-bit DCO, schematic, stand-in 5 fF on ck, 7-bit coarse bank"
slope_per_kelvin = "model bench dco tuning fit at ff_cold, temperature slope, sign-off run of commit 8a6ad33, schematic"
start_delay_s = "estimate, no run"
retime_delay_s = "retime block bench at tt, first cut, scaled by the DCO's ff_cold to tt speed ratio of 1.74"
step_s = "tdc bench at ff_cold, ring step at trim 4, design run of commit 25c80e9 (signoff sim), schematic (3.00 ps)"
slow_period_s = "tdc bench at ff_cold, T1 at trim 4, design run of commit 25c80e9 (signoff sim), schematic (62.1 ps)"
trim_table = "tdc bench at ff_cold, T1 and ring step at trim codes 0 to 7, design run of commit 25c80e9 (signoff sim), schematic"
conversion_overhead_s = "estimate, no run"
rearm_delay_s = "third-TDC netlist, design run at ff_cold, re-arm ends 129 ps after the capture edge"
