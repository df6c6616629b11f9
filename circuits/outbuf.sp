.subckt outbuf ck out vdd vss

* tapered inverter chain
Nmp1 ck1 ck vdd vdd pmos_rvt l=20n nfin=2 nf=1 asej=3.25e-16 adej=3.25e-16 psej=1.13e-07 pdej=1.13e-07
Nmn1 ck1 ck vss vss nmos_rvt l=20n nfin=2 nf=1 asej=3.25e-16 adej=3.25e-16 psej=1.13e-07 pdej=1.13e-07
Cw_ck1 ck1 vss {cwire*cscale}

Nmp2 ck2 ck1 vdd vdd pmos_rvt l=20n nfin=5 nf=1 asej=8.125e-16 adej=8.125e-16 psej=2.825e-07 pdej=2.825e-07
Nmn2 ck2 ck1 vss vss nmos_rvt l=20n nfin=5 nf=1 asej=8.125e-16 adej=8.125e-16 psej=2.825e-07 pdej=2.825e-07
Cw_ck2 ck2 vss {cwire*cscale}

Nmp3 ck3 ck2 vdd vdd pmos_lvt l=20n nfin=14 nf=1 asej=2.275e-15 adej=2.275e-15 psej=7.91e-07 pdej=7.91e-07
Nmn3 ck3 ck2 vss vss nmos_lvt l=20n nfin=12 nf=1 asej=1.95e-15 adej=1.95e-15 psej=6.78e-07 pdej=6.78e-07
Cw_ck3 ck3 vss {cwire*cscale}

* fewer nmos fins to match rise and fall
Nmp4 out ck3 vdd vdd pmos_lvt l=20n nfin=38 nf=1 asej=6.175e-15 adej=6.175e-15 psej=2.147e-06 pdej=2.147e-06
Nmn4 out ck3 vss vss nmos_lvt l=20n nfin=32 nf=1 asej=5.2e-15 adej=5.2e-15 psej=1.808e-06 pdej=1.808e-06

.ends outbuf
