.subckt dco en c0 c1 c2 c3 c4 c5 c6 f0 f1 f2 f3 f4 f5 f6 f7 ck vdd_dco vss

* ring
Nnand_en_p ring1 en vdd_dco vdd_dco pmos_rvt l=64n nfin=64 ; holds ring1 high while en is low, so a quarter of the pull-up
Nnand_p ring1 ring3 vdd_dco vdd_dco pmos_rvt l=64n nfin=256 ; long gates set the top of the range with no fixed capacitor
Nnand_n ring1 ring3 stack vss nmos_rvt l=64n nfin=512 ; twice 256 for the two-high stack
Nnand_en_n stack en vss vss nmos_rvt l=64n nfin=512 ; twice 256 for the two-high stack
Ninv2_p ring2 ring1 vdd_dco vdd_dco pmos_rvt l=64n nfin=256 ; matches the nand pull-up
Ninv2_n ring2 ring1 vss vss nmos_rvt l=64n nfin=256 ; matches the stack
Ninv3_p ring3 ring2 vdd_dco vdd_dco pmos_rvt l=64n nfin=256 ; as inv2
Ninv3_n ring3 ring2 vss vss nmos_rvt l=64n nfin=256 ; as inv2
Cw_ring1 ring1 vss {0.15f*cscale}
Cw_ring2 ring2 vss {0.15f*cscale}
Cw_ring3 ring3 vss {0.15f*cscale}
Cw_stack stack vss {0.15f*cscale}

* tap buffer
Ntap1_p tap ring2 vdd_dco vdd_dco pmos_rvt l=20n nfin=6 ; small against the ring node
Ntap1_n tap ring2 vss vss nmos_rvt l=20n nfin=6 ; small against the ring node
Ntap2_p ck tap vdd_dco vdd_dco pmos_rvt l=20n nfin=16 ; about 7 ps edges into 5 ff of ck load
Ntap2_n ck tap vss vss nmos_rvt l=20n nfin=16 ; about 7 ps edges into 5 ff of ck load
Cw_tap tap vss {0.15f*cscale}

* coarse code buffers
Ncbuf0_p coarse_in0 c0 vdd_dco vdd_dco pmos_rvt l=20n nfin=6 ; static, drives three switch gates
Ncbuf0_n coarse_in0 c0 vss vss nmos_rvt l=20n nfin=6 ; static, drives three switch gates
Ncbuf1_p coarse_in1 c1 vdd_dco vdd_dco pmos_rvt l=20n nfin=6 ; static, drives three switch gates
Ncbuf1_n coarse_in1 c1 vss vss nmos_rvt l=20n nfin=6 ; static, drives three switch gates
Ncbuf2_p coarse_in2 c2 vdd_dco vdd_dco pmos_rvt l=20n nfin=6 ; static, drives three switch gates
Ncbuf2_n coarse_in2 c2 vss vss nmos_rvt l=20n nfin=6 ; static, drives three switch gates
Ncbuf3_p coarse_in3 c3 vdd_dco vdd_dco pmos_rvt l=20n nfin=6 ; static, drives three switch gates
Ncbuf3_n coarse_in3 c3 vss vss nmos_rvt l=20n nfin=6 ; static, drives three switch gates
Ncbuf4_p coarse_in4 c4 vdd_dco vdd_dco pmos_rvt l=20n nfin=6 ; static, drives three switch gates
Ncbuf4_n coarse_in4 c4 vss vss nmos_rvt l=20n nfin=6 ; static, drives three switch gates
Ncbuf5_p coarse_in5 c5 vdd_dco vdd_dco pmos_rvt l=20n nfin=12 ; static, the msb switches carry up to 1152 fins
Ncbuf5_n coarse_in5 c5 vss vss nmos_rvt l=20n nfin=12 ; static, the msb switches carry up to 1152 fins
Ncbuf6_p coarse_in6 c6 vdd_dco vdd_dco pmos_rvt l=20n nfin=12 ; static, the msb switches carry up to 1152 fins
Ncbuf6_n coarse_in6 c6 vss vss nmos_rvt l=20n nfin=12 ; static, the msb switches carry up to 1152 fins
Cw_coarse_in0 coarse_in0 vss {0.15f*cscale}
Cw_coarse_in1 coarse_in1 vss {0.15f*cscale}
Cw_coarse_in2 coarse_in2 vss {0.15f*cscale}
Cw_coarse_in3 coarse_in3 vss {0.15f*cscale}
Cw_coarse_in4 coarse_in4 vss {0.15f*cscale}
Cw_coarse_in5 coarse_in5 vss {0.15f*cscale}
Cw_coarse_in6 coarse_in6 vss {0.15f*cscale}

