* ring

.subckt ring vint vprop band0 band1 band2 band3 band4 out node1 node2 vdd vss

Xstage1 out node1 vint vprop band0 band1 band2 band3 band4 vbp vdd vss ring_stage
Xstage2 node1 node2 vint vprop band0 band1 band2 band3 band4 vbp vdd vss ring_stage
Xstage3 node2 out vint vprop band0 band1 band2 band3 band4 vbp vdd vss ring_stage

* header bias
Nbiasp vbp vbp vdd vdd pmos_lvt l=40n nfin=4 $ 4 fins: mirror diode for the three headers
Nbiasn vbp vdd vss vss nmos_lvt l=40n nfin=4 $ 4 fins: holds vbp near 0.12 v, a light starve

Cvbp vbp vss {0.15f*wire_scale*cfactor}

.ends ring
