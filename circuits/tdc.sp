* static toggle flop, counts on the rising edge of clock
* the keepers are clocked inverters, so no write depends on a size ratio
.subckt tdc_toggle clock clock_n q q_n reset reset_n vdd vss
Nmp_pm master clock q_n vdd pmos_rvt l=20n nfin=1            ; minimum, master open while clock is low
Nmn_pm master clock_n q_n vss nmos_rvt l=20n nfin=1          ; minimum
Nmp_mi master_n master vdd vdd pmos_rvt l=20n nfin=1         ; minimum
Nmn_mi master_n master vss vss nmos_rvt l=20n nfin=1         ; minimum
Nmp_mk1 master_hold master_n vdd vdd pmos_rvt l=20n nfin=1   ; minimum, keeper
Nmp_mk2 master clock_n master_hold vdd pmos_rvt l=20n nfin=1 ; minimum
Nmn_mk1 master clock master_sink vss nmos_rvt l=20n nfin=1   ; minimum
Nmn_mk2 master_sink master_n vss vss nmos_rvt l=20n nfin=1   ; minimum
Nmn_mr master reset vss vss nmos_rvt l=20n nfin=2            ; 2 fins, beats the keeper
Nmp_ps slave clock_n master_n vdd pmos_rvt l=20n nfin=1      ; minimum, slave open while clock is high
Nmn_ps slave clock master_n vss nmos_rvt l=20n nfin=1        ; minimum
Nmp_si q slave vdd vdd pmos_rvt l=20n nfin=1                 ; minimum
Nmn_si q slave vss vss nmos_rvt l=20n nfin=1                 ; minimum
Nmp_sk1 slave_hold q vdd vdd pmos_rvt l=20n nfin=1           ; minimum, keeper
Nmp_sk2 slave clock slave_hold vdd pmos_rvt l=20n nfin=1     ; minimum
Nmn_sk1 slave clock_n slave_sink vss nmos_rvt l=20n nfin=1   ; minimum
Nmn_sk2 slave_sink q vss vss nmos_rvt l=20n nfin=1           ; minimum
Nmp_sr slave reset_n vdd vdd pmos_rvt l=20n nfin=2           ; 2 fins, beats the pass gate and keeper
Nmp_qn q_n q vdd vdd pmos_rvt l=20n nfin=1                   ; minimum
Nmn_qn q_n q vss vss nmos_rvt l=20n nfin=1                   ; minimum
Cw_master master vss {0.15f*cscale}
Cw_master_n master_n vss {0.15f*cscale}
Cw_master_hold master_hold vss {0.15f*cscale}
Cw_master_sink master_sink vss {0.15f*cscale}
Cw_slave slave vss {0.15f*cscale}
Cw_slave_hold slave_hold vss {0.15f*cscale}
Cw_slave_sink slave_sink vss {0.15f*cscale}
.ends


* sticky flop, set by the first rising edge of clock after reset
.subckt tdc_sticky clock clock_n q reset reset_n vdd vss
Nmp_pm master clock vdd vdd pmos_rvt l=20n nfin=1            ; minimum, master loads one while clock is low
Nmp_mi master_n master vdd vdd pmos_rvt l=20n nfin=1         ; minimum
Nmn_mi master_n master vss vss nmos_rvt l=20n nfin=1         ; minimum
Nmn_mk1 master clock master_sink vss nmos_rvt l=20n nfin=1   ; minimum, keeper of a zero
Nmn_mk2 master_sink master_n vss vss nmos_rvt l=20n nfin=1   ; minimum
Nmn_mr master reset vss vss nmos_rvt l=20n nfin=2            ; 2 fins
Nmp_ps slave clock_n master_n vdd pmos_rvt l=20n nfin=1      ; minimum
Nmn_ps slave clock master_n vss nmos_rvt l=20n nfin=1        ; minimum
Nmp_si q slave vdd vdd pmos_rvt l=20n nfin=1                 ; minimum
Nmn_si q slave vss vss nmos_rvt l=20n nfin=1                 ; minimum
Nmp_sk1 slave_hold q vdd vdd pmos_rvt l=20n nfin=1           ; minimum, keeper
Nmp_sk2 slave clock slave_hold vdd pmos_rvt l=20n nfin=1     ; minimum
Nmn_sk1 slave clock_n slave_sink vss nmos_rvt l=20n nfin=1   ; minimum
Nmn_sk2 slave_sink q vss vss nmos_rvt l=20n nfin=1           ; minimum
Nmp_sr slave reset_n vdd vdd pmos_rvt l=20n nfin=2           ; 2 fins
Cw_master master vss {0.15f*cscale}
Cw_master_n master_n vss {0.15f*cscale}
Cw_master_sink master_sink vss {0.15f*cscale}
Cw_slave slave vss {0.15f*cscale}
Cw_slave_hold slave_hold vss {0.15f*cscale}
Cw_slave_sink slave_sink vss {0.15f*cscale}
.ends

* output hold, a pass gate into a latch that closes and regenerates when capture falls, out is the complement of d
.subckt tdc_hold d out capture capture_n vdd vss
Nmn_pass d capture stored vss nmos_rvt l=20n nfin=1          ; minimum
Nmp_pass d capture_n stored vdd pmos_rvt l=20n nfin=1        ; minimum
Nmp_out out stored vdd vdd pmos_rvt l=20n nfin=2             ; 2 fins, drives the pin
Nmn_out out stored vss vss nmos_rvt l=20n nfin=2             ; 2 fins, drives the pin
Nmp_k1 hold_pull out vdd vdd pmos_rvt l=20n nfin=1           ; minimum, keeper
Nmp_k2 stored capture hold_pull vdd pmos_rvt l=20n nfin=1    ; minimum
Nmn_k1 stored capture_n hold_sink vss nmos_rvt l=20n nfin=1  ; minimum
Nmn_k2 hold_sink out vss vss nmos_rvt l=20n nfin=1           ; minimum
Cw_stored stored vss {0.15f*cscale}
Cw_hold_pull hold_pull vss {0.15f*cscale}
Cw_hold_sink hold_sink vss {0.15f*cscale}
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

