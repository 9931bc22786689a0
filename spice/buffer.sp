.subckt buffer in out vdd vss

* coupling
Ccouple in bias_in {50f*cfactor}
Rbias control bias_in {20k*rfactor}

* inverter chain
Npfirst first bias_in vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: light load on the ring
Nmfirst first bias_in vss vss nmos_lvt l=20n nfin=2 $ 2 fins: light load on the ring
Npsecond second first vdd vdd pmos_lvt l=20n nfin=6 $ 6 fins: fan-out of 3, rise matched to the fall
Nmsecond second first vss vss nmos_lvt l=20n nfin=5 $ 5 fins: fan-out of 2.5
Npout out second vdd vdd pmos_lvt l=20n nfin=17 $ 17 fins: rise shaped like the fall into 10 fF, so the sensed mean follows the duty
Nmout out second vss vss nmos_lvt l=20n nfin=12 $ 12 fins: drives the 10 fF load

* duty correction, output mean against vdd/2
Rsense1 out filtered {50k*rfactor}
Csense1 filtered vss {10f*cfactor}
Rsense2 filtered mean {50k*rfactor}
Csense2 mean vss {10f*cfactor}
Rtop vdd half {200k*rfactor}
Rbottom half vss {200k*rfactor}
Chalf half vss {20f*cfactor}

* integrating amplifier
Rtail tail vss {30k*rfactor}
Nsense_low sense_mid mean tail vss nmos_lvt l=40n nfin=4 nf=16 $ 64 fins stacked twice: low offset and high output resistance
Nsense_high sense_drain mean sense_mid vss nmos_lvt l=40n nfin=4 nf=16 $ 64 fins, upper half of the stack
Nref_low ref_mid half tail vss nmos_lvt l=40n nfin=4 nf=16 $ matches the sense input
Nref_high control half ref_mid vss nmos_lvt l=40n nfin=4 nf=16 $ matches the sense input
* rshift drops the sense drain to about the output's level. Without it the 170 mV between the two
* drains gave 5 mV of offset (duty 49.3%) at ff, 125 C and 0.665 V.
Rshift mirror sense_drain {60k*rfactor}
Rdegen_diode vdd diode_source {20k*rfactor}
Rdegen_out vdd out_source {20k*rfactor}
Nmirror_high diode_mid mirror diode_source vdd pmos_lvt l=40n nfin=4 nf=8 $ 32 fins stacked twice, degenerated to cut its offset
Nmirror_low mirror mirror diode_mid vdd pmos_lvt l=40n nfin=4 nf=8 $ 32 fins, lower half of the stack
Nload_high load_mid mirror out_source vdd pmos_lvt l=40n nfin=4 nf=8 $ matches the mirror diode
Nload_low control mirror load_mid vdd pmos_lvt l=40n nfin=4 nf=8 $ matches the mirror diode

* loop compensation
* rzero adds a zero near crossover. Without it the duty overshoots by half a point and rings for
* about 30 ns at ss_125c.
* cripple keeps the ring signal that returns through rbias off the amplifier output. Without it the
* signal rectifies into an offset that moves the duty about one point low at ss_125c.
Rzero control integrate {20k*rfactor}
Cintegrate integrate vss {100f*cfactor}
Cripple control vss {30f*cfactor}

* wire loads
Cw_bias_in bias_in vss {0.15f*wire_scale*cfactor}
Cw_first first vss {0.15f*wire_scale*cfactor}
Cw_second second vss {0.15f*wire_scale*cfactor}
Cw_control control vss {0.15f*wire_scale*cfactor}
Cw_filtered filtered vss {0.15f*wire_scale*cfactor}
Cw_mean mean vss {0.15f*wire_scale*cfactor}
Cw_half half vss {0.15f*wire_scale*cfactor}
Cw_tail tail vss {0.15f*wire_scale*cfactor}
Cw_sense_mid sense_mid vss {0.15f*wire_scale*cfactor}
Cw_ref_mid ref_mid vss {0.15f*wire_scale*cfactor}
Cw_mirror mirror vss {0.15f*wire_scale*cfactor}
Cw_sense_drain sense_drain vss {0.15f*wire_scale*cfactor}
Cw_diode_mid diode_mid vss {0.15f*wire_scale*cfactor}
Cw_diode_source diode_source vss {0.15f*wire_scale*cfactor}
Cw_load_mid load_mid vss {0.15f*wire_scale*cfactor}
Cw_out_source out_source vss {0.15f*wire_scale*cfactor}
Cw_integrate integrate vss {0.15f*wire_scale*cfactor}
.ends buffer
