.subckt lpf vint vprop hold0 hold1 vlo vhi vdd vss

* filter
Ci vint vss {10p*cfactor}
Rprop vprop vcm {1.5k*rfactor}
Cp vprop vss {0.8p*cfactor}

* hold ladder
* about 22 kOhm at the cm tap, so that vint on Ci settles to 1 mV within the
* sequencer's 3 us wait at the slow corner
Rladder_low vss vlo {28.75k*rfactor}
Rladder_mid_low vlo vcm_tap {15k*rfactor}
Rladder_mid_high vcm_tap vhi {15k*rfactor}
Rladder_high vhi vdd {28.75k*rfactor}
Ctap_lo vlo vss {0.5p*cfactor}
Ctap_cm vcm_tap vss {0.5p*cfactor}
Ctap_hi vhi vss {0.5p*cfactor}

* vcm reference ladder
* the buffer takes vcm from a ladder of its own because the hold switch dumps
* Ci's charge on vcm_tap, which would move vcm and vprop for microseconds
Rref_low vss vcm_ref {200k*rfactor}
Rref_high vcm_ref vdd {200k*rfactor}

* reference filter
* a 21 us pole keeps the ladder's noise off vcm. the bypass shorts the filter
* resistor while hold selects the cm tap, as it does from reset, so that vcm
* settles within microseconds of power-up. it is open in lock
Cref vcm_ref vss {2p*cfactor}
Rref_filter vcm_ref vcm_filtered {2meg*rfactor}
Cref_filter vcm_filtered vss {10p*cfactor}
Nmref_bypass vcm_ref sel_cm vcm_filtered vss nmos_lvt l=40n nfin=2 $ 2 fins: well below the ladder's 100 kOhm, long to leak less when open
Npref_bypass vcm_ref sel_cm_bar vcm_filtered vdd pmos_lvt l=40n nfin=2 $ 2 fins: matches the nmos

* vcm buffer bias
* the cascode gate sits one resistor drop, about 0.2 V, above the bias diode
Rbias vdd ncascode {70k*rfactor}
Rcascode ncascode nbias {75k*rfactor}
Nmbias nbias nbias vss vss nmos_lvt l=40n nfin=2 $ 2 fins: 1.4 uA a fin, long for matching

Nmpbias pbias nbias vss vss nmos_lvt l=40n nfin=2 $ 2 fins: copies the bias current
Nppbias pbias pbias vdd vdd pmos_lvt l=40n nfin=2 $ 2 fins: same density as the source

* vcm buffer input stage
* the pair's thermal noise reaches vcm unfiltered, so the stage runs on about
* 173 uA, which holds vcm's noise at 1 MHz below R's 4kTR at every corner
Nmtail tail nbias vss vss nmos_lvt l=40n nfin=8 nf=18 $ 144 fins: 173 uA, the pair's current for noise
Nmin_fb fb_drain vcm tail vss nmos_lvt l=40n nfin=8 nf=24 $ 192 fins: deep weak inversion, gm near I/(n Vt)
Nmin_ref ref_drain vcm_filtered tail vss nmos_lvt l=40n nfin=8 nf=24 $ 192 fins: matches the feedback input
Nmcas_fb mirror ncascode fb_drain vss nmos_lvt l=40n nfin=8 nf=24 $ 192 fins: same density as the input
Nmcas_ref stage1 ncascode ref_drain vss nmos_lvt l=40n nfin=8 nf=24 $ 192 fins: same density as the input
* each load is two stacked long devices, which gives the first stage its gain
* where the load has little headroom (slow, hot corner)
Npload_diode_top mirror_stack mirror vdd vdd pmos_lvt l=40n nfin=4 nf=18 $ 72 fins: 1.2 uA a fin
Npload_diode mirror mirror mirror_stack vdd pmos_lvt l=40n nfin=4 nf=18 $ 72 fins: stacked with the top
Npload_top stage1_stack mirror vdd vdd pmos_lvt l=40n nfin=4 nf=18 $ 72 fins: matches the diode
Npload stage1 mirror stage1_stack vdd pmos_lvt l=40n nfin=4 nf=18 $ 72 fins: matches the diode

* vcm buffer output stage
Nmout vcm stage1 vss vss nmos_lvt l=20n nfin=8 nf=3 $ 24 fins: 6 uA a fin leaves the load 0.3 V
Npsource vcm pbias vdd vdd pmos_lvt l=40n nfin=10 nf=10 $ 100 fins: 145 uA, over three times the trim current
* the pair's gm calls for a large miller capacitor, whose right half-plane zero
* would fall near the bandwidth. the series resistor moves it to the left
Ccomp stage1 comp_zero {4.5p*cfactor}
Rcomp comp_zero vcm {1k*rfactor}
Cdecouple vcm vss {2p*cfactor}

* hold decoder
Nph0_inv hold0_bar hold0 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: static select
Nmh0_inv hold0_bar hold0 vss vss nmos_lvt l=20n nfin=1 $ 1 fin: static select
Nph1_inv hold1_bar hold1 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: static select
Nmh1_inv hold1_bar hold1 vss vss nmos_lvt l=20n nfin=1 $ 1 fin: static select

