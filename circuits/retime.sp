.subckt retime_flop clk d q_b vdd vss
* q_b = not d taken on clk rising
Nmp1 top clk vdd vdd pmos_rvt l=20n nfin=2 ; 2 fins, settles within half a 9 GHz period
Nmp2 x d top vdd pmos_rvt l=20n nfin=2 ; 2 fins, settles within half a 9 GHz period
Nmn1 x d vss vss nmos_rvt l=20n nfin=2 ; 2 fins, settles within half a 9 GHz period
Cw_x x vss {0.15f*cscale}

Nmp3 y clk vdd vdd pmos_rvt l=20n nfin=2 ; 2 fins, precharge within the low phase
Nmn2 y x low vss nmos_rvt l=20n nfin=2 ; 2 fins, evaluates ahead of the output stage
Nmn3 low clk vss vss nmos_rvt l=20n nfin=2 ; 2 fins, evaluates ahead of the output stage
Cw_y y vss {0.15f*cscale}

Nmp4 q_b y vdd vdd pmos_rvt l=20n nfin=2 ; 2 fins, one output inverter
Nmn4 q_b y out vss nmos_lvt l=20n nfin=3 ; lvt, 3 fins, the clocked stack sets the q rising edge
Nmn5 out clk vss vss nmos_lvt l=20n nfin=3 ; lvt, 3 fins, the clocked stack sets the q rising edge
.ends retime_flop

.subckt retime ck d q1 q2 vdd vss

* first flop, aligns the divider edge to ck
xfirst ck d q1_b vdd vss retime_flop
Cw_q1_b q1_b vss {0.15f*cscale}
Nmp1 q1 q1_b vdd vdd pmos_rvt l=20n nfin=4 ; 4 fins, 2 fF of tdc inputs and the second flop
Nmn1 q1 q1_b vss vss nmos_rvt l=20n nfin=3 ; 3 fins, falling edge is not timed

* second flop, one ck period later
xsecond ck q1 q2_b vdd vss retime_flop
Cw_q2_b q2_b vss {0.15f*cscale}
Nmp2 q2 q2_b vdd vdd pmos_rvt l=20n nfin=4 ; 4 fins, same edge as q1
Nmn2 q2 q2_b vss vss nmos_rvt l=20n nfin=3 ; 3 fins, same as q1

* q2 carries a copy of the extra load on q1 (second flop input and tdc b input), so q2 - q1 is one ck period
Nmp3 vdd q2 vdd vdd pmos_rvt l=20n nfin=2 ; 2 fins, as the second flop input
Nmn3 vss q2 vss vss nmos_rvt l=20n nfin=2 ; 2 fins, as the second flop input
Cbalance q2 vss {1f*cscale}

.ends retime