* start latches, each takes the first rising edge after the re-arm
* in calibration the b latch precharges only once a has set, so an arm between q1 and q2 waits for the next pair
Nmp_prea hold_a edge_a vdd vdd pmos_rvt l=20n nfin=1          ; minimum precharge
Nmn_rsta hold_a reset vss vss nmos_rvt l=20n nfin=2           ; 2 fins, wins over the precharge
Nmp_seta set_a_n hold_a vdd vdd pmos_rvt l=20n nfin=2         ; 2 fins, clears the kept node
Nmn_clka set_a_n edge_a stack_a vss nmos_rvt l=20n nfin=2     ; 2 fins, start delay and its match
Nmn_holda stack_a hold_a vss vss nmos_rvt l=20n nfin=2        ; 2 fins, as above
Nmp_ia set_a set_a_n vdd vdd pmos_rvt l=20n nfin=1            ; minimum
Nmn_ia set_a set_a_n vss vss nmos_rvt l=20n nfin=1            ; minimum
Nmp_ka1 wait_a set_a vdd vdd pmos_rvt l=20n nfin=1           ; minimum, holds the unset state while a is low
Nmp_ka2 set_a_n edge_a wait_a vdd pmos_rvt l=20n nfin=1       ; minimum
Nmn_ka1 set_a_n set_a keep_a vss nmos_rvt l=20n nfin=1        ; minimum, holds the set state
Nmn_ka2 keep_a reset_n vss vss nmos_rvt l=20n nfin=1          ; minimum
Nmp_calb enable_b cal vdd vdd pmos_rvt l=20n nfin=1           ; minimum, b free in normal mode
Nmp_armb enable_b set_a_n vdd vdd pmos_rvt l=20n nfin=1       ; minimum, b waits for a in calibration
Nmp_preb hold_b edge_b enable_b vdd pmos_rvt l=20n nfin=1     ; minimum precharge
Nmn_rstb hold_b reset vss vss nmos_rvt l=20n nfin=2           ; 2 fins, wins over the precharge
Nmp_setb set_b_n hold_b vdd vdd pmos_rvt l=20n nfin=2         ; 2 fins, clears the kept node
Nmn_clkb set_b_n edge_b stack_b vss nmos_rvt l=20n nfin=2     ; 2 fins, matches a
Nmn_holdb stack_b hold_b vss vss nmos_rvt l=20n nfin=2        ; 2 fins, matches a
Nmp_ib set_b set_b_n vdd vdd pmos_rvt l=20n nfin=1            ; minimum
Nmn_ib set_b set_b_n vss vss nmos_rvt l=20n nfin=1            ; minimum
Nmp_kb1 wait_b set_b vdd vdd pmos_rvt l=20n nfin=1           ; minimum, holds the unset state while b is low
Nmp_kb2 set_b_n edge_b wait_b vdd pmos_rvt l=20n nfin=1       ; minimum
Nmn_kb1 set_b_n set_b keep_b vss nmos_rvt l=20n nfin=1        ; minimum, holds the set state
Nmn_kb2 keep_b reset_n vss vss nmos_rvt l=20n nfin=1          ; minimum

* arbiter
Nmp_arba1 arbiter_a set_a_n vdd vdd pmos_rvt l=20n nfin=1     ; minimum
Nmp_arba2 first_a first_b arbiter_a vdd pmos_rvt l=20n nfin=1 ; minimum
Nmn_arba1 first_a set_a_n vss vss nmos_rvt l=20n nfin=1       ; minimum
Nmn_arba2 first_a first_b vss vss nmos_rvt l=20n nfin=1       ; minimum
Nmp_arbb1 arbiter_b set_b_n vdd vdd pmos_rvt l=20n nfin=1     ; minimum
Nmp_arbb2 first_b first_a arbiter_b vdd pmos_rvt l=20n nfin=1 ; minimum
Nmn_arbb1 first_b set_b_n vss vss nmos_rvt l=20n nfin=1       ; minimum
Nmn_arbb2 first_b first_a vss vss nmos_rvt l=20n nfin=1       ; minimum

* ring release, the first latch starts the slow ring and the second the fast ring
* the fast release has a series pull-up in both orders, so its delay does not depend on which input came first
Nmp_ens1 slow_en set_a_n vdd vdd pmos_rvt l=20n nfin=2        ; 2 fins
Nmp_ens2 slow_en set_b_n vdd vdd pmos_rvt l=20n nfin=2        ; 2 fins
Nmn_ens1 slow_en set_a_n stack_slow vss nmos_rvt l=20n nfin=1 ; minimum
Nmn_ens2 stack_slow set_b_n vss vss nmos_rvt l=20n nfin=1     ; minimum
Nmp_enf1 stack_fast1 set_a_n vdd vdd pmos_rvt l=20n nfin=2    ; 2 fins, a above b
Nmp_enf2 fast_en set_b_n stack_fast1 vdd pmos_rvt l=20n nfin=2 ; 2 fins
Nmp_enf3 stack_fast2 set_b_n vdd vdd pmos_rvt l=20n nfin=2    ; 2 fins, b above a
Nmp_enf4 fast_en set_a_n stack_fast2 vdd pmos_rvt l=20n nfin=2 ; 2 fins
Nmn_enf1 fast_en set_a_n vss vss nmos_rvt l=20n nfin=1        ; minimum
Nmn_enf2 fast_en set_b_n vss vss nmos_rvt l=20n nfin=1        ; minimum
* the slow release carries a load that sets the zero of the transfer curve
Cslow_delay slow_en vss {1.1f*cscale}

