* lap counter bit, tspc toggle
* reset pulls the precharged node low while the clock is high, so the bit clears to zero
.subckt tdc_count clock out_n reset vdd vss
Nmp1 pull1 out_n vdd vdd pmos_rvt l=20n nfin=1                ; minimum, toggle feedback
Nmp2 sample clock pull1 vdd pmos_rvt l=20n nfin=1             ; minimum
Nmn1 sample out_n vss vss nmos_rvt l=20n nfin=1               ; minimum
Nmp3 hold clock vdd vdd pmos_rvt l=20n nfin=1                 ; minimum precharge
Nmn2 hold sample stack2 vss nmos_rvt l=20n nfin=1             ; minimum
Nmn3 stack2 clock vss vss nmos_rvt l=20n nfin=1               ; minimum
Nmp4 out_n hold vdd vdd pmos_rvt l=20n nfin=1                 ; minimum, drives the next bit clock
Nmn4 out_n clock stack3 vss nmos_rvt l=20n nfin=1             ; minimum
Nmn5 stack3 hold vss vss nmos_rvt l=20n nfin=1                ; minimum
Nmn6 hold reset vss vss nmos_rvt l=20n nfin=2                 ; 2 fins, outpulls a late precharge
Cw_pull1 pull1 vss {0.15f*cscale}
Cw_sample sample vss {0.15f*cscale}
Cw_hold hold vss {0.15f*cscale}
Cw_stack2 stack2 vss {0.15f*cscale}
Cw_stack3 stack3 vss {0.15f*cscale}
.ends

* output capture, clocked inverter
* the pin holds the value between captures, so out is the complement of d
* a bit that moves inside the window keeps whatever level it reached, so laps are valid only with done high
.subckt tdc_capture d out capture capture_n vdd vss
Nmp1 upper d vdd vdd pmos_rvt l=20n nfin=1                    ; minimum, 1 fF load
Nmp2 out capture_n upper vdd pmos_rvt l=20n nfin=1            ; minimum
Nmn1 out capture lower vss nmos_rvt l=20n nfin=1              ; minimum
Nmn2 lower d vss vss nmos_rvt l=20n nfin=1                    ; minimum
Cw_upper upper vss {0.15f*cscale}
Cw_lower lower vss {0.15f*cscale}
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

* start latches
* the evaluate side matches between a and b; only the precharge side differs
Nmp_prea hold_a edge_a vdd vdd pmos_rvt l=20n nfin=1          ; minimum precharge
Nmn_rsta hold_a reset vss vss nmos_rvt l=20n nfin=2           ; 2 fins, wins over the precharge
Nmp_seta set_a_n hold_a vdd vdd pmos_rvt l=20n nfin=1         ; minimum
Nmn_clka set_a_n edge_a stack_a vss nmos_rvt l=20n nfin=2     ; 2 fins, start delay and its match
Nmn_holda stack_a hold_a vss vss nmos_rvt l=20n nfin=2        ; 2 fins, as above
Nmp_calb enable_b cal vdd vdd pmos_rvt l=20n nfin=1           ; minimum, b free in normal mode
Nmp_armb enable_b set_a_n vdd vdd pmos_rvt l=20n nfin=1       ; minimum, b waits for a in calibration
Nmp_preb hold_b edge_b enable_b vdd pmos_rvt l=20n nfin=1     ; minimum precharge
Nmn_rstb hold_b reset vss vss nmos_rvt l=20n nfin=2           ; 2 fins, wins over the precharge
Nmp_setb set_b_n hold_b vdd vdd pmos_rvt l=20n nfin=1         ; minimum
Nmn_clkb set_b_n edge_b stack_b vss nmos_rvt l=20n nfin=2     ; 2 fins, matches a
Nmn_holdb stack_b hold_b vss vss nmos_rvt l=20n nfin=2        ; 2 fins, matches a

