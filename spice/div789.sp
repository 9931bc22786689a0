* div789

.subckt div789 clk mode0 mode1 out vdd vss

* shift register
Xflop0 clk d0 q0 qb0 vdd vss tspc_dff
Xflop1 clk q0 q1 qb1 vdd vss tspc_dff
Xflop2 clk q1 q2 qb2 vdd vss tspc_dff
Xflop3 clk q2 q3 qb3 vdd vss tspc_dff
Xflop4 clk q3 q4 qb4 vdd vss tspc_dff

* mode decode
Npmode1b mode1b mode1 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: static select
Nnmode1b mode1b mode1 vss vss nmos_lvt l=20n nfin=1 $ 1 fin: static select
Npany_mid anyb_mid mode0 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: static select
Npany anyb mode1 anyb_mid vdd pmos_lvt l=20n nfin=1 $ 1 fin: static select
Nnany0 anyb mode0 vss vss nmos_lvt l=20n nfin=1 $ 1 fin: static select
Nnany1 anyb mode1 vss vss nmos_lvt l=20n nfin=1 $ 1 fin: static select
Npany_out any anyb vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: static select
Nnany_out any anyb vss vss nmos_lvt l=20n nfin=1 $ 1 fin: static select

* feedback d0 = not(q3 and (mode1b and q2 or any and q4 or mode1 and qb1))
Nnq3 d0 q3 fb_mid vss nmos_lvt l=20n nfin=3 $ 3 fins: top of a three-high stack
Nnq2 fb_mid q2 fb_q2 vss nmos_lvt l=20n nfin=3 $ 3 fins: stacked under q3
Nns7 fb_q2 mode1b vss vss nmos_lvt l=20n nfin=3 $ 3 fins: stacked under q3
Nnq4 fb_mid q4 fb_q4 vss nmos_lvt l=20n nfin=3 $ 3 fins: stacked under q3
Nns8 fb_q4 any vss vss nmos_lvt l=20n nfin=3 $ 3 fins: stacked under q3
Nnqb1 fb_mid qb1 fb_qb1 vss nmos_lvt l=20n nfin=3 $ 3 fins: stacked under q3
Nns9 fb_qb1 mode1 vss vss nmos_lvt l=20n nfin=3 $ 3 fins: stacked under q3
Npq3 d0 q3 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: lone pull-up for q3 low
Nps7 fb_up1 mode1b vdd vdd pmos_lvt l=20n nfin=3 $ 3 fins: three pairs in series
Npq2 fb_up1 q2 vdd vdd pmos_lvt l=20n nfin=3 $ 3 fins: three pairs in series
Nps8 fb_up2 any fb_up1 vdd pmos_lvt l=20n nfin=3 $ 3 fins: three pairs in series
Npq4 fb_up2 q4 fb_up1 vdd pmos_lvt l=20n nfin=3 $ 3 fins: three pairs in series
Nps9 d0 mode1 fb_up2 vdd pmos_lvt l=20n nfin=3 $ 3 fins: three pairs in series
Npqb1 d0 qb1 fb_up2 vdd pmos_lvt l=20n nfin=3 $ 3 fins: three pairs in series

* output driver
Npout out qb4 vdd vdd pmos_lvt l=20n nfin=4 $ 4 fins: drives the pfd, the counter input and the wire
Nnout out qb4 vss vss nmos_lvt l=20n nfin=4 $ 4 fins: balanced with the pmos

* wire loads
Cd0 d0 vss {0.15f*wire_scale*cfactor}
Cq0 q0 vss {0.15f*wire_scale*cfactor}
Cqb0 qb0 vss {0.15f*wire_scale*cfactor}
Cq1 q1 vss {0.15f*wire_scale*cfactor}
Cqb1 qb1 vss {0.15f*wire_scale*cfactor}
Cq2 q2 vss {0.15f*wire_scale*cfactor}
Cqb2 qb2 vss {0.15f*wire_scale*cfactor}
Cq3 q3 vss {0.15f*wire_scale*cfactor}
Cqb3 qb3 vss {0.15f*wire_scale*cfactor}
Cq4 q4 vss {0.15f*wire_scale*cfactor}
Cqb4 qb4 vss {0.15f*wire_scale*cfactor}
Cmode1b mode1b vss {0.15f*wire_scale*cfactor}
Canyb_mid anyb_mid vss {0.15f*wire_scale*cfactor}
Canyb anyb vss {0.15f*wire_scale*cfactor}
Cany any vss {0.15f*wire_scale*cfactor}
Cfb_mid fb_mid vss {0.15f*wire_scale*cfactor}
Cfb_q2 fb_q2 vss {0.15f*wire_scale*cfactor}
Cfb_q4 fb_q4 vss {0.15f*wire_scale*cfactor}
Cfb_qb1 fb_qb1 vss {0.15f*wire_scale*cfactor}
Cfb_up1 fb_up1 vss {0.15f*wire_scale*cfactor}
Cfb_up2 fb_up2 vss {0.15f*wire_scale*cfactor}

.ends div789
