.subckt outbuf ck out vdd vss

* tapered inverter chain
Nmp1 ck1 ck vdd vdd pmos_rvt l=20n nfin=2 nf=1 asej=3.25e-16 adej=3.25e-16 psej=1.13e-07 pdej=1.13e-07
Nmn1 ck1 ck vss vss nmos_rvt l=20n nfin=2 nf=1 asej=3.25e-16 adej=3.25e-16 psej=1.13e-07 pdej=1.13e-07
Cw_ck1 ck1 vss {0.15f*cscale}

Nmp2 ck2 ck1 vdd vdd pmos_rvt l=20n nfin=4 nf=1 asej=6.5e-16 adej=6.5e-16 psej=2.26e-07 pdej=2.26e-07
Nmn2 ck2 ck1 vss vss nmos_rvt l=20n nfin=4 nf=1 asej=6.5e-16 adej=6.5e-16 psej=2.26e-07 pdej=2.26e-07
Cw_ck2 ck2 vss {0.15f*cscale}

Nmp3 ck3 ck2 vdd vdd pmos_rvt l=20n nfin=10 nf=1 asej=1.625e-15 adej=1.625e-15 psej=5.65e-07 pdej=5.65e-07
Nmn3 ck3 ck2 vss vss nmos_rvt l=20n nfin=8 nf=1 asej=1.3e-15 adej=1.3e-15 psej=4.52e-07 pdej=4.52e-07
Cw_ck3 ck3 vss {0.15f*cscale}

* fewer nmos fins to match rise and fall
Nmp4 out ck3 vdd vdd pmos_rvt l=20n nfin=28 nf=1 asej=4.55e-15 adej=4.55e-15 psej=1.582e-06 pdej=1.582e-06
Nmn4 out ck3 vss vss nmos_rvt l=20n nfin=24 nf=1 asej=3.9e-15 adej=3.9e-15 psej=1.356e-06 pdej=1.356e-06

.ends outbuf
