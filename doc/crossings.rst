Crossings
=========

The block benches run once at the crossings that the specification's ranges allow, outside CI, through ``make crossings`` (benches/crossings.py). Every figure is from the schematic with the estimated wire load of 0.15 fF on each local net. Each bench judges its own checks and exits non-zero on a miss, and the table gives each figure with a limit against it. A limit is a specification row or a budget of the architecture's block table, as named below. The logs are in build/crossings.

Run: ``make crossings`` on commit 9285dba. The block benches took 2,800 CPU s in 23.5 minutes on 2 cores, and the model and loop benches at the worst crossing 1,544 CPU s in 21.4 minutes. The commit after it, 5983fba, changed only when the tdc bench starts its first conversion, so its circuits and logic are those run here.

Misses
------

No block bench missed a limit or its own checks.

ss_cold
-------

Slow and cold: SS devices, 0.665 V, -40 C, resistors and capacitors times 1.2.

=========  ======================  ======  ========  ======  =========
bench      figure                  value   limit     margin  verdict
=========  ======================  ======  ========  ======  =========
dco        own checks              passed                    CPU 76 s
dco        fmin_ghz                1.712   <= 5      +3.29   met
dco        fmax_ghz                10.72   >= 7.5    +3.22   met
dco        overlap_min_mhz         8.21    >= 0      +8.21   met
dco        kf_6g0_mhz              0.947   <= 2      +1.05   met
dco        kf_7g5_mhz              1.458   <= 2      +0.542  met
dco        r_6g0_lsb               144.2   <= 176    +31.8   met
dco        r_7g5_lsb               140.8   <= 176    +35.2   met
dco_bands  own checks              passed                    CPU 113 s
dco_bands  r_max_lsb               147.1   <= 176    +28.9   met
dco_bands  fine_range_min_steps    1.734   >= 1.45   +0.284  met
dco_bands  kf_max_mhz              1.458   <= 2      +0.542  met
tdc        own checks              passed                    CPU 175 s
tdc        step_ps                 4.988   2 to 7    +2.01   met
tdc        conversion_max_ns       1.535   <= 2      +0.465  met
tdc        sign_errors             0       <= 0      +0      met
tdc        overflow_flag           1       >= 1      +0      met
tdc        held_across_ref         1       >= 1      +0      met
div        own checks              passed                    CPU 203 s
div        count_errors            0       <= 0      +0      met
div        runt_pulses             0       <= 0      +0      met
div        passed_at_highest       1       >= 1      +0      met
retime     own checks              passed                    CPU 22 s
retime     passed_at_highest       1       >= 1      +0      met
fcnt       own checks              passed                    CPU 102 s
fcnt       count_error_max         1       -1 to 1   +0      met
fcnt       passed_at_highest       1       >= 1      +0      met
buffers    own checks              passed                    CPU 11 s
buffers    refbuf_passed           1       >= 1      +0      met
buffers    refbuf_delay_ps         24.47   <= 30     +5.53   met
buffers    refbuf_duty_pct         50.01   47 to 53  +2.99   met
buffers    outbuf_passed           1       >= 1      +0      met
buffers    outbuf_edge_ps_7p5ghz   13.82   <= 20     +6.18   met
buffers    outbuf_duty_pct_7p5ghz  50.86   45 to 55  +4.14   met
=========  ======================  ======  ========  ======  =========

Other figures printed:

- dco.overlap_min_band = 0
- dco.coarse_6g0 = 107
- dco.coarse_7g5 = 116
- dco.start_coarse = 98
- dco.start_ghz = 4.962
- dco.slope_ppm_per_k = -1422
- dco.pushing_mhz_per_mv = 19.75
- dco.supply_drop_mv = 0.8072
- dco.settle_ppm = -27.84
- dco.cell_offset_mv = 17.56
- dco.loaded_6g0_ghz = 5.974
- dco.power_mw = 0.8826
- dco.supply_start_error_mv = 0.008717
- dco.cpu_s = 76.2
- dco_bands.kf_band_98_mhz = 0.6564
- dco_bands.r_band_98_lsb = 146.1
- dco_bands.kf_band_99_mhz = 0.6818
- dco_bands.r_band_99_lsb = 144.6
- dco_bands.kf_band_100_mhz = 0.7086
- dco_bands.r_band_100_lsb = 145.8
- dco_bands.kf_band_101_mhz = 0.7371
- dco_bands.r_band_101_lsb = 147.1
- dco_bands.kf_band_102_mhz = 0.7672
- dco_bands.r_band_102_lsb = 145.4
- dco_bands.kf_band_103_mhz = 0.7988
- dco_bands.r_band_103_lsb = 141.8
- dco_bands.kf_band_104_mhz = 0.8324
- dco_bands.r_band_104_lsb = 145.1
- dco_bands.kf_band_105_mhz = 0.8683
- dco_bands.r_band_105_lsb = 146.7
- dco_bands.kf_band_106_mhz = 0.9065
- dco_bands.r_band_106_lsb = 144.6
- dco_bands.kf_band_107_mhz = 0.947
- dco_bands.r_band_107_lsb = 144.2
- dco_bands.kf_band_108_mhz = 0.99
- dco_bands.r_band_108_lsb = 144.3
- dco_bands.kf_band_109_mhz = 1.036
- dco_bands.r_band_109_lsb = 146.2
- dco_bands.kf_band_110_mhz = 1.085
- dco_bands.r_band_110_lsb = 143.5
- dco_bands.kf_band_111_mhz = 1.137
- dco_bands.r_band_111_lsb = 140.9
- dco_bands.kf_band_112_mhz = 1.194
- dco_bands.r_band_112_lsb = 142.8
- dco_bands.kf_band_113_mhz = 1.253
- dco_bands.r_band_113_lsb = 145.4
- dco_bands.kf_band_114_mhz = 1.317
- dco_bands.r_band_114_lsb = 141.9
- dco_bands.kf_band_115_mhz = 1.385
- dco_bands.r_band_115_lsb = 143.8
- dco_bands.kf_band_116_mhz = 1.458
- dco_bands.r_band_116_lsb = 140.8
- dco_bands.first_band = 98
- dco_bands.last_band = 116
- dco_bands.r_min_lsb = 140.8
- dco_bands.cpu_s = 112.7
- tdc.t1_ps = 110.3
- tdc.t2_ps = 105.2
- tdc.step_ring_ps = 5.137
- tdc.fit_codes_a_side = 17
- tdc.bin_centre_misses = 4
- tdc.bin_centre_error_max_codes = 2
- tdc.finish_over_error_max_laps = 3.041
- tdc.finish_slack_min_laps = 0.4677
- tdc.arm_slack_min_ps = 102.6
- tdc.code_p60 = 12
- tdc.code_m60 = -12
- tdc.rail_distance_max_mv = 0.1878
- tdc.cal_t1_minus_laps = 21
- tdc.cal_t1_minus_expected = 20.97
- tdc.cal_t1_minus_done = 1
- tdc.cal_t1_plus_laps = 23
- tdc.cal_t1_plus_expected = 21.97
- tdc.cal_t1_plus_done = 1
- tdc.first_two_edges_laps = 10
- tdc.first_two_edges_expected = 10.74
- tdc.first_two_edges_done = 1
- tdc.cal_two_edges_laps = 54
- tdc.cal_two_edges_expected = 53.68
- tdc.cal_two_edges_done = 1
- tdc.t1_over_step = 22.11
- tdc.t1_over_step_ring = 21.47
- tdc.t1_over_step_by_first = 22
- tdc.overflow_load_ff = 0.248
- tdc.overflow_step_ps = 0.9754
- tdc.overflow_laps_needed = 205.1
- tdc.overflow_done = 0
- tdc.cpu_minutes = 2.909
- tdc.listed_misses = 1
- div.vdd_v = 0.665
- div.temp_c = -40
- div.required_ghz = 12
- div.count_errors_fast = 0
- div.runt_pulses_fast = 0
- div.intervals_fast = 37
- div.ratios_checked = 11
- div.ratios_missing = 0
- div.high_min_ps_fast = 76.12
- div.delay_after_fall_ps_fast = 27.66
- div.count_errors_6ghz = 0
- div.runt_pulses_6ghz = 0
- div.intervals_6ghz = 1
- div.delay_after_fall_ps_6ghz = 27.37
- div.power_mw = 0.009868
- div.highest_checked_ghz = 12
- div.cpu_s = 203.5
- retime.vdd_v = 0.665
- retime.temp_c = -40
- retime.required_ghz = 12
- retime.power_mw = 0.007626
- retime.q1_delay_ps_6ghz = 32.71
- retime.q1_delay_spread_ps_6ghz = 0.07659
- retime.q1_rise_ps_6ghz = 18.17
- retime.q2_minus_q1_error_ps_6ghz = 0.09421
- retime.q2_delay_ps_6ghz = 32.66
- retime.q1_delay_ps_fast = 32.32
- retime.q1_delay_spread_ps_fast = 0.184
- retime.q1_rise_ps_fast = 18.15
- retime.q2_minus_q1_error_ps_fast = 0.1269
- retime.q2_delay_ps_fast = 32.3
- retime.highest_checked_ghz = 12
- retime.q2_minus_q1_error_ps = 0.1269
- retime.cpu_s = 22.48
- fcnt.vdd_v = 0.665
- fcnt.temp_c = -40
- fcnt.required_ghz = 12
- fcnt.count_128_fast = 128
- fcnt.count_37_fast = 37
- fcnt.count_23_fast = 24
- fcnt.count_19_fast = 20
- fcnt.count_17_fast = 18
- fcnt.count_error_max_fast = 1
- fcnt.hold_changes_fast = 0
- fcnt.count_after_clear_fast = 0
- fcnt.runt_pulses_fast = 0
- fcnt.count_error_max_6ghz = 0
- fcnt.runt_pulses_6ghz = 0
- fcnt.power_mw = 0.01395
- fcnt.idle_power_uw = 7.091
- fcnt.idle_cleared_power_uw = 7.432
- fcnt.highest_checked_ghz = 12
- fcnt.cpu_s = 101.5
- buffers.vdd_v = 0.665
- buffers.temp_c = -40
- buffers.refbuf_edge_ps = 12.61
- buffers.refbuf_power_mw = 0.0005762
- buffers.outbuf_delay_ps_6ghz = 37.42
- buffers.outbuf_duty_pct_6ghz = 50.69
- buffers.outbuf_edge_ps_6ghz = 13.82
- buffers.outbuf_power_mw_6ghz = 0.09778
- buffers.outbuf_delay_ps_7p5ghz = 37.42
- buffers.outbuf_power_mw_7p5ghz = 0.1222
- buffers.outbuf_highest_checked_ghz = 7.5
- buffers.outbuf_passed_at_highest = 1
- buffers.cpu_s = 10.76

ff_hot_low
----------

Fast and hot at low supply: FF devices, 0.665 V, 125 C, resistors and capacitors times 0.8.

=========  ======================  ======  ========  ======  =========
bench      figure                  value   limit     margin  verdict
=========  ======================  ======  ========  ======  =========
dco        own checks              passed                    CPU 56 s
dco        fmin_ghz                3.357   <= 5      +1.64   met
dco        fmax_ghz                12.92   >= 7.5    +5.42   met
dco        overlap_min_mhz         70.55   >= 0      +70.5   met
dco        kf_6g0_mhz              1.072   <= 2      +0.928  met
dco        kf_7g5_mhz              1.643   <= 2      +0.357  met
dco        r_6g0_lsb               57.21   <= 176    +119    met
dco        r_7g5_lsb               57.41   <= 176    +119    met
dco_bands  own checks              passed                    CPU 105 s
dco_bands  r_max_lsb               58.95   <= 176    +117    met
dco_bands  fine_range_min_steps    4.326   >= 1.45   +2.88   met
dco_bands  kf_max_mhz              1.643   <= 2      +0.357  met
tdc        own checks              passed                    CPU 190 s
tdc        step_ps                 3.803   2 to 7    +1.8    met
tdc        conversion_max_ns       1.492   <= 2      +0.508  met
tdc        sign_errors             0       <= 0      +0      met
tdc        overflow_flag           1       >= 1      +0      met
tdc        held_across_ref         1       >= 1      +0      met
div        own checks              passed                    CPU 206 s
div        count_errors            0       <= 0      +0      met
div        runt_pulses             0       <= 0      +0      met
div        passed_at_highest       1       >= 1      +0      met
retime     own checks              passed                    CPU 22 s
retime     passed_at_highest       1       >= 1      +0      met
fcnt       own checks              passed                    CPU 102 s
fcnt       count_error_max         1       -1 to 1   +0      met
fcnt       passed_at_highest       1       >= 1      +0      met
buffers    own checks              passed                    CPU 10 s
buffers    refbuf_passed           1       >= 1      +0      met
buffers    refbuf_delay_ps         16.51   <= 30     +13.5   met
buffers    refbuf_duty_pct         49.99   47 to 53  +2.99   met
buffers    outbuf_passed           1       >= 1      +0      met
buffers    outbuf_edge_ps_7p5ghz   8.446   <= 20     +11.6   met
buffers    outbuf_duty_pct_7p5ghz  50.58   45 to 55  +4.42   met
=========  ======================  ======  ========  ======  =========