* slow ring
Nmp_s0aa slow0 slow_en vdd vdd pmos_rvt l=20n nfin=1 ; one of four 1-fin copies, so the offsets of the ring average
Nmp_s0ab slow0 slow_en vdd vdd pmos_rvt l=20n nfin=1 ; as above
Nmp_s0ac slow0 slow_en vdd vdd pmos_rvt l=20n nfin=1 ; as above
Nmp_s0ad slow0 slow_en vdd vdd pmos_rvt l=20n nfin=1 ; as above
Nmp_s0ba slow0 slow2 vdd vdd pmos_rvt l=20n nfin=1 ; one of four 1-fin copies, so the offsets of the ring average
Nmp_s0bb slow0 slow2 vdd vdd pmos_rvt l=20n nfin=1 ; as above
Nmp_s0bc slow0 slow2 vdd vdd pmos_rvt l=20n nfin=1 ; as above
Nmp_s0bd slow0 slow2 vdd vdd pmos_rvt l=20n nfin=1 ; as above
Nmn_s0aa slow0 slow2 stack_s0 vss nmos_rvt l=20n nfin=1 ; one of four 1-fin copies, so the offsets of the ring average
Nmn_s0ab slow0 slow2 stack_s0 vss nmos_rvt l=20n nfin=1 ; as above
Nmn_s0ac slow0 slow2 stack_s0 vss nmos_rvt l=20n nfin=1 ; as above
Nmn_s0ad slow0 slow2 stack_s0 vss nmos_rvt l=20n nfin=1 ; as above
Nmn_s0ba stack_s0 slow_en vss vss nmos_rvt l=20n nfin=1 ; one of four 1-fin copies, so the offsets of the ring average
Nmn_s0bb stack_s0 slow_en vss vss nmos_rvt l=20n nfin=1 ; as above
Nmn_s0bc stack_s0 slow_en vss vss nmos_rvt l=20n nfin=1 ; as above
Nmn_s0bd stack_s0 slow_en vss vss nmos_rvt l=20n nfin=1 ; as above
Nmp_s1a slow1 slow0 vdd vdd pmos_rvt l=20n nfin=1 ; one of four 1-fin copies, so the offsets of the ring average
Nmp_s1b slow1 slow0 vdd vdd pmos_rvt l=20n nfin=1 ; as above
Nmp_s1c slow1 slow0 vdd vdd pmos_rvt l=20n nfin=1 ; as above
Nmp_s1d slow1 slow0 vdd vdd pmos_rvt l=20n nfin=1 ; as above
Nmn_s1a slow1 slow0 vss vss nmos_rvt l=20n nfin=1 ; one of four 1-fin copies, so the offsets of the ring average
Nmn_s1b slow1 slow0 vss vss nmos_rvt l=20n nfin=1 ; as above
Nmn_s1c slow1 slow0 vss vss nmos_rvt l=20n nfin=1 ; as above
Nmn_s1d slow1 slow0 vss vss nmos_rvt l=20n nfin=1 ; as above
Nmp_s2a slow2 slow1 vdd vdd pmos_rvt l=20n nfin=1 ; one of four 1-fin copies, so the offsets of the ring average
Nmp_s2b slow2 slow1 vdd vdd pmos_rvt l=20n nfin=1 ; as above
Nmp_s2c slow2 slow1 vdd vdd pmos_rvt l=20n nfin=1 ; as above
Nmp_s2d slow2 slow1 vdd vdd pmos_rvt l=20n nfin=1 ; as above
Nmn_s2a slow2 slow1 vss vss nmos_rvt l=20n nfin=1 ; one of four 1-fin copies, so the offsets of the ring average
Nmn_s2b slow2 slow1 vss vss nmos_rvt l=20n nfin=1 ; as above
Nmn_s2c slow2 slow1 vss vss nmos_rvt l=20n nfin=1 ; as above
Nmn_s2d slow2 slow1 vss vss nmos_rvt l=20n nfin=1 ; as above
Cs0 slow0 vss {1.86f*cscale}
Cs1 slow1 vss {1.69f*cscale}
Cs2 slow2 vss {1.86f*cscale}

* trim, a bit at one adds a varactor to the slow ring
Nmp_t0 trim_n0 t0 vdd vdd pmos_rvt l=20n nfin=1               ; minimum
Nmn_t0 trim_n0 t0 vss vss nmos_rvt l=20n nfin=1               ; minimum
Nmp_t1 trim_n1 t1 vdd vdd pmos_rvt l=20n nfin=1               ; minimum
Nmn_t1 trim_n1 t1 vss vss nmos_rvt l=20n nfin=1               ; minimum
Nmp_t2 trim_n2 t2 vdd vdd pmos_rvt l=20n nfin=1               ; minimum
Nmn_t2 trim_n2 t2 vss vss nmos_rvt l=20n nfin=1               ; minimum
Nmv_t0 trim_n0 slow2 trim_n0 vss nmos_rvt l=20n nfin=1        ; 1 fin, one trim step
Nmv_t1 trim_n1 slow2 trim_n1 vss nmos_rvt l=20n nfin=2        ; 2 fins, two steps
Nmv_t2 trim_n2 slow2 trim_n2 vss nmos_rvt l=20n nfin=4        ; 4 fins, four steps

* fast ring, a copy of the slow ring with less load
Nmp_f0aa fast0 fast_en vdd vdd pmos_rvt l=20n nfin=1 ; one of four 1-fin copies, so the offsets of the ring average
Nmp_f0ab fast0 fast_en vdd vdd pmos_rvt l=20n nfin=1 ; as above
Nmp_f0ac fast0 fast_en vdd vdd pmos_rvt l=20n nfin=1 ; as above
Nmp_f0ad fast0 fast_en vdd vdd pmos_rvt l=20n nfin=1 ; as above
Nmp_f0ba fast0 fast2 vdd vdd pmos_rvt l=20n nfin=1 ; one of four 1-fin copies, so the offsets of the ring average
Nmp_f0bb fast0 fast2 vdd vdd pmos_rvt l=20n nfin=1 ; as above
Nmp_f0bc fast0 fast2 vdd vdd pmos_rvt l=20n nfin=1 ; as above
Nmp_f0bd fast0 fast2 vdd vdd pmos_rvt l=20n nfin=1 ; as above
Nmn_f0aa fast0 fast2 stack_f0 vss nmos_rvt l=20n nfin=1 ; one of four 1-fin copies, so the offsets of the ring average
Nmn_f0ab fast0 fast2 stack_f0 vss nmos_rvt l=20n nfin=1 ; as above
Nmn_f0ac fast0 fast2 stack_f0 vss nmos_rvt l=20n nfin=1 ; as above
Nmn_f0ad fast0 fast2 stack_f0 vss nmos_rvt l=20n nfin=1 ; as above
Nmn_f0ba stack_f0 fast_en vss vss nmos_rvt l=20n nfin=1 ; one of four 1-fin copies, so the offsets of the ring average
Nmn_f0bb stack_f0 fast_en vss vss nmos_rvt l=20n nfin=1 ; as above
Nmn_f0bc stack_f0 fast_en vss vss nmos_rvt l=20n nfin=1 ; as above
Nmn_f0bd stack_f0 fast_en vss vss nmos_rvt l=20n nfin=1 ; as above
Nmp_f1a fast1 fast0 vdd vdd pmos_rvt l=20n nfin=1 ; one of four 1-fin copies, so the offsets of the ring average
Nmp_f1b fast1 fast0 vdd vdd pmos_rvt l=20n nfin=1 ; as above
Nmp_f1c fast1 fast0 vdd vdd pmos_rvt l=20n nfin=1 ; as above
Nmp_f1d fast1 fast0 vdd vdd pmos_rvt l=20n nfin=1 ; as above
Nmn_f1a fast1 fast0 vss vss nmos_rvt l=20n nfin=1 ; one of four 1-fin copies, so the offsets of the ring average
Nmn_f1b fast1 fast0 vss vss nmos_rvt l=20n nfin=1 ; as above
Nmn_f1c fast1 fast0 vss vss nmos_rvt l=20n nfin=1 ; as above
Nmn_f1d fast1 fast0 vss vss nmos_rvt l=20n nfin=1 ; as above
Nmp_f2a fast2 fast1 vdd vdd pmos_rvt l=20n nfin=1 ; one of four 1-fin copies, so the offsets of the ring average
Nmp_f2b fast2 fast1 vdd vdd pmos_rvt l=20n nfin=1 ; as above
Nmp_f2c fast2 fast1 vdd vdd pmos_rvt l=20n nfin=1 ; as above
Nmp_f2d fast2 fast1 vdd vdd pmos_rvt l=20n nfin=1 ; as above
Nmn_f2a fast2 fast1 vss vss nmos_rvt l=20n nfin=1 ; one of four 1-fin copies, so the offsets of the ring average
Nmn_f2b fast2 fast1 vss vss nmos_rvt l=20n nfin=1 ; as above
Nmn_f2c fast2 fast1 vss vss nmos_rvt l=20n nfin=1 ; as above
Nmn_f2d fast2 fast1 vss vss nmos_rvt l=20n nfin=1 ; as above
Cf0 fast0 vss {1.53f*cscale}
Cf1 fast1 vss {2.11f*cscale}
Cf2 fast2 vss {1.28f*cscale}