* arbiter
Nmp_arba1 arbiter_a set_a_n vdd vdd pmos_rvt l=20n nfin=1     ; minimum
Nmp_arba2 first_a first_b arbiter_a vdd pmos_rvt l=20n nfin=1 ; minimum
Nmn_arba1 first_a set_a_n vss vss nmos_rvt l=20n nfin=1       ; minimum
Nmn_arba2 first_a first_b vss vss nmos_rvt l=20n nfin=1       ; minimum
Nmp_arbb1 arbiter_b set_b_n vdd vdd pmos_rvt l=20n nfin=1     ; minimum
Nmp_arbb2 first_b first_a arbiter_b vdd pmos_rvt l=20n nfin=1 ; minimum
Nmn_arbb1 first_b set_b_n vss vss nmos_rvt l=20n nfin=1       ; minimum
Nmn_arbb2 first_b first_a vss vss nmos_rvt l=20n nfin=1       ; minimum

* ring release, first latch starts the slow ring and the second the fast ring
Nmp_ens1 slow_en set_a_n vdd vdd pmos_rvt l=20n nfin=4        ; 4 fins, one or both inputs start the ring alike
Nmp_ens2 slow_en set_b_n vdd vdd pmos_rvt l=20n nfin=4        ; 4 fins, as above
Nmn_ens1 slow_en set_a_n stack_slow vss nmos_rvt l=20n nfin=1 ; minimum
Nmn_ens2 stack_slow set_b_n vss vss nmos_rvt l=20n nfin=1     ; minimum
Nmp_enf1 stack_fast set_a_n vdd vdd pmos_rvt l=20n nfin=4     ; 4 fins, series pull-up, same reason
Nmp_enf2 fast_en set_b_n stack_fast vdd pmos_rvt l=20n nfin=4 ; 4 fins, as above
Nmn_enf1 fast_en set_a_n vss vss nmos_rvt l=20n nfin=1        ; minimum
Nmn_enf2 fast_en set_b_n vss vss nmos_rvt l=20n nfin=1        ; minimum

* the fast ring's series pull-up releases it later than the slow ring's parallel one, so the slow release
* carries a matching load and an error near zero reads one lap
Cslow_delay slow_en vss {1.5f*cscale}

* slow ring
Nmp_s0a slow0 slow_en vdd vdd pmos_rvt l=20n nfin=2           ; 2 fins, ring stage
Nmp_s0b slow0 slow2 vdd vdd pmos_rvt l=20n nfin=2             ; 2 fins, ring stage
Nmn_s0a slow0 slow2 stack_s0 vss nmos_rvt l=20n nfin=2        ; 2 fins, ring stage
Nmn_s0b stack_s0 slow_en vss vss nmos_rvt l=20n nfin=2        ; 2 fins, ring stage
Nmp_s1 slow1 slow0 vdd vdd pmos_rvt l=20n nfin=2              ; 2 fins, ring stage
Nmn_s1 slow1 slow0 vss vss nmos_rvt l=20n nfin=2              ; 2 fins, ring stage
Nmp_s2 slow2 slow1 vdd vdd pmos_rvt l=20n nfin=2              ; 2 fins, ring stage
Nmn_s2 slow2 slow1 vss vss nmos_rvt l=20n nfin=2              ; 2 fins, ring stage
Cs0 slow0 vss {1.2f*cscale}
Cs1 slow1 vss {1.10f*cscale}
Cs2 slow2 vss {1.2f*cscale}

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
Nmp_f0a fast0 fast_en vdd vdd pmos_rvt l=20n nfin=2           ; 2 fins, ring stage
Nmp_f0b fast0 fast2 vdd vdd pmos_rvt l=20n nfin=2             ; 2 fins, ring stage
Nmn_f0a fast0 fast2 stack_f0 vss nmos_rvt l=20n nfin=2        ; 2 fins, ring stage
Nmn_f0b stack_f0 fast_en vss vss nmos_rvt l=20n nfin=2        ; 2 fins, ring stage
Nmp_f1 fast1 fast0 vdd vdd pmos_rvt l=20n nfin=2              ; 2 fins, ring stage
Nmn_f1 fast1 fast0 vss vss nmos_rvt l=20n nfin=2              ; 2 fins, ring stage
Nmp_f2 fast2 fast1 vdd vdd pmos_rvt l=20n nfin=2              ; 2 fins, ring stage
Nmn_f2 fast2 fast1 vss vss nmos_rvt l=20n nfin=2              ; 2 fins, ring stage
Cf0 fast0 vss {1.2f*cscale}
Cf1 fast1 vss {1.2f*cscale}
Cf2 fast2 vss {1.1f*cscale}

