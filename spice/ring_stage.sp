* ring_stage

.subckt ring_stage in out vint vprop band0 band1 band2 band3 band4 vbp vdd vss

* starved inverter
Nheader supply vbp vdd vdd pmos_lvt l=40n nfin=8 nf=72 $ 576 fins: twice the pmos, so the header drops little
Nup out in supply vdd pmos_lvt l=20n nfin=8 nf=36 $ 288 fins: strong pull-up so out reaches vdd, where the varactors tune
Ndown out in vss vss nmos_lvt l=40n nfin=8 nf=12 $ 96 fins: long channel for flicker noise

* varactors, frequency rises with the control voltage
Nvarint vint out vint vss nmos_lvt l=40n nfin=6 nf=250 $ 1500 fins: one band step of reach above vcm at every corner
Nvarprop vprop out vprop vss nmos_lvt l=40n nfin=8 nf=150 $ 1200 fins: sets kvp

Xarray out band0 band1 band2 band3 band4 vdd vss cap_array

Csupply supply vss {0.15f*wire_scale*cfactor}

.ends ring_stage
