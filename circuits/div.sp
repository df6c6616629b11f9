.subckt div_flop_oai clk a b c q vdd vss fins=1
* q = not(a and (b or c)) taken on clk rising
Nmp1 top clk vdd vdd pmos_rvt l=20n nfin={fins} ; fins set per cell
Nmp2 x a top vdd pmos_rvt l=20n nfin={fins} ; fins set per cell
Nmp3 x b branch vdd pmos_rvt l=20n nfin={fins} ; fins set per cell
Nmp4 branch c top vdd pmos_rvt l=20n nfin={fins} ; fins set per cell
Nmn1 x a stack vss nmos_rvt l=20n nfin={fins} ; fins set per cell
Nmn2 stack b vss vss nmos_rvt l=20n nfin={fins} ; fins set per cell
Nmn3 stack c vss vss nmos_rvt l=20n nfin={fins} ; fins set per cell
Cw_x x vss {0.15f*cscale}

Nmp5 y clk vdd vdd pmos_rvt l=20n nfin={fins} ; fins set per cell
Nmn4 y x low vss nmos_rvt l=20n nfin={fins} ; fins set per cell
Nmn5 low clk vss vss nmos_rvt l=20n nfin={fins} ; fins set per cell
Cw_y y vss {0.15f*cscale}

Nmp6 q y vdd vdd pmos_rvt l=20n nfin={fins} ; fins set per cell
Nmn6 q y out vss nmos_rvt l=20n nfin={fins} ; fins set per cell
Nmn7 out clk vss vss nmos_rvt l=20n nfin={fins} ; fins set per cell
.ends div_flop_oai

.subckt div_flop_aoi clk a b c q vdd vss fins=1
* q = not(a or (b and c)) taken on clk rising
Nmp1 top clk vdd vdd pmos_rvt l=20n nfin={fins} ; fins set per cell
Nmp2 stack a top vdd pmos_rvt l=20n nfin={fins} ; fins set per cell
Nmp3 x b stack vdd pmos_rvt l=20n nfin={fins} ; fins set per cell
Nmp4 x c stack vdd pmos_rvt l=20n nfin={fins} ; fins set per cell
Nmn1 x a vss vss nmos_rvt l=20n nfin={fins} ; fins set per cell
Nmn2 x b branch vss nmos_rvt l=20n nfin={fins} ; fins set per cell
Nmn3 branch c vss vss nmos_rvt l=20n nfin={fins} ; fins set per cell
Cw_x x vss {0.15f*cscale}

Nmp5 y clk vdd vdd pmos_rvt l=20n nfin={fins} ; fins set per cell
Nmn4 y x low vss nmos_rvt l=20n nfin={fins} ; fins set per cell
Nmn5 low clk vss vss nmos_rvt l=20n nfin={fins} ; fins set per cell
Cw_y y vss {0.15f*cscale}

Nmp6 q y vdd vdd pmos_rvt l=20n nfin={fins} ; fins set per cell
Nmn6 q y out vss nmos_rvt l=20n nfin={fins} ; fins set per cell
Nmn7 out clk vss vss nmos_rvt l=20n nfin={fins} ; fins set per cell
.ends div_flop_aoi

.subckt div_flop_nand clk a b q vdd vss fins=1
* q = not(a and b) taken on clk rising
Nmp1 top clk vdd vdd pmos_rvt l=20n nfin={fins} ; fins set per cell
Nmp2 x a top vdd pmos_rvt l=20n nfin={fins} ; fins set per cell
Nmp3 x b top vdd pmos_rvt l=20n nfin={fins} ; fins set per cell
Nmn1 x a stack vss nmos_rvt l=20n nfin={fins} ; fins set per cell
Nmn2 stack b vss vss nmos_rvt l=20n nfin={fins} ; fins set per cell
Cw_x x vss {0.15f*cscale}

Nmp5 y clk vdd vdd pmos_rvt l=20n nfin={fins} ; fins set per cell
Nmn4 y x low vss nmos_rvt l=20n nfin={fins} ; fins set per cell
Nmn5 low clk vss vss nmos_rvt l=20n nfin={fins} ; fins set per cell
Cw_y y vss {0.15f*cscale}