* coarse bank, one binary set on each ring node
* the inner net of an open cell is held at vdd_dco/2 by a divider scaled with the cell. left floating,
* it swings below vss, the switch clamps it, and the frequency drifts for several ns after every start.
* every coupling capacitor is 0.25 ff above its binary weight. the fixed load of the inner net makes a
* small cell switch less than its share, and without the trim a four-bit carry stepped 1.2 lsb at ss_hot.
Cc0_1 ring1 cell0_1 {3.25f*cscale} ; 1 lsb, about 95 mhz at 6 ghz at tt
Nsw0_1 cell0_1 coarse_in0 vss vss nmos_rvt l=20n nfin=6 ; 2 fins per ff, the same rc in every bit
Rup0_1 cell0_1 vdd_dco {1.28meg*rscale} ; about 2.4 ns with the cell, 18 times the open cell reactance at 1.4 ghz
Rdn0_1 cell0_1 vss {1.28meg*rscale} ; as rup
Cw_cell0_1 cell0_1 vss {0.15f*cscale}
Cc0_2 ring2 cell0_2 {3.25f*cscale} ; 1 lsb, about 95 mhz at 6 ghz at tt
Nsw0_2 cell0_2 coarse_in0 vss vss nmos_rvt l=20n nfin=6 ; 2 fins per ff, the same rc in every bit
Rup0_2 cell0_2 vdd_dco {1.28meg*rscale} ; about 2.4 ns with the cell, 18 times the open cell reactance at 1.4 ghz
Rdn0_2 cell0_2 vss {1.28meg*rscale} ; as rup
Cw_cell0_2 cell0_2 vss {0.15f*cscale}
Cc0_3 ring3 cell0_3 {3.25f*cscale} ; 1 lsb, about 95 mhz at 6 ghz at tt
Nsw0_3 cell0_3 coarse_in0 vss vss nmos_rvt l=20n nfin=6 ; 2 fins per ff, the same rc in every bit
Rup0_3 cell0_3 vdd_dco {1.28meg*rscale} ; about 2.4 ns with the cell, 18 times the open cell reactance at 1.4 ghz
Rdn0_3 cell0_3 vss {1.28meg*rscale} ; as rup
Cw_cell0_3 cell0_3 vss {0.15f*cscale}
Cc1_1 ring1 cell1_1 {6.25f*cscale} ; 2 lsb
Nsw1_1 cell1_1 coarse_in1 vss vss nmos_rvt l=20n nfin=12 ; 2 fins per ff, the same rc in every bit
Rup1_1 cell1_1 vdd_dco {640k*rscale} ; about 2.4 ns with the cell, 18 times the open cell reactance at 1.4 ghz
Rdn1_1 cell1_1 vss {640k*rscale} ; as rup
Cw_cell1_1 cell1_1 vss {0.15f*cscale}
Cc1_2 ring2 cell1_2 {6.25f*cscale} ; 2 lsb
Nsw1_2 cell1_2 coarse_in1 vss vss nmos_rvt l=20n nfin=12 ; 2 fins per ff, the same rc in every bit
Rup1_2 cell1_2 vdd_dco {640k*rscale} ; about 2.4 ns with the cell, 18 times the open cell reactance at 1.4 ghz
Rdn1_2 cell1_2 vss {640k*rscale} ; as rup
Cw_cell1_2 cell1_2 vss {0.15f*cscale}
Cc1_3 ring3 cell1_3 {6.25f*cscale} ; 2 lsb
Nsw1_3 cell1_3 coarse_in1 vss vss nmos_rvt l=20n nfin=12 ; 2 fins per ff, the same rc in every bit
Rup1_3 cell1_3 vdd_dco {640k*rscale} ; about 2.4 ns with the cell, 18 times the open cell reactance at 1.4 ghz
Rdn1_3 cell1_3 vss {640k*rscale} ; as rup
Cw_cell1_3 cell1_3 vss {0.15f*cscale}
Cc2_1 ring1 cell2_1 {12.25f*cscale} ; 4 lsb
Nsw2_1 cell2_1 coarse_in2 vss vss nmos_rvt l=20n nfin=24 ; 2 fins per ff, the same rc in every bit
Rup2_1 cell2_1 vdd_dco {320k*rscale} ; about 2.4 ns with the cell, 18 times the open cell reactance at 1.4 ghz
Rdn2_1 cell2_1 vss {320k*rscale} ; as rup
Cw_cell2_1 cell2_1 vss {0.15f*cscale}
Cc2_2 ring2 cell2_2 {12.25f*cscale} ; 4 lsb
Nsw2_2 cell2_2 coarse_in2 vss vss nmos_rvt l=20n nfin=24 ; 2 fins per ff, the same rc in every bit
Rup2_2 cell2_2 vdd_dco {320k*rscale} ; about 2.4 ns with the cell, 18 times the open cell reactance at 1.4 ghz
Rdn2_2 cell2_2 vss {320k*rscale} ; as rup
Cw_cell2_2 cell2_2 vss {0.15f*cscale}
Cc2_3 ring3 cell2_3 {12.25f*cscale} ; 4 lsb
Nsw2_3 cell2_3 coarse_in2 vss vss nmos_rvt l=20n nfin=24 ; 2 fins per ff, the same rc in every bit
Rup2_3 cell2_3 vdd_dco {320k*rscale} ; about 2.4 ns with the cell, 18 times the open cell reactance at 1.4 ghz
Rdn2_3 cell2_3 vss {320k*rscale} ; as rup
Cw_cell2_3 cell2_3 vss {0.15f*cscale}
Cc3_1 ring1 cell3_1 {24.25f*cscale} ; 8 lsb
Nsw3_1 cell3_1 coarse_in3 vss vss nmos_rvt l=20n nfin=48 ; 2 fins per ff, the same rc in every bit
Rup3_1 cell3_1 vdd_dco {160k*rscale} ; about 2.4 ns with the cell, 18 times the open cell reactance at 1.4 ghz
Rdn3_1 cell3_1 vss {160k*rscale} ; as rup
Cw_cell3_1 cell3_1 vss {0.15f*cscale}
Cc3_2 ring2 cell3_2 {24.25f*cscale} ; 8 lsb
Nsw3_2 cell3_2 coarse_in3 vss vss nmos_rvt l=20n nfin=48 ; 2 fins per ff, the same rc in every bit
Rup3_2 cell3_2 vdd_dco {160k*rscale} ; about 2.4 ns with the cell, 18 times the open cell reactance at 1.4 ghz
Rdn3_2 cell3_2 vss {160k*rscale} ; as rup
Cw_cell3_2 cell3_2 vss {0.15f*cscale}
Cc3_3 ring3 cell3_3 {24.25f*cscale} ; 8 lsb
Nsw3_3 cell3_3 coarse_in3 vss vss nmos_rvt l=20n nfin=48 ; 2 fins per ff, the same rc in every bit
Rup3_3 cell3_3 vdd_dco {160k*rscale} ; about 2.4 ns with the cell, 18 times the open cell reactance at 1.4 ghz
Rdn3_3 cell3_3 vss {160k*rscale} ; as rup
Cw_cell3_3 cell3_3 vss {0.15f*cscale}
Cc4_1 ring1 cell4_1 {48.25f*cscale} ; 16 lsb
Nsw4_1 cell4_1 coarse_in4 vss vss nmos_rvt l=20n nfin=96 ; 2 fins per ff, the same rc in every bit
Rup4_1 cell4_1 vdd_dco {80k*rscale} ; about 2.4 ns with the cell, 18 times the open cell reactance at 1.4 ghz
Rdn4_1 cell4_1 vss {80k*rscale} ; as rup
Cw_cell4_1 cell4_1 vss {0.15f*cscale}
Cc4_2 ring2 cell4_2 {48.25f*cscale} ; 16 lsb
Nsw4_2 cell4_2 coarse_in4 vss vss nmos_rvt l=20n nfin=96 ; 2 fins per ff, the same rc in every bit
Rup4_2 cell4_2 vdd_dco {80k*rscale} ; about 2.4 ns with the cell, 18 times the open cell reactance at 1.4 ghz
Rdn4_2 cell4_2 vss {80k*rscale} ; as rup
Cw_cell4_2 cell4_2 vss {0.15f*cscale}
Cc4_3 ring3 cell4_3 {48.25f*cscale} ; 16 lsb
Nsw4_3 cell4_3 coarse_in4 vss vss nmos_rvt l=20n nfin=96 ; 2 fins per ff, the same rc in every bit
Rup4_3 cell4_3 vdd_dco {80k*rscale} ; about 2.4 ns with the cell, 18 times the open cell reactance at 1.4 ghz
Rdn4_3 cell4_3 vss {80k*rscale} ; as rup
Cw_cell4_3 cell4_3 vss {0.15f*cscale}
Cc5_1 ring1 cell5_1 {96.25f*cscale} ; 32 lsb
Nsw5_1 cell5_1 coarse_in5 vss vss nmos_rvt l=20n nfin=192 ; 2 fins per ff, the same rc in every bit
Rup5_1 cell5_1 vdd_dco {40k*rscale} ; about 2.4 ns with the cell, 18 times the open cell reactance at 1.4 ghz
Rdn5_1 cell5_1 vss {40k*rscale} ; as rup
Cw_cell5_1 cell5_1 vss {0.15f*cscale}
Cc5_2 ring2 cell5_2 {96.25f*cscale} ; 32 lsb
Nsw5_2 cell5_2 coarse_in5 vss vss nmos_rvt l=20n nfin=192 ; 2 fins per ff, the same rc in every bit
Rup5_2 cell5_2 vdd_dco {40k*rscale} ; about 2.4 ns with the cell, 18 times the open cell reactance at 1.4 ghz
Rdn5_2 cell5_2 vss {40k*rscale} ; as rup
Cw_cell5_2 cell5_2 vss {0.15f*cscale}
Cc5_3 ring3 cell5_3 {96.25f*cscale} ; 32 lsb
Nsw5_3 cell5_3 coarse_in5 vss vss nmos_rvt l=20n nfin=192 ; 2 fins per ff, the same rc in every bit
Rup5_3 cell5_3 vdd_dco {40k*rscale} ; about 2.4 ns with the cell, 18 times the open cell reactance at 1.4 ghz
Rdn5_3 cell5_3 vss {40k*rscale} ; as rup
Cw_cell5_3 cell5_3 vss {0.15f*cscale}
Cc6_1 ring1 cell6_1 {192.25f*cscale} ; 64 lsb
Nsw6_1 cell6_1 coarse_in6 vss vss nmos_rvt l=20n nfin=384 ; 2 fins per ff, the same rc in every bit
Rup6_1 cell6_1 vdd_dco {20k*rscale} ; about 2.4 ns with the cell, 18 times the open cell reactance at 1.4 ghz
Rdn6_1 cell6_1 vss {20k*rscale} ; as rup
Cw_cell6_1 cell6_1 vss {0.15f*cscale}
Cc6_2 ring2 cell6_2 {192.25f*cscale} ; 64 lsb
Nsw6_2 cell6_2 coarse_in6 vss vss nmos_rvt l=20n nfin=384 ; 2 fins per ff, the same rc in every bit
Rup6_2 cell6_2 vdd_dco {20k*rscale} ; about 2.4 ns with the cell, 18 times the open cell reactance at 1.4 ghz
Rdn6_2 cell6_2 vss {20k*rscale} ; as rup
Cw_cell6_2 cell6_2 vss {0.15f*cscale}
Cc6_3 ring3 cell6_3 {192.25f*cscale} ; 64 lsb
Nsw6_3 cell6_3 coarse_in6 vss vss nmos_rvt l=20n nfin=384 ; 2 fins per ff, the same rc in every bit
Rup6_3 cell6_3 vdd_dco {20k*rscale} ; about 2.4 ns with the cell, 18 times the open cell reactance at 1.4 ghz
Rdn6_3 cell6_3 vss {20k*rscale} ; as rup
Cw_cell6_3 cell6_3 vss {0.15f*cscale}

