* lap counter bit, tspc toggle on the rising clock edge, out is the bit and out_n its complement
* the count clock parks low after a stop, which leaves out_n undriven, so a weak keeper holds it
.subckt tdc_count clock out_n out reset vdd vss
Nmp1 pull1 out_n vdd vdd pmos_rvt l=20n nfin=1                ; minimum, toggle feedback
Nmp2 sample clock pull1 vdd pmos_rvt l=20n nfin=1             ; minimum
Nmn1 sample out_n vss vss nmos_rvt l=20n nfin=1               ; minimum
Nmp3 hold clock vdd vdd pmos_rvt l=20n nfin=1                 ; minimum precharge
Nmn2 hold sample stack2 vss nmos_rvt l=20n nfin=1             ; minimum
Nmn3 stack2 clock vss vss nmos_rvt l=20n nfin=1               ; minimum
Nmp4 out_n hold vdd vdd pmos_rvt l=20n nfin=2                 ; 2 fins, beats the keeper
Nmn4 out_n clock stack3 vss nmos_rvt l=20n nfin=2             ; 2 fins, beats the keeper
Nmn5 stack3 hold vss vss nmos_rvt l=20n nfin=2                ; 2 fins, as above
Nmn6 hold reset vss vss nmos_rvt l=20n nfin=2                 ; 2 fins, outpulls a late precharge
Nmp_out out out_n vdd vdd pmos_rvt l=20n nfin=2               ; 2 fins, drives the hold
Nmn_out out out_n vss vss nmos_rvt l=20n nfin=2               ; 2 fins, as above
Nmp_keep out_n out vdd vdd pmos_rvt l=80n nfin=1              ; weak keeper, long channel
Nmn_keep out_n out vss vss nmos_rvt l=80n nfin=1              ; weak keeper, long channel
Cw_pull1 pull1 vss {0.15f*cscale}
Cw_sample sample vss {0.15f*cscale}
Cw_hold hold vss {0.15f*cscale}
Cw_stack2 stack2 vss {0.15f*cscale}
Cw_stack3 stack3 vss {0.15f*cscale}
.ends

* wrap bit of the slow code, the same toggle without a keeper, because it is read only before the first count pulse
.subckt tdc_slow_count clock out_n reset vdd vss
Nmp1 pull1 out_n vdd vdd pmos_rvt l=20n nfin=1                ; minimum
Nmp2 sample clock pull1 vdd pmos_rvt l=20n nfin=1             ; minimum
Nmn1 sample out_n vss vss nmos_rvt l=20n nfin=1               ; minimum
Nmp3 hold clock vdd vdd pmos_rvt l=20n nfin=1                 ; minimum precharge
Nmn2 hold sample stack2 vss nmos_rvt l=20n nfin=1             ; minimum
Nmn3 stack2 clock vss vss nmos_rvt l=20n nfin=1               ; minimum
Nmp4 out_n hold vdd vdd pmos_rvt l=20n nfin=1                 ; minimum
Nmn4 out_n clock stack3 vss nmos_rvt l=20n nfin=1             ; minimum
Nmn5 stack3 hold vss vss nmos_rvt l=20n nfin=1                ; minimum
Nmn6 hold reset vss vss nmos_rvt l=20n nfin=2                 ; 2 fins, outpulls a late precharge
Cw_pull1 pull1 vss {0.15f*cscale}
Cw_sample sample vss {0.15f*cscale}
Cw_hold hold vss {0.15f*cscale}
Cw_stack2 stack2 vss {0.15f*cscale}
Cw_stack3 stack3 vss {0.15f*cscale}
.ends

* tspc d flop for the mod-4 lap codes, q_n is the complement of d after a rising clock edge
* these codes move every lap, so their nodes never hold for long and need no keeper
.subckt tdc_phase clock d q_n reset vdd vss
Nmp1 pull1 d vdd vdd pmos_rvt l=20n nfin=1                    ; minimum
Nmp2 sample clock pull1 vdd pmos_rvt l=20n nfin=1             ; minimum
Nmn1 sample d vss vss nmos_rvt l=20n nfin=1                   ; minimum
Nmp3 hold clock vdd vdd pmos_rvt l=20n nfin=1                 ; minimum precharge
Nmn2 hold sample stack2 vss nmos_rvt l=20n nfin=1             ; minimum
Nmn3 stack2 clock vss vss nmos_rvt l=20n nfin=1               ; minimum
Nmp4 q_n hold vdd vdd pmos_rvt l=20n nfin=1                   ; minimum
Nmn4 q_n clock stack3 vss nmos_rvt l=20n nfin=1               ; minimum
Nmn5 stack3 hold vss vss nmos_rvt l=20n nfin=1                ; minimum
Nmn6 hold reset vss vss nmos_rvt l=20n nfin=2                 ; 2 fins, outpulls a late precharge
Cw_pull1 pull1 vss {0.15f*cscale}
Cw_sample sample vss {0.15f*cscale}
Cw_hold hold vss {0.15f*cscale}
Cw_stack2 stack2 vss {0.15f*cscale}
Cw_stack3 stack3 vss {0.15f*cscale}
.ends

* output hold, transparent while capture is high, out is the complement of d
* the weak feedback inverter closes the loop, so a level caught mid-swing regenerates to a rail
.subckt tdc_hold d out capture capture_n vdd vss
Nmn_pass d capture stored vss nmos_rvt l=20n nfin=2           ; 2 fins, overwrites the feedback within the window
Nmp_pass d capture_n stored vdd pmos_rvt l=20n nfin=2         ; 2 fins, as above
Nmp_out out stored vdd vdd pmos_rvt l=20n nfin=2              ; 2 fins, drives the pin
Nmn_out out stored vss vss nmos_rvt l=20n nfin=2              ; 2 fins, drives the pin
Nmp_keep stored out vdd vdd pmos_rvt l=80n nfin=1             ; weak feedback, long channel
Nmn_keep stored out vss vss nmos_rvt l=80n nfin=1             ; weak feedback, long channel
Cw_stored stored vss {0.15f*cscale}
.ends

