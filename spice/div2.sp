* div2

.subckt div2 clk q qb vdd vss

* precharge stage, d taken from x so that the flop toggles
Npd1 s1_mid x vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: two in series must charge s1 in half a cycle
Npc1 s1 clk s1_mid vdd pmos_lvt l=20n nfin=2 $ 2 fins: matches its series partner
Nnd1 s1 x vss vss nmos_lvt l=20n nfin=1 $ 1 fin: lone device

* evaluate stage
Npc2 s2 clk vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: precharge within a 38 ps low phase
Nns2 s2 s1 s2_mid vss nmos_lvt l=20n nfin=2 $ 2 fins: evaluate within the high phase
Nnc2 s2_mid clk vss vss nmos_lvt l=20n nfin=2 $ 2 fins: series partner

* output stage
Nps3 x s2 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: drives x, the feedback and the q inverter
Nnc3 x clk s3_mid vss nmos_lvt l=20n nfin=2 $ 2 fins: pulls x low within the high phase
Nns3 s3_mid s2 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: series partner

* output drivers
Npq q x vdd vdd pmos_lvt l=20n nfin=4 $ 4 fins: q clocks the five counter flops
Nnq q x vss vss nmos_lvt l=20n nfin=4 $ 4 fins: balanced with the pmos
Npqb qb q vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: qb is lightly loaded
Nnqb qb q vss vss nmos_lvt l=20n nfin=2 $ 2 fins: balanced with the pmos

* wire loads
Cs1_mid s1_mid vss {0.15f*wire_scale*cfactor}
Cs1 s1 vss {0.15f*wire_scale*cfactor}
Cs2 s2 vss {0.15f*wire_scale*cfactor}
Cs2_mid s2_mid vss {0.15f*wire_scale*cfactor}
Cx x vss {0.15f*wire_scale*cfactor}
Cs3_mid s3_mid vss {0.15f*wire_scale*cfactor}

.ends div2
