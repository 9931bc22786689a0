* mismatch cases

.subckt pair a b vdd vss
Nsingle a b vss vss nmos_lvt l=20n nfin=1 $ 1 fin
Nfolded b a vdd vdd pmos_lvt l=20n nfin=4 nf=4 $ 16 fins over four fingers
Cwire a vss 1f ; wire
Rload a b 1k
.ends pair

.subckt twin a b vdd vss
Xleft a mid vdd vss pair
Xright mid b vdd vss pair
.ends twin

.subckt extra a vdd vss
Vbad a vss 0.1
.ends extra

.subckt bare a vdd vss
Nbare a a vss vss nmos_lvt l=20n
.ends bare

.subckt multiple a vdd vss
Nmany a a vss vss nmos_lvt l=20n nfin=2 m=2
.ends multiple

.subckt orphan a vdd vss
Xlost a vdd vss nowhere
.ends orphan
