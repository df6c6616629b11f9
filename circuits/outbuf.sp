.subckt outbuf ck out vdd vss

* tapered inverter chain
Nmp1 ck1 ck vdd vdd pmos_rvt l=20n nfin=2 ; 2 fins, light load on the shared dco tap
Nmn1 ck1 ck vss vss nmos_rvt l=20n nfin=2 ; 2 fins, light load on the shared dco tap
Cw_ck1 ck1 vss {0.15f*cscale}

Nmp2 ck2 ck1 vdd vdd pmos_rvt l=20n nfin=4 ; 4 fins, fanout about 2.5
Nmn2 ck2 ck1 vss vss nmos_rvt l=20n nfin=4 ; 4 fins, fanout about 2.5
Cw_ck2 ck2 vss {0.15f*cscale}

Nmp3 ck3 ck2 vdd vdd pmos_rvt l=20n nfin=10 ; 10 fins, fanout about 2.5
Nmn3 ck3 ck2 vss vss nmos_rvt l=20n nfin=8 ; 8 fins, fanout about 2.5
Cw_ck3 ck3 vss {0.15f*cscale}

Nmp4 out ck3 vdd vdd pmos_rvt l=20n nfin=28 ; 28 fins, 15 ps edges into 20 fF and a 16-fin inverter
Nmn4 out ck3 vss vss nmos_rvt l=20n nfin=24 ; 24 fins, fewer than the pmos to match rise and fall

.ends outbuf
