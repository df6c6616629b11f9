.subckt fcnt_stage clk q clr vdd vss fins=1
* q toggles on clk rising
Nmp1 x clk top vdd pmos_rvt l=20n nfin={fins} nf=1 asej={(fins)*1.625e-16} adej={(fins)*1.625e-16} psej={(fins)*5.65e-08} pdej={(fins)*5.65e-08}
Nmp2 top q vdd vdd pmos_rvt l=20n nfin={fins} nf=1 asej={(fins)*1.625e-16} adej={(fins)*1.625e-16} psej={(fins)*5.65e-08} pdej={(fins)*5.65e-08}
Nmn1 x q vss vss nmos_rvt l=20n nfin={fins} nf=1 asej={(fins)*1.625e-16} adej={(fins)*1.625e-16} psej={(fins)*5.65e-08} pdej={(fins)*5.65e-08}
Cw_top top vss {cwire*cscale}
Cw_x x vss {cwire*cscale}

Nmp3 y clk vdd vdd pmos_rvt l=20n nfin={fins} nf=1 asej={(fins)*1.625e-16} adej={(fins)*1.625e-16} psej={(fins)*5.65e-08} pdej={(fins)*5.65e-08}
Nmn2 y x low vss nmos_rvt l=20n nfin={fins} nf=1 asej={(fins)*1.625e-16} adej={(fins)*1.625e-16} psej={(fins)*5.65e-08} pdej={(fins)*5.65e-08}
Nmn3 low clk vss vss nmos_rvt l=20n nfin={fins} nf=1 asej={(fins)*1.625e-16} adej={(fins)*1.625e-16} psej={(fins)*5.65e-08} pdej={(fins)*5.65e-08}
Cw_y y vss {cwire*cscale}
Cw_low low vss {cwire*cscale}

* clear comes only while the gated clock is idle, so y is then high and the pull-up off
Nmp4 q y vdd vdd pmos_rvt l=20n nfin={fins} nf=1 asej={(fins)*1.625e-16} adej={(fins)*1.625e-16} psej={(fins)*5.65e-08} pdej={(fins)*5.65e-08}
Nmn4 q y out vss nmos_rvt l=20n nfin={fins} nf=1 asej={(fins)*1.625e-16} adej={(fins)*1.625e-16} psej={(fins)*5.65e-08} pdej={(fins)*5.65e-08}
Nmn5 out clk vss vss nmos_rvt l=20n nfin={fins} nf=1 asej={(fins)*1.625e-16} adej={(fins)*1.625e-16} psej={(fins)*5.65e-08} pdej={(fins)*5.65e-08}
Cw_out out vss {cwire*cscale}

* q keeper
* q floats high while clk is low and lost 0.16 V in 4.5 ns to the off stack and clear devices, so a pmos
* holds it high then. It is cut off while clk is high, because an unclocked keeper held the falling q of a
* 1-fin stage near 0.23 V. A low q needs no keeper, as its leakage pulls it further low.
Nmp5 q_keep q vdd vdd pmos_rvt l=20n nfin=1 nf=1 asej=1.625e-16 adej=1.625e-16 psej=5.65e-08 pdej=5.65e-08
Nmn7 q_keep q vss vss nmos_rvt l=20n nfin=1 nf=1 asej=1.625e-16 adej=1.625e-16 psej=5.65e-08 pdej=5.65e-08
Nmp6 q q_keep keep vdd pmos_rvt l=20n nfin=1 nf=1 asej=1.625e-16 adej=1.625e-16 psej=5.65e-08 pdej=5.65e-08
Nmp7 keep clk vdd vdd pmos_rvt l=20n nfin=1 nf=1 asej=1.625e-16 adej=1.625e-16 psej=5.65e-08 pdej=5.65e-08
Cw_q_keep q_keep vss {cwire*cscale}
Cw_keep keep vss {cwire*cscale}

* clear, q pulled low
Nmn6 q clr vss vss nmos_rvt l=20n nfin=2 nf=1 asej=3.25e-16 adej=3.25e-16 psej=1.13e-07 pdej=1.13e-07
.ends fcnt_stage

.subckt fcnt ck en clr q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 vdd vss

* enable taken on ck falling
Nmp1 ck_b ck vdd vdd pmos_lvt l=20n nfin=2 nf=1 asej=3.25e-16 adej=3.25e-16 psej=1.13e-07 pdej=1.13e-07
Nmn1 ck_b ck vss vss nmos_lvt l=20n nfin=2 nf=1 asej=3.25e-16 adej=3.25e-16 psej=1.13e-07 pdej=1.13e-07
Cw_ck_b ck_b vss {cwire*cscale}