* lap hold, transparent while capture is high, out follows d
.subckt tdc_hold_lap d out capture capture_n vdd vss
Nmn_pass d capture stored vss nmos_rvt l=20n nfin=2           ; 2 fins, overwrites the feedback within the window
Nmp_pass d capture_n stored vdd pmos_rvt l=20n nfin=2         ; 2 fins, as above
Nmp_mid stored_n stored vdd vdd pmos_rvt l=20n nfin=1         ; minimum
Nmn_mid stored_n stored vss vss nmos_rvt l=20n nfin=1         ; minimum
Nmp_keep stored stored_n vdd vdd pmos_rvt l=80n nfin=1        ; weak feedback, long channel
Nmn_keep stored stored_n vss vss nmos_rvt l=80n nfin=1        ; weak feedback, long channel
Nmp_out out stored_n vdd vdd pmos_rvt l=20n nfin=2            ; 2 fins, drives the pin
Nmn_out out stored_n vss vss nmos_rvt l=20n nfin=2            ; 2 fins, drives the pin
Cw_stored stored vss {0.15f*cscale}
Cw_stored_n stored_n vss {0.15f*cscale}
.ends

.subckt tdc a b cal_a cal_b cal clr t0 t1 t2 l0 l1 l2 l3 l4 l5 l6 sign done vdd vss

* input select
Nmp_cal cal_n cal vdd vdd pmos_rvt l=20n nfin=1               ; minimum
Nmn_cal cal_n cal vss vss nmos_rvt l=20n nfin=1               ; minimum
Nmn_sela a cal_n edge_a vss nmos_rvt l=20n nfin=2             ; 2 fins, keeps the start edge sharp
Nmp_sela a cal edge_a vdd pmos_rvt l=20n nfin=2               ; 2 fins, as above
Nmn_selca cal_a cal edge_a vss nmos_rvt l=20n nfin=2          ; 2 fins, as above
Nmp_selca cal_a cal_n edge_a vdd pmos_rvt l=20n nfin=2        ; 2 fins, as above
Nmn_selb b cal_n edge_b vss nmos_rvt l=20n nfin=2             ; 2 fins, as above
Nmp_selb b cal edge_b vdd pmos_rvt l=20n nfin=2               ; 2 fins, as above
Nmn_selcb cal_b cal edge_b vss nmos_rvt l=20n nfin=2          ; 2 fins, as above
Nmp_selcb cal_b cal_n edge_b vdd pmos_rvt l=20n nfin=2        ; 2 fins, as above

* start latch a, set by the first rising edge after the re-arm
* armed_a is set while edge_a is low and cleared by reset, and both nodes carry weak keepers, so no state leaks
Nmp_arma armed_a edge_a vdd vdd pmos_rvt l=20n nfin=1         ; minimum, beats the keeper
Nmn_rsta armed_a reset vss vss nmos_rvt l=20n nfin=2          ; 2 fins, beats the arming path
Nmp_arma_i armed_n_a armed_a vdd vdd pmos_rvt l=20n nfin=1    ; minimum
Nmn_arma_i armed_n_a armed_a vss vss nmos_rvt l=20n nfin=1    ; minimum
Nmp_arma_k armed_a armed_n_a vdd vdd pmos_rvt l=80n nfin=1              ; weak keeper
Nmn_arma_k armed_a armed_n_a vss vss nmos_rvt l=80n nfin=1              ; weak keeper
Nmn_clka set_a_n edge_a stack_a vss nmos_rvt l=20n nfin=2     ; 2 fins, start delay and its match
Nmn_holda stack_a armed_a vss vss nmos_rvt l=20n nfin=2       ; 2 fins, as above
Nmp_clra set_a_n reset_n vdd vdd pmos_rvt l=20n nfin=2        ; 2 fins, beats the keeper
Nmp_ia set_a set_a_n vdd vdd pmos_rvt l=20n nfin=2            ; 2 fins, drives both release gates
Nmn_ia set_a set_a_n vss vss nmos_rvt l=20n nfin=2            ; 2 fins, as above
Nmp_ka set_a_n set_a vdd vdd pmos_rvt l=80n nfin=1              ; weak keeper
Nmn_ka set_a_n set_a vss vss nmos_rvt l=80n nfin=1              ; weak keeper

* start latch b, a copy of a
* in calibration it arms only once a has set, so an arm between q1 and q2 waits for the next pair
Nmp_calb enable_b cal vdd vdd pmos_rvt l=20n nfin=2           ; 2 fins, b free in normal mode
Nmp_enb enable_b set_a_n vdd vdd pmos_rvt l=20n nfin=2        ; 2 fins, b waits for a in calibration
Nmp_dummy_b vdd set_b_n vdd vdd pmos_rvt l=20n nfin=2         ; 2 fins, gives set_b_n the load of set_a_n
Nmp_armb armed_b edge_b enable_b vdd pmos_rvt l=20n nfin=2    ; 2 fins, two in series match a
Nmn_rstb armed_b reset vss vss nmos_rvt l=20n nfin=2          ; 2 fins, beats the arming path
Nmp_armb_i armed_n_b armed_b vdd vdd pmos_rvt l=20n nfin=1    ; minimum
Nmn_armb_i armed_n_b armed_b vss vss nmos_rvt l=20n nfin=1    ; minimum
Nmp_armb_k armed_b armed_n_b vdd vdd pmos_rvt l=80n nfin=1              ; weak keeper
Nmn_armb_k armed_b armed_n_b vss vss nmos_rvt l=80n nfin=1              ; weak keeper
Nmn_clkb set_b_n edge_b stack_b vss nmos_rvt l=20n nfin=2     ; 2 fins, matches a
Nmn_holdb stack_b armed_b vss vss nmos_rvt l=20n nfin=2       ; 2 fins, matches a
Nmp_clrb set_b_n reset_n vdd vdd pmos_rvt l=20n nfin=2        ; 2 fins, matches a
Nmp_ib set_b set_b_n vdd vdd pmos_rvt l=20n nfin=2            ; 2 fins, drives both release gates
Nmn_ib set_b set_b_n vss vss nmos_rvt l=20n nfin=2            ; 2 fins, as above
Nmp_kb set_b_n set_b vdd vdd pmos_rvt l=80n nfin=1              ; weak keeper
Nmn_kb set_b_n set_b vss vss nmos_rvt l=80n nfin=1              ; weak keeper

