* TSPC flops with their input logic merged into the first stage. In every flop the clocked pmos of the first
* stage sits next to x and the clocked nmos of the output stage next to q, so neither node is joined to an
* inner stack node while it holds its charge. In a series pair the code input (c, steady between code
* loads) is on the output side: while it is off, the node between it and the modulus device never meets x
* or top, which float while the clock is high.

.subckt div_flop_oai clk a b c q vdd vss fins=1 fins_clk=1
* q = not(a and (b or c)) taken on clk rising
Nmp1 x clk top vdd pmos_rvt l=20n nfin={fins_clk} nf=1 asej={(fins_clk)*1.625e-16} adej={(fins_clk)*1.625e-16} psej={(fins_clk)*5.65e-08} pdej={(fins_clk)*5.65e-08}
Nmp2 top a vdd vdd pmos_rvt l=20n nfin={fins} nf=1 asej={(fins)*1.625e-16} adej={(fins)*1.625e-16} psej={(fins)*5.65e-08} pdej={(fins)*5.65e-08}
Nmp3 top c branch vdd pmos_rvt l=20n nfin={fins} nf=1 asej={(fins)*1.625e-16} adej={(fins)*1.625e-16} psej={(fins)*5.65e-08} pdej={(fins)*5.65e-08}
Nmp4 branch b vdd vdd pmos_rvt l=20n nfin={fins} nf=1 asej={(fins)*1.625e-16} adej={(fins)*1.625e-16} psej={(fins)*5.65e-08} pdej={(fins)*5.65e-08} ; code pmos above it, next to top
Nmn1 x a stack vss nmos_rvt l=20n nfin={fins} nf=1 asej={(fins)*1.625e-16} adej={(fins)*1.625e-16} psej={(fins)*5.65e-08} pdej={(fins)*5.65e-08}
Nmn2 stack b vss vss nmos_rvt l=20n nfin={fins} nf=1 asej={(fins)*1.625e-16} adej={(fins)*1.625e-16} psej={(fins)*5.65e-08} pdej={(fins)*5.65e-08}
Nmn3 stack c vss vss nmos_rvt l=20n nfin={fins} nf=1 asej={(fins)*1.625e-16} adej={(fins)*1.625e-16} psej={(fins)*5.65e-08} pdej={(fins)*5.65e-08}
Cw_top top vss {cwire*cscale}
Cw_branch branch vss {cwire*cscale}
Cw_stack stack vss {cwire*cscale}
Cw_x x vss {cwire*cscale}

Nmp5 y clk vdd vdd pmos_rvt l=20n nfin={fins_clk} nf=1 asej={(fins_clk)*1.625e-16} adej={(fins_clk)*1.625e-16} psej={(fins_clk)*5.65e-08} pdej={(fins_clk)*5.65e-08}
Nmn4 y x low vss nmos_rvt l=20n nfin={fins} nf=1 asej={(fins)*1.625e-16} adej={(fins)*1.625e-16} psej={(fins)*5.65e-08} pdej={(fins)*5.65e-08}
Nmn5 low clk vss vss nmos_rvt l=20n nfin={fins_clk} nf=1 asej={(fins_clk)*1.625e-16} adej={(fins_clk)*1.625e-16} psej={(fins_clk)*5.65e-08} pdej={(fins_clk)*5.65e-08}
Cw_y y vss {cwire*cscale}
Cw_low low vss {cwire*cscale}

Nmp6 q y vdd vdd pmos_rvt l=20n nfin={fins} nf=1 asej={(fins)*1.625e-16} adej={(fins)*1.625e-16} psej={(fins)*5.65e-08} pdej={(fins)*5.65e-08}
Nmn6 out y vss vss nmos_rvt l=20n nfin={fins} nf=1 asej={(fins)*1.625e-16} adej={(fins)*1.625e-16} psej={(fins)*5.65e-08} pdej={(fins)*5.65e-08}
Nmn7 q clk out vss nmos_rvt l=20n nfin={fins_clk} nf=1 asej={(fins_clk)*1.625e-16} adej={(fins_clk)*1.625e-16} psej={(fins_clk)*5.65e-08} pdej={(fins_clk)*5.65e-08}
Cw_out out vss {cwire*cscale}
.ends div_flop_oai

