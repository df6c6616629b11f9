.subckt dco en c0 c1 c2 c3 c4 c5 c6 f0 f1 f2 f3 f4 f5 f6 f7 ck vdd_dco vss

* ring
* every stage is a two-high stack of 20 nm gates, which gives the flicker noise of a 40 nm gate
Nnand_en_p ring1 en vdd_dco vdd_dco pmos_rvt l=20n nfin=8 nf=2 asej=2.6e-15 adej=1.768e-15 psej=9.04e-07 pdej=5.44e-07 ; holds ring1 high while en is low
Nnand_p1 nand_pm ring3 vdd_dco vdd_dco pmos_rvt l=20n nfin=8 nf=23 asej=2.075e-14 adej=2.075e-14 psej=6.436e-06 pdej=6.436e-06
Nnand_p2 ring1 ring3 nand_pm vdd_dco pmos_rvt l=20n nfin=8 nf=23 asej=2.075e-14 adej=2.075e-14 psej=6.436e-06 pdej=6.436e-06
Nnand_n ring1 ring3 nand_nm vss nmos_rvt l=20n nfin=8 nf=23 asej=2.075e-14 adej=2.075e-14 psej=6.436e-06 pdej=6.436e-06
Nnand_en_n nand_nm en vss vss nmos_rvt l=20n nfin=8 nf=23 asej=2.075e-14 adej=2.075e-14 psej=6.436e-06 pdej=6.436e-06
Ninv2_p1 inv2_pm ring1 vdd_dco vdd_dco pmos_rvt l=20n nfin=8 nf=23 asej=2.075e-14 adej=2.075e-14 psej=6.436e-06 pdej=6.436e-06
Ninv2_p2 ring2 ring1 inv2_pm vdd_dco pmos_rvt l=20n nfin=8 nf=23 asej=2.075e-14 adej=2.075e-14 psej=6.436e-06 pdej=6.436e-06
Ninv2_n1 ring2 ring1 inv2_nm vss nmos_rvt l=20n nfin=8 nf=23 asej=2.075e-14 adej=2.075e-14 psej=6.436e-06 pdej=6.436e-06
Ninv2_n2 inv2_nm ring1 vss vss nmos_rvt l=20n nfin=8 nf=23 asej=2.075e-14 adej=2.075e-14 psej=6.436e-06 pdej=6.436e-06
Ninv3_p1 inv3_pm ring2 vdd_dco vdd_dco pmos_rvt l=20n nfin=8 nf=23 asej=2.075e-14 adej=2.075e-14 psej=6.436e-06 pdej=6.436e-06
Ninv3_p2 ring3 ring2 inv3_pm vdd_dco pmos_rvt l=20n nfin=8 nf=23 asej=2.075e-14 adej=2.075e-14 psej=6.436e-06 pdej=6.436e-06
Ninv3_n1 ring3 ring2 inv3_nm vss nmos_rvt l=20n nfin=8 nf=23 asej=2.075e-14 adej=2.075e-14 psej=6.436e-06 pdej=6.436e-06
Ninv3_n2 inv3_nm ring2 vss vss nmos_rvt l=20n nfin=8 nf=23 asej=2.075e-14 adej=2.075e-14 psej=6.436e-06 pdej=6.436e-06
Cw_ring1 ring1 vss {cwire*cscale}
Cw_ring2 ring2 vss {cwire*cscale}
Cw_ring3 ring3 vss {cwire*cscale}
Cw_nand_pm nand_pm vss {cwire*cscale}
Cw_nand_nm nand_nm vss {cwire*cscale}
Cw_inv2_pm inv2_pm vss {cwire*cscale}
Cw_inv2_nm inv2_nm vss {cwire*cscale}
Cw_inv3_pm inv3_pm vss {cwire*cscale}
Cw_inv3_nm inv3_nm vss {cwire*cscale}