* arbiter, first_b high when b set first
Nmp_arba1 arbiter_a set_a_n vdd vdd pmos_rvt l=20n nfin=2 ; 2 fins
Nmp_arba2 first_a first_b arbiter_a vdd pmos_rvt l=20n nfin=2 ; 2 fins
Nmn_arba1 first_a set_a_n vss vss nmos_rvt l=20n nfin=2 ; 2 fins
Nmn_arba2 first_a first_b vss vss nmos_rvt l=20n nfin=2 ; 2 fins
Nmp_arbb1 arbiter_b set_b_n vdd vdd pmos_rvt l=20n nfin=2 ; 2 fins
Nmp_arbb2 first_b first_a arbiter_b vdd pmos_rvt l=20n nfin=2 ; 2 fins
Nmn_arbb1 first_b set_b_n vss vss nmos_rvt l=20n nfin=2 ; 2 fins
Nmn_arbb2 first_b first_a vss vss nmos_rvt l=20n nfin=2 ; 2 fins

* sign, buffered because the arbiter cannot write the hold, with an equal load on first_b
Nmp_sg first_a_n first_a vdd vdd pmos_rvt l=20n nfin=2        ; 2 fins, drives the sign hold
Nmn_sg first_a_n first_a vss vss nmos_rvt l=20n nfin=2        ; 2 fins
Nmp_sgd vdd first_b vdd vdd pmos_rvt l=20n nfin=2             ; 2 fins, dummy
Nmn_sgd vss first_b vss vss nmos_rvt l=20n nfin=2             ; 2 fins, dummy

* ring release, the first latch to set starts the slow ring and the second the fast ring
* each gate pulls down through one minimum foot, so the first and second sets are formed with nearly equal
* currents whatever the order and spacing of the sets, and two equal inverters drive the rings
Nmp_or1 first_pull1 set_a vdd vdd pmos_rvt l=20n nfin=1       ; minimum, a above b
Nmp_or2 first_n set_b first_pull1 vdd pmos_rvt l=20n nfin=1   ; minimum
Nmp_or3 first_pull2 set_b vdd vdd pmos_rvt l=20n nfin=1       ; minimum, b above a
Nmp_or4 first_n set_a first_pull2 vdd pmos_rvt l=20n nfin=1   ; minimum
Nmn_or1 first_n set_a first_foot vss nmos_rvt l=20n nfin=4    ; 4 fins, the foot sets the current
Nmn_or2 first_n set_b first_foot vss nmos_rvt l=20n nfin=4    ; 4 fins, as above
Nmn_orf first_foot vdd vss vss nmos_rvt l=20n nfin=1          ; minimum foot, equal to the second gate's
Nmp_and1 second_n set_a vdd vdd pmos_rvt l=20n nfin=1         ; minimum
Nmp_and2 second_n set_b vdd vdd pmos_rvt l=20n nfin=1         ; minimum
Nmn_and1 second_n set_a stack_and1 vss nmos_rvt l=20n nfin=4  ; 4 fins, a above b
Nmn_and2 stack_and1 set_b second_foot vss nmos_rvt l=20n nfin=4 ; 4 fins
Nmn_and3 second_n set_b stack_and2 vss nmos_rvt l=20n nfin=4  ; 4 fins, b above a
Nmn_and4 stack_and2 set_a second_foot vss nmos_rvt l=20n nfin=4 ; 4 fins
Nmn_andf second_foot vdd vss vss nmos_rvt l=20n nfin=1        ; minimum foot
Nmp_ens slow_en first_n vdd vdd pmos_rvt l=20n nfin=2         ; 2 fins, equal to the fast driver
Nmn_ens slow_en first_n vss vss nmos_rvt l=20n nfin=2         ; 2 fins
Nmp_enf fast_en second_n vdd vdd pmos_rvt l=20n nfin=2        ; 2 fins
Nmn_enf fast_en second_n vss vss nmos_rvt l=20n nfin=2        ; 2 fins

* lap state clears, held while a ring is parked
* the re-arm pulse ends before the rings park, and at ff_cold the parking rings clocked the codes and the counter
* once more and left counting set for the next conversion, so each ring's state is held clear by its own enable
Nmp_sc slow_clear slow_en vdd vdd pmos_rvt l=20n nfin=2       ; 2 fins, three flops
Nmn_sc slow_clear slow_en vss vss nmos_rvt l=20n nfin=2       ; 2 fins, equal to the fast side
Nmp_scd vdd slow_en vdd vdd pmos_rvt l=20n nfin=1             ; minimum, dummy for the second fast pull-up
Nmp_fc fast_clear fast_en vdd vdd pmos_rvt l=20n nfin=2       ; 2 fins, ten flops
Nmn_fc fast_clear fast_en vss vss nmos_rvt l=20n nfin=2       ; 2 fins

* slow ring, seven stages, odd nodes rise first after the release
Nmp_s0a slow0 slow_en vdd vdd pmos_rvt l=26n nfin=2           ; ring stage, length sets T1
Nmp_s0b slow0 slow6 vdd vdd pmos_rvt l=26n nfin=2             ; ring stage
Nmn_s0a slow0 slow6 stack_s0 vss nmos_rvt l=26n nfin=2        ; ring stage
Nmn_s0b stack_s0 slow_en vss vss nmos_rvt l=26n nfin=2        ; ring stage
Nmp_s1 slow1 slow0 vdd vdd pmos_rvt l=26n nfin=2              ; ring stage
Nmn_s1 slow1 slow0 vss vss nmos_rvt l=26n nfin=2              ; ring stage
Nmp_s2 slow2 slow1 vdd vdd pmos_rvt l=26n nfin=2              ; ring stage
Nmn_s2 slow2 slow1 vss vss nmos_rvt l=26n nfin=2              ; ring stage
Nmp_s3 slow3 slow2 vdd vdd pmos_rvt l=26n nfin=2              ; ring stage
Nmn_s3 slow3 slow2 vss vss nmos_rvt l=26n nfin=2              ; ring stage
Nmp_s4 slow4 slow3 vdd vdd pmos_rvt l=26n nfin=2              ; ring stage
Nmn_s4 slow4 slow3 vss vss nmos_rvt l=26n nfin=2              ; ring stage
Nmp_s5 slow5 slow4 vdd vdd pmos_rvt l=26n nfin=2              ; ring stage
Nmn_s5 slow5 slow4 vss vss nmos_rvt l=26n nfin=2              ; ring stage
Nmp_s6 slow6 slow5 vdd vdd pmos_rvt l=26n nfin=2              ; ring stage
Nmn_s6 slow6 slow5 vss vss nmos_rvt l=26n nfin=2              ; ring stage

