* cap_array

.subckt cap_array node band0 band1 band2 band3 band4 vdd vss

* bit 0
Ncap0 bit0 node bit0 vss nmos_lvt l=40n nfin=4 nf=19 $ 76 fins: one unit, sets the band step
Nswitch0 bit0 band0 vss vss nmos_lvt l=20n nfin=4 nf=6 $ 24 fins: small off capacitance at band 0
Nkeep0 bit0 band0 vdd vdd pmos_lvt l=40n nfin=1 $ 1 fin: weak, holds an idle bit at vdd so it has a dc level
Cbit0 bit0 vss {0.15f*wire_scale*cfactor}

* bit 1
Ncap1 bit1 node bit1 vss nmos_lvt l=40n nfin=4 nf=38 $ 152 fins: two units
Nswitch1 bit1 band1 vss vss nmos_lvt l=20n nfin=4 nf=12 $ 48 fins: scaled with its capacitor
Nkeep1 bit1 band1 vdd vdd pmos_lvt l=40n nfin=1 $ 1 fin: weak, holds an idle bit at vdd so it has a dc level
Cbit1 bit1 vss {0.15f*wire_scale*cfactor}

* bit 2
Ncap2 bit2 node bit2 vss nmos_lvt l=40n nfin=4 nf=76 $ 304 fins: four units
Nswitch2 bit2 band2 vss vss nmos_lvt l=20n nfin=4 nf=24 $ 96 fins: scaled with its capacitor
Nkeep2 bit2 band2 vdd vdd pmos_lvt l=40n nfin=1 $ 1 fin: weak, holds an idle bit at vdd so it has a dc level
Cbit2 bit2 vss {0.15f*wire_scale*cfactor}

* bit 3
Ncap3 bit3 node bit3 vss nmos_lvt l=40n nfin=4 nf=152 $ 608 fins: eight units
Nswitch3 bit3 band3 vss vss nmos_lvt l=20n nfin=4 nf=48 $ 192 fins: scaled with its capacitor
Nkeep3 bit3 band3 vdd vdd pmos_lvt l=40n nfin=1 $ 1 fin: weak, holds an idle bit at vdd so it has a dc level
Cbit3 bit3 vss {0.15f*wire_scale*cfactor}

* bit 4
Ncap4 bit4 node bit4 vss nmos_lvt l=40n nfin=4 nf=304 $ 1216 fins: sixteen units
Nswitch4 bit4 band4 vss vss nmos_lvt l=20n nfin=4 nf=96 $ 384 fins: scaled with its capacitor
Nkeep4 bit4 band4 vdd vdd pmos_lvt l=40n nfin=1 $ 1 fin: weak, holds an idle bit at vdd so it has a dc level
Cbit4 bit4 vss {0.15f*wire_scale*cfactor}

.ends cap_array