* tap buffer
Ntap1_p tap ring2 vdd_dco vdd_dco pmos_rvt l=20n nfin=6 nf=1 asej=9.75e-16 adej=9.75e-16 psej=3.39e-07 pdej=3.39e-07
Ntap1_n tap ring2 vss vss nmos_rvt l=20n nfin=6 nf=1 asej=9.75e-16 adej=9.75e-16 psej=3.39e-07 pdej=3.39e-07
Ntap2_p ck tap vdd_dco vdd_dco pmos_rvt l=20n nfin=8 nf=2 asej=2.6e-15 adej=1.768e-15 psej=9.04e-07 pdej=5.44e-07
Ntap2_n ck tap vss vss nmos_rvt l=20n nfin=8 nf=2 asej=2.6e-15 adej=1.768e-15 psej=9.04e-07 pdej=5.44e-07
Cw_tap tap vss {cwire*cscale}

* coarse code buffers
Ncbuf0_p coarse_in0 c0 vdd_dco vdd_dco pmos_rvt l=20n nfin=6 nf=1 asej=9.75e-16 adej=9.75e-16 psej=3.39e-07 pdej=3.39e-07
Ncbuf0_n coarse_in0 c0 vss vss nmos_rvt l=20n nfin=6 nf=1 asej=9.75e-16 adej=9.75e-16 psej=3.39e-07 pdej=3.39e-07
Ncbuf1_p coarse_in1 c1 vdd_dco vdd_dco pmos_rvt l=20n nfin=6 nf=1 asej=9.75e-16 adej=9.75e-16 psej=3.39e-07 pdej=3.39e-07
Ncbuf1_n coarse_in1 c1 vss vss nmos_rvt l=20n nfin=6 nf=1 asej=9.75e-16 adej=9.75e-16 psej=3.39e-07 pdej=3.39e-07
Ncbuf2_p coarse_in2 c2 vdd_dco vdd_dco pmos_rvt l=20n nfin=6 nf=1 asej=9.75e-16 adej=9.75e-16 psej=3.39e-07 pdej=3.39e-07
Ncbuf2_n coarse_in2 c2 vss vss nmos_rvt l=20n nfin=6 nf=1 asej=9.75e-16 adej=9.75e-16 psej=3.39e-07 pdej=3.39e-07
Ncbuf3_p coarse_in3 c3 vdd_dco vdd_dco pmos_rvt l=20n nfin=6 nf=1 asej=9.75e-16 adej=9.75e-16 psej=3.39e-07 pdej=3.39e-07
Ncbuf3_n coarse_in3 c3 vss vss nmos_rvt l=20n nfin=6 nf=1 asej=9.75e-16 adej=9.75e-16 psej=3.39e-07 pdej=3.39e-07
Ncbuf4_p coarse_in4 c4 vdd_dco vdd_dco pmos_rvt l=20n nfin=6 nf=1 asej=9.75e-16 adej=9.75e-16 psej=3.39e-07 pdej=3.39e-07
Ncbuf4_n coarse_in4 c4 vss vss nmos_rvt l=20n nfin=6 nf=1 asej=9.75e-16 adej=9.75e-16 psej=3.39e-07 pdej=3.39e-07
Ncbuf5_p coarse_in5 c5 vdd_dco vdd_dco pmos_rvt l=20n nfin=6 nf=2 asej=1.95e-15 adej=1.326e-15 psej=6.78e-07 pdej=4.08e-07
Ncbuf5_n coarse_in5 c5 vss vss nmos_rvt l=20n nfin=6 nf=2 asej=1.95e-15 adej=1.326e-15 psej=6.78e-07 pdej=4.08e-07
Ncbuf6_p coarse_in6 c6 vdd_dco vdd_dco pmos_rvt l=20n nfin=6 nf=2 asej=1.95e-15 adej=1.326e-15 psej=6.78e-07 pdej=4.08e-07
Ncbuf6_n coarse_in6 c6 vss vss nmos_rvt l=20n nfin=6 nf=2 asej=1.95e-15 adej=1.326e-15 psej=6.78e-07 pdej=4.08e-07
Cw_coarse_in0 coarse_in0 vss {cwire*cscale}
Cw_coarse_in1 coarse_in1 vss {cwire*cscale}
Cw_coarse_in2 coarse_in2 vss {cwire*cscale}
Cw_coarse_in3 coarse_in3 vss {cwire*cscale}
Cw_coarse_in4 coarse_in4 vss {cwire*cscale}
Cw_coarse_in5 coarse_in5 vss {cwire*cscale}
Cw_coarse_in6 coarse_in6 vss {cwire*cscale}