* sense-amplifier flip-flop, the fast ring samples the slow ring
* it compares slow1 with its own complement, because two ring nodes are both low for a stage after slow1 falls
* and an input pair that is off cannot decide
Nmp_s1n slow1_n slow1 vdd vdd pmos_rvt l=20n nfin=2           ; 2 fins, sharp complement
Nmn_s1n slow1_n slow1 vss vss nmos_rvt l=20n nfin=2           ; 2 fins, as above
Nmn_tail sense_tail fast1 vss vss nmos_rvt l=20n nfin=4       ; 4 fins, fast decision
Nmn_inp sense_p slow1 sense_tail vss nmos_rvt l=20n nfin=2    ; 2 fins, input pair
Nmn_inm sense_m slow1_n sense_tail vss nmos_rvt l=20n nfin=2  ; 2 fins, input pair
Nmn_ccp after_n before_n sense_p vss nmos_rvt l=20n nfin=2    ; 2 fins, fast regeneration
Nmn_ccm before_n after_n sense_m vss nmos_rvt l=20n nfin=2    ; 2 fins, fast regeneration
Nmp_ccp after_n before_n vdd vdd pmos_rvt l=20n nfin=2        ; 2 fins, fast regeneration
Nmp_ccm before_n after_n vdd vdd pmos_rvt l=20n nfin=2        ; 2 fins, fast regeneration
Nmn_short sense_p vdd sense_m vss nmos_rvt l=20n nfin=1       ; minimum, finishes a decision after the slow node moves
Nmp_prp after_n fast1 vdd vdd pmos_rvt l=20n nfin=1           ; minimum
Nmp_prm before_n fast1 vdd vdd pmos_rvt l=20n nfin=1          ; minimum

* decisions, buffered so that the latch loads do not slow the regeneration
Nmp_da decide_after after_n vdd vdd pmos_rvt l=20n nfin=1     ; minimum
Nmn_da decide_after after_n vss vss nmos_rvt l=20n nfin=1     ; minimum
Nmp_db decide_before before_n vdd vdd pmos_rvt l=20n nfin=1   ; minimum
Nmn_db decide_before before_n vss vss nmos_rvt l=20n nfin=1   ; minimum

* phase latch, follows the slow ring until the fast release and then each decision
* it trails the sense amplifier by about half a stage, so it never counts a slow edge that the first decision has not seen
* it closes about as the fast ring first reaches the sense amplifier, and stays closed until the re-arm
Nmp_fd1 fast_en_n fast_en vdd vdd pmos_rvt l=20n nfin=1       ; minimum, delay
Nmn_fd1 fast_en_n fast_en vss vss nmos_rvt l=20n nfin=1       ; minimum, delay
Nmp_fd2 fast_late fast_en_n vdd vdd pmos_rvt l=20n nfin=1     ; minimum, delay
Nmn_fd2 fast_late fast_en_n vss vss nmos_rvt l=20n nfin=1     ; minimum, delay
Ctrack_delay fast_en_n vss {1.3f*cscale}                      ; closes the phase latch with the first fast1 edge
Nmp_tb1 track_pull_b fast_late vdd vdd pmos_rvt l=20n nfin=1  ; minimum
Nmp_tb2 track_before slow1 track_pull_b vdd pmos_rvt l=20n nfin=1 ; minimum
Nmn_tb1 track_before fast_late vss vss nmos_rvt l=20n nfin=1  ; minimum
Nmn_tb2 track_before slow1 vss vss nmos_rvt l=20n nfin=1      ; minimum
Nmp_ta1 track_pull_a fast_late vdd vdd pmos_rvt l=20n nfin=1  ; minimum
Nmp_ta2 track_after slow1_n track_pull_a vdd pmos_rvt l=20n nfin=1 ; minimum
Nmn_ta1 track_after fast_late vss vss nmos_rvt l=20n nfin=1   ; minimum
Nmn_ta2 track_after slow1_n vss vss nmos_rvt l=20n nfin=1       ; minimum
Nmp_b1 before_pull1 decide_after vdd vdd pmos_rvt l=20n nfin=2 ; 2 fins, three in series
Nmp_b2 before_pull2 track_after before_pull1 vdd pmos_rvt l=20n nfin=2 ; 2 fins, as above
Nmp_b3 before after before_pull2 vdd pmos_rvt l=20n nfin=2    ; 2 fins, as above
Nmn_b1 before decide_after vss vss nmos_rvt l=20n nfin=1      ; minimum
Nmn_b2 before track_after vss vss nmos_rvt l=20n nfin=1       ; minimum
Nmn_b3 before after vss vss nmos_rvt l=20n nfin=1             ; minimum
Nmp_a1 after_pull1 decide_before vdd vdd pmos_rvt l=20n nfin=2 ; 2 fins, three in series
Nmp_a2 after_pull2 track_before after_pull1 vdd pmos_rvt l=20n nfin=2 ; 2 fins, as above
Nmp_a3 after before after_pull2 vdd pmos_rvt l=20n nfin=2     ; 2 fins, as above
Nmn_a1 after decide_before vss vss nmos_rvt l=20n nfin=1      ; minimum
Nmn_a2 after track_before vss vss nmos_rvt l=20n nfin=1       ; minimum
Nmn_a3 after before vss vss nmos_rvt l=20n nfin=1             ; minimum

