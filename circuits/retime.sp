.subckt retime_flop clk d q_b vdd vss
* q_b = not d taken on clk rising
Nmp1 x clk top vdd pmos_rvt l=20n nfin=2 nf=1 asej=3.25e-16 adej=3.25e-16 psej=1.13e-07 pdej=1.13e-07
Nmp2 top d vdd vdd pmos_rvt l=20n nfin=2 nf=1 asej=3.25e-16 adej=3.25e-16 psej=1.13e-07 pdej=1.13e-07
Nmn1 x d vss vss nmos_rvt l=20n nfin=2 nf=1 asej=3.25e-16 adej=3.25e-16 psej=1.13e-07 pdej=1.13e-07
Cw_top top vss {cwire*cscale}
Cw_x x vss {cwire*cscale}

Nmp3 y clk vdd vdd pmos_rvt l=20n nfin=2 nf=1 asej=3.25e-16 adej=3.25e-16 psej=1.13e-07 pdej=1.13e-07
Nmn2 y x low vss nmos_rvt l=20n nfin=2 nf=1 asej=3.25e-16 adej=3.25e-16 psej=1.13e-07 pdej=1.13e-07
Nmn3 low clk vss vss nmos_rvt l=20n nfin=2 nf=1 asej=3.25e-16 adej=3.25e-16 psej=1.13e-07 pdej=1.13e-07
Cw_y y vss {cwire*cscale}
Cw_low low vss {cwire*cscale}

* the clocked stack sets the q rising edge
Nmp4 q_b y vdd vdd pmos_rvt l=20n nfin=2 nf=1 asej=3.25e-16 adej=3.25e-16 psej=1.13e-07 pdej=1.13e-07
Nmn4 q_b y out vss nmos_lvt l=20n nfin=3 nf=1 asej=4.875e-16 adej=4.875e-16 psej=1.695e-07 pdej=1.695e-07
Nmn5 out clk vss vss nmos_lvt l=20n nfin=3 nf=1 asej=4.875e-16 adej=4.875e-16 psej=1.695e-07 pdej=1.695e-07
Cw_out out vss {cwire*cscale}
.ends retime_flop

.subckt retime ck d q1 q2 vdd vss

* first flop, aligns the divider edge to ck
xfirst ck d q1_b vdd vss retime_flop
Cw_q1_b q1_b vss {cwire*cscale}
Nmp1 q1 q1_b vdd vdd pmos_rvt l=20n nfin=4 nf=1 asej=6.5e-16 adej=6.5e-16 psej=2.26e-07 pdej=2.26e-07
Nmn1 q1 q1_b vss vss nmos_rvt l=20n nfin=3 nf=1 asej=4.875e-16 adej=4.875e-16 psej=1.695e-07 pdej=1.695e-07

* q1_b floats while ck is low and loses charge to the flop's stack node, which put 0.16 V bumps on q1
* at every ck fall, so a weak pmos holds it high while q1 is low
Nmp4 q1_b q1 vdd vdd pmos_rvt l=20n nfin=1 nf=1 asej=1.625e-16 adej=1.625e-16 psej=5.65e-08 pdej=5.65e-08

* second flop, one ck period later
xsecond ck q1 q2_b vdd vss retime_flop
Cw_q2_b q2_b vss {cwire*cscale}
Nmp2 q2 q2_b vdd vdd pmos_rvt l=20n nfin=4 nf=1 asej=6.5e-16 adej=6.5e-16 psej=2.26e-07 pdej=2.26e-07
Nmn2 q2 q2_b vss vss nmos_rvt l=20n nfin=3 nf=1 asej=4.875e-16 adej=4.875e-16 psej=1.695e-07 pdej=1.695e-07
Nmp5 q2_b q2 vdd vdd pmos_rvt l=20n nfin=1 nf=1 asej=1.625e-16 adej=1.625e-16 psej=5.65e-08 pdej=5.65e-08

* q2 carries a copy of the extra load on q1 (second flop input and tdc b input), so q2 - q1 is one ck period
Nmp3 vdd q2 vdd vdd pmos_rvt l=20n nfin=2 nf=1 asej=3.25e-16 adej=3.25e-16 psej=1.13e-07 pdej=1.13e-07
Nmn3 vss q2 vss vss nmos_rvt l=20n nfin=2 nf=1 asej=3.25e-16 adej=3.25e-16 psej=1.13e-07 pdej=1.13e-07
Cbalance q2 vss {1f*cscale}

.ends retime
