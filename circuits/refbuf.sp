.subckt refbuf ref_in ref vdd vss

* input inverter
* lvt switches early on the 50 ps edge, and the 4:3 ratio sets the trip point near vdd/2
Nmp1 ref_n ref_in vdd vdd pmos_lvt l=20n nfin=4 nf=1 asej=6.5e-16 adej=6.5e-16 psej=2.26e-07 pdej=2.26e-07
Nmn1 ref_n ref_in vss vss nmos_lvt l=20n nfin=3 nf=1 asej=4.875e-16 adej=4.875e-16 psej=1.695e-07 pdej=1.695e-07
Cw_ref_n ref_n vss {cwire*cscale}

* output driver
Nmp2 ref ref_n vdd vdd pmos_lvt l=20n nfin=6 nf=1 asej=9.75e-16 adej=9.75e-16 psej=3.39e-07 pdej=3.39e-07
Nmn2 ref ref_n vss vss nmos_lvt l=20n nfin=5 nf=1 asej=8.125e-16 adej=8.125e-16 psej=2.825e-07 pdej=2.825e-07

.ends refbuf