* slow edges passed before the fast release, the last one set by the first decision
Nmp_ec1 edge_pull before vdd vdd pmos_rvt l=20n nfin=1        ; minimum
Nmp_ec2 edge_clock counting edge_pull vdd pmos_rvt l=20n nfin=1 ; minimum
Nmn_ec1 edge_clock before vss vss nmos_rvt l=20n nfin=1       ; minimum
Nmn_ec2 edge_clock counting vss vss nmos_rvt l=20n nfin=1     ; minimum
Nmp_ecn edge_clock_n edge_clock vdd vdd pmos_rvt l=20n nfin=1 ; minimum
Nmn_ecn edge_clock_n edge_clock vss vss nmos_rvt l=20n nfin=1 ; minimum
Xedge0 edge_clock edge_clock_n edge0 edge_n0 reset reset_n vdd vss tdc_toggle
Xedge1 edge_n0 edge0 edge1 edge_n1 reset reset_n vdd vss tdc_toggle
Xedge_over edge_n1 edge1 edge_overflow reset reset_n vdd vss tdc_sticky

* catches, counted once a decision has found the fast edge after the slow edge
* the phase latch reads after one gate before catching sets, so the catch clock does not glitch
Nmp_cl1 catching_pull decide_after vdd vdd pmos_rvt l=20n nfin=1 ; minimum
Nmp_cl2 catching_n catching catching_pull vdd pmos_rvt l=20n nfin=1 ; minimum
Nmn_cl1 catching_n decide_after vss vss nmos_rvt l=20n nfin=1    ; minimum
Nmn_cl2 catching_n catching vss vss nmos_rvt l=20n nfin=1     ; minimum
Nmp_cl3 catching_hold catching_n vdd vdd pmos_rvt l=20n nfin=1 ; minimum
Nmp_cl4 catching reset catching_hold vdd pmos_rvt l=20n nfin=1 ; minimum
Nmn_cl3 catching catching_n vss vss nmos_rvt l=20n nfin=1     ; minimum
Nmn_cl4 catching reset vss vss nmos_rvt l=20n nfin=1          ; minimum
Nmp_cc1 catch_clock_n before vdd vdd pmos_rvt l=20n nfin=1    ; minimum
Nmp_cc2 catch_clock_n catching vdd vdd pmos_rvt l=20n nfin=1  ; minimum
Nmn_cc1 catch_clock_n before stack_cc vss nmos_rvt l=20n nfin=1 ; minimum
Nmn_cc2 stack_cc catching vss vss nmos_rvt l=20n nfin=1       ; minimum
Nmp_ccn catch_clock catch_clock_n vdd vdd pmos_rvt l=20n nfin=1 ; minimum
Nmn_ccn catch_clock catch_clock_n vss vss nmos_rvt l=20n nfin=1 ; minimum
Xcatch0 catch_clock catch_clock_n catch0 catch_n0 reset reset_n vdd vss tdc_toggle
Xcatch1 catch_n0 catch0 catch1 catch_n1 reset reset_n vdd vss tdc_toggle

* first decision made, then the count clock may run
Nmp_dc1 decided_pull1 decide_after vdd vdd pmos_rvt l=20n nfin=2 ; 2 fins, three in series
Nmp_dc2 decided_pull2 decide_before decided_pull1 vdd pmos_rvt l=20n nfin=2 ; 2 fins, as above
Nmp_dc3 decided_n decided decided_pull2 vdd pmos_rvt l=20n nfin=2 ; 2 fins, as above
Nmn_dc1 decided_n decide_after vss vss nmos_rvt l=20n nfin=1  ; minimum
Nmn_dc2 decided_n decide_before vss vss nmos_rvt l=20n nfin=1 ; minimum
Nmn_dc3 decided_n decided vss vss nmos_rvt l=20n nfin=1       ; minimum
Nmp_dc4 decided_hold decided_n vdd vdd pmos_rvt l=20n nfin=1  ; minimum
Nmp_dc5 decided reset decided_hold vdd pmos_rvt l=20n nfin=1  ; minimum
Nmn_dc4 decided decided_n vss vss nmos_rvt l=20n nfin=1       ; minimum
Nmn_dc5 decided reset vss vss nmos_rvt l=20n nfin=1           ; minimum
Nmp_cs0 counting_pull0 decided_n vdd vdd pmos_rvt l=20n nfin=1 ; minimum
Nmp_cs5 counting_set fast0 counting_pull0 vdd pmos_rvt l=20n nfin=1 ; minimum
Nmn_cs0 counting_set decided_n vss vss nmos_rvt l=20n nfin=1  ; minimum
Nmn_cs5 counting_set fast0 vss vss nmos_rvt l=20n nfin=1      ; minimum
Nmp_cs1 counting_pull1 counting_set vdd vdd pmos_rvt l=20n nfin=1 ; minimum
Nmp_cs2 counting_n counting counting_pull1 vdd pmos_rvt l=20n nfin=1 ; minimum
Nmn_cs1 counting_n counting_set vss vss nmos_rvt l=20n nfin=1 ; minimum
Nmn_cs2 counting_n counting vss vss nmos_rvt l=20n nfin=1     ; minimum
Nmp_cs3 counting_hold counting_n vdd vdd pmos_rvt l=20n nfin=1 ; minimum
Nmp_cs4 counting reset counting_hold vdd pmos_rvt l=20n nfin=1 ; minimum
Nmn_cs3 counting counting_n vss vss nmos_rvt l=20n nfin=1     ; minimum
Nmn_cs4 counting reset vss vss nmos_rvt l=20n nfin=1          ; minimum