* fine code buffers
Nfbuf0_p fine_in0 f0 vdd_dco vdd_dco pmos_rvt l=20n nfin=2 ; nearest whole fin above half
Nfbuf0_n fine_in0 f0 vss vss nmos_rvt l=20n nfin=2 ; nearest whole fin above half
Nfbuf1_p fine_in1 f1 vdd_dco vdd_dco pmos_rvt l=20n nfin=3 ; half the varactor fins, so every line settles alike
Nfbuf1_n fine_in1 f1 vss vss nmos_rvt l=20n nfin=3 ; half the varactor fins, so every line settles alike
Nfbuf2_p fine_in2 f2 vdd_dco vdd_dco pmos_rvt l=20n nfin=6 ; half the varactor fins, so every line settles alike
Nfbuf2_n fine_in2 f2 vss vss nmos_rvt l=20n nfin=6 ; half the varactor fins, so every line settles alike
Nfbuf3_p fine_in3 f3 vdd_dco vdd_dco pmos_rvt l=20n nfin=12 ; half the varactor fins, so every line settles alike
Nfbuf3_n fine_in3 f3 vss vss nmos_rvt l=20n nfin=12 ; half the varactor fins, so every line settles alike
Nfbuf4_p fine_in4 f4 vdd_dco vdd_dco pmos_rvt l=20n nfin=24 ; half the varactor fins, so every line settles alike
Nfbuf4_n fine_in4 f4 vss vss nmos_rvt l=20n nfin=24 ; half the varactor fins, so every line settles alike
Nfbuf5_p fine_in5 f5 vdd_dco vdd_dco pmos_rvt l=20n nfin=48 ; half the varactor fins, so every line settles alike
Nfbuf5_n fine_in5 f5 vss vss nmos_rvt l=20n nfin=48 ; half the varactor fins, so every line settles alike
Nfbuf6_p fine_in6 f6 vdd_dco vdd_dco pmos_rvt l=20n nfin=96 ; half the varactor fins, so every line settles alike
Nfbuf6_n fine_in6 f6 vss vss nmos_rvt l=20n nfin=96 ; half the varactor fins, so every line settles alike
Nfbuf7_p fine_in7 f7 vdd_dco vdd_dco pmos_rvt l=20n nfin=192 ; half the varactor fins, so every line settles alike
Nfbuf7_n fine_in7 f7 vss vss nmos_rvt l=20n nfin=192 ; half the varactor fins, so every line settles alike
Cw_fine_in0 fine_in0 vss {0.15f*cscale}
Cw_fine_in1 fine_in1 vss {0.15f*cscale}
Cw_fine_in2 fine_in2 vss {0.15f*cscale}
Cw_fine_in3 fine_in3 vss {0.15f*cscale}
Cw_fine_in4 fine_in4 vss {0.15f*cscale}
Cw_fine_in5 fine_in5 vss {0.15f*cscale}
Cw_fine_in6 fine_in6 vss {0.15f*cscale}
Cw_fine_in7 fine_in7 vss {0.15f*cscale}

