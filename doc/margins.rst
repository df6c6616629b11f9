Margins with doubled wire loads
===============================

No analog block is drawn on ASAP7, so the layout step is a sign-off run with the estimated wire load on every local net doubled, from 0.15 fF to 0.30 fF. The load is the one setting of circuits/wire_load.spice, and ``make margins`` gives signoff a doubled copy of it through its wire_load variable (benches/margins.py, which also writes this file). Every figure is from the schematic unless its row says model.

- 0.15 fF: the sign-off run of CI on a clean clone of 5983fba (5 cores, 32 minutes 39 seconds).
- 0.30 fF: make margins on 9285dba (signoff run with -D run=adpll-wire2 -D wire_load=build/margins/wire_load.spice on 3 cores, 89 CPU minutes in 35 minutes), whose circuits and logic are those of 5983fba, with the model bench at ss_hot run again on 5983fba (signoff sim model --corner ss_hot with the same variables, 5 minutes), because on 9285dba its TDC transfer's first conversion came before the latches had armed.

Rows
----

The margin is the distance to the limit in the row's unit, negative where the limit is missed.

================================  =======  ======  =======  ======  ========  ======  ======
row                               corner   limit   0.15 fF  margin  0.30 fF   margin  unit
================================  =======  ======  =======  ======  ========  ======  ======
dco_fmin                          tt       <= 5    2.611    2.39    2.609     2.39    GHz
dco_fmin                          ss_hot   <= 5    1.536    3.46    1.535     3.46    GHz
dco_fmin                          ff_cold  <= 5    4.513    0.487   4.511     0.489   GHz
dco_fmax                          tt       >= 7.5  12.9     5.4     12.69     5.19    GHz
dco_fmax                          ss_hot   >= 7.5  9.242    1.74    9.045     1.55    GHz
dco_fmax                          ff_cold  >= 7.5  17.48    9.98    17.27     9.77    GHz
dco_band_overlap                  tt       >= 0    29.54    29.5    30.02     30      MHz
dco_band_overlap                  ss_hot   >= 0    9.997    10      10.08     10.1    MHz
dco_band_overlap                  ff_cold  >= 0    92.44    92.4    93.34     93.3    MHz
tdc_step                          tt       2 to 7  4.045    2.04    4.24      2.24    ps
tdc_step                          ss_hot   2 to 7  5.5      1.5     5.651     1.35    ps
tdc_step                          ff_cold  2 to 7  3.216    1.22    3.378     1.38    ps
tdc_conversion                    tt       <= 2    1.485    0.515   1.599     0.401   ns
tdc_conversion                    ss_hot   <= 2    1.607    0.393   1.759     0.241   ns
tdc_conversion                    ff_cold  <= 2    1.33     0.67    1.397     0.603   ns
tdc_step_mismatch                 tt       >= 0    2.327    2.33    2.188     2.19    ps
tdc_step_mismatch                 ss_hot   >= 0    2.927    2.93    2.566     2.57    ps
tdc_step_mismatch                 ff_cold  >= 0    1.891    1.89    2.064     2.06    ps
tdc_seed_count                    tt       >= 20   20       0       20        0
tdc_seed_count                    ss_hot   >= 20   20       0       20        0
tdc_seed_count                    ff_cold  >= 20   20       0       20        0
lock_typical                      tt       <= 40   5        35      4         36      cycles
lock_corners                      tt       <= 40   5        35      4         36      cycles
lock_corners                      ss_hot   <= 40   4        36      3         37      cycles
lock_corners                      ff_cold  <= 40   5        35      6         34      cycles
lock_count                        tt       <= 0    0        0       0         0
lock_count                        ss_hot   <= 0    0        0       0         0
lock_count                        ff_cold  <= 0    0        0       0         0
lock_sign                         tt       <= 0    0        0       0         0
lock_sign                         ss_hot   <= 0    0        0       0         0
lock_sign                         ff_cold  <= 0    0        0       0         0
model_agreement                   tt       <= 20   1.576    18.4    15.86     4.14    %
model_agreement                   ss_hot   <= 20   6.314    13.7    0.1028    19.9    %
model_agreement                   ff_cold  <= 20   2.778    17.2    0.4476    19.6    %
reference_spur                    tt       <= -35  -59.48   24.5    -71.14    36.1    dBc
reference_spur                    ss_hot   <= -35  -59.98   25      -60.86    25.9    dBc
reference_spur                    ff_cold  <= -35  -65.84   30.8    -65.02    30      dBc
reference_spur_stretch (stretch)  tt       <= -40  -59.48   19.5    -71.14    31.1    dBc
reference_spur_stretch (stretch)  ss_hot   <= -40  -59.98   20      -60.86    20.9    dBc
reference_spur_stretch (stretch)  ff_cold  <= -40  -65.84   25.8    -65.02    25      dBc
power                             tt       <= 32   1.529    30.5    1.55      30.5    mW
bandwidth_low                     tt       >= 2    3.882    1.88    3.941 *   1.94    MHz
bandwidth_low                     ss_hot   >= 2    3.963    1.96    3.983     1.98    MHz
bandwidth_low                     ff_cold  >= 2    3.596    1.6     3.611 *   1.61    MHz
bandwidth_high                    tt       <= 8    4.352    3.65    4.376 *   3.62    MHz
bandwidth_high                    ss_hot   <= 8    4.354    3.65    4.36      3.64    MHz
bandwidth_high                    ff_cold  <= 8    4.264    3.74    4.226 *   3.77    MHz
phase_margin                      tt       >= 50   63.15    13.1    63.24 *   13.2    deg
phase_margin                      ss_hot   >= 50   63.28    13.3    63.31     13.3    deg
phase_margin                      ff_cold  >= 50   62.59    12.6    62.62 *   12.6    deg
jitter                            tt       <= 5    0.9708   4.03    0.9505 *  4.05    ps
jitter                            ss_hot   <= 5    1.501    3.5     1.467     3.53    ps
jitter                            ff_cold  <= 5    0.6544   4.35    0.6393 *  4.36    ps
jitter_stretch (stretch)          tt       <= 3.5  0.9708   2.53    0.9505 *  2.55    ps
jitter_stretch (stretch)          ss_hot   <= 3.5  1.501    2       1.467     2.03    ps
jitter_stretch (stretch)          ff_cold  <= 3.5  0.6544   2.85    0.6393 *  2.86    ps
ramp_lock                         tt       <= 0    0        0       0 *       0
ramp_lock                         ss_hot   <= 0    0        0       0         0
ramp_lock                         ff_cold  <= 0    0        0       0 *       0
ramp_phase                        tt       <= 30   11.9     18.1    8.976 *   21      ps
ramp_phase                        ss_hot   <= 30   26.36    3.64    24.32     5.68    ps
ramp_phase                        ff_cold  <= 30   9.835    20.2    9.277 *   20.7    ps
cold_start                        tt       <= 6    4.268    1.73    4.06 *    1.94    us
cold_start                        ss_hot   <= 6    3.992    2.01    4.36      1.64    us
cold_start                        ff_cold  <= 6    4.148    1.85    4.12 *    1.88    us
logic_bench                       tt       <= 0    0        0       0         0
logic_cases                       tt       >= 6    66       60      66        60
logic_reset                       tt       <= 0    0        0       0         0
flow_routing                      tt       <= 0
flow_setup_slow                   tt       >= 0                                       ps
flow_hold_slow                    tt       >= 0                                       ps
flow_setup_fast                   tt       >= 0                                       ps
flow_hold_fast                    tt       >= 0                                       ps
bandwidth_low_noise               tt       >= 2    3.882    1.88    3.941 *   1.94    MHz
bandwidth_low_noise               ss_hot   >= 2    3.963    1.96    3.983     1.98    MHz
bandwidth_low_noise               ff_cold  >= 2    3.596    1.6     3.611 *   1.61    MHz
bandwidth_high_noise              tt       <= 8    4.48     3.52    4.437 *   3.56    MHz
bandwidth_high_noise              ss_hot   <= 8    4.535    3.47    4.43      3.57    MHz
bandwidth_high_noise              ff_cold  <= 8    4.488    3.51    4.429 *   3.57    MHz
phase_margin_noise                tt       >= 50   63.15    13.1    63.24 *   13.2    deg
phase_margin_noise                ss_hot   >= 50   63.28    13.3    63.31     13.3    deg
phase_margin_noise                ff_cold  >= 50   62.59    12.6    62.62 *   12.6    deg
lock_cycles_worst                 tt       <= 40   35       5       36 *      4       cycles
lock_cycles_worst                 ss_hot   <= 40   30       10      32        8       cycles
lock_cycles_worst                 ff_cold  <= 40   37       3       37 *      3       cycles
================================  =======  ======  =======  ======  ========  ======  ======