* stop once the catches equal the slow edges, a lap after the last catch
* with no slow edge passed it stops one lap after the first decision
* it can be set only while fast0 is high, when the count clock is low, so it never shortens a count pulse
Nmp_m01 match_pull0 edge0 vdd vdd pmos_rvt l=20n nfin=1       ; minimum
Nmp_m02 match_pull0 catch_n0 vdd vdd pmos_rvt l=20n nfin=1    ; minimum
Nmp_m03 match0 edge_n0 match_pull0 vdd pmos_rvt l=20n nfin=1  ; minimum
Nmp_m04 match0 catch0 match_pull0 vdd pmos_rvt l=20n nfin=1   ; minimum
Nmn_m01 match0 edge0 stack_m01 vss nmos_rvt l=20n nfin=1      ; minimum
Nmn_m02 stack_m01 catch_n0 vss vss nmos_rvt l=20n nfin=1      ; minimum
Nmn_m03 match0 edge_n0 stack_m02 vss nmos_rvt l=20n nfin=1    ; minimum
Nmn_m04 stack_m02 catch0 vss vss nmos_rvt l=20n nfin=1        ; minimum
Nmp_m11 match_pull1 edge1 vdd vdd pmos_rvt l=20n nfin=1       ; minimum
Nmp_m12 match_pull1 catch_n1 vdd vdd pmos_rvt l=20n nfin=1    ; minimum
Nmp_m13 match1 edge_n1 match_pull1 vdd pmos_rvt l=20n nfin=1  ; minimum
Nmp_m14 match1 catch1 match_pull1 vdd pmos_rvt l=20n nfin=1   ; minimum
Nmn_m11 match1 edge1 stack_m11 vss nmos_rvt l=20n nfin=1      ; minimum
Nmn_m12 stack_m11 catch_n1 vss vss nmos_rvt l=20n nfin=1      ; minimum
Nmn_m13 match1 edge_n1 stack_m12 vss nmos_rvt l=20n nfin=1    ; minimum
Nmn_m14 stack_m12 catch1 vss vss nmos_rvt l=20n nfin=1        ; minimum
Nmp_ss1 catch_stop_n match0 vdd vdd pmos_rvt l=20n nfin=1     ; minimum
Nmp_ss2 catch_stop_n match1 vdd vdd pmos_rvt l=20n nfin=1     ; minimum
Nmp_ss3 catch_stop_n before vdd vdd pmos_rvt l=20n nfin=1     ; minimum
Nmp_ss4 catch_stop_n catching vdd vdd pmos_rvt l=20n nfin=1   ; minimum
Nmp_ss5 catch_stop_n fast0 vdd vdd pmos_rvt l=20n nfin=1      ; minimum
Nmn_ss1 catch_stop_n match0 stack_ss1 vss nmos_rvt l=20n nfin=2 ; 2 fins, five in series
Nmn_ss2 stack_ss1 match1 stack_ss2 vss nmos_rvt l=20n nfin=2  ; 2 fins, as above
Nmn_ss3 stack_ss2 before stack_ss3 vss nmos_rvt l=20n nfin=2  ; 2 fins, as above
Nmn_ss4 stack_ss3 catching stack_ss4 vss nmos_rvt l=20n nfin=2 ; 2 fins, as above
Nmn_ss5 stack_ss4 fast0 vss vss nmos_rvt l=20n nfin=2         ; 2 fins, as above
Nmp_sz1 zero_stop_n edge_n0 vdd vdd pmos_rvt l=20n nfin=1     ; minimum
Nmp_sz2 zero_stop_n edge_n1 vdd vdd pmos_rvt l=20n nfin=1     ; minimum
Nmp_sz3 zero_stop_n lap0 vdd vdd pmos_rvt l=20n nfin=1        ; minimum
Nmp_sz4 zero_stop_n fast0 vdd vdd pmos_rvt l=20n nfin=1       ; minimum
Nmn_sz1 zero_stop_n edge_n0 stack_sz1 vss nmos_rvt l=20n nfin=2 ; 2 fins, four in series
Nmn_sz2 stack_sz1 edge_n1 stack_sz2 vss nmos_rvt l=20n nfin=2 ; 2 fins, as above
Nmn_sz3 stack_sz2 lap0 stack_sz3 vss nmos_rvt l=20n nfin=2    ; 2 fins, as above
Nmn_sz4 stack_sz3 fast0 vss vss nmos_rvt l=20n nfin=2         ; 2 fins, as above
Nmp_st1 stop catch_stop_n vdd vdd pmos_rvt l=20n nfin=1       ; minimum
Nmp_st0 stop zero_stop_n vdd vdd pmos_rvt l=20n nfin=1        ; minimum
Nmp_st2 stop stop_n vdd vdd pmos_rvt l=20n nfin=1             ; minimum
Nmn_st1 stop catch_stop_n stack_st1 vss nmos_rvt l=20n nfin=2 ; 2 fins, three in series
Nmn_st0 stack_st1 zero_stop_n stack_st0 vss nmos_rvt l=20n nfin=2 ; 2 fins, as above
Nmn_st2 stack_st0 stop_n vss vss nmos_rvt l=20n nfin=2        ; 2 fins, as above
Nmp_st3 stop_n stop vdd vdd pmos_rvt l=20n nfin=1             ; minimum
Nmp_st4 stop_n reset_n vdd vdd pmos_rvt l=20n nfin=1          ; minimum
Nmn_st3 stop_n stop stack_st2 vss nmos_rvt l=20n nfin=1       ; minimum
Nmn_st4 stack_st2 reset_n vss vss nmos_rvt l=20n nfin=1       ; minimum

* count clock, a pulse while fast0 is low in every lap after the first decision, until stop
Nmp_tap fast_tap fast0 vdd vdd pmos_rvt l=20n nfin=1          ; minimum
Nmn_tap fast_tap fast0 vss vss nmos_rvt l=20n nfin=1          ; minimum
Nmp_cnt1 count_clock_n fast_tap vdd vdd pmos_rvt l=20n nfin=1 ; minimum
Nmp_cnt2 count_clock_n counting vdd vdd pmos_rvt l=20n nfin=1 ; minimum
Nmp_cnt3 count_clock_n stop_n vdd vdd pmos_rvt l=20n nfin=1   ; minimum
Nmn_cnt1 count_clock_n fast_tap stack_cnt1 vss nmos_rvt l=20n nfin=2 ; 2 fins, three in series
Nmn_cnt2 stack_cnt1 counting stack_cnt2 vss nmos_rvt l=20n nfin=2 ; 2 fins, as above
Nmn_cnt3 stack_cnt2 stop_n vss vss nmos_rvt l=20n nfin=2      ; 2 fins, as above
Nmp_cntn count_clock count_clock_n vdd vdd pmos_rvt l=20n nfin=2 ; 2 fins, eight pass gates
Nmn_cntn count_clock count_clock_n vss vss nmos_rvt l=20n nfin=2 ; 2 fins, as above

* lap counter
Xlap0 count_clock count_clock_n lap0 lap_n0 reset reset_n vdd vss tdc_toggle
Xlap1 lap_n0 lap0 lap1 lap_n1 reset reset_n vdd vss tdc_toggle
Xlap2 lap_n1 lap1 lap2 lap_n2 reset reset_n vdd vss tdc_toggle
Xlap3 lap_n2 lap2 lap3 lap_n3 reset reset_n vdd vss tdc_toggle
Xlap4 lap_n3 lap3 lap4 lap_n4 reset reset_n vdd vss tdc_toggle
Xlap5 lap_n4 lap4 lap5 lap_n5 reset reset_n vdd vss tdc_toggle
Xlap6 lap_n5 lap5 lap6 lap_n6 reset reset_n vdd vss tdc_toggle
Xlap_over lap_n6 lap6 lap_overflow reset reset_n vdd vss tdc_sticky