* slow lap parity, clocked late so it never moves during a decision
Nmp_pa1 parity_pull parity vdd vdd pmos_rvt l=20n nfin=1      ; minimum
Nmp_pa2 parity_sample slow0 parity_pull vdd pmos_rvt l=20n nfin=1 ; minimum
Nmn_pa1 parity_sample parity vss vss nmos_rvt l=20n nfin=1    ; minimum
Nmp_pa3 parity_hold slow0 vdd vdd pmos_rvt l=20n nfin=1       ; minimum precharge
Nmn_pa2 parity_hold parity_sample parity_s2 vss nmos_rvt l=20n nfin=1 ; minimum
Nmn_pa3 parity_s2 slow0 vss vss nmos_rvt l=20n nfin=1         ; minimum
Nmp_pa4 parity parity_hold vdd vdd pmos_rvt l=20n nfin=1      ; minimum
Nmn_pa4 parity slow0 parity_s3 vss nmos_rvt l=20n nfin=1      ; minimum
Nmn_pa5 parity_s3 parity_hold vss vss nmos_rvt l=20n nfin=1   ; minimum
Nmn_pa6 parity_hold reset vss vss nmos_rvt l=20n nfin=2       ; 2 fins, as the counter
Nmp_pn parity_n parity vdd vdd pmos_rvt l=20n nfin=1          ; minimum
Nmn_pn parity_n parity vss vss nmos_rvt l=20n nfin=1          ; minimum
Nmp_l0 lap0 lap_n0 vdd vdd pmos_rvt l=20n nfin=1              ; minimum
Nmn_l0 lap0 lap_n0 vss vss nmos_rvt l=20n nfin=1              ; minimum

* sense-amplifier flip-flop, fast ring samples the slow ring
Nmn_tail sense_tail fast1 vss vss nmos_rvt l=20n nfin=2       ; 2 fins, fast decision
Nmn_inp sense_p slow1 sense_tail vss nmos_rvt l=20n nfin=2    ; 2 fins, input pair
Nmn_inm sense_m slow2 sense_tail vss nmos_rvt l=20n nfin=2    ; 2 fins, input pair
Nmn_ccp after_n before_n sense_p vss nmos_rvt l=20n nfin=2    ; 2 fins, fast regeneration
Nmn_ccm before_n after_n sense_m vss nmos_rvt l=20n nfin=2    ; 2 fins, fast regeneration
Nmp_ccp after_n before_n vdd vdd pmos_rvt l=20n nfin=2        ; 2 fins, fast regeneration
Nmp_ccm before_n after_n vdd vdd pmos_rvt l=20n nfin=2        ; 2 fins, fast regeneration
Nmn_short sense_p vdd sense_m vss nmos_rvt l=20n nfin=1       ; minimum, finishes a decision after the slow node moves
Nmp_prp after_n fast1 vdd vdd pmos_rvt l=20n nfin=1           ; minimum
Nmp_prm before_n fast1 vdd vdd pmos_rvt l=20n nfin=1          ; minimum

* lap parity match, settled well before a decision
* the slow parity moves about 60 ps after a slow edge and the count parity shortly after mid-lap
Nmp_mm1 match_pull1 parity_n vdd vdd pmos_rvt l=20n nfin=1    ; minimum
Nmp_mm2 match_pull1 lap0 vdd vdd pmos_rvt l=20n nfin=1        ; minimum
Nmp_mm3 mismatch parity match_pull1 vdd pmos_rvt l=20n nfin=1 ; minimum
Nmp_mm4 mismatch lap_n0 match_pull1 vdd pmos_rvt l=20n nfin=1 ; minimum
Nmn_mm1 mismatch parity_n match_s1 vss nmos_rvt l=20n nfin=1  ; minimum
Nmn_mm2 match_s1 lap0 vss vss nmos_rvt l=20n nfin=1           ; minimum
Nmn_mm3 mismatch parity match_s2 vss nmos_rvt l=20n nfin=1    ; minimum
Nmn_mm4 match_s2 lap_n0 vss vss nmos_rvt l=20n nfin=1         ; minimum