* en_b must settle inside half a ck period, so the flop is lvt and its output stage drives the gate's
* 6 fins. The clocked nmos sits next to en_b so that en_b does not droop onto sync_out while ck is high.
Nmp2 sync_x ck_b sync_top vdd pmos_lvt l=20n nfin=1 nf=1 asej=1.625e-16 adej=1.625e-16 psej=5.65e-08 pdej=5.65e-08
Nmp3 sync_top en vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej=1.625e-16 adej=1.625e-16 psej=5.65e-08 pdej=5.65e-08
Nmn2 sync_x en vss vss nmos_lvt l=20n nfin=1 nf=1 asej=1.625e-16 adej=1.625e-16 psej=5.65e-08 pdej=5.65e-08
Cw_sync_top sync_top vss {cwire*cscale}
Cw_sync_x sync_x vss {cwire*cscale}
Nmp4 sync_y ck_b vdd vdd pmos_lvt l=20n nfin=2 nf=1 asej=3.25e-16 adej=3.25e-16 psej=1.13e-07 pdej=1.13e-07
Nmn3 sync_y sync_x sync_low vss nmos_lvt l=20n nfin=2 nf=1 asej=3.25e-16 adej=3.25e-16 psej=1.13e-07 pdej=1.13e-07
Nmn4 sync_low ck_b vss vss nmos_lvt l=20n nfin=2 nf=1 asej=3.25e-16 adej=3.25e-16 psej=1.13e-07 pdej=1.13e-07
Cw_sync_y sync_y vss {cwire*cscale}
Cw_sync_low sync_low vss {cwire*cscale}
Nmp5 en_b sync_y vdd vdd pmos_lvt l=20n nfin=3 nf=1 asej=4.875e-16 adej=4.875e-16 psej=1.695e-07 pdej=1.695e-07
Nmn5 en_b ck_b sync_out vss nmos_lvt l=20n nfin=3 nf=1 asej=4.875e-16 adej=4.875e-16 psej=1.695e-07 pdej=1.695e-07
Nmn6 sync_out sync_y vss vss nmos_lvt l=20n nfin=3 nf=1 asej=4.875e-16 adej=4.875e-16 psej=1.695e-07 pdej=1.695e-07
Cw_sync_out sync_out vss {cwire*cscale}
Cw_en_b en_b vss {cwire*cscale}

* clock gate
* en_b moves only while ck is low, so the gated clock carries whole pulses
Nmp6 gate_mid ck_b vdd vdd pmos_rvt l=20n nfin=4 nf=1 asej=6.5e-16 adej=6.5e-16 psej=2.26e-07 pdej=2.26e-07
Nmp7 count_ck en_b gate_mid vdd pmos_rvt l=20n nfin=4 nf=1 asej=6.5e-16 adej=6.5e-16 psej=2.26e-07 pdej=2.26e-07
Nmn7 count_ck ck_b vss vss nmos_rvt l=20n nfin=2 nf=1 asej=3.25e-16 adej=3.25e-16 psej=1.13e-07 pdej=1.13e-07
Nmn8 count_ck en_b vss vss nmos_rvt l=20n nfin=2 nf=1 asej=3.25e-16 adej=3.25e-16 psej=1.13e-07 pdej=1.13e-07
Cw_gate_mid gate_mid vss {cwire*cscale}
Cw_count_ck count_ck vss {cwire*cscale}

* ripple chain
* each stage toggles when the one before rises, so the count runs down from zero and a window of M cycles
* reads (2048 - M) mod 2048. Holding clr high while idle keeps every count node driven.
xstage0 count_ck q0 clr vdd vss fcnt_stage fins=2
xstage1 q0 q1 clr vdd vss fcnt_stage fins=1
xstage2 q1 q2 clr vdd vss fcnt_stage fins=1
xstage3 q2 q3 clr vdd vss fcnt_stage fins=1
xstage4 q3 q4 clr vdd vss fcnt_stage fins=1
xstage5 q4 q5 clr vdd vss fcnt_stage fins=1
xstage6 q5 q6 clr vdd vss fcnt_stage fins=1
xstage7 q6 q7 clr vdd vss fcnt_stage fins=1
xstage8 q7 q8 clr vdd vss fcnt_stage fins=1
xstage9 q8 q9 clr vdd vss fcnt_stage fins=1
xstage10 q9 q10 clr vdd vss fcnt_stage fins=1

.ends fcnt