* done only with stop and no overflow
Nmp_dn1 done_pull1 stop_n vdd vdd pmos_rvt l=20n nfin=1       ; minimum
Nmp_dn2 done_pull2 lap_overflow done_pull1 vdd pmos_rvt l=20n nfin=1 ; minimum
Nmp_dn3 finished edge_overflow done_pull2 vdd pmos_rvt l=20n nfin=1 ; minimum
Nmn_dn1 finished stop_n vss vss nmos_rvt l=20n nfin=1         ; minimum
Nmn_dn2 finished lap_overflow vss vss nmos_rvt l=20n nfin=1   ; minimum
Nmn_dn3 finished edge_overflow vss vss nmos_rvt l=20n nfin=1  ; minimum
Nmp_dnn finished_n finished vdd vdd pmos_rvt l=20n nfin=1     ; minimum
Nmn_dnn finished_n finished vss vss nmos_rvt l=20n nfin=1     ; minimum

* capture window and re-arm from the falling edge of a
* the window is open for about 75 ps after the edge and the re-arm pulse follows, ending about 240 ps after it
* in calibration the window stays open and only clr re-arms
Nmp_r1 ref_late_n a vdd vdd pmos_rvt l=20n nfin=1             ; minimum, delay
Nmn_r1 ref_late_n a vss vss nmos_rvt l=20n nfin=1             ; minimum, delay
Nmp_r2 ref_later ref_late_n vdd vdd pmos_rvt l=20n nfin=1     ; minimum, delay
Nmn_r2 ref_later ref_late_n vss vss nmos_rvt l=20n nfin=1     ; minimum, delay
Cr1 ref_late_n vss {3.5f*cscale}
Cr2 ref_later vss {8.0f*cscale}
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
Nmp_rs1 rearm_pull clr vdd vdd pmos_rvt l=20n nfin=2          ; 2 fins, series pull-up
Nmp_rs2 reset_n ref_late_n rearm_pull vdd pmos_rvt l=20n nfin=2 ; 2 fins, as above
Nmp_rs3 reset_n ref_later rearm_pull vdd pmos_rvt l=20n nfin=2 ; 2 fins, as above
Nmp_rs4 reset_n cal_n rearm_pull vdd pmos_rvt l=20n nfin=2    ; 2 fins, as above
Nmn_rs1 reset_n clr vss vss nmos_rvt l=20n nfin=1             ; minimum
Nmn_rs2 reset_n ref_late_n rearm_s1 vss nmos_rvt l=20n nfin=2 ; 2 fins, three in series
Nmn_rs3 rearm_s1 ref_later rearm_s2 vss nmos_rvt l=20n nfin=2 ; 2 fins, as above
Nmn_rs4 rearm_s2 cal_n vss vss nmos_rvt l=20n nfin=2          ; 2 fins, as above
Nmp_rst reset reset_n vdd vdd pmos_rvt l=20n nfin=4           ; 4 fins, about thirty reset gates
Nmn_rst reset reset_n vss vss nmos_rvt l=20n nfin=4           ; 4 fins, as above

* held outputs
Xhold0 lap_n0 l0 capture capture_n vdd vss tdc_hold
Xhold1 lap_n1 l1 capture capture_n vdd vss tdc_hold
Xhold2 lap_n2 l2 capture capture_n vdd vss tdc_hold
Xhold3 lap_n3 l3 capture capture_n vdd vss tdc_hold
Xhold4 lap_n4 l4 capture capture_n vdd vss tdc_hold
Xhold5 lap_n5 l5 capture capture_n vdd vss tdc_hold
Xhold6 lap_n6 l6 capture capture_n vdd vss tdc_hold
Xholds first_b sign capture capture_n vdd vss tdc_hold
Xholdd finished_n done capture capture_n vdd vss tdc_hold