Nmp6 q y vdd vdd pmos_rvt l=20n nfin={fins} ; fins set per cell
Nmn6 q y out vss nmos_rvt l=20n nfin={fins} ; fins set per cell
Nmn7 out clk vss vss nmos_rvt l=20n nfin={fins} ; fins set per cell
.ends div_flop_nand

.subckt div_flop_nor clk a b q vdd vss fins=1
* q = not(a or b) taken on clk rising
Nmp1 top clk vdd vdd pmos_rvt l=20n nfin={fins} ; fins set per cell
Nmp2 stack a top vdd pmos_rvt l=20n nfin={fins} ; fins set per cell
Nmp3 x b stack vdd pmos_rvt l=20n nfin={fins} ; fins set per cell
Nmn1 x a vss vss nmos_rvt l=20n nfin={fins} ; fins set per cell
Nmn2 x b vss vss nmos_rvt l=20n nfin={fins} ; fins set per cell
Cw_x x vss {0.15f*cscale}

Nmp5 y clk vdd vdd pmos_rvt l=20n nfin={fins} ; fins set per cell
Nmn4 y x low vss nmos_rvt l=20n nfin={fins} ; fins set per cell
Nmn5 low clk vss vss nmos_rvt l=20n nfin={fins} ; fins set per cell
Cw_y y vss {0.15f*cscale}

Nmp6 q y vdd vdd pmos_rvt l=20n nfin={fins} ; fins set per cell
Nmn6 q y out vss nmos_rvt l=20n nfin={fins} ; fins set per cell
Nmn7 out clk vss vss nmos_rvt l=20n nfin={fins} ; fins set per cell
.ends div_flop_nor

.subckt div_flop clk a q vdd vss
* q = not a taken on clk rising
Nmp1 top clk vdd vdd pmos_rvt l=20n nfin=1 ; 1 fin, slowest cell
Nmp2 x a top vdd pmos_rvt l=20n nfin=1 ; 1 fin, slowest cell
Nmn1 x a vss vss nmos_rvt l=20n nfin=1 ; 1 fin, slowest cell
Cw_x x vss {0.15f*cscale}

Nmp5 y clk vdd vdd pmos_rvt l=20n nfin=1 ; 1 fin, slowest cell
Nmn4 y x low vss nmos_rvt l=20n nfin=1 ; 1 fin, slowest cell
Nmn5 low clk vss vss nmos_rvt l=20n nfin=1 ; 1 fin, slowest cell
Cw_y y vss {0.15f*cscale}

Nmp6 q y vdd vdd pmos_rvt l=20n nfin=1 ; 1 fin, slowest cell
Nmn6 q y out vss nmos_rvt l=20n nfin=1 ; 1 fin, slowest cell
Nmn7 out clk vss vss nmos_rvt l=20n nfin=1 ; 1 fin, slowest cell
.ends div_flop

.subckt div_code load load_b code hold hold_b vdd vss
* a code bit is loaded while load is high and held by a weak keeper otherwise
* a full transmission gate passes both levels in a few ps. an nmos alone was slow to pass a one against
* the keeper, so a change near the end of the window could load the zeros of the new ratio and not the ones.
Nmn1 hold load code vss nmos_lvt l=20n nfin=2 ; lvt, 2 fins, overdrives the keeper
Nmp0 hold load_b code vdd pmos_lvt l=20n nfin=2 ; lvt, 2 fins, overdrives the keeper
Nmp1 hold_b hold vdd vdd pmos_rvt l=20n nfin=1 ; 1 fin, drives two gates
Nmn2 hold_b hold vss vss nmos_rvt l=20n nfin=1 ; 1 fin, drives two gates
Nmp2 hold hold_b vdd vdd pmos_rvt l=60n nfin=1 ; long channel, weak keeper
Nmn3 hold hold_b vss vss nmos_rvt l=60n nfin=1 ; long channel, weak keeper
Cw_hold hold vss {0.15f*cscale}
Cw_hold_b hold_b vss {0.15f*cscale}
.ends div_code

.subckt div ck n0 n1 n2 n3 n4 div vdd vss

* n4 is left open because every ratio from 20 to 30 has it set, and the four cells give 16 + n[3:0]

