.subckt buffer in out vdd vss

* coupling and self-bias
Ccouple in bias_in {50f*cfactor}
Rfeedback bias_in first {40k*rfactor}

* inverter chain
Npfirst first bias_in vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: light load on the ring
Nmfirst first bias_in vss vss nmos_lvt l=20n nfin=2 $ 2 fins: light load on the ring
Npsecond second first vdd vdd pmos_lvt l=20n nfin=5 $ 5 fins: fan-out of 2.5
Nmsecond second first vss vss nmos_lvt l=20n nfin=5 $ 5 fins: fan-out of 2.5
Npout out second vdd vdd pmos_lvt l=20n nfin=13 $ 13 fins: rise matched to the fall, keeps the duty
Nmout out second vss vss nmos_lvt l=20n nfin=12 $ 12 fins: drives the 10 fF load

* wire loads
Cw_bias_in bias_in vss {0.15f*wire_scale*cfactor}
Cw_first first vss {0.15f*wire_scale*cfactor}
Cw_second second vss {0.15f*wire_scale*cfactor}
.ends buffer