* seen latch, set by the first decision that finds the fast edge after the slow edge
Nmp_sn1 seen after_n vdd vdd pmos_rvt l=20n nfin=2            ; 2 fins, a set must finish within a short decision
Nmp_sn2 seen seen_n vdd vdd pmos_rvt l=20n nfin=1             ; minimum
Nmn_sn1 seen after_n stack_seen vss nmos_rvt l=20n nfin=1     ; minimum
Nmn_sn2 stack_seen seen_n vss vss nmos_rvt l=20n nfin=1       ; minimum
Nmp_snn1 seen_n seen vdd vdd pmos_rvt l=20n nfin=1            ; minimum
Nmp_snn2 seen_n reset_n vdd vdd pmos_rvt l=20n nfin=1         ; minimum
Nmn_snn1 seen_n seen stack_seen_n vss nmos_rvt l=20n nfin=2   ; 2 fins, holds a set made late in a decision
Nmn_snn2 stack_seen_n reset_n vss vss nmos_rvt l=20n nfin=2   ; 2 fins, as above

* stop, set by a decision that finds the fast edge ahead of the slow edge on a parity match, once armed
* on a mismatch the fast ring has passed a slow edge of an earlier lap
Nmp_sth stop_hold reset_n vdd vdd pmos_rvt l=20n nfin=1       ; minimum
Nmn_sth stop_hold seen vss vss nmos_rvt l=20n nfin=1          ; minimum
Nmp_st1 stop_pull1 stop_hold vdd vdd pmos_rvt l=20n nfin=2    ; 2 fins, stop must beat the count edge
Nmp_st2 stop_pull2 mismatch stop_pull1 vdd pmos_rvt l=20n nfin=2 ; 2 fins, as above
Nmp_st3 stop before_n stop_pull2 vdd pmos_rvt l=20n nfin=2    ; 2 fins, as above
Nmn_st stop stop_hold vss vss nmos_rvt l=20n nfin=1           ; minimum

* count clock, rises at mid-lap until stop
Nmp_cc1 count_pull fast1 vdd vdd pmos_rvt l=20n nfin=2        ; 2 fins, series pull-up
Nmp_cc2 count_clock stop count_pull vdd pmos_rvt l=20n nfin=2 ; 2 fins, series pull-up
Nmn_cc1 count_clock fast1 vss vss nmos_rvt l=20n nfin=1       ; minimum
Nmn_cc2 count_clock stop vss vss nmos_rvt l=20n nfin=1        ; minimum
Ccount count_clock vss {1f*cscale}

* lap counter
Xbit0 count_clock lap_n0 reset vdd vss tdc_count
Xbit1 lap_n0 lap_n1 reset vdd vss tdc_count
Xbit2 lap_n1 lap_n2 reset vdd vss tdc_count
Xbit3 lap_n2 lap_n3 reset vdd vss tdc_count
Xbit4 lap_n3 lap_n4 reset vdd vss tdc_count
Xbit5 lap_n4 lap_n5 reset vdd vss tdc_count
Xbit6 lap_n5 lap_n6 reset vdd vss tdc_count

* sticky overflow on the carry out of bit 6
Nmp_ovh overflow_hold lap_n6 vdd vdd pmos_rvt l=20n nfin=1    ; minimum precharge
Nmn_ovr overflow_hold reset vss vss nmos_rvt l=20n nfin=2     ; 2 fins, as the counter
Nmp_ov overflow_n overflow_hold vdd vdd pmos_rvt l=20n nfin=1 ; minimum
Nmn_ov1 overflow_n lap_n6 stack_ov vss nmos_rvt l=20n nfin=1  ; minimum
Nmn_ov2 stack_ov overflow_hold vss vss nmos_rvt l=20n nfin=1  ; minimum
Nmp_dn1 done_n stop vdd vdd pmos_rvt l=20n nfin=1             ; minimum
Nmp_dn2 done_n overflow_n vdd vdd pmos_rvt l=20n nfin=1       ; minimum
Nmn_dn1 done_n stop stack_dn vss nmos_rvt l=20n nfin=1        ; minimum
Nmn_dn2 stack_dn overflow_n vss vss nmos_rvt l=20n nfin=1     ; minimum