.subckt div_flop_aoi clk a b c q vdd vss fins=1
* q = not(a or (b and c)) taken on clk rising
Nmp1 x clk top vdd pmos_rvt l=20n nfin={fins} nf=1 asej={(fins)*1.625e-16} adej={(fins)*1.625e-16} psej={(fins)*5.65e-08} pdej={(fins)*5.65e-08}
Nmp2 stack a vdd vdd pmos_rvt l=20n nfin={fins} nf=1 asej={(fins)*1.625e-16} adej={(fins)*1.625e-16} psej={(fins)*5.65e-08} pdej={(fins)*5.65e-08}
Nmp3 top b stack vdd pmos_rvt l=20n nfin={fins} nf=1 asej={(fins)*1.625e-16} adej={(fins)*1.625e-16} psej={(fins)*5.65e-08} pdej={(fins)*5.65e-08}
Nmp4 top c stack vdd pmos_rvt l=20n nfin={fins} nf=1 asej={(fins)*1.625e-16} adej={(fins)*1.625e-16} psej={(fins)*5.65e-08} pdej={(fins)*5.65e-08}
Nmn1 x a vss vss nmos_rvt l=20n nfin={fins} nf=1 asej={(fins)*1.625e-16} adej={(fins)*1.625e-16} psej={(fins)*5.65e-08} pdej={(fins)*5.65e-08}
Nmn2 x c branch vss nmos_rvt l=20n nfin={fins} nf=1 asej={(fins)*1.625e-16} adej={(fins)*1.625e-16} psej={(fins)*5.65e-08} pdej={(fins)*5.65e-08}
Nmn3 branch b vss vss nmos_rvt l=20n nfin={fins} nf=1 asej={(fins)*1.625e-16} adej={(fins)*1.625e-16} psej={(fins)*5.65e-08} pdej={(fins)*5.65e-08} ; code nmos above it, next to x
Cw_top top vss {cwire*cscale}
Cw_stack stack vss {cwire*cscale}
Cw_branch branch vss {cwire*cscale}
Cw_x x vss {cwire*cscale}

Nmp5 y clk vdd vdd pmos_rvt l=20n nfin={fins} nf=1 asej={(fins)*1.625e-16} adej={(fins)*1.625e-16} psej={(fins)*5.65e-08} pdej={(fins)*5.65e-08}
Nmn4 y x low vss nmos_rvt l=20n nfin={fins} nf=1 asej={(fins)*1.625e-16} adej={(fins)*1.625e-16} psej={(fins)*5.65e-08} pdej={(fins)*5.65e-08}
Nmn5 low clk vss vss nmos_rvt l=20n nfin={fins} nf=1 asej={(fins)*1.625e-16} adej={(fins)*1.625e-16} psej={(fins)*5.65e-08} pdej={(fins)*5.65e-08}
Cw_y y vss {cwire*cscale}
Cw_low low vss {cwire*cscale}

Nmp6 q y vdd vdd pmos_rvt l=20n nfin={fins} nf=1 asej={(fins)*1.625e-16} adej={(fins)*1.625e-16} psej={(fins)*5.65e-08} pdej={(fins)*5.65e-08}
Nmn6 out y vss vss nmos_rvt l=20n nfin={fins} nf=1 asej={(fins)*1.625e-16} adej={(fins)*1.625e-16} psej={(fins)*5.65e-08} pdej={(fins)*5.65e-08}
Nmn7 q clk out vss nmos_rvt l=20n nfin={fins} nf=1 asej={(fins)*1.625e-16} adej={(fins)*1.625e-16} psej={(fins)*5.65e-08} pdej={(fins)*5.65e-08}
Cw_out out vss {cwire*cscale}
.ends div_flop_aoi

