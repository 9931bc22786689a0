* tspc_dff

.subckt tspc_dff clk d q qb vdd vss

* precharge stage, transparent while clk is low
Npd1 s1_mid d vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: two in series must charge s1 in half a cycle
Npc1 s1 clk s1_mid vdd pmos_lvt l=20n nfin=2 $ 2 fins: matches its series partner
Nnd1 s1 d vss vss nmos_lvt l=20n nfin=1 $ 1 fin: lone device, keeps the d load small

* evaluate stage
Npc2 s2 clk vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: precharge has the whole low phase
Nns2 s2 s1 s2_mid vss nmos_lvt l=20n nfin=2 $ 2 fins: s2 must fall ahead of the output glitch
Nnc2 s2_mid clk vss vss nmos_lvt l=20n nfin=2 $ 2 fins: as its series partner

* output stage
Nps3 x s2 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: drives x and the q inverter
Nnc3 x clk s3_mid vss nmos_lvt l=20n nfin=1 $ 1 fin: weak against s2, so x barely dips while s2 falls
Nns3 s3_mid s2 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: series partner

* static outputs
Npq q x vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: q drives the next flop and the gate
Nnq q x vss vss nmos_lvt l=20n nfin=2 $ 2 fins: balanced with the pmos
Npqb qb q vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: qb has a single gate load
Nnqb qb q vss vss nmos_lvt l=20n nfin=1 $ 1 fin: balanced with the pmos

* wire loads
Cs1_mid s1_mid vss {0.15f*wire_scale*cfactor}
Cs1 s1 vss {0.15f*wire_scale*cfactor}
Cs2 s2 vss {0.15f*wire_scale*cfactor}
Cs2_mid s2_mid vss {0.15f*wire_scale*cfactor}
Cx x vss {0.15f*wire_scale*cfactor}
Cs3_mid s3_mid vss {0.15f*wire_scale*cfactor}

.ends tspc_dff