* coarse bank, one binary set on each ring node
* the inner net of an open cell follows its ring node at about 0.9 of the swing. its divider holds it at
* 0.6 of vdd_dco, so its low peak stays about 90 mv above vss. every coupling capacitor is 0.2 ff above its
* binary weight, set from the carries measured at ss_hot and at ss, 0.665 v, -40 c, because the wire and
* junction load of the inner net make a small cell switch less than its share.
Cc0_1 ring1 cell0_1 {2.2f*cscale}
Nsw0_1 cell0_1 coarse_in0 vss vss nmos_rvt l=20n nfin=4 nf=1 asej=6.5e-16 adej=6.5e-16 psej=2.26e-07 pdej=2.26e-07
Rup0_1 cell0_1 vdd_dco {1.067meg*rscale}
Rdn0_1 cell0_1 vss {1.6meg*rscale}
Cw_cell0_1 cell0_1 vss {cwire*cscale}
Cc0_2 ring2 cell0_2 {2.2f*cscale}
Nsw0_2 cell0_2 coarse_in0 vss vss nmos_rvt l=20n nfin=4 nf=1 asej=6.5e-16 adej=6.5e-16 psej=2.26e-07 pdej=2.26e-07
Rup0_2 cell0_2 vdd_dco {1.067meg*rscale}
Rdn0_2 cell0_2 vss {1.6meg*rscale}
Cw_cell0_2 cell0_2 vss {cwire*cscale}
Cc0_3 ring3 cell0_3 {2.2f*cscale}
Nsw0_3 cell0_3 coarse_in0 vss vss nmos_rvt l=20n nfin=4 nf=1 asej=6.5e-16 adej=6.5e-16 psej=2.26e-07 pdej=2.26e-07
Rup0_3 cell0_3 vdd_dco {1.067meg*rscale}
Rdn0_3 cell0_3 vss {1.6meg*rscale}
Cw_cell0_3 cell0_3 vss {cwire*cscale}
Cc1_1 ring1 cell1_1 {4.2f*cscale}
Nsw1_1 cell1_1 coarse_in1 vss vss nmos_rvt l=20n nfin=4 nf=2 asej=1.3e-15 adej=8.84e-16 psej=4.52e-07 pdej=2.72e-07
Rup1_1 cell1_1 vdd_dco {533.3k*rscale}
Rdn1_1 cell1_1 vss {800k*rscale}
Cw_cell1_1 cell1_1 vss {cwire*cscale}
Cc1_2 ring2 cell1_2 {4.2f*cscale}
Nsw1_2 cell1_2 coarse_in1 vss vss nmos_rvt l=20n nfin=4 nf=2 asej=1.3e-15 adej=8.84e-16 psej=4.52e-07 pdej=2.72e-07
Rup1_2 cell1_2 vdd_dco {533.3k*rscale}
Rdn1_2 cell1_2 vss {800k*rscale}
Cw_cell1_2 cell1_2 vss {cwire*cscale}
Cc1_3 ring3 cell1_3 {4.2f*cscale}
Nsw1_3 cell1_3 coarse_in1 vss vss nmos_rvt l=20n nfin=4 nf=2 asej=1.3e-15 adej=8.84e-16 psej=4.52e-07 pdej=2.72e-07
Rup1_3 cell1_3 vdd_dco {533.3k*rscale}
Rdn1_3 cell1_3 vss {800k*rscale}
Cw_cell1_3 cell1_3 vss {cwire*cscale}
Cc2_1 ring1 cell2_1 {8.2f*cscale}
Nsw2_1 cell2_1 coarse_in2 vss vss nmos_rvt l=20n nfin=4 nf=4 asej=2.184e-15 adej=1.768e-15 psej=7.24e-07 pdej=5.44e-07
Rup2_1 cell2_1 vdd_dco {266.7k*rscale}
Rdn2_1 cell2_1 vss {400k*rscale}
Cw_cell2_1 cell2_1 vss {cwire*cscale}
Cc2_2 ring2 cell2_2 {8.2f*cscale}
Nsw2_2 cell2_2 coarse_in2 vss vss nmos_rvt l=20n nfin=4 nf=4 asej=2.184e-15 adej=1.768e-15 psej=7.24e-07 pdej=5.44e-07
Rup2_2 cell2_2 vdd_dco {266.7k*rscale}
Rdn2_2 cell2_2 vss {400k*rscale}
Cw_cell2_2 cell2_2 vss {cwire*cscale}
Cc2_3 ring3 cell2_3 {8.2f*cscale}
Nsw2_3 cell2_3 coarse_in2 vss vss nmos_rvt l=20n nfin=4 nf=4 asej=2.184e-15 adej=1.768e-15 psej=7.24e-07 pdej=5.44e-07
Rup2_3 cell2_3 vdd_dco {266.7k*rscale}
Rdn2_3 cell2_3 vss {400k*rscale}
Cw_cell2_3 cell2_3 vss {cwire*cscale}
Cc3_1 ring1 cell3_1 {16.2f*cscale}
Nsw3_1 cell3_1 coarse_in3 vss vss nmos_rvt l=20n nfin=4 nf=8 asej=3.952e-15 adej=3.536e-15 psej=1.268e-06 pdej=1.088e-06
Rup3_1 cell3_1 vdd_dco {133.3k*rscale}
Rdn3_1 cell3_1 vss {200k*rscale}
Cw_cell3_1 cell3_1 vss {cwire*cscale}
Cc3_2 ring2 cell3_2 {16.2f*cscale}
Nsw3_2 cell3_2 coarse_in3 vss vss nmos_rvt l=20n nfin=4 nf=8 asej=3.952e-15 adej=3.536e-15 psej=1.268e-06 pdej=1.088e-06
Rup3_2 cell3_2 vdd_dco {133.3k*rscale}
Rdn3_2 cell3_2 vss {200k*rscale}
Cw_cell3_2 cell3_2 vss {cwire*cscale}
Cc3_3 ring3 cell3_3 {16.2f*cscale}
Nsw3_3 cell3_3 coarse_in3 vss vss nmos_rvt l=20n nfin=4 nf=8 asej=3.952e-15 adej=3.536e-15 psej=1.268e-06 pdej=1.088e-06
Rup3_3 cell3_3 vdd_dco {133.3k*rscale}
Rdn3_3 cell3_3 vss {200k*rscale}
Cw_cell3_3 cell3_3 vss {cwire*cscale}
Cc4_1 ring1 cell4_1 {32.2f*cscale}
Nsw4_1 cell4_1 coarse_in4 vss vss nmos_rvt l=20n nfin=4 nf=16 asej=7.488e-15 adej=7.072e-15 psej=2.356e-06 pdej=2.176e-06
Rup4_1 cell4_1 vdd_dco {66.67k*rscale}
Rdn4_1 cell4_1 vss {100k*rscale}
Cw_cell4_1 cell4_1 vss {cwire*cscale}
Cc4_2 ring2 cell4_2 {32.2f*cscale}
Nsw4_2 cell4_2 coarse_in4 vss vss nmos_rvt l=20n nfin=4 nf=16 asej=7.488e-15 adej=7.072e-15 psej=2.356e-06 pdej=2.176e-06
Rup4_2 cell4_2 vdd_dco {66.67k*rscale}
Rdn4_2 cell4_2 vss {100k*rscale}
Cw_cell4_2 cell4_2 vss {cwire*cscale}
Cc4_3 ring3 cell4_3 {32.2f*cscale}
Nsw4_3 cell4_3 coarse_in4 vss vss nmos_rvt l=20n nfin=4 nf=16 asej=7.488e-15 adej=7.072e-15 psej=2.356e-06 pdej=2.176e-06
Rup4_3 cell4_3 vdd_dco {66.67k*rscale}
Rdn4_3 cell4_3 vss {100k*rscale}
Cw_cell4_3 cell4_3 vss {cwire*cscale}
Cc5_1 ring1 cell5_1 {64.2f*cscale}
Nsw5_1 cell5_1 coarse_in5 vss vss nmos_rvt l=20n nfin=4 nf=32 asej=1.456e-14 adej=1.414e-14 psej=4.532e-06 pdej=4.352e-06
Rup5_1 cell5_1 vdd_dco {33.33k*rscale}
Rdn5_1 cell5_1 vss {50k*rscale}
Cw_cell5_1 cell5_1 vss {cwire*cscale}
Cc5_2 ring2 cell5_2 {64.2f*cscale}
Nsw5_2 cell5_2 coarse_in5 vss vss nmos_rvt l=20n nfin=4 nf=32 asej=1.456e-14 adej=1.414e-14 psej=4.532e-06 pdej=4.352e-06
Rup5_2 cell5_2 vdd_dco {33.33k*rscale}
Rdn5_2 cell5_2 vss {50k*rscale}
Cw_cell5_2 cell5_2 vss {cwire*cscale}
Cc5_3 ring3 cell5_3 {64.2f*cscale}
Nsw5_3 cell5_3 coarse_in5 vss vss nmos_rvt l=20n nfin=4 nf=32 asej=1.456e-14 adej=1.414e-14 psej=4.532e-06 pdej=4.352e-06
Rup5_3 cell5_3 vdd_dco {33.33k*rscale}
Rdn5_3 cell5_3 vss {50k*rscale}
Cw_cell5_3 cell5_3 vss {cwire*cscale}
Cc6_1 ring1 cell6_1 {128.2f*cscale}
Nsw6_1 cell6_1 coarse_in6 vss vss nmos_rvt l=20n nfin=4 nf=64 asej=2.87e-14 adej=2.829e-14 psej=8.884e-06 pdej=8.704e-06
Rup6_1 cell6_1 vdd_dco {16.67k*rscale}
Rdn6_1 cell6_1 vss {25k*rscale}
Cw_cell6_1 cell6_1 vss {cwire*cscale}
Cc6_2 ring2 cell6_2 {128.2f*cscale}
Nsw6_2 cell6_2 coarse_in6 vss vss nmos_rvt l=20n nfin=4 nf=64 asej=2.87e-14 adej=2.829e-14 psej=8.884e-06 pdej=8.704e-06
Rup6_2 cell6_2 vdd_dco {16.67k*rscale}
Rdn6_2 cell6_2 vss {25k*rscale}
Cw_cell6_2 cell6_2 vss {cwire*cscale}
Cc6_3 ring3 cell6_3 {128.2f*cscale}
Nsw6_3 cell6_3 coarse_in6 vss vss nmos_rvt l=20n nfin=4 nf=64 asej=2.87e-14 adej=2.829e-14 psej=8.884e-06 pdej=8.704e-06
Rup6_3 cell6_3 vdd_dco {16.67k*rscale}
Rdn6_3 cell6_3 vss {25k*rscale}
Cw_cell6_3 cell6_3 vss {cwire*cscale}