.subckt div_flop_nand clk a b q vdd vss fins=1 fins_clk=1
* q = not(a and b) taken on clk rising
Nmp1 x clk top vdd pmos_rvt l=20n nfin={fins_clk} nf=1 asej={(fins_clk)*1.625e-16} adej={(fins_clk)*1.625e-16} psej={(fins_clk)*5.65e-08} pdej={(fins_clk)*5.65e-08}
Nmp2 top a vdd vdd pmos_rvt l=20n nfin={fins} nf=1 asej={(fins)*1.625e-16} adej={(fins)*1.625e-16} psej={(fins)*5.65e-08} pdej={(fins)*5.65e-08}
Nmp3 top b vdd vdd pmos_rvt l=20n nfin={fins} nf=1 asej={(fins)*1.625e-16} adej={(fins)*1.625e-16} psej={(fins)*5.65e-08} pdej={(fins)*5.65e-08}
Nmn1 x a stack vss nmos_rvt l=20n nfin={fins} nf=1 asej={(fins)*1.625e-16} adej={(fins)*1.625e-16} psej={(fins)*5.65e-08} pdej={(fins)*5.65e-08}
Nmn2 stack b vss vss nmos_rvt l=20n nfin={fins} nf=1 asej={(fins)*1.625e-16} adej={(fins)*1.625e-16} psej={(fins)*5.65e-08} pdej={(fins)*5.65e-08}
Cw_top top vss {cwire*cscale}
Cw_stack stack vss {cwire*cscale}
Cw_x x vss {cwire*cscale}

Nmp5 y clk vdd vdd pmos_rvt l=20n nfin={fins_clk} nf=1 asej={(fins_clk)*1.625e-16} adej={(fins_clk)*1.625e-16} psej={(fins_clk)*5.65e-08} pdej={(fins_clk)*5.65e-08}
Nmn4 y x low vss nmos_rvt l=20n nfin={fins} nf=1 asej={(fins)*1.625e-16} adej={(fins)*1.625e-16} psej={(fins)*5.65e-08} pdej={(fins)*5.65e-08}
Nmn5 low clk vss vss nmos_rvt l=20n nfin={fins_clk} nf=1 asej={(fins_clk)*1.625e-16} adej={(fins_clk)*1.625e-16} psej={(fins_clk)*5.65e-08} pdej={(fins_clk)*5.65e-08}
Cw_y y vss {cwire*cscale}
Cw_low low vss {cwire*cscale}

Nmp6 q y vdd vdd pmos_rvt l=20n nfin={fins} nf=1 asej={(fins)*1.625e-16} adej={(fins)*1.625e-16} psej={(fins)*5.65e-08} pdej={(fins)*5.65e-08}
Nmn6 out y vss vss nmos_rvt l=20n nfin={fins} nf=1 asej={(fins)*1.625e-16} adej={(fins)*1.625e-16} psej={(fins)*5.65e-08} pdej={(fins)*5.65e-08}
Nmn7 q clk out vss nmos_rvt l=20n nfin={fins_clk} nf=1 asej={(fins_clk)*1.625e-16} adej={(fins_clk)*1.625e-16} psej={(fins_clk)*5.65e-08} pdej={(fins_clk)*5.65e-08}
Cw_out out vss {cwire*cscale}
.ends div_flop_nand

.subckt div_flop_nor clk a b q vdd vss fins=1
* q = not(a or b) taken on clk rising
Nmp1 x clk top vdd pmos_rvt l=20n nfin={fins} nf=1 asej={(fins)*1.625e-16} adej={(fins)*1.625e-16} psej={(fins)*5.65e-08} pdej={(fins)*5.65e-08}
Nmp2 stack a vdd vdd pmos_rvt l=20n nfin={fins} nf=1 asej={(fins)*1.625e-16} adej={(fins)*1.625e-16} psej={(fins)*5.65e-08} pdej={(fins)*5.65e-08}
Nmp3 top b stack vdd pmos_rvt l=20n nfin={fins} nf=1 asej={(fins)*1.625e-16} adej={(fins)*1.625e-16} psej={(fins)*5.65e-08} pdej={(fins)*5.65e-08}
Nmn1 x a vss vss nmos_rvt l=20n nfin={fins} nf=1 asej={(fins)*1.625e-16} adej={(fins)*1.625e-16} psej={(fins)*5.65e-08} pdej={(fins)*5.65e-08}
Nmn2 x b vss vss nmos_rvt l=20n nfin={fins} nf=1 asej={(fins)*1.625e-16} adej={(fins)*1.625e-16} psej={(fins)*5.65e-08} pdej={(fins)*5.65e-08}
Cw_top top vss {cwire*cscale}
Cw_stack stack vss {cwire*cscale}
Cw_x x vss {cwire*cscale}