* trim, a bit at one adds a varactor to the slow ring
Nmp_t0 trim_n0 t0 vdd vdd pmos_rvt l=20n nfin=1               ; minimum
Nmn_t0 trim_n0 t0 vss vss nmos_rvt l=20n nfin=1               ; minimum
Nmp_t1 trim_n1 t1 vdd vdd pmos_rvt l=20n nfin=1               ; minimum
Nmn_t1 trim_n1 t1 vss vss nmos_rvt l=20n nfin=1               ; minimum
Nmp_t2 trim_n2 t2 vdd vdd pmos_rvt l=20n nfin=1               ; minimum
Nmn_t2 trim_n2 t2 vss vss nmos_rvt l=20n nfin=1               ; minimum
Nmv_t0 trim_n0 slow3 trim_n0 vss nmos_rvt l=20n nfin=1        ; 1 fin, one trim step
Nmv_t1 trim_n1 slow3 trim_n1 vss nmos_rvt l=20n nfin=2        ; 2 fins, two steps
Nmv_t2 trim_n2 slow4 trim_n2 vss nmos_rvt l=20n nfin=4        ; 4 fins, four steps

* fast ring, the slow ring with 1.65 nm shorter devices, because at ff_cold the step shrinks faster than T1
* and T1/step must stay below 27 there
Nmp_f0a fast0 fast_en vdd vdd pmos_rvt l=24.35n nfin=2           ; ring stage, shorter than the slow ring
Nmp_f0b fast0 fast6 vdd vdd pmos_rvt l=24.35n nfin=2             ; ring stage
Nmn_f0a fast0 fast6 stack_f0 vss nmos_rvt l=24.35n nfin=2        ; ring stage
Nmn_f0b stack_f0 fast_en vss vss nmos_rvt l=25n nfin=2        ; ring stage
Nmp_f1 fast1 fast0 vdd vdd pmos_rvt l=24.35n nfin=2              ; ring stage
Nmn_f1 fast1 fast0 vss vss nmos_rvt l=24.35n nfin=2              ; ring stage
Nmp_f2 fast2 fast1 vdd vdd pmos_rvt l=24.35n nfin=2              ; ring stage
Nmn_f2 fast2 fast1 vss vss nmos_rvt l=24.35n nfin=2              ; ring stage
Nmp_f3 fast3 fast2 vdd vdd pmos_rvt l=24.35n nfin=2              ; ring stage
Nmn_f3 fast3 fast2 vss vss nmos_rvt l=24.35n nfin=2              ; ring stage
Nmp_f4 fast4 fast3 vdd vdd pmos_rvt l=24.35n nfin=2              ; ring stage
Nmn_f4 fast4 fast3 vss vss nmos_rvt l=24.35n nfin=2              ; ring stage
Nmp_f5 fast5 fast4 vdd vdd pmos_rvt l=24.35n nfin=2              ; ring stage
Nmn_f5 fast5 fast4 vss vss nmos_rvt l=24.35n nfin=2              ; ring stage
Nmp_f6 fast6 fast5 vdd vdd pmos_rvt l=24.35n nfin=2              ; ring stage
Nmn_f6 fast6 fast5 vss vss nmos_rvt l=24.35n nfin=2              ; ring stage

* arbiter between the rings, before_n falls when fast1 rises ahead of slow1 and after_n when it rises behind
* both ring nodes reach it through two small inverters, because its decision kicked back into the rings and
* pulled them together by up to a third of the step
* it resets once both nodes are low, and a stray decision after slow1 falls is blocked at the stop latch
Nmp_ts1 slow1_n slow1 vdd vdd pmos_rvt l=20n nfin=1            ; minimum, light ring load
Nmn_ts1 slow1_n slow1 vss vss nmos_rvt l=20n nfin=1            ; minimum
Nmp_ts2 slow_tap slow1_n vdd vdd pmos_rvt l=20n nfin=2         ; 2 fins
Nmn_ts2 slow_tap slow1_n vss vss nmos_rvt l=20n nfin=2         ; 2 fins
Nmp_tf1 fast1_n fast1 vdd vdd pmos_rvt l=20n nfin=1            ; minimum, equal to the slow tap
Nmn_tf1 fast1_n fast1 vss vss nmos_rvt l=20n nfin=1            ; minimum
Nmp_tf2 fast_tap fast1_n vdd vdd pmos_rvt l=20n nfin=2         ; 2 fins
Nmn_tf2 fast_tap fast1_n vss vss nmos_rvt l=20n nfin=2         ; 2 fins
Nmp_ps1 after_n slow_tap vdd vdd pmos_rvt l=20n nfin=2         ; 2 fins, fast decision
Nmp_ps2 after_n before_n vdd vdd pmos_rvt l=20n nfin=2         ; 2 fins
Nmn_ps1 after_n slow_tap stack_ps vss nmos_rvt l=20n nfin=2    ; 2 fins, tap at the top of each stack
Nmn_ps2 stack_ps before_n vss vss nmos_rvt l=20n nfin=2        ; 2 fins
Nmp_pf1 before_n fast_tap vdd vdd pmos_rvt l=20n nfin=2        ; 2 fins, equal to the slow side
Nmp_pf2 before_n after_n vdd vdd pmos_rvt l=20n nfin=2         ; 2 fins
Nmn_pf1 before_n fast_tap stack_pf vss nmos_rvt l=20n nfin=2   ; 2 fins
Nmn_pf2 stack_pf after_n vss vss nmos_rvt l=20n nfin=2         ; 2 fins
Nmp_af after after_n vdd vdd pmos_rvt l=20n nfin=2             ; 2 fins, balances the decision nodes
Nmn_af after after_n vss vss nmos_rvt l=20n nfin=1             ; minimum