Other figures printed:

- dco.overlap_min_band = 0
- dco.coarse_6g0 = 74
- dco.coarse_7g5 = 94
- dco.start_coarse = 98
- dco.start_ghz = 7.875
- dco.slope_ppm_per_k = -258.9
- dco.pushing_mhz_per_mv = 14.66
- dco.supply_drop_mv = 0.7977
- dco.settle_ppm = -29.15
- dco.cell_offset_mv = 33.23
- dco.loaded_6g0_ghz = 5.985
- dco.power_mw = 1.321
- dco.supply_start_error_mv = 0.009422
- dco.cpu_s = 55.81
- dco_bands.kf_band_55_mhz = 0.7613
- dco_bands.r_band_55_lsb = 54.8
- dco_bands.kf_band_56_mhz = 0.7748
- dco_bands.r_band_56_lsb = 57.33
- dco_bands.kf_band_57_mhz = 0.7884
- dco_bands.r_band_57_lsb = 57.72
- dco_bands.kf_band_58_mhz = 0.8021
- dco_bands.r_band_58_lsb = 57.3
- dco_bands.kf_band_59_mhz = 0.815
- dco_bands.r_band_59_lsb = 56.37
- dco_bands.kf_band_60_mhz = 0.8288
- dco_bands.r_band_60_lsb = 57.65
- dco_bands.kf_band_61_mhz = 0.8438
- dco_bands.r_band_61_lsb = 57.99
- dco_bands.kf_band_62_mhz = 0.8589
- dco_bands.r_band_62_lsb = 57.29
- dco_bands.kf_band_63_mhz = 0.8738
- dco_bands.r_band_63_lsb = 50.23
- dco_bands.kf_band_64_mhz = 0.8889
- dco_bands.r_band_64_lsb = 57.24
- dco_bands.kf_band_65_mhz = 0.905
- dco_bands.r_band_65_lsb = 58.14
- dco_bands.kf_band_66_mhz = 0.9214
- dco_bands.r_band_66_lsb = 57.28
- dco_bands.kf_band_67_mhz = 0.9383
- dco_bands.r_band_67_lsb = 56.53
- dco_bands.kf_band_68_mhz = 0.9556
- dco_bands.r_band_68_lsb = 57.23
- dco_bands.kf_band_69_mhz = 0.9735
- dco_bands.r_band_69_lsb = 58.1
- dco_bands.kf_band_70_mhz = 0.9924
- dco_bands.r_band_70_lsb = 57.74
- dco_bands.kf_band_71_mhz = 1.012
- dco_bands.r_band_71_lsb = 55.18
- dco_bands.kf_band_72_mhz = 1.031
- dco_bands.r_band_72_lsb = 57.2
- dco_bands.kf_band_73_mhz = 1.051
- dco_bands.r_band_73_lsb = 58.2
- dco_bands.kf_band_74_mhz = 1.072
- dco_bands.r_band_74_lsb = 57.21
- dco_bands.kf_band_75_mhz = 1.093
- dco_bands.r_band_75_lsb = 56.74
- dco_bands.kf_band_76_mhz = 1.114
- dco_bands.r_band_76_lsb = 57.26
- dco_bands.kf_band_77_mhz = 1.136
- dco_bands.r_band_77_lsb = 58.3
- dco_bands.kf_band_78_mhz = 1.16
- dco_bands.r_band_78_lsb = 57.24
- dco_bands.kf_band_79_mhz = 1.183
- dco_bands.r_band_79_lsb = 54.51
- dco_bands.kf_band_80_mhz = 1.208
- dco_bands.r_band_80_lsb = 57.27
- dco_bands.kf_band_81_mhz = 1.234
- dco_bands.r_band_81_lsb = 58.3
- dco_bands.kf_band_82_mhz = 1.26
- dco_bands.r_band_82_lsb = 57.29
- dco_bands.kf_band_83_mhz = 1.286
- dco_bands.r_band_83_lsb = 56.91
- dco_bands.kf_band_84_mhz = 1.314
- dco_bands.r_band_84_lsb = 57.31
- dco_bands.kf_band_85_mhz = 1.342
- dco_bands.r_band_85_lsb = 58.4
- dco_bands.kf_band_86_mhz = 1.372
- dco_bands.r_band_86_lsb = 57.33
- dco_bands.kf_band_87_mhz = 1.401
- dco_bands.r_band_87_lsb = 55.79
- dco_bands.kf_band_88_mhz = 1.432
- dco_bands.r_band_88_lsb = 57.38
- dco_bands.kf_band_89_mhz = 1.464
- dco_bands.r_band_89_lsb = 58.95
- dco_bands.kf_band_90_mhz = 1.498
- dco_bands.r_band_90_lsb = 57.38
- dco_bands.kf_band_91_mhz = 1.532
- dco_bands.r_band_91_lsb = 57.22
- dco_bands.kf_band_92_mhz = 1.568
- dco_bands.r_band_92_lsb = 57.4
- dco_bands.kf_band_93_mhz = 1.605
- dco_bands.r_band_93_lsb = 58.62
- dco_bands.kf_band_94_mhz = 1.643
- dco_bands.r_band_94_lsb = 57.41
- dco_bands.first_band = 55
- dco_bands.last_band = 94
- dco_bands.r_min_lsb = 50.23
- dco_bands.cpu_s = 105.2
- tdc.t1_ps = 83.86
- tdc.t2_ps = 80
- tdc.step_ring_ps = 3.859
- tdc.fit_codes_a_side = 17
- tdc.bin_centre_misses = 3
- tdc.bin_centre_error_max_codes = 2
- tdc.finish_over_error_max_laps = 2.413
- tdc.finish_slack_min_laps = 1.099
- tdc.arm_slack_min_ps = 148.2
- tdc.code_p60 = 15
- tdc.code_m60 = -16
- tdc.rail_distance_max_mv = 0.1184
- tdc.cal_t1_minus_laps = 21
- tdc.cal_t1_minus_expected = 21.23
- tdc.cal_t1_minus_done = 1
- tdc.cal_t1_plus_laps = 23
- tdc.cal_t1_plus_expected = 22.23
- tdc.cal_t1_plus_done = 1
- tdc.first_two_edges_laps = 10
- tdc.first_two_edges_expected = 10.86
- tdc.first_two_edges_done = 1
- tdc.cal_two_edges_laps = 55
- tdc.cal_two_edges_expected = 54.32
- tdc.cal_two_edges_done = 1
- tdc.t1_over_step = 22.05
- tdc.t1_over_step_ring = 21.73
- tdc.t1_over_step_by_first = 22.5
- tdc.held_read_laps = 55
- tdc.held_read_done = 1
- tdc.held_read_rail_mv = 0.09735
- tdc.overflow_load_ff = 0.3813
- tdc.overflow_step_ps = 1.022
- tdc.overflow_laps_needed = 195.7
- tdc.overflow_done = 0
- tdc.cpu_minutes = 3.17
- tdc.listed_misses = 1
- div.vdd_v = 0.665
- div.temp_c = 125
- div.required_ghz = 12
- div.count_errors_fast = 0
- div.runt_pulses_fast = 0
- div.intervals_fast = 37
- div.ratios_checked = 11
- div.ratios_missing = 0
- div.high_min_ps_fast = 78.42
- div.delay_after_fall_ps_fast = 19.6
- div.count_errors_6ghz = 0
- div.runt_pulses_6ghz = 0
- div.intervals_6ghz = 1
- div.delay_after_fall_ps_6ghz = 19.36
- div.power_mw = 0.01075
- div.highest_checked_ghz = 12
- div.cpu_s = 205.7
- retime.vdd_v = 0.665
- retime.temp_c = 125
- retime.required_ghz = 12
- retime.power_mw = 0.007744
- retime.q1_delay_ps_6ghz = 21.2
- retime.q1_delay_spread_ps_6ghz = 0.01926
- retime.q1_rise_ps_6ghz = 11.53
- retime.q2_minus_q1_error_ps_6ghz = 0.04248
- retime.q2_delay_ps_6ghz = 21.17
- retime.q1_delay_ps_fast = 20.93
- retime.q1_delay_spread_ps_fast = 0.05588
- retime.q1_rise_ps_fast = 11.5
- retime.q2_minus_q1_error_ps_fast = 0.04236
- retime.q2_delay_ps_fast = 20.92
- retime.highest_checked_ghz = 12
- retime.q2_minus_q1_error_ps = 0.04248
- retime.cpu_s = 22.45
- fcnt.vdd_v = 0.665
- fcnt.temp_c = 125
- fcnt.required_ghz = 12
- fcnt.count_128_fast = 128
- fcnt.count_37_fast = 37
- fcnt.count_23_fast = 23
- fcnt.count_19_fast = 20
- fcnt.count_17_fast = 18
- fcnt.count_error_max_fast = 1
- fcnt.hold_changes_fast = 0
- fcnt.count_after_clear_fast = 0
- fcnt.runt_pulses_fast = 0
- fcnt.count_error_max_6ghz = 0
- fcnt.runt_pulses_6ghz = 0
- fcnt.power_mw = 0.01471
- fcnt.idle_power_uw = 8.023
- fcnt.idle_cleared_power_uw = 8.05
- fcnt.highest_checked_ghz = 12
- fcnt.cpu_s = 101.6
- buffers.vdd_v = 0.665
- buffers.temp_c = 125
- buffers.refbuf_edge_ps = 7.614
- buffers.refbuf_power_mw = 0.0005804
- buffers.outbuf_delay_ps_6ghz = 27.79
- buffers.outbuf_duty_pct_6ghz = 50.46
- buffers.outbuf_edge_ps_6ghz = 8.446
- buffers.outbuf_power_mw_6ghz = 0.085
- buffers.outbuf_delay_ps_7p5ghz = 27.79
- buffers.outbuf_power_mw_7p5ghz = 0.1062
- buffers.outbuf_highest_checked_ghz = 7.5
- buffers.outbuf_passed_at_highest = 1
- buffers.cpu_s = 10.29