Nmp5 y clk vdd vdd pmos_rvt l=20n nfin={fins} nf=1 asej={(fins)*1.625e-16} adej={(fins)*1.625e-16} psej={(fins)*5.65e-08} pdej={(fins)*5.65e-08}
Nmn4 y x low vss nmos_rvt l=20n nfin={fins} nf=1 asej={(fins)*1.625e-16} adej={(fins)*1.625e-16} psej={(fins)*5.65e-08} pdej={(fins)*5.65e-08}
Nmn5 low clk vss vss nmos_rvt l=20n nfin={fins} nf=1 asej={(fins)*1.625e-16} adej={(fins)*1.625e-16} psej={(fins)*5.65e-08} pdej={(fins)*5.65e-08}
Cw_y y vss {cwire*cscale}
Cw_low low vss {cwire*cscale}

Nmp6 q y vdd vdd pmos_rvt l=20n nfin={fins} nf=1 asej={(fins)*1.625e-16} adej={(fins)*1.625e-16} psej={(fins)*5.65e-08} pdej={(fins)*5.65e-08}
Nmn6 out y vss vss nmos_rvt l=20n nfin={fins} nf=1 asej={(fins)*1.625e-16} adej={(fins)*1.625e-16} psej={(fins)*5.65e-08} pdej={(fins)*5.65e-08}
Nmn7 q clk out vss nmos_rvt l=20n nfin={fins} nf=1 asej={(fins)*1.625e-16} adej={(fins)*1.625e-16} psej={(fins)*5.65e-08} pdej={(fins)*5.65e-08}
Cw_out out vss {cwire*cscale}
.ends div_flop_nor

.subckt div_flop clk a q vdd vss
* q = not a taken on clk rising
Nmp1 x clk top vdd pmos_rvt l=20n nfin=1 nf=1 asej=1.625e-16 adej=1.625e-16 psej=5.65e-08 pdej=5.65e-08
Nmp2 top a vdd vdd pmos_rvt l=20n nfin=1 nf=1 asej=1.625e-16 adej=1.625e-16 psej=5.65e-08 pdej=5.65e-08
Nmn1 x a vss vss nmos_rvt l=20n nfin=1 nf=1 asej=1.625e-16 adej=1.625e-16 psej=5.65e-08 pdej=5.65e-08
Cw_top top vss {cwire*cscale}
Cw_x x vss {cwire*cscale}

Nmp5 y clk vdd vdd pmos_rvt l=20n nfin=1 nf=1 asej=1.625e-16 adej=1.625e-16 psej=5.65e-08 pdej=5.65e-08
Nmn4 y x low vss nmos_rvt l=20n nfin=1 nf=1 asej=1.625e-16 adej=1.625e-16 psej=5.65e-08 pdej=5.65e-08
Nmn5 low clk vss vss nmos_rvt l=20n nfin=1 nf=1 asej=1.625e-16 adej=1.625e-16 psej=5.65e-08 pdej=5.65e-08
Cw_y y vss {cwire*cscale}
Cw_low low vss {cwire*cscale}

Nmp6 q y vdd vdd pmos_rvt l=20n nfin=1 nf=1 asej=1.625e-16 adej=1.625e-16 psej=5.65e-08 pdej=5.65e-08
Nmn6 out y vss vss nmos_rvt l=20n nfin=1 nf=1 asej=1.625e-16 adej=1.625e-16 psej=5.65e-08 pdej=5.65e-08
Nmn7 q clk out vss nmos_rvt l=20n nfin=1 nf=1 asej=1.625e-16 adej=1.625e-16 psej=5.65e-08 pdej=5.65e-08
Cw_out out vss {cwire*cscale}
.ends div_flop