* fine code buffers
Nfbuf0_p fine_in0 f0 vdd_dco vdd_dco pmos_rvt l=20n nfin=2 nf=1 asej=3.25e-16 adej=3.25e-16 psej=1.13e-07 pdej=1.13e-07
Nfbuf0_n fine_in0 f0 vss vss nmos_rvt l=20n nfin=2 nf=1 asej=3.25e-16 adej=3.25e-16 psej=1.13e-07 pdej=1.13e-07
Nfbuf1_p fine_in1 f1 vdd_dco vdd_dco pmos_rvt l=20n nfin=2 nf=1 asej=3.25e-16 adej=3.25e-16 psej=1.13e-07 pdej=1.13e-07
Nfbuf1_n fine_in1 f1 vss vss nmos_rvt l=20n nfin=2 nf=1 asej=3.25e-16 adej=3.25e-16 psej=1.13e-07 pdej=1.13e-07
Nfbuf2_p fine_in2 f2 vdd_dco vdd_dco pmos_rvt l=20n nfin=4 nf=1 asej=6.5e-16 adej=6.5e-16 psej=2.26e-07 pdej=2.26e-07
Nfbuf2_n fine_in2 f2 vss vss nmos_rvt l=20n nfin=4 nf=1 asej=6.5e-16 adej=6.5e-16 psej=2.26e-07 pdej=2.26e-07
Nfbuf3_p fine_in3 f3 vdd_dco vdd_dco pmos_rvt l=20n nfin=8 nf=1 asej=1.3e-15 adej=1.3e-15 psej=4.52e-07 pdej=4.52e-07
Nfbuf3_n fine_in3 f3 vss vss nmos_rvt l=20n nfin=8 nf=1 asej=1.3e-15 adej=1.3e-15 psej=4.52e-07 pdej=4.52e-07
Nfbuf4_p fine_in4 f4 vdd_dco vdd_dco pmos_rvt l=20n nfin=8 nf=2 asej=2.6e-15 adej=1.768e-15 psej=9.04e-07 pdej=5.44e-07
Nfbuf4_n fine_in4 f4 vss vss nmos_rvt l=20n nfin=8 nf=2 asej=2.6e-15 adej=1.768e-15 psej=9.04e-07 pdej=5.44e-07
Nfbuf5_p fine_in5 f5 vdd_dco vdd_dco pmos_rvt l=20n nfin=8 nf=4 asej=4.368e-15 adej=3.536e-15 psej=1.448e-06 pdej=1.088e-06
Nfbuf5_n fine_in5 f5 vss vss nmos_rvt l=20n nfin=8 nf=4 asej=4.368e-15 adej=3.536e-15 psej=1.448e-06 pdej=1.088e-06
Nfbuf6_p fine_in6 f6 vdd_dco vdd_dco pmos_rvt l=20n nfin=8 nf=8 asej=7.904e-15 adej=7.072e-15 psej=2.536e-06 pdej=2.176e-06
Nfbuf6_n fine_in6 f6 vss vss nmos_rvt l=20n nfin=8 nf=8 asej=7.904e-15 adej=7.072e-15 psej=2.536e-06 pdej=2.176e-06
Nfbuf7_p fine_in7 f7 vdd_dco vdd_dco pmos_rvt l=20n nfin=8 nf=16 asej=1.498e-14 adej=1.414e-14 psej=4.712e-06 pdej=4.352e-06
Nfbuf7_n fine_in7 f7 vss vss nmos_rvt l=20n nfin=8 nf=16 asej=1.498e-14 adej=1.414e-14 psej=4.712e-06 pdej=4.352e-06
Cw_fine_in0 fine_in0 vss {cwire*cscale}
Cw_fine_in1 fine_in1 vss {cwire*cscale}
Cw_fine_in2 fine_in2 vss {cwire*cscale}
Cw_fine_in3 fine_in3 vss {cwire*cscale}
Cw_fine_in4 fine_in4 vss {cwire*cscale}
Cw_fine_in5 fine_in5 vss {cwire*cscale}
Cw_fine_in6 fine_in6 vss {cwire*cscale}
Cw_fine_in7 fine_in7 vss {cwire*cscale}

