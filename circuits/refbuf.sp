.subckt refbuf ref_in ref vdd vss

* input inverter
Nmp1 ref_n ref_in vdd vdd pmos_lvt l=20n nfin=4 ; lvt, 4 fins, switches early on a 50 ps input edge
Nmn1 ref_n ref_in vss vss nmos_lvt l=20n nfin=3 ; 3 fins, trip point near vdd/2 for 50% duty
Cw_ref_n ref_n vss {0.15f*cscale}

* output driver
Nmp2 ref ref_n vdd vdd pmos_lvt l=20n nfin=6 ; 6 fins, 3 fF of tdc and clock tree inside 16 ps
Nmn2 ref ref_n vss vss nmos_lvt l=20n nfin=5 ; 5 fins, evens rise and fall delay

.ends refbuf