.subckt div_code load load_b code hold hold_b vdd vss
* a code bit is loaded while load is high and held by a weak keeper otherwise
* a full transmission gate passes both levels in a few ps. an nmos alone was slow to pass a one against
* the keeper, so a change near the end of the window could load the zeros of the new ratio and not the ones.
Nmn1 hold load code vss nmos_lvt l=20n nfin=2 nf=1 asej=3.25e-16 adej=3.25e-16 psej=1.13e-07 pdej=1.13e-07
Nmp0 hold load_b code vdd pmos_lvt l=20n nfin=2 nf=1 asej=3.25e-16 adej=3.25e-16 psej=1.13e-07 pdej=1.13e-07
Nmp1 hold_b hold vdd vdd pmos_rvt l=20n nfin=1 nf=1 asej=1.625e-16 adej=1.625e-16 psej=5.65e-08 pdej=5.65e-08
Nmn2 hold_b hold vss vss nmos_rvt l=20n nfin=1 nf=1 asej=1.625e-16 adej=1.625e-16 psej=5.65e-08 pdej=5.65e-08

* keeper, three 20 nm gates in series so the transmission gate overdrives it
Nmp2 hold hold_b keep_p1 vdd pmos_rvt l=20n nfin=1 nf=1 asej=1.625e-16 adej=1.625e-16 psej=5.65e-08 pdej=5.65e-08
Nmp3 keep_p1 hold_b keep_p2 vdd pmos_rvt l=20n nfin=1 nf=1 asej=1.625e-16 adej=1.625e-16 psej=5.65e-08 pdej=5.65e-08
Nmp4 keep_p2 hold_b vdd vdd pmos_rvt l=20n nfin=1 nf=1 asej=1.625e-16 adej=1.625e-16 psej=5.65e-08 pdej=5.65e-08
Nmn3 hold hold_b keep_n1 vss nmos_rvt l=20n nfin=1 nf=1 asej=1.625e-16 adej=1.625e-16 psej=5.65e-08 pdej=5.65e-08
Nmn4 keep_n1 hold_b keep_n2 vss nmos_rvt l=20n nfin=1 nf=1 asej=1.625e-16 adej=1.625e-16 psej=5.65e-08 pdej=5.65e-08
Nmn5 keep_n2 hold_b vss vss nmos_rvt l=20n nfin=1 nf=1 asej=1.625e-16 adej=1.625e-16 psej=5.65e-08 pdej=5.65e-08
Cw_keep_p1 keep_p1 vss {cwire*cscale}
Cw_keep_p2 keep_p2 vss {cwire*cscale}
Cw_keep_n1 keep_n1 vss {cwire*cscale}
Cw_keep_n2 keep_n2 vss {cwire*cscale}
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
Cw_p0 p0 vss {cwire*cscale}
Cw_p1 p1 vss {cwire*cscale}
Cw_p2 p2 vss {cwire*cscale}
Cw_p3 p3 vss {cwire*cscale}
Cw_p0_b p0_b vss {cwire*cscale}
Cw_p1_b p1_b vss {cwire*cscale}
Cw_p2_b p2_b vss {cwire*cscale}
Cw_p3_b p3_b vss {cwire*cscale}

* cell 0 on ck
xstate0 ck state0_b mod0_b p0_b state0_b vdd vss div_flop_oai fins=2 fins_clk=2
Nmp1 state0 state0_b vdd vdd pmos_rvt l=20n nfin=2 nf=1 asej=3.25e-16 adej=3.25e-16 psej=1.13e-07 pdej=1.13e-07
Nmn1 state0 state0_b vss vss nmos_rvt l=20n nfin=2 nf=1 asej=3.25e-16 adej=3.25e-16 psej=1.13e-07 pdej=1.13e-07
Cw_state0 state0 vss {cwire*cscale}
Cw_state0_b state0_b vss {cwire*cscale}
xmod0 ck mod1 state0 mod0_b vdd vss div_flop_nand fins=2 fins_clk=2
Cw_mod0_b mod0_b vss {cwire*cscale}

