* balanced_nor2

.subckt balanced_nor2 a b y vdd vss

* two pmos stacks in opposite order, so a rising input lowers y equally late whichever input it is
Nna y a vss vss nmos_lvt l=20n nfin=4 $ 4 fins: the timed edge, drives two output inverters
Nnb y b vss vss nmos_lvt l=20n nfin=4 $ 4 fins: as input a
Npa1 ab a vdd vdd pmos_lvt l=20n nfin=3 $ 3 fins: stack a b
Npb1 y b ab vdd pmos_lvt l=20n nfin=3 $ 3 fins: stack a b
Npb2 ba b vdd vdd pmos_lvt l=20n nfin=3 $ 3 fins: stack b a
Npa2 y a ba vdd pmos_lvt l=20n nfin=3 $ 3 fins: stack b a

* wire loads
Cy y vss {0.15f*wire_scale*cfactor}
Cab ab vss {0.15f*wire_scale*cfactor}
Cba ba vss {0.15f*wire_scale*cfactor}

.ends balanced_nor2