ss_hot_small_passives
---------------------

Slow transistors, passives 20% small: SS devices, 0.665 V, 125 C, resistors and capacitors times 0.8.

=========  ======================  ======  ========  ======  =========
bench      figure                  value   limit     margin  verdict
=========  ======================  ======  ========  ======  =========
dco        own checks              passed                    CPU 82 s
dco        fmin_ghz                2.147   <= 5      +2.85   met
dco        fmax_ghz                9.441   >= 7.5    +1.94   met
dco        overlap_min_mhz         26.25   >= 0      +26.2   met
dco        kf_6g0_mhz              1.141   <= 2      +0.859  met
dco        kf_7g5_mhz              1.742   <= 2      +0.258  met
dco        r_6g0_lsb               88.28   <= 176    +87.7   met
dco        r_7g5_lsb               85.39   <= 176    +90.6   met
dco_bands  own checks              passed                    CPU 136 s
dco_bands  r_max_lsb               88.46   <= 176    +87.5   met
dco_bands  fine_range_min_steps    2.883   >= 1.45   +1.43   met
dco_bands  kf_max_mhz              1.742   <= 2      +0.258  met
tdc        own checks              passed                    CPU 182 s
tdc        step_ps                 5.385   2 to 7    +1.61   met
tdc        conversion_max_ns       1.521   <= 2      +0.479  met
tdc        sign_errors             0       <= 0      +0      met
tdc        overflow_flag           1       >= 1      +0      met
tdc        held_across_ref         1       >= 1      +0      met
div        own checks              passed                    CPU 210 s
div        count_errors            0       <= 0      +0      met
div        runt_pulses             0       <= 0      +0      met
div        passed_at_highest       1       >= 1      +0      met
retime     own checks              passed                    CPU 23 s
retime     passed_at_highest       1       >= 1      +0      met
fcnt       own checks              passed                    CPU 101 s
fcnt       count_error_max         1       -1 to 1   +0      met
fcnt       passed_at_highest       1       >= 1      +0      met
buffers    own checks              passed                    CPU 11 s
buffers    refbuf_passed           1       >= 1      +0      met
buffers    refbuf_delay_ps         22.26   <= 30     +7.74   met
buffers    refbuf_duty_pct         49.98   47 to 53  +2.98   met
buffers    outbuf_passed           1       >= 1      +0      met
buffers    outbuf_edge_ps_7p5ghz   13.15   <= 20     +6.85   met
buffers    outbuf_duty_pct_7p5ghz  50.86   45 to 55  +4.14   met
=========  ======================  ======  ========  ======  =========

Other figures printed:

- dco.overlap_min_band = 0
- dco.coarse_6g0 = 105
- dco.coarse_7g5 = 118
- dco.start_coarse = 98
- dco.start_ghz = 5.389
- dco.slope_ppm_per_k = -299.5
- dco.pushing_mhz_per_mv = 15.33
- dco.supply_drop_mv = 0.5073
- dco.settle_ppm = -48.78
- dco.cell_offset_mv = 26.2
- dco.loaded_6g0_ghz = 6.003
- dco.power_mw = 0.8375
- dco.supply_start_error_mv = 0.008618
- dco.cpu_s = 82.1
- dco_bands.kf_band_93_mhz = 0.8128
- dco_bands.r_band_93_lsb = 88.04
- dco_bands.kf_band_94_mhz = 0.8349
- dco_bands.r_band_94_lsb = 86.22
- dco_bands.kf_band_95_mhz = 0.8573
- dco_bands.r_band_95_lsb = 80.66
- dco_bands.kf_band_96_mhz = 0.8804
- dco_bands.r_band_96_lsb = 86.21
- dco_bands.kf_band_97_mhz = 0.9051
- dco_bands.r_band_97_lsb = 88.11
- dco_bands.kf_band_98_mhz = 0.9307
- dco_bands.r_band_98_lsb = 86.17
- dco_bands.kf_band_99_mhz = 0.9572
- dco_bands.r_band_99_lsb = 86.53
- dco_bands.kf_band_100_mhz = 0.9848
- dco_bands.r_band_100_lsb = 86.14
- dco_bands.kf_band_101_mhz = 1.014
- dco_bands.r_band_101_lsb = 88.16
- dco_bands.kf_band_102_mhz = 1.044
- dco_bands.r_band_102_lsb = 86.09
- dco_bands.kf_band_103_mhz = 1.075
- dco_bands.r_band_103_lsb = 84.86
- dco_bands.kf_band_104_mhz = 1.107
- dco_bands.r_band_104_lsb = 86.08
- dco_bands.kf_band_105_mhz = 1.141
- dco_bands.r_band_105_lsb = 88.28
- dco_bands.kf_band_106_mhz = 1.176
- dco_bands.r_band_106_lsb = 86
- dco_bands.kf_band_107_mhz = 1.213
- dco_bands.r_band_107_lsb = 86.75
- dco_bands.kf_band_108_mhz = 1.252
- dco_bands.r_band_108_lsb = 86.15
- dco_bands.kf_band_109_mhz = 1.292
- dco_bands.r_band_109_lsb = 88.36
- dco_bands.kf_band_110_mhz = 1.334
- dco_bands.r_band_110_lsb = 85.88
- dco_bands.kf_band_111_mhz = 1.377
- dco_bands.r_band_111_lsb = 84.37
- dco_bands.kf_band_112_mhz = 1.423
- dco_bands.r_band_112_lsb = 85.81
- dco_bands.kf_band_113_mhz = 1.471
- dco_bands.r_band_113_lsb = 88.44
- dco_bands.kf_band_114_mhz = 1.52
- dco_bands.r_band_114_lsb = 85.7
- dco_bands.kf_band_115_mhz = 1.572
- dco_bands.r_band_115_lsb = 87.25
- dco_bands.kf_band_116_mhz = 1.627
- dco_bands.r_band_116_lsb = 85.57
- dco_bands.kf_band_117_mhz = 1.683
- dco_bands.r_band_117_lsb = 88.46
- dco_bands.kf_band_118_mhz = 1.742
- dco_bands.r_band_118_lsb = 85.39
- dco_bands.first_band = 93
- dco_bands.last_band = 118
- dco_bands.r_min_lsb = 80.66
- dco_bands.cpu_s = 135.9
- tdc.t1_ps = 118.6
- tdc.t2_ps = 113.1
- tdc.step_ring_ps = 5.51
- tdc.fit_codes_a_side = 17
- tdc.bin_centre_misses = 4
- tdc.bin_centre_error_max_codes = 2
- tdc.finish_over_error_max_laps = 2.451
- tdc.finish_slack_min_laps = 1.085
- tdc.arm_slack_min_ps = 215.5
- tdc.code_p60 = 11
- tdc.code_m60 = -11
- tdc.rail_distance_max_mv = 0.1933
- tdc.cal_t1_minus_laps = 21
- tdc.cal_t1_minus_expected = 21.02
- tdc.cal_t1_minus_done = 1
- tdc.cal_t1_plus_laps = 22
- tdc.cal_t1_plus_expected = 22.02
- tdc.cal_t1_plus_done = 1
- tdc.first_two_edges_laps = 10
- tdc.first_two_edges_expected = 10.76
- tdc.first_two_edges_done = 1
- tdc.cal_two_edges_laps = 55
- tdc.cal_two_edges_expected = 53.81
- tdc.cal_two_edges_done = 1
- tdc.t1_over_step = 22.02
- tdc.t1_over_step_ring = 21.52
- tdc.t1_over_step_by_first = 22.5
- tdc.held_read_laps = 55
- tdc.held_read_done = 1
- tdc.held_read_rail_mv = 0.06109
- tdc.overflow_load_ff = 0.3647
- tdc.overflow_step_ps = 1.016
- tdc.overflow_laps_needed = 196.9
- tdc.overflow_done = 0
- tdc.cpu_minutes = 3.028
- tdc.listed_misses = 1
- div.vdd_v = 0.665
- div.temp_c = 125
- div.required_ghz = 12
- div.count_errors_fast = 0
- div.runt_pulses_fast = 0
- div.intervals_fast = 37
- div.ratios_checked = 11
- div.ratios_missing = 0
- div.high_min_ps_fast = 76.4
- div.delay_after_fall_ps_fast = 28.11
- div.count_errors_6ghz = 0
- div.runt_pulses_6ghz = 0
- div.intervals_6ghz = 1
- div.delay_after_fall_ps_6ghz = 27.7
- div.power_mw = 0.009469
- div.highest_checked_ghz = 12
- div.cpu_s = 210.3
- retime.vdd_v = 0.665
- retime.temp_c = 125
- retime.required_ghz = 12
- retime.power_mw = 0.007034
- retime.q1_delay_ps_6ghz = 29.85
- retime.q1_delay_spread_ps_6ghz = 0.08012
- retime.q1_rise_ps_6ghz = 17.57
- retime.q2_minus_q1_error_ps_6ghz = 0.09227
- retime.q2_delay_ps_6ghz = 29.8
- retime.q1_delay_ps_fast = 29.19
- retime.q1_delay_spread_ps_fast = 0.2461
- retime.q1_rise_ps_fast = 17.55
- retime.q2_minus_q1_error_ps_fast = 0.1395
- retime.q2_delay_ps_fast = 29.19
- retime.highest_checked_ghz = 12
- retime.q2_minus_q1_error_ps = 0.1395
- retime.cpu_s = 22.5
- fcnt.vdd_v = 0.665
- fcnt.temp_c = 125
- fcnt.required_ghz = 12
- fcnt.count_128_fast = 128
- fcnt.count_37_fast = 37
- fcnt.count_23_fast = 24
- fcnt.count_19_fast = 19
- fcnt.count_17_fast = 18
- fcnt.count_error_max_fast = 1
- fcnt.hold_changes_fast = 0
- fcnt.count_after_clear_fast = 0
- fcnt.runt_pulses_fast = 0
- fcnt.count_error_max_6ghz = 0
- fcnt.runt_pulses_6ghz = 0
- fcnt.power_mw = 0.01289
- fcnt.idle_power_uw = 6.812
- fcnt.idle_cleared_power_uw = 6.839
- fcnt.highest_checked_ghz = 12
- fcnt.cpu_s = 100.7
- buffers.vdd_v = 0.665
- buffers.temp_c = 125
- buffers.refbuf_edge_ps = 11.73
- buffers.refbuf_power_mw = 0.0004957
- buffers.outbuf_delay_ps_6ghz = 39.07
- buffers.outbuf_duty_pct_6ghz = 50.69
- buffers.outbuf_edge_ps_6ghz = 13.15
- buffers.outbuf_power_mw_6ghz = 0.07756
- buffers.outbuf_delay_ps_7p5ghz = 39.07
- buffers.outbuf_power_mw_7p5ghz = 0.09691
- buffers.outbuf_highest_checked_ghz = 7.5
- buffers.outbuf_passed_at_highest = 1
- buffers.cpu_s = 11.13