* cell 1
xstate1 state0 state1 mod1 p1 state1 vdd vss div_flop_aoi fins=1
Nmp2 state1_b state1 vdd vdd pmos_rvt l=20n nfin=1 nf=1 asej=1.625e-16 adej=1.625e-16 psej=5.65e-08 pdej=5.65e-08
Nmn2 state1_b state1 vss vss nmos_rvt l=20n nfin=1 nf=1 asej=1.625e-16 adej=1.625e-16 psej=5.65e-08 pdej=5.65e-08
Cw_state1 state1 vss {cwire*cscale}
Cw_state1_b state1_b vss {cwire*cscale}
xmod1 state0 mod2_b state1_b mod1 vdd vss div_flop_nor fins=1
Cw_mod1 mod1 vss {cwire*cscale}

* cell 2
xstate2 state1_b state2_b mod2_b p2_b state2_b vdd vss div_flop_oai fins=1
Nmp3 state2 state2_b vdd vdd pmos_rvt l=20n nfin=1 nf=1 asej=1.625e-16 adej=1.625e-16 psej=5.65e-08 pdej=5.65e-08
Nmn3 state2 state2_b vss vss nmos_rvt l=20n nfin=1 nf=1 asej=1.625e-16 adej=1.625e-16 psej=5.65e-08 pdej=5.65e-08
Cw_state2 state2 vss {cwire*cscale}
Cw_state2_b state2_b vss {cwire*cscale}
xmod2 state1_b mod3 state2 mod2_b vdd vss div_flop_nand fins=1
Cw_mod2_b mod2_b vss {cwire*cscale}

* cell 3, last in the chain, so its modulus input is always high
xstate3 state2 state3 mod3 p3 state3 vdd vss div_flop_aoi fins=1
Nmp4 state3_b state3 vdd vdd pmos_rvt l=20n nfin=1 nf=1 asej=1.625e-16 adej=1.625e-16 psej=5.65e-08 pdej=5.65e-08
Nmn4 state3_b state3 vss vss nmos_rvt l=20n nfin=1 nf=1 asej=1.625e-16 adej=1.625e-16 psej=5.65e-08 pdej=5.65e-08
Cw_state3 state3 vss {cwire*cscale}
Cw_state3_b state3_b vss {cwire*cscale}
xmod3 state2 state3_b mod3 vdd vss div_flop
Cw_mod3 mod3 vss {cwire*cscale}

* output latch, open while ck is low
* div then moves just after ck falls and is steady across the rising edge that retime samples on
Nmp5 latch_top ck vdd vdd pmos_rvt l=20n nfin=2 nf=1 asej=3.25e-16 adej=3.25e-16 psej=1.13e-07 pdej=1.13e-07
Nmp6 latch_x mod0_b latch_top vdd pmos_rvt l=20n nfin=2 nf=1 asej=3.25e-16 adej=3.25e-16 psej=1.13e-07 pdej=1.13e-07
Nmn5 latch_x mod0_b vss vss nmos_rvt l=20n nfin=2 nf=1 asej=3.25e-16 adej=3.25e-16 psej=1.13e-07 pdej=1.13e-07
Cw_latch_top latch_top vss {cwire*cscale}
Cw_latch_x latch_x vss {cwire*cscale}
Nmp7 latch_mid latch_x vdd vdd pmos_rvt l=20n nfin=2 nf=1 asej=3.25e-16 adej=3.25e-16 psej=1.13e-07 pdej=1.13e-07
Nmp8 latch_q ck latch_mid vdd pmos_rvt l=20n nfin=2 nf=1 asej=3.25e-16 adej=3.25e-16 psej=1.13e-07 pdej=1.13e-07
Nmn6 latch_q latch_x vss vss nmos_rvt l=20n nfin=2 nf=1 asej=3.25e-16 adej=3.25e-16 psej=1.13e-07 pdej=1.13e-07
Cw_latch_mid latch_mid vss {cwire*cscale}
Cw_latch_q latch_q vss {cwire*cscale}

* output driver
Nmp9 div latch_q vdd vdd pmos_rvt l=20n nfin=3 nf=1 asej=4.875e-16 adej=4.875e-16 psej=1.695e-07 pdej=1.695e-07
Nmn7 div latch_q vss vss nmos_rvt l=20n nfin=3 nf=1 asej=4.875e-16 adej=4.875e-16 psej=1.695e-07 pdej=1.695e-07

.ends div