Nplo_a lo_stack hold1 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: static select
Nplo_b sel_lo hold0_bar lo_stack vdd pmos_lvt l=20n nfin=1 $ 1 fin: static select
Nmlo_a sel_lo hold1 vss vss nmos_lvt l=20n nfin=1 $ 1 fin: static select
Nmlo_b sel_lo hold0_bar vss vss nmos_lvt l=20n nfin=1 $ 1 fin: static select

Npcm_a cm_stack hold1_bar vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: static select
Npcm_b sel_cm hold0 cm_stack vdd pmos_lvt l=20n nfin=1 $ 1 fin: static select
Nmcm_a sel_cm hold1_bar vss vss nmos_lvt l=20n nfin=1 $ 1 fin: static select
Nmcm_b sel_cm hold0 vss vss nmos_lvt l=20n nfin=1 $ 1 fin: static select

Nphi_a hi_stack hold1_bar vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: static select
Nphi_b sel_hi hold0_bar hi_stack vdd pmos_lvt l=20n nfin=1 $ 1 fin: static select
Nmhi_a sel_hi hold1_bar vss vss nmos_lvt l=20n nfin=1 $ 1 fin: static select
Nmhi_b sel_hi hold0_bar vss vss nmos_lvt l=20n nfin=1 $ 1 fin: static select

Nplo_inv sel_lo_bar sel_lo vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: static select
Nmlo_inv sel_lo_bar sel_lo vss vss nmos_lvt l=20n nfin=1 $ 1 fin: static select
Npcm_inv sel_cm_bar sel_cm vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: static select
Nmcm_inv sel_cm_bar sel_cm vss vss nmos_lvt l=20n nfin=1 $ 1 fin: static select
Nphi_inv sel_hi_bar sel_hi vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: static select
Nmhi_inv sel_hi_bar sel_hi vss vss nmos_lvt l=20n nfin=1 $ 1 fin: static select

* hold switches
Nmsw_lo vint sel_lo vlo vss nmos_lvt l=20n nfin=2 $ 2 fins: well below the tap's 20 kOhm
Npsw_lo vint sel_lo_bar vlo vdd pmos_lvt l=20n nfin=2 $ 2 fins: matches the nmos
Nmsw_cm vint sel_cm vcm_tap vss nmos_lvt l=20n nfin=2 $ 2 fins: well below the tap's 22 kOhm
Npsw_cm vint sel_cm_bar vcm_tap vdd pmos_lvt l=20n nfin=2 $ 2 fins: matches the nmos
Nmsw_hi vint sel_hi vhi vss nmos_lvt l=20n nfin=2 $ 2 fins: well below the tap's 20 kOhm
Npsw_hi vint sel_hi_bar vhi vdd pmos_lvt l=20n nfin=2 $ 2 fins: matches the nmos

* wire loads
Cw_vcm vcm vss {0.15f*wire_scale*cfactor}
Cw_vcm_tap vcm_tap vss {0.15f*wire_scale*cfactor}
Cw_vcm_ref vcm_ref vss {0.15f*wire_scale*cfactor}
Cw_vcm_filtered vcm_filtered vss {0.15f*wire_scale*cfactor}
Cw_comp_zero comp_zero vss {0.15f*wire_scale*cfactor}
Cw_nbias nbias vss {0.15f*wire_scale*cfactor}
Cw_pbias pbias vss {0.15f*wire_scale*cfactor}
Cw_ncascode ncascode vss {0.15f*wire_scale*cfactor}
Cw_tail tail vss {0.15f*wire_scale*cfactor}
Cw_fb_drain fb_drain vss {0.15f*wire_scale*cfactor}
Cw_ref_drain ref_drain vss {0.15f*wire_scale*cfactor}
Cw_mirror mirror vss {0.15f*wire_scale*cfactor}
Cw_mirror_stack mirror_stack vss {0.15f*wire_scale*cfactor}
Cw_stage1_stack stage1_stack vss {0.15f*wire_scale*cfactor}
Cw_stage1 stage1 vss {0.15f*wire_scale*cfactor}
Cw_hold0_bar hold0_bar vss {0.15f*wire_scale*cfactor}
Cw_hold1_bar hold1_bar vss {0.15f*wire_scale*cfactor}
Cw_lo_stack lo_stack vss {0.15f*wire_scale*cfactor}
Cw_cm_stack cm_stack vss {0.15f*wire_scale*cfactor}
Cw_hi_stack hi_stack vss {0.15f*wire_scale*cfactor}
Cw_sel_lo sel_lo vss {0.15f*wire_scale*cfactor}
Cw_sel_cm sel_cm vss {0.15f*wire_scale*cfactor}
Cw_sel_hi sel_hi vss {0.15f*wire_scale*cfactor}
Cw_sel_lo_bar sel_lo_bar vss {0.15f*wire_scale*cfactor}
Cw_sel_cm_bar sel_cm_bar vss {0.15f*wire_scale*cfactor}
Cw_sel_hi_bar sel_hi_bar vss {0.15f*wire_scale*cfactor}
.ends lpf
