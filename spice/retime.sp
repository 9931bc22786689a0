* retime

.subckt retime half ring_out node1 node2 p0 p1 p2 p3 p4 p5 vdd vss

* clock buffers
* the ring's edges are slow, and the true and complement paths of a flop answer a slow clock
* edge differently, so each flop takes a sharpened copy of its node
Npclock1_a clock1_b node1 vdd vdd pmos_lvt l=20n nfin=3 $ 3 fins: the ring node's load, as a flop's clock input
Nnclock1_a clock1_b node1 vss vss nmos_lvt l=20n nfin=3 $ 3 fins: the ring node's load, as a flop's clock input
Npclock1 clock1 clock1_b vdd vdd pmos_lvt l=20n nfin=4 $ 4 fins: a sharp edge into one flop's clock
Nnclock1 clock1 clock1_b vss vss nmos_lvt l=20n nfin=3 $ 3 fins: balanced with the pmos
Npclock2_a clock2_b node2 vdd vdd pmos_lvt l=20n nfin=3 $ 3 fins: as node1's buffer
Nnclock2_a clock2_b node2 vss vss nmos_lvt l=20n nfin=3 $ 3 fins: as node1's buffer
Npclock2 clock2 clock2_b vdd vdd pmos_lvt l=20n nfin=4 $ 4 fins: as node1's buffer
Nnclock2 clock2 clock2_b vss vss nmos_lvt l=20n nfin=3 $ 3 fins: as node1's buffer
Npclock3_a clock3_b ring_out vdd vdd pmos_lvt l=20n nfin=3 $ 3 fins: as node1's buffer
Nnclock3_a clock3_b ring_out vss vss nmos_lvt l=20n nfin=3 $ 3 fins: as node1's buffer
Npclock3 clock3 clock3_b vdd vdd pmos_lvt l=20n nfin=4 $ 4 fins: as node1's buffer
Nnclock3 clock3 clock3_b vss vss nmos_lvt l=20n nfin=3 $ 3 fins: as node1's buffer

* chain, each flop two ring phases after the one before
Xflop1 clock1 half q1 qb1 vdd vss tspc_dff
Xflop2 clock2 q1 q2 qb2 vdd vss tspc_dff
Xflop3 clock3 q2 q3 qb3 vdd vss tspc_dff

* the flops' own qb is not used. A true phase rises four stages after its clock through
* x, q and two inverters, a complement through s2, x, q and one inverter, so both alternate
* nmos and pmos edges in the same order and the six steps stay equal
Npmid3 mid3 q3 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: its rise only ends a phase's high time
Nnmid3 mid3 q3 vss vss nmos_lvt l=20n nfin=3 $ 3 fins: a fast fall, since the true phase's edge leaves the flop later
Npp0 p0 mid3 vdd vdd pmos_lvt l=20n nfin=3 $ 3 fins: drives a gate input and an enable flop's clock
Nnp0 p0 mid3 vss vss nmos_lvt l=20n nfin=3 $ 3 fins: balanced with the pmos
Npp3 p3 q3 vdd vdd pmos_lvt l=20n nfin=3 $ 3 fins: as the true phase's output stage
Nnp3 p3 q3 vss vss nmos_lvt l=20n nfin=3 $ 3 fins: as the true phase's output stage

Npmid1 mid1 q1 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: its rise only ends a phase's high time
Nnmid1 mid1 q1 vss vss nmos_lvt l=20n nfin=3 $ 3 fins: a fast fall, since the true phase's edge leaves the flop later
Npp2 p2 mid1 vdd vdd pmos_lvt l=20n nfin=3 $ 3 fins: drives a gate input and an enable flop's clock
Nnp2 p2 mid1 vss vss nmos_lvt l=20n nfin=3 $ 3 fins: balanced with the pmos
Npp5 p5 q1 vdd vdd pmos_lvt l=20n nfin=3 $ 3 fins: as the true phase's output stage
Nnp5 p5 q1 vss vss nmos_lvt l=20n nfin=3 $ 3 fins: as the true phase's output stage

Npmid2 mid2 q2 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: its rise only ends a phase's high time
Nnmid2 mid2 q2 vss vss nmos_lvt l=20n nfin=3 $ 3 fins: a fast fall, since the true phase's edge leaves the flop later
Npp4 p4 mid2 vdd vdd pmos_lvt l=20n nfin=3 $ 3 fins: drives a gate input and an enable flop's clock
Nnp4 p4 mid2 vss vss nmos_lvt l=20n nfin=3 $ 3 fins: balanced with the pmos
Npp1 p1 q2 vdd vdd pmos_lvt l=20n nfin=3 $ 3 fins: as the true phase's output stage
Nnp1 p1 q2 vss vss nmos_lvt l=20n nfin=3 $ 3 fins: as the true phase's output stage

* q3 drives no next flop, so it carries a copy of a flop's data input
Npload3 load3 q3 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: as a flop's data pmos
Nnload3 load3 q3 vss vss nmos_lvt l=20n nfin=1 $ 1 fin: as a flop's data nmos

* wire loads
Cq1 q1 vss {0.15f*wire_scale*cfactor}
Cq2 q2 vss {0.15f*wire_scale*cfactor}
Cq3 q3 vss {0.15f*wire_scale*cfactor}
Cmid1 mid1 vss {0.15f*wire_scale*cfactor}
Cmid2 mid2 vss {0.15f*wire_scale*cfactor}
Cmid3 mid3 vss {0.15f*wire_scale*cfactor}
Cclock1_b clock1_b vss {0.15f*wire_scale*cfactor}
Cclock2_b clock2_b vss {0.15f*wire_scale*cfactor}
Cclock3_b clock3_b vss {0.15f*wire_scale*cfactor}
Cclock1 clock1 vss {0.15f*wire_scale*cfactor}
Cclock2 clock2 vss {0.15f*wire_scale*cfactor}
Cclock3 clock3 vss {0.15f*wire_scale*cfactor}
Cload3 load3 vss {0.15f*wire_scale*cfactor}
Cqb1 qb1 vss {0.15f*wire_scale*cfactor}
Cqb2 qb2 vss {0.15f*wire_scale*cfactor}
Cqb3 qb3 vss {0.15f*wire_scale*cfactor}

.ends retime