* fine bank on ring1
* pmos gate varactors with source and drain on the buffered line. a high line inverts the channel while
* ring1 is low and a low line never does. there is no inner net, so the bank scales exactly with fins.
Nvar0 fine_in0 ring1 fine_in0 vdd_dco pmos_rvt l=23n nfin=3 ; 3 fins of 23 nm a fine lsb, so a coarse step is 105 to 150 of them
Nvar1 fine_in1 ring1 fine_in1 vdd_dco pmos_rvt l=23n nfin=6 ; 2 lsb
Nvar2 fine_in2 ring1 fine_in2 vdd_dco pmos_rvt l=23n nfin=12 ; 4 lsb
Nvar3 fine_in3 ring1 fine_in3 vdd_dco pmos_rvt l=23n nfin=24 ; 8 lsb
Nvar4 fine_in4 ring1 fine_in4 vdd_dco pmos_rvt l=23n nfin=48 ; 16 lsb
Nvar5 fine_in5 ring1 fine_in5 vdd_dco pmos_rvt l=23n nfin=96 ; 32 lsb
Nvar6 fine_in6 ring1 fine_in6 vdd_dco pmos_rvt l=23n nfin=192 ; 64 lsb
Nvar7 fine_in7 ring1 fine_in7 vdd_dco pmos_rvt l=23n nfin=384 ; 128 lsb

.ends dco