* wire load
Cw_cal_n cal_n vss {0.15f*cscale}
Cw_edge_a edge_a vss {0.15f*cscale}
Cw_edge_b edge_b vss {0.15f*cscale}
Cw_hold_a hold_a vss {0.15f*cscale}
Cw_reset reset vss {0.15f*cscale}
Cw_set_a_n set_a_n vss {0.15f*cscale}
Cw_stack_a stack_a vss {0.15f*cscale}
Cw_set_a set_a vss {0.15f*cscale}
Cw_wait_a wait_a vss {0.15f*cscale}
Cw_keep_a keep_a vss {0.15f*cscale}
Cw_reset_n reset_n vss {0.15f*cscale}
Cw_enable_b enable_b vss {0.15f*cscale}
Cw_hold_b hold_b vss {0.15f*cscale}
Cw_set_b_n set_b_n vss {0.15f*cscale}
Cw_stack_b stack_b vss {0.15f*cscale}
Cw_set_b set_b vss {0.15f*cscale}
Cw_wait_b wait_b vss {0.15f*cscale}
Cw_keep_b keep_b vss {0.15f*cscale}
Cw_arbiter_a arbiter_a vss {0.15f*cscale}
Cw_first_a first_a vss {0.15f*cscale}
Cw_first_b first_b vss {0.15f*cscale}
Cw_arbiter_b arbiter_b vss {0.15f*cscale}
Cw_slow_en slow_en vss {0.15f*cscale}
Cw_stack_slow stack_slow vss {0.15f*cscale}
Cw_stack_fast1 stack_fast1 vss {0.15f*cscale}
Cw_fast_en fast_en vss {0.15f*cscale}
Cw_stack_fast2 stack_fast2 vss {0.15f*cscale}
Cw_slow0 slow0 vss {0.15f*cscale}
Cw_slow2 slow2 vss {0.15f*cscale}
Cw_stack_s0 stack_s0 vss {0.15f*cscale}
Cw_slow1 slow1 vss {0.15f*cscale}
Cw_trim_n0 trim_n0 vss {0.15f*cscale}
Cw_trim_n1 trim_n1 vss {0.15f*cscale}
Cw_trim_n2 trim_n2 vss {0.15f*cscale}
Cw_fast0 fast0 vss {0.15f*cscale}
Cw_fast2 fast2 vss {0.15f*cscale}
Cw_stack_f0 stack_f0 vss {0.15f*cscale}
Cw_fast1 fast1 vss {0.15f*cscale}
Cw_slow1_n slow1_n vss {0.15f*cscale}
Cw_sense_tail sense_tail vss {0.15f*cscale}
Cw_sense_p sense_p vss {0.15f*cscale}
Cw_sense_m sense_m vss {0.15f*cscale}
Cw_after_n after_n vss {0.15f*cscale}
Cw_before_n before_n vss {0.15f*cscale}
Cw_decide_after decide_after vss {0.15f*cscale}
Cw_decide_before decide_before vss {0.15f*cscale}
Cw_fast_en_n fast_en_n vss {0.15f*cscale}
Cw_fast_late fast_late vss {0.15f*cscale}
Cw_track_pull_b track_pull_b vss {0.15f*cscale}
Cw_track_before track_before vss {0.15f*cscale}
Cw_track_pull_a track_pull_a vss {0.15f*cscale}
Cw_track_after track_after vss {0.15f*cscale}
Cw_before_pull1 before_pull1 vss {0.15f*cscale}
Cw_before_pull2 before_pull2 vss {0.15f*cscale}
Cw_before before vss {0.15f*cscale}
Cw_after after vss {0.15f*cscale}
Cw_after_pull1 after_pull1 vss {0.15f*cscale}
Cw_after_pull2 after_pull2 vss {0.15f*cscale}
Cw_edge_pull edge_pull vss {0.15f*cscale}
Cw_edge_clock edge_clock vss {0.15f*cscale}
Cw_counting counting vss {0.15f*cscale}
Cw_edge_clock_n edge_clock_n vss {0.15f*cscale}
Cw_edge0 edge0 vss {0.15f*cscale}
Cw_edge_n0 edge_n0 vss {0.15f*cscale}
Cw_edge1 edge1 vss {0.15f*cscale}
Cw_edge_n1 edge_n1 vss {0.15f*cscale}
Cw_edge_overflow edge_overflow vss {0.15f*cscale}
Cw_catching_pull catching_pull vss {0.15f*cscale}
Cw_catching_n catching_n vss {0.15f*cscale}
Cw_catching catching vss {0.15f*cscale}
Cw_catching_hold catching_hold vss {0.15f*cscale}
Cw_catch_clock_n catch_clock_n vss {0.15f*cscale}
Cw_stack_cc stack_cc vss {0.15f*cscale}
Cw_catch_clock catch_clock vss {0.15f*cscale}
Cw_catch0 catch0 vss {0.15f*cscale}
Cw_catch_n0 catch_n0 vss {0.15f*cscale}
Cw_catch1 catch1 vss {0.15f*cscale}
Cw_catch_n1 catch_n1 vss {0.15f*cscale}
Cw_decided_pull1 decided_pull1 vss {0.15f*cscale}
Cw_decided_pull2 decided_pull2 vss {0.15f*cscale}
Cw_decided_n decided_n vss {0.15f*cscale}
Cw_decided decided vss {0.15f*cscale}
Cw_decided_hold decided_hold vss {0.15f*cscale}
Cw_counting_pull0 counting_pull0 vss {0.15f*cscale}
Cw_counting_set counting_set vss {0.15f*cscale}
Cw_counting_pull1 counting_pull1 vss {0.15f*cscale}
Cw_counting_n counting_n vss {0.15f*cscale}
Cw_counting_hold counting_hold vss {0.15f*cscale}
Cw_match_pull0 match_pull0 vss {0.15f*cscale}
Cw_match0 match0 vss {0.15f*cscale}
Cw_stack_m01 stack_m01 vss {0.15f*cscale}
Cw_stack_m02 stack_m02 vss {0.15f*cscale}
Cw_match_pull1 match_pull1 vss {0.15f*cscale}
Cw_match1 match1 vss {0.15f*cscale}
Cw_stack_m11 stack_m11 vss {0.15f*cscale}
Cw_stack_m12 stack_m12 vss {0.15f*cscale}
Cw_catch_stop_n catch_stop_n vss {0.15f*cscale}
Cw_stack_ss1 stack_ss1 vss {0.15f*cscale}
Cw_stack_ss2 stack_ss2 vss {0.15f*cscale}
Cw_stack_ss3 stack_ss3 vss {0.15f*cscale}
Cw_stack_ss4 stack_ss4 vss {0.15f*cscale}
Cw_zero_stop_n zero_stop_n vss {0.15f*cscale}
Cw_lap0 lap0 vss {0.15f*cscale}
Cw_stack_sz1 stack_sz1 vss {0.15f*cscale}
Cw_stack_sz2 stack_sz2 vss {0.15f*cscale}
Cw_stack_sz3 stack_sz3 vss {0.15f*cscale}
Cw_stop stop vss {0.15f*cscale}
Cw_stop_n stop_n vss {0.15f*cscale}
Cw_stack_st1 stack_st1 vss {0.15f*cscale}
Cw_stack_st0 stack_st0 vss {0.15f*cscale}
Cw_stack_st2 stack_st2 vss {0.15f*cscale}
Cw_fast_tap fast_tap vss {0.15f*cscale}
Cw_count_clock_n count_clock_n vss {0.15f*cscale}
Cw_stack_cnt1 stack_cnt1 vss {0.15f*cscale}
Cw_stack_cnt2 stack_cnt2 vss {0.15f*cscale}
Cw_count_clock count_clock vss {0.15f*cscale}
Cw_lap_n0 lap_n0 vss {0.15f*cscale}
Cw_lap1 lap1 vss {0.15f*cscale}
Cw_lap_n1 lap_n1 vss {0.15f*cscale}
Cw_lap2 lap2 vss {0.15f*cscale}
Cw_lap_n2 lap_n2 vss {0.15f*cscale}
Cw_lap3 lap3 vss {0.15f*cscale}
Cw_lap_n3 lap_n3 vss {0.15f*cscale}
Cw_lap4 lap4 vss {0.15f*cscale}
Cw_lap_n4 lap_n4 vss {0.15f*cscale}
Cw_lap5 lap5 vss {0.15f*cscale}
Cw_lap_n5 lap_n5 vss {0.15f*cscale}
Cw_lap6 lap6 vss {0.15f*cscale}
Cw_lap_n6 lap_n6 vss {0.15f*cscale}
Cw_lap_overflow lap_overflow vss {0.15f*cscale}
Cw_done_pull1 done_pull1 vss {0.15f*cscale}
Cw_done_pull2 done_pull2 vss {0.15f*cscale}
Cw_finished finished vss {0.15f*cscale}
Cw_finished_n finished_n vss {0.15f*cscale}
Cw_ref_late_n ref_late_n vss {0.15f*cscale}
Cw_ref_later ref_later vss {0.15f*cscale}
Cw_window_pull window_pull vss {0.15f*cscale}
Cw_window window vss {0.15f*cscale}
Cw_capture_pull capture_pull vss {0.15f*cscale}
Cw_capture_n capture_n vss {0.15f*cscale}
Cw_capture capture vss {0.15f*cscale}
Cw_rearm_pull rearm_pull vss {0.15f*cscale}
Cw_rearm_s1 rearm_s1 vss {0.15f*cscale}
Cw_rearm_s2 rearm_s2 vss {0.15f*cscale}
.ends