* slow edges passed, counted modulo 4 on slow4, which rises three stages after slow1 falls
* the code moves once slow_tap is low and settles before the next slow edge, so it is steady through every stop
* window, and the flop glitch on the bit that stays cannot reach the stop latch
* a four-state twisted-ring code needs no carry, so it settles within one flop delay
Xslow_phase0 slow4 slow_phase_n1 slow_phase0 slow_clear vdd vss tdc_phase
Xslow_phase1 slow4 slow_phase0 slow_phase1 slow_clear vdd vss tdc_phase
Nmp_sp0 slow_phase_n0 slow_phase0 vdd vdd pmos_rvt l=20n nfin=1 ; minimum
Nmn_sp0 slow_phase_n0 slow_phase0 vss vss nmos_rvt l=20n nfin=1 ; minimum
Nmp_sp1 slow_phase_n1 slow_phase1 vdd vdd pmos_rvt l=20n nfin=1 ; minimum
Nmn_sp1 slow_phase_n1 slow_phase1 vss vss nmos_rvt l=20n nfin=1 ; minimum
Xslow_wrap slow_phase0 slow_wrap_n slow_clear vdd vss tdc_slow_count
Nmp_sw slow_wrap slow_wrap_n vdd vdd pmos_rvt l=20n nfin=1      ; minimum
Nmn_sw slow_wrap slow_wrap_n vss vss nmos_rvt l=20n nfin=1      ; minimum

* fast laps, the same code on fast4, which rises three stages after fast1 falls
* on fast2 the code moved within a few ps of the fall of before, close enough for a false match to stop on the
* catch of the next slow edge
Xfast_phase0 fast4 fast_phase_n1 fast_phase0 fast_clear vdd vss tdc_phase
Xfast_phase1 fast4 fast_phase0 fast_phase1 fast_clear vdd vss tdc_phase
Nmp_fp0 fast_phase_n0 fast_phase0 vdd vdd pmos_rvt l=20n nfin=1 ; minimum
Nmn_fp0 fast_phase_n0 fast_phase0 vss vss nmos_rvt l=20n nfin=1 ; minimum
Nmp_fp1 fast_phase_n1 fast_phase1 vdd vdd pmos_rvt l=20n nfin=1 ; minimum
Nmn_fp1 fast_phase_n1 fast_phase1 vss vss nmos_rvt l=20n nfin=1 ; minimum
* the flop outputs float while fast4 is low, and the comparison's pass gates shared their charge when the slow
* code moved, so the comparison takes a second inverter's copy
Nmp_fb0 fast_code0 fast_phase_n0 vdd vdd pmos_rvt l=20n nfin=1 ; minimum
Nmn_fb0 fast_code0 fast_phase_n0 vss vss nmos_rvt l=20n nfin=1 ; minimum
Nmp_fb1 fast_code1 fast_phase_n1 vdd vdd pmos_rvt l=20n nfin=1 ; minimum
Nmn_fb1 fast_code1 fast_phase_n1 vss vss nmos_rvt l=20n nfin=1 ; minimum

* slow and fast codes equal
Nmn_eq0a fast_code0 slow_phase0 equal0 vss nmos_rvt l=20n nfin=1 ; minimum
Nmp_eq0a fast_code0 slow_phase_n0 equal0 vdd pmos_rvt l=20n nfin=1 ; minimum
Nmn_eq0b fast_phase_n0 slow_phase_n0 equal0 vss nmos_rvt l=20n nfin=1 ; minimum
Nmp_eq0b fast_phase_n0 slow_phase0 equal0 vdd pmos_rvt l=20n nfin=1 ; minimum
Nmn_eq1a fast_code1 slow_phase1 equal1 vss nmos_rvt l=20n nfin=1 ; minimum
Nmp_eq1a fast_code1 slow_phase_n1 equal1 vdd pmos_rvt l=20n nfin=1 ; minimum
Nmn_eq1b fast_phase_n1 slow_phase_n1 equal1 vss nmos_rvt l=20n nfin=1 ; minimum
Nmp_eq1b fast_phase_n1 slow_phase1 equal1 vdd pmos_rvt l=20n nfin=1 ; minimum

* stop, set by a decision that finds the fast edge ahead of slow edge j on fast lap j, from the second decision on
* a decision comes while fast1 is high, when the count clock is low, so a stop never cuts a count pulse
Nmp_ma1 match_n equal0 vdd vdd pmos_rvt l=20n nfin=1          ; minimum
Nmp_ma2 match_n equal1 vdd vdd pmos_rvt l=20n nfin=1          ; minimum
Nmp_ma3 match_n counting vdd vdd pmos_rvt l=20n nfin=1        ; minimum
Nmn_ma1 match_n equal0 stack_ma1 vss nmos_rvt l=20n nfin=1    ; minimum
Nmn_ma2 stack_ma1 equal1 stack_ma2 vss nmos_rvt l=20n nfin=1  ; minimum
Nmn_ma3 stack_ma2 counting vss vss nmos_rvt l=20n nfin=1      ; minimum
Nmp_mai match match_n vdd vdd pmos_rvt l=20n nfin=2           ; 2 fins
Nmn_mai match match_n vss vss nmos_rvt l=20n nfin=2           ; 2 fins
Nmp_bfi before before_n vdd vdd pmos_rvt l=20n nfin=2         ; 2 fins, equal to the after inverter
Nmn_bfi before before_n vss vss nmos_rvt l=20n nfin=1         ; minimum
* slow_tap is high from just after slow1 rises until just after it falls, which blocks the stray decision that
* the arbiter makes when slow1 falls while fast1 is still high
Nmn_st1 stop_n before stack_st1 vss nmos_rvt l=20n nfin=3     ; 3 fins, three in series flip the latch
Nmn_st2 stack_st1 match stack_st2 vss nmos_rvt l=20n nfin=3   ; 3 fins, as above
Nmn_st3 stack_st2 slow_tap vss vss nmos_rvt l=20n nfin=3      ; 3 fins, as above
Nmp_str stop_n fast_en vdd vdd pmos_rvt l=20n nfin=1          ; minimum, clears while the fast ring is parked
Nmp_stk stop_n stop vdd vdd pmos_rvt l=80n nfin=1              ; weak keeper
Nmn_stk stop_n stop vss vss nmos_rvt l=80n nfin=1              ; weak keeper
Nmp_sti stop stop_n vdd vdd pmos_rvt l=20n nfin=1             ; minimum
Nmn_sti stop stop_n vss vss nmos_rvt l=20n nfin=1             ; minimum

