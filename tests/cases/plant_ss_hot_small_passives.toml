# Plant figures that the model bench takes from a case file, at the ss_hot_small_passives crossing. The bench
# measures every other plant figure at the crossing itself. These five are those of the corner with
# the same devices, and each source says so.

[plant]
corner = "ss_hot_small_passives"
temperature_c = 125.0
reference_duty = 0.5
start_delay_s = 3.5e-11
retime_delay_s = 2.6e-11
conversion_overhead_s = 2e-10
rearm_delay_s = 3.98e-10

[source]
temperature_c = "crossing definition"
reference_duty = "as at ss_hot, the same devices: refbuf block bench at tt, first cut, schematic (50.0%)"
start_delay_s = "as at ss_hot, the same devices: estimate, no run"
retime_delay_s = "as at ss_hot, the same devices: retime block bench at tt, first cut, scaled by the DCO's ss_hot to tt speed ratio of 0.59"
conversion_overhead_s = "as at ss_hot, the same devices: estimate, no run"
rearm_delay_s = "as at ss_hot, the same devices: third-TDC netlist, design run at ss_hot, re-arm ends 398 ps after the capture edge"