ff_cold_large_passives
----------------------

Fast transistors, passives 20% large: FF devices, 0.735 V, -40 C, resistors and capacitors times 1.2.

=========  ======================  ======  ========  ======  =========
bench      figure                  value   limit     margin  verdict
=========  ======================  ======  ========  ======  =========
dco        own checks              passed                    CPU 53 s
dco        fmin_ghz                3.266   <= 5      +1.73   met
dco        fmax_ghz                17.19   >= 7.5    +9.69   met
dco        overlap_min_mhz         41.38   >= 0      +41.4   met
dco        kf_6g0_mhz              0.8247  <= 2      +1.18   met
dco        kf_7g5_mhz              1.274   <= 2      +0.726  met
dco        r_6g0_lsb               87.33   <= 176    +88.7   met
dco        r_7g5_lsb               84.14   <= 176    +91.9   met
dco_bands  own checks              passed                    CPU 88 s
dco_bands  r_max_lsb               87.88   <= 176    +88.1   met
dco_bands  fine_range_min_steps    2.902   >= 1.45   +1.45   met
dco_bands  kf_max_mhz              1.274   <= 2      +0.726  met
tdc        own checks              passed                    CPU 168 s
tdc        step_ps                 3.279   2 to 7    +1.28   met
tdc        conversion_max_ns       1.333   <= 2      +0.667  met
tdc        sign_errors             0       <= 0      +0      met
tdc        overflow_flag           1       >= 1      +0      met
tdc        held_across_ref         1       >= 1      +0      met
div        own checks              passed                    CPU 216 s
div        count_errors            0       <= 0      +0      met
div        runt_pulses             0       <= 0      +0      met
div        passed_at_highest       1       >= 1      +0      met
retime     own checks              passed                    CPU 22 s
retime     passed_at_highest       1       >= 1      +0      met
fcnt       own checks              passed                    CPU 105 s
fcnt       count_error_max         1       -1 to 1   +0      met
fcnt       passed_at_highest       1       >= 1      +0      met
buffers    own checks              passed                    CPU 10 s
buffers    refbuf_passed           1       >= 1      +0      met
buffers    refbuf_delay_ps         16.15   <= 30     +13.9   met
buffers    refbuf_duty_pct         50.02   47 to 53  +2.98   met
buffers    outbuf_passed           1       >= 1      +0      met
buffers    outbuf_edge_ps_7p5ghz   8.226   <= 20     +11.8   met
buffers    outbuf_duty_pct_7p5ghz  50.68   45 to 55  +4.32   met
=========  ======================  ======  ========  ======  =========

Other figures printed:

- dco.overlap_min_band = 0
- dco.coarse_6g0 = 70
- dco.coarse_7g5 = 87
- dco.start_coarse = 98
- dco.start_ghz = 8.897
- dco.slope_ppm_per_k = -1282
- dco.pushing_mhz_per_mv = 14.58
- dco.supply_drop_mv = 1.679
- dco.settle_ppm = -7.043
- dco.cell_offset_mv = 24.06
- dco.loaded_6g0_ghz = 6.018
- dco.power_mw = 2.041
- dco.supply_start_error_mv = 0.008613
- dco.cpu_s = 52.71
- dco_bands.kf_band_53_mhz = 0.5759
- dco_bands.r_band_53_lsb = 87.36
- dco_bands.kf_band_54_mhz = 0.5869
- dco_bands.r_band_54_lsb = 87.14
- dco_bands.kf_band_55_mhz = 0.5987
- dco_bands.r_band_55_lsb = 82.46
- dco_bands.kf_band_56_mhz = 0.6111
- dco_bands.r_band_56_lsb = 87.07
- dco_bands.kf_band_57_mhz = 0.6232
- dco_bands.r_band_57_lsb = 87.25
- dco_bands.kf_band_58_mhz = 0.6347
- dco_bands.r_band_58_lsb = 87.33
- dco_bands.kf_band_59_mhz = 0.6479
- dco_bands.r_band_59_lsb = 84.93
- dco_bands.kf_band_60_mhz = 0.6623
- dco_bands.r_band_60_lsb = 87.88
- dco_bands.kf_band_61_mhz = 0.6764
- dco_bands.r_band_61_lsb = 87.41
- dco_bands.kf_band_62_mhz = 0.6903
- dco_bands.r_band_62_lsb = 87.01
- dco_bands.kf_band_63_mhz = 0.704
- dco_bands.r_band_63_lsb = 77.45
- dco_bands.kf_band_64_mhz = 0.7198
- dco_bands.r_band_64_lsb = 86.86
- dco_bands.kf_band_65_mhz = 0.7363
- dco_bands.r_band_65_lsb = 87.34
- dco_bands.kf_band_66_mhz = 0.7524
- dco_bands.r_band_66_lsb = 87.2
- dco_bands.kf_band_67_mhz = 0.7702
- dco_bands.r_band_67_lsb = 84.89
- dco_bands.kf_band_68_mhz = 0.787
- dco_bands.r_band_68_lsb = 86.89
- dco_bands.kf_band_69_mhz = 0.8048
- dco_bands.r_band_69_lsb = 87.65
- dco_bands.kf_band_70_mhz = 0.8247
- dco_bands.r_band_70_lsb = 87.33
- dco_bands.kf_band_71_mhz = 0.8441
- dco_bands.r_band_71_lsb = 83.45
- dco_bands.kf_band_72_mhz = 0.8631
- dco_bands.r_band_72_lsb = 86.77
- dco_bands.kf_band_73_mhz = 0.8845
- dco_bands.r_band_73_lsb = 87.24
- dco_bands.kf_band_74_mhz = 0.9073
- dco_bands.r_band_74_lsb = 86.86
- dco_bands.kf_band_75_mhz = 0.9289
- dco_bands.r_band_75_lsb = 85.26
- dco_bands.kf_band_76_mhz = 0.952
- dco_bands.r_band_76_lsb = 86.53
- dco_bands.kf_band_77_mhz = 0.9767
- dco_bands.r_band_77_lsb = 87.24
- dco_bands.kf_band_78_mhz = 1.001
- dco_bands.r_band_78_lsb = 86.65
- dco_bands.kf_band_79_mhz = 1.027
- dco_bands.r_band_79_lsb = 82.71
- dco_bands.kf_band_80_mhz = 1.055
- dco_bands.r_band_80_lsb = 86.52
- dco_bands.kf_band_81_mhz = 1.082
- dco_bands.r_band_81_lsb = 87.05
- dco_bands.kf_band_82_mhz = 1.112
- dco_bands.r_band_82_lsb = 86.43
- dco_bands.kf_band_83_mhz = 1.142
- dco_bands.r_band_83_lsb = 85.45
- dco_bands.kf_band_84_mhz = 1.173
- dco_bands.r_band_84_lsb = 86.31
- dco_bands.kf_band_85_mhz = 1.206
- dco_bands.r_band_85_lsb = 87.1
- dco_bands.kf_band_86_mhz = 1.24
- dco_bands.r_band_86_lsb = 86.21
- dco_bands.kf_band_87_mhz = 1.274
- dco_bands.r_band_87_lsb = 84.14
- dco_bands.first_band = 53
- dco_bands.last_band = 87
- dco_bands.r_min_lsb = 77.45
- dco_bands.cpu_s = 88.13
- tdc.t1_ps = 67.1
- tdc.t2_ps = 63.77
- tdc.step_ring_ps = 3.333
- tdc.fit_codes_a_side = 18
- tdc.bin_centre_misses = 4
- tdc.bin_centre_error_max_codes = 2
- tdc.finish_over_error_max_laps = 2.853
- tdc.finish_slack_min_laps = 1.068
- tdc.arm_slack_min_ps = 67.44
- tdc.code_p60 = 18
- tdc.code_m60 = -18
- tdc.rail_distance_max_mv = 0.2523
- tdc.cal_t1_minus_laps = 20
- tdc.cal_t1_minus_expected = 19.63
- tdc.cal_t1_minus_done = 1
- tdc.cal_t1_plus_laps = 21
- tdc.cal_t1_plus_expected = 20.63
- tdc.cal_t1_plus_done = 1
- tdc.first_two_edges_laps = 10
- tdc.first_two_edges_expected = 10.07
- tdc.first_two_edges_done = 1
- tdc.cal_two_edges_laps = 51
- tdc.cal_two_edges_expected = 50.34
- tdc.cal_two_edges_done = 1
- tdc.t1_over_step = 20.47
- tdc.t1_over_step_ring = 20.13
- tdc.t1_over_step_by_first = 20.5
- tdc.overflow_load_ff = 0.2785
- tdc.overflow_step_ps = 0.9852
- tdc.overflow_laps_needed = 203
- tdc.overflow_done = 0
- tdc.cpu_minutes = 2.808
- tdc.listed_misses = 1
- div.vdd_v = 0.735
- div.temp_c = -40
- div.required_ghz = 12
- div.count_errors_fast = 0
- div.runt_pulses_fast = 0
- div.intervals_fast = 37
- div.ratios_checked = 11
- div.ratios_missing = 0
- div.high_min_ps_fast = 79.1
- div.delay_after_fall_ps_fast = 16.11
- div.count_errors_6ghz = 0
- div.runt_pulses_6ghz = 0
- div.intervals_6ghz = 1
- div.delay_after_fall_ps_6ghz = 16.02
- div.power_mw = 0.01392
- div.highest_checked_ghz = 12
- div.cpu_s = 216.2
- retime.vdd_v = 0.735
- retime.temp_c = -40
- retime.required_ghz = 12
- retime.power_mw = 0.01032
- retime.q1_delay_ps_6ghz = 20.06
- retime.q1_delay_spread_ps_6ghz = 0.002885
- retime.q1_rise_ps_6ghz = 10.61
- retime.q2_minus_q1_error_ps_6ghz = 0.0248
- retime.q2_delay_ps_6ghz = 20.04
- retime.q1_delay_ps_fast = 19.95
- retime.q1_delay_spread_ps_fast = 0.04474
- retime.q1_rise_ps_fast = 10.61
- retime.q2_minus_q1_error_ps_fast = 0.04733
- retime.q2_delay_ps_fast = 19.93
- retime.highest_checked_ghz = 12
- retime.q2_minus_q1_error_ps = 0.04733
- retime.cpu_s = 21.8
- fcnt.vdd_v = 0.735
- fcnt.temp_c = -40
- fcnt.required_ghz = 12
- fcnt.count_128_fast = 128
- fcnt.count_37_fast = 37
- fcnt.count_23_fast = 23
- fcnt.count_19_fast = 20
- fcnt.count_17_fast = 18
- fcnt.count_error_max_fast = 1
- fcnt.hold_changes_fast = 0
- fcnt.count_after_clear_fast = 0
- fcnt.runt_pulses_fast = 0
- fcnt.count_error_max_6ghz = 0
- fcnt.runt_pulses_6ghz = 0
- fcnt.power_mw = 0.01964
- fcnt.idle_power_uw = 10.42
- fcnt.idle_cleared_power_uw = 10.87
- fcnt.highest_checked_ghz = 12
- fcnt.cpu_s = 104.8
- buffers.vdd_v = 0.735
- buffers.temp_c = -40
- buffers.refbuf_edge_ps = 7.549
- buffers.refbuf_power_mw = 0.0007727
- buffers.outbuf_delay_ps_6ghz = 23.57
- buffers.outbuf_duty_pct_6ghz = 50.55
- buffers.outbuf_edge_ps_6ghz = 8.226
- buffers.outbuf_power_mw_6ghz = 0.1296
- buffers.outbuf_delay_ps_7p5ghz = 23.57
- buffers.outbuf_power_mw_7p5ghz = 0.1619
- buffers.outbuf_highest_checked_ghz = 7.5
- buffers.outbuf_passed_at_highest = 1
- buffers.cpu_s = 10.27