* count clock, high while fast0 and fast5 are both high, from half a lap after each decision
* the ring nodes reach the gate through small buffers, because the gate's swing while counting kicked back
* into the fast ring and lengthened its lap by about 2 ps against a stopped count
Nmp_tc1 fast0_n fast0 vdd vdd pmos_rvt l=20n nfin=1            ; minimum, light ring load
Nmn_tc1 fast0_n fast0 vss vss nmos_rvt l=20n nfin=1            ; minimum
Nmp_tc2 fast0_tap fast0_n vdd vdd pmos_rvt l=20n nfin=1        ; minimum
Nmn_tc2 fast0_tap fast0_n vss vss nmos_rvt l=20n nfin=1        ; minimum
Nmp_tc3 fast5_n fast5 vdd vdd pmos_rvt l=20n nfin=1            ; minimum, light ring load
Nmn_tc3 fast5_n fast5 vss vss nmos_rvt l=20n nfin=1            ; minimum
Nmp_tc4 fast5_tap fast5_n vdd vdd pmos_rvt l=20n nfin=1        ; minimum
Nmn_tc4 fast5_tap fast5_n vss vss nmos_rvt l=20n nfin=1        ; minimum
Nmp_cc1 count_clock_n fast0_tap vdd vdd pmos_rvt l=20n nfin=1 ; minimum
Nmp_cc2 count_clock_n fast5_tap vdd vdd pmos_rvt l=20n nfin=1 ; minimum
Nmp_cc3 count_clock_n stop_n vdd vdd pmos_rvt l=20n nfin=1    ; minimum
Nmn_cc1 count_clock_n fast0_tap count_s1 vss nmos_rvt l=20n nfin=2 ; 2 fins, three in series
Nmn_cc2 count_s1 fast5_tap count_s2 vss nmos_rvt l=20n nfin=2 ; 2 fins, as above
Nmn_cc3 count_s2 stop_n vss vss nmos_rvt l=20n nfin=2         ; 2 fins, as above
Nmp_cci count_clock count_clock_n vdd vdd pmos_rvt l=20n nfin=3 ; 3 fins, a full pulse into the counter in a few stages
Nmn_cci count_clock count_clock_n vss vss nmos_rvt l=20n nfin=2 ; 2 fins

* counting, set by the first count pulse, so the first decision can never stop
Nmn_cnt counting_n count_clock vss vss nmos_rvt l=20n nfin=2  ; 2 fins, a short pulse must flip it
Nmp_cntr counting_n fast_en vdd vdd pmos_rvt l=20n nfin=1     ; minimum, as the stop
Nmp_cntk counting_n counting vdd vdd pmos_rvt l=80n nfin=1              ; weak keeper
Nmn_cntk counting_n counting vss vss nmos_rvt l=80n nfin=1              ; weak keeper
Nmp_cnti counting counting_n vdd vdd pmos_rvt l=20n nfin=1    ; minimum
Nmn_cnti counting counting_n vss vss nmos_rvt l=20n nfin=1    ; minimum

* four or more slow edges before the first count pulse is out of range, read as done = 0
Nmn_far1 far_n slow_wrap stack_far vss nmos_rvt l=20n nfin=1  ; minimum
Nmn_far2 stack_far counting_n vss vss nmos_rvt l=20n nfin=1   ; minimum
Nmp_farr far_n slow_en vdd vdd pmos_rvt l=20n nfin=1          ; minimum, clears while the slow ring is parked
Nmp_fark far_n far vdd vdd pmos_rvt l=80n nfin=1              ; weak keeper
Nmn_fark far_n far vss vss nmos_rvt l=80n nfin=1              ; weak keeper
Nmp_fari far far_n vdd vdd pmos_rvt l=20n nfin=1              ; minimum
Nmn_fari far far_n vss vss nmos_rvt l=20n nfin=1              ; minimum

* lap counter, and an eighth bit as the sticky overflow
Xlap0 count_clock lap_n0 lap0 fast_clear vdd vss tdc_count
Xlap1 lap_n0 lap_n1 lap1 fast_clear vdd vss tdc_count
Xlap2 lap_n1 lap_n2 lap2 fast_clear vdd vss tdc_count
Xlap3 lap_n2 lap_n3 lap3 fast_clear vdd vss tdc_count
Xlap4 lap_n3 lap_n4 lap4 fast_clear vdd vss tdc_count
Xlap5 lap_n4 lap_n5 lap5 fast_clear vdd vss tdc_count
Xlap6 lap_n5 lap_n6 lap6 fast_clear vdd vss tdc_count
Xlap7 lap_n6 overflow_n overflow fast_clear vdd vss tdc_count

* finished with a stop, no overflow and no far start
Nmp_fn1 finished_n stop vdd vdd pmos_rvt l=20n nfin=1         ; minimum
Nmp_fn2 finished_n overflow_n vdd vdd pmos_rvt l=20n nfin=1     ; minimum
Nmp_fn3 finished_n far_n vdd vdd pmos_rvt l=20n nfin=1          ; minimum
Nmn_fn1 finished_n stop stack_fn1 vss nmos_rvt l=20n nfin=2 ; 2 fins, drives the done hold
Nmn_fn2 stack_fn1 overflow_n stack_fn2 vss nmos_rvt l=20n nfin=2 ; 2 fins, drives the done hold
Nmn_fn3 stack_fn2 far_n vss vss nmos_rvt l=20n nfin=2 ; 2 fins, drives the done hold