* fine bank on ring1
* slvt pmos gate varactors with source and drain on the buffered line. a high line inverts the channel
* while ring1 is low, and the low threshold keeps the step's spread over the corners small.
Nvar0 fine_in0 ring1 fine_in0 vdd_dco pmos_slvt l=20n nfin=2 nf=1 asej=3.25e-16 adej=3.25e-16 psej=1.13e-07 pdej=1.13e-07
Nvar1 fine_in1 ring1 fine_in1 vdd_dco pmos_slvt l=20n nfin=4 nf=1 asej=6.5e-16 adej=6.5e-16 psej=2.26e-07 pdej=2.26e-07
Nvar2 fine_in2 ring1 fine_in2 vdd_dco pmos_slvt l=20n nfin=4 nf=2 asej=1.3e-15 adej=8.84e-16 psej=4.52e-07 pdej=2.72e-07
Nvar3 fine_in3 ring1 fine_in3 vdd_dco pmos_slvt l=20n nfin=4 nf=4 asej=2.184e-15 adej=1.768e-15 psej=7.24e-07 pdej=5.44e-07
Nvar4 fine_in4 ring1 fine_in4 vdd_dco pmos_slvt l=20n nfin=4 nf=8 asej=3.952e-15 adej=3.536e-15 psej=1.268e-06 pdej=1.088e-06
Nvar5 fine_in5 ring1 fine_in5 vdd_dco pmos_slvt l=20n nfin=4 nf=16 asej=7.488e-15 adej=7.072e-15 psej=2.356e-06 pdej=2.176e-06
Nvar6 fine_in6 ring1 fine_in6 vdd_dco pmos_slvt l=20n nfin=4 nf=32 asej=1.456e-14 adej=1.414e-14 psej=4.532e-06 pdej=4.352e-06
Nvar7 fine_in7 ring1 fine_in7 vdd_dco pmos_slvt l=20n nfin=4 nf=64 asej=2.87e-14 adej=2.829e-14 psej=8.884e-06 pdej=8.704e-06

.ends dco