* code bits, reloaded once a cycle while state3 is high
* every cell reads its bit within a few ck cycles of the div edge, outside that window, so the four bits
* move together between two reads and a new ratio never mixes with the old one. mod3 was the first
* choice, but it is high while cells 2 and 3 read their bits.
xcode0 state3 state3_b n0 p0 p0_b vdd vss div_code
xcode1 state3 state3_b n1 p1 p1_b vdd vss div_code
xcode2 state3 state3_b n2 p2 p2_b vdd vss div_code
xcode3 state3 state3_b n3 p3 p3_b vdd vss div_code

* cell 0 on ck
xstate0 ck state0_b mod0_b p0_b state0_b vdd vss div_flop_oai fins=2
Nmp1 state0 state0_b vdd vdd pmos_rvt l=20n nfin=2 ; 2 fins, clocks cell 1
Nmn1 state0 state0_b vss vss nmos_rvt l=20n nfin=2 ; 2 fins, clocks cell 1
Cw_state0 state0 vss {0.15f*cscale}
Cw_state0_b state0_b vss {0.15f*cscale}
xmod0 ck mod1 state0 mod0_b vdd vss div_flop_nand fins=2
Cw_mod0_b mod0_b vss {0.15f*cscale}

* cell 1
xstate1 state0 state1 mod1 p1 state1 vdd vss div_flop_aoi fins=1
Nmp2 state1_b state1 vdd vdd pmos_rvt l=20n nfin=1 ; 1 fin, clocks cell 2
Nmn2 state1_b state1 vss vss nmos_rvt l=20n nfin=1 ; 1 fin, clocks cell 2
Cw_state1 state1 vss {0.15f*cscale}
Cw_state1_b state1_b vss {0.15f*cscale}
xmod1 state0 mod2_b state1_b mod1 vdd vss div_flop_nor fins=1
Cw_mod1 mod1 vss {0.15f*cscale}

* cell 2
xstate2 state1_b state2_b mod2_b p2_b state2_b vdd vss div_flop_oai fins=1
Nmp3 state2 state2_b vdd vdd pmos_rvt l=20n nfin=1 ; 1 fin, clocks cell 3
Nmn3 state2 state2_b vss vss nmos_rvt l=20n nfin=1 ; 1 fin, clocks cell 3
Cw_state2 state2 vss {0.15f*cscale}
Cw_state2_b state2_b vss {0.15f*cscale}
xmod2 state1_b mod3 state2 mod2_b vdd vss div_flop_nand fins=1
Cw_mod2_b mod2_b vss {0.15f*cscale}

* cell 3, last in the chain, so its modulus input is always high
xstate3 state2 state3 mod3 p3 state3 vdd vss div_flop_aoi fins=1
Nmp4 state3_b state3 vdd vdd pmos_rvt l=20n nfin=1 ; 1 fin, a flop input and the code gates, not timed
Nmn4 state3_b state3 vss vss nmos_rvt l=20n nfin=1 ; 1 fin, a flop input and the code gates, not timed
Cw_state3 state3 vss {0.15f*cscale}
Cw_state3_b state3_b vss {0.15f*cscale}
xmod3 state2 state3_b mod3 vdd vss div_flop
Cw_mod3 mod3 vss {0.15f*cscale}

* output latch, open while ck is low
* div then moves just after ck falls and is steady across the rising edge that retime samples on
Nmp5 latch_top ck vdd vdd pmos_rvt l=20n nfin=2 ; 2 fins, on the ck path
Nmp6 latch_x mod0_b latch_top vdd pmos_rvt l=20n nfin=2 ; 2 fins, on the ck path
Nmn5 latch_x mod0_b vss vss nmos_rvt l=20n nfin=2 ; 2 fins, on the ck path
Cw_latch_x latch_x vss {0.15f*cscale}
Nmp7 latch_mid latch_x vdd vdd pmos_rvt l=20n nfin=2 ; 2 fins, on the ck path
Nmp8 latch_q ck latch_mid vdd pmos_rvt l=20n nfin=2 ; 2 fins, on the ck path
Nmn6 latch_q latch_x vss vss nmos_rvt l=20n nfin=2 ; 2 fins, on the ck path
Cw_latch_q latch_q vss {0.15f*cscale}

* output driver
Nmp9 div latch_q vdd vdd pmos_rvt l=20n nfin=3 ; 3 fins, the retime flop and wire
Nmn7 div latch_q vss vss nmos_rvt l=20n nfin=3 ; 3 fins, the retime flop and wire

.ends div