* capture window and re-arm from the falling edge of a
* capture is open for about 75 ps after the edge and the re-arm pulse follows, ending about 240 ps after it
Nmp_r1 ref_late_n a vdd vdd pmos_rvt l=20n nfin=1             ; minimum, delay
Nmn_r1 ref_late_n a vss vss nmos_rvt l=20n nfin=1             ; minimum, delay
Nmp_r2 ref_later ref_late_n vdd vdd pmos_rvt l=20n nfin=1     ; minimum, delay
Nmn_r2 ref_later ref_late_n vss vss nmos_rvt l=20n nfin=1     ; minimum, delay
Cr1 ref_late_n vss {3.5f*cscale}
Cr2 ref_later vss {8.0f*cscale}
Nmp_cw1 capture_pull a vdd vdd pmos_rvt l=20n nfin=3          ; 3 fins, series pull-up, nine captures
Nmp_cw2 capture ref_late_n capture_pull vdd pmos_rvt l=20n nfin=3 ; 3 fins, as above
Nmn_cw1 capture a vss vss nmos_rvt l=20n nfin=1               ; minimum
Nmn_cw2 capture ref_late_n vss vss nmos_rvt l=20n nfin=1      ; minimum
Nmp_cwn capture_n capture vdd vdd pmos_rvt l=20n nfin=2       ; 2 fins, nine captures
Nmn_cwn capture_n capture vss vss nmos_rvt l=20n nfin=2       ; 2 fins, nine captures
Nmp_rs1 rearm_pull clr vdd vdd pmos_rvt l=20n nfin=2          ; 2 fins, series pull-up
Nmp_rs2 reset_n ref_late_n rearm_pull vdd pmos_rvt l=20n nfin=2 ; 2 fins, as above
Nmp_rs3 reset_n ref_later rearm_pull vdd pmos_rvt l=20n nfin=2 ; 2 fins, as above
Nmp_rs4 reset_n cal_n rearm_pull vdd pmos_rvt l=20n nfin=2    ; 2 fins, as above
Nmn_rs1 reset_n clr vss vss nmos_rvt l=20n nfin=1             ; minimum
Nmn_rs2 reset_n ref_late_n rearm_s1 vss nmos_rvt l=20n nfin=2 ; 2 fins, three in series
Nmn_rs3 rearm_s1 ref_later rearm_s2 vss nmos_rvt l=20n nfin=2 ; 2 fins, as above
Nmn_rs4 rearm_s2 cal_n vss vss nmos_rvt l=20n nfin=2          ; 2 fins, as above
Nmp_rst reset reset_n vdd vdd pmos_rvt l=20n nfin=3           ; 3 fins, eleven reset gates
Nmn_rst reset reset_n vss vss nmos_rvt l=20n nfin=3           ; 3 fins, as above

* held outputs
Xcap0 lap_n0 l0 capture capture_n vdd vss tdc_capture
Xcap1 lap_n1 l1 capture capture_n vdd vss tdc_capture
Xcap2 lap_n2 l2 capture capture_n vdd vss tdc_capture
Xcap3 lap_n3 l3 capture capture_n vdd vss tdc_capture
Xcap4 lap_n4 l4 capture capture_n vdd vss tdc_capture
Xcap5 lap_n5 l5 capture capture_n vdd vss tdc_capture
Xcap6 lap_n6 l6 capture capture_n vdd vss tdc_capture
Xcaps first_b sign capture capture_n vdd vss tdc_capture
Xcapd done_n done capture capture_n vdd vss tdc_capture

