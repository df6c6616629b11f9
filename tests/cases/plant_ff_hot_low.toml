# Plant figures that the model bench takes from a case file, at the ff_hot_low crossing. The bench
# measures every other plant figure at the crossing itself. These five are those of the corner with
# the same devices, and each source says so.

[plant]
corner = "ff_hot_low"
temperature_c = 125.0
reference_duty = 0.5
start_delay_s = 1.2e-11
retime_delay_s = 8.8e-12
conversion_overhead_s = 7e-11
rearm_delay_s = 1.29e-10

[source]
temperature_c = "crossing definition"
reference_duty = "as at ff_cold, the same devices: refbuf block bench at tt, first cut, schematic (50.0%)"
start_delay_s = "as at ff_cold, the same devices: estimate, no run"
retime_delay_s = "as at ff_cold, the same devices: retime block bench at tt, first cut, scaled by the DCO's ff_cold to tt speed ratio of 1.74"
conversion_overhead_s = "as at ff_cold, the same devices: estimate, no run"
rearm_delay_s = "as at ff_cold, the same devices: third-TDC netlist, design run at ff_cold, re-arm ends 129 ps after the capture edge"