* capture window and re-arm from the falling edge of a
* the window is open for about 70 ps after the edge, and the re-arm pulse follows it after a gap
* in calibration the window stays open and only clr re-arms
Nmp_r1 ref_late_n a vdd vdd pmos_rvt l=20n nfin=1             ; minimum, delay
Nmn_r1 ref_late_n a vss vss nmos_rvt l=20n nfin=1             ; minimum, delay
Nmp_r2 ref_later ref_late_n vdd vdd pmos_rvt l=20n nfin=1     ; minimum, delay
Nmn_r2 ref_later ref_late_n vss vss nmos_rvt l=20n nfin=1     ; minimum, delay
Nmp_r3 ref_latest ref_later vdd vdd pmos_rvt l=20n nfin=1     ; minimum, delay
Nmn_r3 ref_latest ref_later vss vss nmos_rvt l=20n nfin=1     ; minimum, delay
Cr1 ref_late_n vss {3.0f*cscale}
Cr2 ref_later vss {1.5f*cscale}
Cr3 ref_latest vss {5.0f*cscale}
Nmp_w1 window_pull a vdd vdd pmos_rvt l=20n nfin=2            ; 2 fins, series pull-up
Nmp_w2 window ref_late_n window_pull vdd pmos_rvt l=20n nfin=2 ; 2 fins, as above
Nmn_w1 window a vss vss nmos_rvt l=20n nfin=1                 ; minimum
Nmn_w2 window ref_late_n vss vss nmos_rvt l=20n nfin=1        ; minimum
Nmp_cw1 capture_pull window vdd vdd pmos_rvt l=20n nfin=2     ; 2 fins, series pull-up
Nmp_cw2 capture_n cal capture_pull vdd pmos_rvt l=20n nfin=2  ; 2 fins, as above
Nmn_cw1 capture_n window vss vss nmos_rvt l=20n nfin=1        ; minimum
Nmn_cw2 capture_n cal vss vss nmos_rvt l=20n nfin=1           ; minimum
Nmp_cwn capture capture_n vdd vdd pmos_rvt l=20n nfin=2       ; 2 fins, nine pass gates
Nmn_cwn capture capture_n vss vss nmos_rvt l=20n nfin=2       ; 2 fins, nine pass gates
Nmp_rp1 rearm_pull ref_later vdd vdd pmos_rvt l=20n nfin=2    ; 2 fins, series pull-up
Nmp_rp2 rearm ref_latest rearm_pull vdd pmos_rvt l=20n nfin=2 ; 2 fins, as above
Nmn_rp1 rearm ref_later vss vss nmos_rvt l=20n nfin=1         ; minimum
Nmn_rp2 rearm ref_latest vss vss nmos_rvt l=20n nfin=1        ; minimum
Nmp_rs1 reset_pull clr vdd vdd pmos_rvt l=20n nfin=2          ; 2 fins, series pull-up
Nmp_rs2 reset_n rearm reset_pull vdd pmos_rvt l=20n nfin=2    ; 2 fins, as above
Nmp_rs3 reset_n cal_n reset_pull vdd pmos_rvt l=20n nfin=2    ; 2 fins, as above
Nmn_rs1 reset_n clr vss vss nmos_rvt l=20n nfin=1             ; minimum
Nmn_rs2 reset_n rearm stack_rs vss nmos_rvt l=20n nfin=1      ; minimum
Nmn_rs3 stack_rs cal_n vss vss nmos_rvt l=20n nfin=1          ; minimum
Nmp_rst reset reset_n vdd vdd pmos_rvt l=20n nfin=2           ; 2 fins, the two start latches
Nmn_rst reset reset_n vss vss nmos_rvt l=20n nfin=2           ; 2 fins, as above

* held outputs
Xhold0 lap0 l0 capture capture_n vdd vss tdc_hold_lap
Xhold1 lap1 l1 capture capture_n vdd vss tdc_hold_lap
Xhold2 lap2 l2 capture capture_n vdd vss tdc_hold_lap
Xhold3 lap3 l3 capture capture_n vdd vss tdc_hold_lap
Xhold4 lap4 l4 capture capture_n vdd vss tdc_hold_lap
Xhold5 lap5 l5 capture capture_n vdd vss tdc_hold_lap
Xhold6 lap6 l6 capture capture_n vdd vss tdc_hold_lap
Xholds first_a_n sign capture capture_n vdd vss tdc_hold
Xholdd finished_n done capture capture_n vdd vss tdc_hold