A value marked * is read from its bench's log, because the bench failed at another corner and signoff kept no value for the row.

Rows whose margin shrank most, as a share of their margin at 0.15 fF:

- model_agreement at tt: -14.3 % (-78%)
- tdc_conversion at ss_hot: -0.152 ns (-39%)
- tdc_conversion at tt: -0.114 ns (-22%)
- lock_cycles_worst at tt: -1 cycles (-20%)
- lock_cycles_worst at ss_hot: -2 cycles (-20%)
- cold_start at ss_hot: -0.368 us (-18%)
- tdc_step_mismatch at ss_hot: -0.36 ps (-12%)
- dco_fmax at ss_hot: -0.197 GHz (-11%)

Every row holds its limit at 0.30 fF at every corner where it applies.

Design figures
--------------

Figures that no row judges, printed by the same runs, with the budget of the architecture's block table where it gives one.

======================================  =============================================  =======  ===========  =======  =======  ======
figure                                  about                                          corner   budget       0.15 fF  0.30 fF  change
======================================  =============================================  =======  ===========  =======  =======  ======
dco.start_ghz                           DCO at the start code                          tt                    6.899    6.866    -0.5%
dco.start_ghz                           DCO at the start code                          ss_hot                4.43     4.405    -0.6%
dco.start_ghz                           DCO at the start code                          ff_cold               10.61    10.57    -0.4%
dco.loaded_6g0_ghz                      DCO at the 6 GHz code with its loads           tt                    6.026    5.995    -0.5%
dco.loaded_6g0_ghz                      DCO at the 6 GHz code with its loads           ss_hot                5.948    6.036    +1.5%
dco.loaded_6g0_ghz                      DCO at the 6 GHz code with its loads           ff_cold               6.021    6.01     -0.2%
dco.kf_6g0_mhz                          K_f near 6 GHz                                 tt       <= 2         0.9454   0.9355   -1.0%
dco.kf_6g0_mhz                          K_f near 6 GHz                                 ss_hot   <= 2         1.163    1.193    +2.6%
dco.kf_6g0_mhz                          K_f near 6 GHz                                 ff_cold  <= 2         0.8082   0.8045   -0.5%
dco.kf_7g5_mhz                          K_f near 7.5 GHz                               tt       <= 2         1.447    1.428    -1.3%
dco.kf_7g5_mhz                          K_f near 7.5 GHz                               ss_hot   <= 2         1.775    1.727    -2.7%
dco.kf_7g5_mhz                          K_f near 7.5 GHz                               ff_cold  <= 2         1.246    1.241    -0.5%
dco.r_6g0_lsb                           R near 6 GHz                                   tt       <= 176       93.22    92.55    -0.7%
dco.r_6g0_lsb                           R near 6 GHz                                   ss_hot   <= 176       123.3    125.9    +2.1%
dco.r_6g0_lsb                           R near 6 GHz                                   ff_cold  <= 176       58.84    58.41    -0.7%
dco.r_7g5_lsb                           R near 7.5 GHz                                 tt       <= 176       90.19    102.5    +13.7%
dco.r_7g5_lsb                           R near 7.5 GHz                                 ss_hot   <= 176       124.1    123.2    -0.7%
dco.r_7g5_lsb                           R near 7.5 GHz                                 ff_cold  <= 176       57.46    60.76    +5.7%
dco.slope_ppm_per_k                     DCO temperature slope                          tt                    -841.3   -840.2   -0.1%
dco.slope_ppm_per_k                     DCO temperature slope                          ss_hot                -260.4   -268.9   +3.3%
dco.slope_ppm_per_k                     DCO temperature slope                          ff_cold               -1300    -1299    -0.0%
dco.pushing_mhz_per_mv                  DCO supply pushing                             tt                    15.72    15.63    -0.5%
dco.pushing_mhz_per_mv                  DCO supply pushing                             ss_hot                15.6     15.77    +1.0%
dco.pushing_mhz_per_mv                  DCO supply pushing                             ff_cold               14.2     14.17    -0.2%
dco.power_mw                            DCO power with its loads                       tt                    1.294    1.295    +0.0%
dco.power_mw                            DCO power with its loads                       ss_hot                0.8007   0.8004   -0.0%
dco.power_mw                            DCO power with its loads                       ff_cold               2.124    2.124    +0.0%
tdc.t1_ps                               slow ring period T1                            tt                    88.36    99.61    +12.7%
tdc.t1_ps                               slow ring period T1                            ss_hot                125.3    145.2    +15.9%
tdc.t1_ps                               slow ring period T1                            ff_cold               64.06    70.13    +9.5%
tdc.t2_ps                               fast ring period T2                            tt                    84.22    95.34    +13.2%
tdc.t2_ps                               fast ring period T2                            ss_hot                119.7    139.5    +16.6%
tdc.t2_ps                               fast ring period T2                            ff_cold               60.76    66.74    +9.8%
tdc.step_ring_ps                        ring step T1 - T2                              tt                    4.139    4.269    +3.1%
tdc.step_ring_ps                        ring step T1 - T2                              ss_hot                5.598    5.747    +2.6%
tdc.step_ring_ps                        ring step T1 - T2                              ff_cold               3.298    3.386    +2.6%
tdc.step_ps                             Vernier step, fitted                           tt       2 to 7       4.045    4.24     +4.8%
tdc.step_ps                             Vernier step, fitted                           ss_hot   2 to 7       5.5      5.651    +2.7%
tdc.step_ps                             Vernier step, fitted                           ff_cold  2 to 7       3.216    3.378    +5.0%
tdc.t1_over_step                        T1/step at trim 4                              tt                    21.85    23.5     +7.5%
tdc.t1_over_step                        T1/step at trim 4                              ss_hot                22.78    25.7     +12.8%
tdc.t1_over_step                        T1/step at trim 4                              ff_cold               19.92    20.76    +4.2%
tdc.overflow_step_ps                    collapsed step of the overflow case            tt                    1.001    1.006    +0.6%
tdc.overflow_step_ps                    collapsed step of the overflow case            ss_hot                1.015    1.022    +0.7%
tdc.overflow_step_ps                    collapsed step of the overflow case            ff_cold               0.999    1.001    +0.2%
tdc_seeds.step_sigma_ps                 step spread over the seeds                     tt                    0.972    1.103    +13.5%
tdc_seeds.step_sigma_ps                 step spread over the seeds                     ss_hot                1.456    1.705    +17.1%
tdc_seeds.step_sigma_ps                 step spread over the seeds                     ff_cold               0.6517   0.695    +6.6%
tdc_seeds.t1_over_step_least_trimmed    T1/step after trim, least-step seed            tt       20 to 27     22.31    20.32    -8.9%
tdc_seeds.t1_over_step_least_trimmed    T1/step after trim, least-step seed            ss_hot   20 to 27     20.56    24.53    +19.3%
tdc_seeds.t1_over_step_least_trimmed    T1/step after trim, least-step seed            ff_cold  20 to 27     23.92    20.34    -15.0%
tdc_seeds.t1_over_step_largest_trimmed  T1/step after trim, largest-step seed          tt       20 to 27     20.43    20.98    +2.7%
tdc_seeds.t1_over_step_largest_trimmed  T1/step after trim, largest-step seed          ss_hot   20 to 27     23.92    20.6     -13.9%
tdc_seeds.t1_over_step_largest_trimmed  T1/step after trim, largest-step seed          ff_cold  20 to 27     22.73    22.76    +0.1%
model.bw_6ghz_mhz                       bandwidth at 6 GHz, N = 24                     tt                    4.154    4.04     -2.7%
model.bw_6ghz_mhz                       bandwidth at 6 GHz, N = 24                     ss_hot                4.15     4.332    +4.4%
model.bw_6ghz_mhz                       bandwidth at 6 GHz, N = 24                     ff_cold               3.971    3.977    +0.2%
model.multiplier_min                    least gain multiplier after calibration        tt                    1.004    0.9688   -3.5%
model.multiplier_min                    least gain multiplier after calibration        ss_hot                1.094    1.051    -3.9%
model.multiplier_min                    least gain multiplier after calibration        ff_cold               0.8672   0.832    -4.1%
model.multiplier_max                    greatest gain multiplier after calibration     tt                    4.09     4.02     -1.7%
model.multiplier_max                    greatest gain multiplier after calibration     ss_hot                4.559    4.5      -1.3%
model.multiplier_max                    greatest gain multiplier after calibration     ff_cold               3.516    3.426    -2.6%
model.tdc_average_gain                  TDC gain against 1/step at the noise estimate  tt                    1.724    1.792    +3.9%
model.tdc_average_gain                  TDC gain against 1/step at the noise estimate  ss_hot                1.477    1.557    +5.4%
model.tdc_average_gain                  TDC gain against 1/step at the noise estimate  ff_cold               2.052    2.15     +4.8%
model.dco_pn_1mhz_dbc                   DCO phase noise at 1 MHz                       tt       <= -88       -90.4    -90.4    +0.0%
model.dco_pn_1mhz_dbc                   DCO phase noise at 1 MHz                       ss_hot   <= -88       -87.49   -87.52   +0.0%
model.dco_pn_1mhz_dbc                   DCO phase noise at 1 MHz                       ff_cold  <= -88       -92.92   -92.92   +0.0%
model.dco_fom_db                        DCO figure of merit                            tt                    -164.8   -164.8   +0.0%
model.dco_fom_db                        DCO figure of merit                            ss_hot                -164     -164     +0.0%
model.dco_fom_db                        DCO figure of merit                            ff_cold               -165.2   -165.2   +0.0%
model.deterministic_jitter_ps           deterministic jitter                           tt                    0.3107   0.3107   -0.0%
model.deterministic_jitter_ps           deterministic jitter                           ss_hot                0.3815   0.3801   -0.4%
model.deterministic_jitter_ps           deterministic jitter                           ff_cold               0.2654   0.2655   +0.0%
loop.settled_error_rms_ps               settled phase error, rms                       tt                    6.831    5.961    -12.7%
loop.settled_error_rms_ps               settled phase error, rms                       ss_hot                7.733    8.866    +14.7%
loop.settled_error_rms_ps               settled phase error, rms                       ff_cold               6.519    4.721    -27.6%
loop.tdc_offset_ps                      TDC offset with the loop's edges               tt                    -2.093   -1.761   -15.9%
loop.tdc_offset_ps                      TDC offset with the loop's edges               ss_hot                -1.774   -1.306   -26.4%
loop.tdc_offset_ps                      TDC offset with the loop's edges               ff_cold               -0.7846  -0.5895  -24.9%
loop.s_laps                             S, laps of one reference period                tt       470 to 2350  958      926      -3.3%
loop.s_laps                             S, laps of one reference period                ss_hot   470 to 2350  719      696      -3.2%
loop.s_laps                             S, laps of one reference period                ff_cold  470 to 2350  1260     1188     -5.7%
loop.kf_mhz                             K_f the loop took                              tt       <= 2         0.9243   0.9221   -0.2%
loop.kf_mhz                             K_f the loop took                              ss_hot   <= 2         1.167    1.145    -1.9%
loop.kf_mhz                             K_f the loop took                              ff_cold  <= 2         0.7933   0.7933   -0.0%
======================================  =============================================  =======  ===========  =======  =======  ======
