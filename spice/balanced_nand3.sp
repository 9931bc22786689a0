* balanced_nand3

.subckt balanced_nand3 a b c y vdd vss

* each input takes every place in the stack once, so a falling input raises y equally late
* whichever input it is
Npa y a vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: the timed edge, y rises through one pmos
Npb y b vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: as input a
Npc y c vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: as input a
Nna1 y a ab1 vss nmos_lvt l=20n nfin=1 $ 1 fin: stack a b c
Nnb1 ab1 b bc1 vss nmos_lvt l=20n nfin=1 $ 1 fin: stack a b c
Nnc1 bc1 c vss vss nmos_lvt l=20n nfin=1 $ 1 fin: stack a b c
Nnb2 y b bc2 vss nmos_lvt l=20n nfin=1 $ 1 fin: stack b c a
Nnc2 bc2 c ca2 vss nmos_lvt l=20n nfin=1 $ 1 fin: stack b c a
Nna2 ca2 a vss vss nmos_lvt l=20n nfin=1 $ 1 fin: stack b c a
Nnc3 y c ca3 vss nmos_lvt l=20n nfin=1 $ 1 fin: stack c a b
Nna3 ca3 a ab3 vss nmos_lvt l=20n nfin=1 $ 1 fin: stack c a b
Nnb3 ab3 b vss vss nmos_lvt l=20n nfin=1 $ 1 fin: stack c a b

* wire loads
Cy y vss {0.15f*wire_scale*cfactor}
Cab1 ab1 vss {0.15f*wire_scale*cfactor}
Cbc1 bc1 vss {0.15f*wire_scale*cfactor}
Cbc2 bc2 vss {0.15f*wire_scale*cfactor}
Cca2 ca2 vss {0.15f*wire_scale*cfactor}
Cca3 ca3 vss {0.15f*wire_scale*cfactor}
Cab3 ab3 vss {0.15f*wire_scale*cfactor}

.ends balanced_nand3