* wire load
Cw_cal_n cal_n vss {0.15f*cscale}
Cw_edge_a edge_a vss {0.15f*cscale}
Cw_edge_b edge_b vss {0.15f*cscale}
Cw_armed_a armed_a vss {0.15f*cscale}
Cw_armed_b armed_b vss {0.15f*cscale}
Cw_armed_n_a armed_n_a vss {0.15f*cscale}
Cw_armed_n_b armed_n_b vss {0.15f*cscale}
Cw_set_a_n set_a_n vss {0.15f*cscale}
Cw_set_b_n set_b_n vss {0.15f*cscale}
Cw_set_a set_a vss {0.15f*cscale}
Cw_set_b set_b vss {0.15f*cscale}
Cw_stack_a stack_a vss {0.15f*cscale}
Cw_stack_b stack_b vss {0.15f*cscale}
Cw_enable_b enable_b vss {0.15f*cscale}
Cw_arbiter_a arbiter_a vss {0.15f*cscale}
Cw_arbiter_b arbiter_b vss {0.15f*cscale}
Cw_first_a first_a vss {0.15f*cscale}
Cw_first_b first_b vss {0.15f*cscale}
Cw_first_a_n first_a_n vss {0.15f*cscale}
Cw_slow_en slow_en vss {0.15f*cscale}
Cw_fast_en fast_en vss {0.15f*cscale}
Cw_first_pull1 first_pull1 vss {0.15f*cscale}
Cw_first_pull2 first_pull2 vss {0.15f*cscale}
Cw_first_n first_n vss {0.15f*cscale}
Cw_second_n second_n vss {0.15f*cscale}
Cw_stack_and1 stack_and1 vss {0.15f*cscale}
Cw_stack_and2 stack_and2 vss {0.15f*cscale}
Cw_first_foot first_foot vss {0.15f*cscale}
Cw_second_foot second_foot vss {0.15f*cscale}
Cw_slow0 slow0 vss {0.15f*cscale}
Cw_slow1 slow1 vss {0.15f*cscale}
Cw_slow2 slow2 vss {0.15f*cscale}
Cw_slow3 slow3 vss {0.15f*cscale}
Cw_slow4 slow4 vss {0.15f*cscale}
Cw_slow5 slow5 vss {0.15f*cscale}
Cw_slow6 slow6 vss {0.15f*cscale}
Cw_stack_s0 stack_s0 vss {0.15f*cscale}
Cw_fast0 fast0 vss {0.15f*cscale}
Cw_fast1 fast1 vss {0.15f*cscale}
Cw_fast2 fast2 vss {0.15f*cscale}
Cw_fast3 fast3 vss {0.15f*cscale}
Cw_fast4 fast4 vss {0.15f*cscale}
Cw_fast5 fast5 vss {0.15f*cscale}
Cw_fast6 fast6 vss {0.15f*cscale}
Cw_stack_f0 stack_f0 vss {0.15f*cscale}
Cw_trim_n0 trim_n0 vss {0.15f*cscale}
Cw_trim_n1 trim_n1 vss {0.15f*cscale}
Cw_trim_n2 trim_n2 vss {0.15f*cscale}
Cw_after_n after_n vss {0.15f*cscale}
Cw_stack_ps stack_ps vss {0.15f*cscale}
Cw_slow1_n slow1_n vss {0.15f*cscale}
Cw_slow_tap slow_tap vss {0.15f*cscale}
Cw_fast1_n fast1_n vss {0.15f*cscale}
Cw_fast_tap fast_tap vss {0.15f*cscale}
Cw_stack_pf stack_pf vss {0.15f*cscale}
Cw_before_n before_n vss {0.15f*cscale}
Cw_after after vss {0.15f*cscale}
Cw_slow_phase0 slow_phase0 vss {0.15f*cscale}
Cw_slow_phase1 slow_phase1 vss {0.15f*cscale}
Cw_slow_phase_n0 slow_phase_n0 vss {0.15f*cscale}
Cw_slow_phase_n1 slow_phase_n1 vss {0.15f*cscale}
Cw_slow_wrap_n slow_wrap_n vss {0.15f*cscale}
Cw_slow_wrap slow_wrap vss {0.15f*cscale}
Cw_fast_phase0 fast_phase0 vss {0.15f*cscale}
Cw_fast_phase1 fast_phase1 vss {0.15f*cscale}
Cw_fast_phase_n0 fast_phase_n0 vss {0.15f*cscale}
Cw_fast_phase_n1 fast_phase_n1 vss {0.15f*cscale}
Cw_equal0 equal0 vss {0.15f*cscale}
Cw_equal1 equal1 vss {0.15f*cscale}
Cw_stop_n stop_n vss {0.15f*cscale}
Cw_stop stop vss {0.15f*cscale}
Cw_match_n match_n vss {0.15f*cscale}
Cw_stack_ma1 stack_ma1 vss {0.15f*cscale}
Cw_stack_ma2 stack_ma2 vss {0.15f*cscale}
Cw_match match vss {0.15f*cscale}
Cw_before before vss {0.15f*cscale}
Cw_stack_st1 stack_st1 vss {0.15f*cscale}
Cw_stack_st2 stack_st2 vss {0.15f*cscale}
Cw_count_s1 count_s1 vss {0.15f*cscale}
Cw_fast0_n fast0_n vss {0.15f*cscale}
Cw_fast0_tap fast0_tap vss {0.15f*cscale}
Cw_fast5_n fast5_n vss {0.15f*cscale}
Cw_fast5_tap fast5_tap vss {0.15f*cscale}
Cw_count_s2 count_s2 vss {0.15f*cscale}
Cw_count_clock_n count_clock_n vss {0.15f*cscale}
Cw_count_clock count_clock vss {0.15f*cscale}
Cw_counting_n counting_n vss {0.15f*cscale}
Cw_counting counting vss {0.15f*cscale}
Cw_far_n far_n vss {0.15f*cscale}
Cw_far far vss {0.15f*cscale}
Cw_stack_far stack_far vss {0.15f*cscale}
Cw_lap_n0 lap_n0 vss {0.15f*cscale}
Cw_lap_n1 lap_n1 vss {0.15f*cscale}
Cw_lap_n2 lap_n2 vss {0.15f*cscale}
Cw_lap_n3 lap_n3 vss {0.15f*cscale}
Cw_lap_n4 lap_n4 vss {0.15f*cscale}
Cw_lap_n5 lap_n5 vss {0.15f*cscale}
Cw_lap_n6 lap_n6 vss {0.15f*cscale}
Cw_lap0 lap0 vss {0.15f*cscale}
Cw_lap1 lap1 vss {0.15f*cscale}
Cw_lap2 lap2 vss {0.15f*cscale}
Cw_lap3 lap3 vss {0.15f*cscale}
Cw_lap4 lap4 vss {0.15f*cscale}
Cw_lap5 lap5 vss {0.15f*cscale}
Cw_lap6 lap6 vss {0.15f*cscale}
Cw_overflow_n overflow_n vss {0.15f*cscale}
Cw_overflow overflow vss {0.15f*cscale}
Cw_finished_n finished_n vss {0.15f*cscale}
Cw_stack_fn1 stack_fn1 vss {0.15f*cscale}
Cw_stack_fn2 stack_fn2 vss {0.15f*cscale}
Cw_ref_late_n ref_late_n vss {0.15f*cscale}
Cw_ref_later ref_later vss {0.15f*cscale}
Cw_ref_latest ref_latest vss {0.15f*cscale}
Cw_window_pull window_pull vss {0.15f*cscale}
Cw_window window vss {0.15f*cscale}
Cw_capture_pull capture_pull vss {0.15f*cscale}
Cw_capture_n capture_n vss {0.15f*cscale}
Cw_capture capture vss {0.15f*cscale}
Cw_rearm_pull rearm_pull vss {0.15f*cscale}
Cw_rearm rearm vss {0.15f*cscale}
Cw_reset_pull reset_pull vss {0.15f*cscale}
Cw_stack_rs stack_rs vss {0.15f*cscale}
Cw_reset_n reset_n vss {0.15f*cscale}
Cw_reset reset vss {0.15f*cscale}
Cw_slow_clear slow_clear vss {0.15f*cscale}
Cw_fast_clear fast_clear vss {0.15f*cscale}
Cw_fast_code0 fast_code0 vss {0.15f*cscale}
Cw_fast_code1 fast_code1 vss {0.15f*cscale}
.ends
