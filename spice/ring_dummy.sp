* ring_dummy

.subckt ring_dummy node vdd vss

* divider's clock input
* a running copy of div2, since its clock devices' load moves with their drains' states
Xdivider node half halfb vdd vss div2

* buffer's input
Ccouple node bias_in {50f*cfactor}
Rbias bias bias_in {20k*rfactor}
Npfirst first bias_in vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: as the buffer's first stage
Nmfirst first bias_in vss vss nmos_lvt l=20n nfin=2 $ 2 fins: as the buffer's first stage
Npsecond second first vdd vdd pmos_lvt l=20n nfin=6 $ 6 fins: the second stage, so that first switches into its load
Nmsecond second first vss vss nmos_lvt l=20n nfin=5 $ 5 fins: as the buffer's second stage

* bias
* first's mean biases the stage near its trip point, where the buffer's duty loop holds its own
Rfeedback first bias {100k*rfactor}
Cbias bias vss {30f*cfactor}

* wire loads
Cw_half half vss {0.15f*wire_scale*cfactor}
Cw_halfb halfb vss {0.15f*wire_scale*cfactor}
Cw_bias_in bias_in vss {0.15f*wire_scale*cfactor}
Cw_first first vss {0.15f*wire_scale*cfactor}
Cw_second second vss {0.15f*wire_scale*cfactor}
Cw_bias bias vss {0.15f*wire_scale*cfactor}

.ends ring_dummy