* wire load
Cw_cal_n cal_n vss {0.15f*cscale}
Cw_edge_a edge_a vss {0.15f*cscale}
Cw_edge_b edge_b vss {0.15f*cscale}
Cw_hold_a hold_a vss {0.15f*cscale}
Cw_hold_b hold_b vss {0.15f*cscale}
Cw_set_a_n set_a_n vss {0.15f*cscale}
Cw_set_b_n set_b_n vss {0.15f*cscale}
Cw_stack_a stack_a vss {0.15f*cscale}
Cw_stack_b stack_b vss {0.15f*cscale}
Cw_enable_b enable_b vss {0.15f*cscale}
Cw_arbiter_a arbiter_a vss {0.15f*cscale}
Cw_arbiter_b arbiter_b vss {0.15f*cscale}
Cw_first_a first_a vss {0.15f*cscale}
Cw_first_b first_b vss {0.15f*cscale}
Cw_slow_en slow_en vss {0.15f*cscale}
Cw_fast_en fast_en vss {0.15f*cscale}
Cw_stack_slow stack_slow vss {0.15f*cscale}
Cw_stack_fast stack_fast vss {0.15f*cscale}
Cw_slow0 slow0 vss {0.15f*cscale}
Cw_slow1 slow1 vss {0.15f*cscale}
Cw_slow2 slow2 vss {0.15f*cscale}
Cw_stack_s0 stack_s0 vss {0.15f*cscale}
Cw_fast0 fast0 vss {0.15f*cscale}
Cw_fast1 fast1 vss {0.15f*cscale}
Cw_fast2 fast2 vss {0.15f*cscale}
Cw_stack_f0 stack_f0 vss {0.15f*cscale}
Cw_trim_n0 trim_n0 vss {0.15f*cscale}
Cw_trim_n1 trim_n1 vss {0.15f*cscale}
Cw_trim_n2 trim_n2 vss {0.15f*cscale}
Cw_parity parity vss {0.15f*cscale}
Cw_parity_pull parity_pull vss {0.15f*cscale}
Cw_parity_sample parity_sample vss {0.15f*cscale}
Cw_parity_hold parity_hold vss {0.15f*cscale}
Cw_parity_s2 parity_s2 vss {0.15f*cscale}
Cw_parity_s3 parity_s3 vss {0.15f*cscale}
Cw_sense_tail sense_tail vss {0.15f*cscale}
Cw_sense_p sense_p vss {0.15f*cscale}
Cw_sense_m sense_m vss {0.15f*cscale}
Cw_lap0 lap0 vss {0.15f*cscale}
Cw_parity_n parity_n vss {0.15f*cscale}
Cw_after_n after_n vss {0.15f*cscale}
Cw_before_n before_n vss {0.15f*cscale}
Cw_match_pull1 match_pull1 vss {0.15f*cscale}
Cw_mismatch mismatch vss {0.15f*cscale}
Cw_match_s1 match_s1 vss {0.15f*cscale}
Cw_match_s2 match_s2 vss {0.15f*cscale}
Cw_seen seen vss {0.15f*cscale}
Cw_seen_n seen_n vss {0.15f*cscale}
Cw_stack_seen stack_seen vss {0.15f*cscale}
Cw_stop_hold stop_hold vss {0.15f*cscale}
Cw_stop stop vss {0.15f*cscale}
Cw_stop_pull1 stop_pull1 vss {0.15f*cscale}
Cw_stop_pull2 stop_pull2 vss {0.15f*cscale}
Cw_stack_seen_n stack_seen_n vss {0.15f*cscale}
Cw_count_pull count_pull vss {0.15f*cscale}
Cw_count_clock count_clock vss {0.15f*cscale}
Cw_lap_n0 lap_n0 vss {0.15f*cscale}
Cw_lap_n1 lap_n1 vss {0.15f*cscale}
Cw_lap_n2 lap_n2 vss {0.15f*cscale}
Cw_lap_n3 lap_n3 vss {0.15f*cscale}
Cw_lap_n4 lap_n4 vss {0.15f*cscale}
Cw_lap_n5 lap_n5 vss {0.15f*cscale}
Cw_lap_n6 lap_n6 vss {0.15f*cscale}
Cw_overflow_hold overflow_hold vss {0.15f*cscale}
Cw_overflow_n overflow_n vss {0.15f*cscale}
Cw_stack_ov stack_ov vss {0.15f*cscale}
Cw_done_n done_n vss {0.15f*cscale}
Cw_stack_dn stack_dn vss {0.15f*cscale}
Cw_ref_late_n ref_late_n vss {0.15f*cscale}
Cw_ref_later ref_later vss {0.15f*cscale}
Cw_capture_pull capture_pull vss {0.15f*cscale}
Cw_capture capture vss {0.15f*cscale}
Cw_capture_n capture_n vss {0.15f*cscale}
Cw_rearm_pull rearm_pull vss {0.15f*cscale}
Cw_rearm_s1 rearm_s1 vss {0.15f*cscale}
Cw_rearm_s2 rearm_s2 vss {0.15f*cscale}
Cw_reset_n reset_n vss {0.15f*cscale}
Cw_reset reset vss {0.15f*cscale}
.ends