Loop at the worst crossing
--------------------------

The crossing with the least DCO or TDC margin, each against the scale of its limit, is ss_cold. The least relative margins were:

- ss_cold: +0.164 (dco_bands.r_max_lsb)
- ff_hot_low: +0.254 (tdc.conversion_max_ns)
- ss_hot_small_passives: +0.239 (tdc.conversion_max_ns)
- ff_cold_large_passives: +0.334 (tdc.conversion_max_ns)

The model bench and the loop bench (two-run method) ran at ss_cold.

=====  ==================  ======  ======  ======  ==========
bench  figure              value   limit   margin  verdict
=====  ==================  ======  ======  ======  ==========
model  own checks          passed                  CPU 266 s
model  bw_min_noise_mhz    3.846   >= 2    +1.85   met
model  bw_max_noise_mhz    4.391   <= 8    +3.61   met
model  pm_min_noise_deg    63.09   >= 50   +13.1   met
model  jitter_ps           0.9784  <= 5    +4.02   met
model  ramp_lol_flags      0       <= 0    +0      met
model  ramp_peak_phase_ps  14.68   <= 30   +15.3   met
model  cold_start_us       4.54    <= 6    +1.46   met
model  lock_cycles_worst   29      <= 40   +11     met
loop   own checks          passed                  CPU 1277 s
loop   lock_cycles         4       <= 40   +36     met
loop   count_errors        0       <= 0    +0      met
loop   sign_errors         0       <= 0    +0      met
loop   agreement_pct       8.509   <= 20   +11.5   met
loop   spur_dbc            -63.21  <= -35  +28.2   met
=====  ==================  ======  ======  ======  ==========

Other figures printed:

- model.bw_min_mhz = 3.846
- model.bw_min_n = 30
- model.bw_min_band = 116
- model.bw_max_mhz = 4.29
- model.bw_max_n = 23
- model.bw_max_band = 105
- model.pm_min_deg = 63.09
- model.pm_min_n = 30
- model.pm_min_band = 116
- model.bw_min_noise_n = 30
- model.bw_min_noise_band = 116
- model.bw_min_noise_factor = 1
- model.bw_max_noise_n = 28
- model.bw_max_noise_band = 114
- model.bw_max_noise_factor = 10.7
- model.pm_min_noise_n = 30
- model.pm_min_noise_band = 116
- model.pm_min_noise_factor = 1
- model.bw_6ghz_mhz = 4.085
- model.pm_6ghz_deg = 63.45
- model.multiplier_min = 0.8633
- model.multiplier_min_n = 28
- model.multiplier_min_band = 113
- model.multiplier_min_factor = 1
- model.multiplier_max = 3.621
- model.multiplier_max_n = 20
- model.multiplier_max_band = 99
- model.multiplier_max_factor = 10.7
- model.jitter_worst_n = 28
- model.jitter_6ghz_ps = 0.9538
- model.jitter_tdc_ps = 0.1821
- model.jitter_dco_thermal_ps = 0.8775
- model.jitter_dco_flicker_ps = 0.356
- model.jitter_fine_ps = 0.1637
- model.jitter_reference_ps = 0.02355
- model.tdc_input_jitter_ps = 0.9389
- model.tdc_average_gain = 2.118
- model.dco_pn_1mhz_dbc = -89.44
- model.dco_fom_db = -165.5
- model.dco_power_mw = 0.8894
- model.deterministic_jitter_ps = 0.3105
- model.tone_dbc = -51.5
- model.tone_mhz = 23.38
- model.step_ps = 5.137
- model.t1_ps = 110.3
- model.latency_cycles = 2
- model.block_cpu_s = 146.6
- model.noise_cpu_s = 47.7
- model.loop_cpu_s = 17.44
- model.lock_cycles_worst_error_ps = -60
- model.lock_cycles_worst_offset_mhz = -2
- model.lock_cycles_worst_n = 20
- model.lock_sweep_cpu_s = 0.8754
- model.cosim_cpu_s = 50.33
- model.cpu_s = 265.7
- loop.max_step_ps = 3.3
- loop.dco_current_ma = 1.324
- loop.vdd_current_ma = 0.3088
- loop.front_current_ma = 0.1209
- loop.vdd_dco_start_v = 0.6642
- loop.vdd_start_v = 0.6648
- loop.block_cpu_s = 89.35
- loop.behavioural_scale = 1.006
- loop.tdc_offset_ps = -1.239
- loop.transfer_skew_ps = 11.06
- loop.transfer_cpu_s = 58.11
- loop.initial_error_ps = 20.25
- loop.settled_error_rms_ps = 6.916
- loop.step_ps = 5.319
- loop.s_laps = 752
- loop.kf_mhz = 0.9335
- loop.preset_coarse = 107
- loop.preset_fine = 166
- loop.preset_offset_mhz = -0.048
- loop.settling_cycles = 26
- loop.settling_cpu_s = 781.9
- loop.settling_simulated_ns = 113.6
- loop.settling_cpu_s_per_ns = 6.886
- loop.locked_coarse = 107
- loop.locked_fine = 167
- loop.locked_initial_error_ps = -14.13
- loop.locked_cpu_s = 346.6
- loop.locked_simulated_ns = 50.01
- loop.power_mw = 1.084
- loop.dco_supply_drift_mv = -0.0001014
- loop.vdd_supply_drift_mv = -1.92e-05
- loop.devices = 1038
- loop.quarter_cycles = 11.28
- loop.model_quarter_cycles = 10.32
- loop.trajectory_rms_ps = 0.5252
- loop.settled_error_ps = -7.729
- loop.model_settled_error_ps = -6.681
- loop.start_offset_mhz = -0.1336
- loop.cpu_s = 1277
