.subckt bias en iref_i iref_p vdd vss
Nen_p en_b en vdd vdd pmos_lvt l=20n nfin=2 $ static control, minimum drive
Nen_n en_b en vss vss nmos_lvt l=20n nfin=2 $ static control, minimum drive

* reference at two thirds of vdd across the resistor
Rtop vdd vref {200k*rfactor}
Rbottom vref divider_low {100k*rfactor}
Ndivider divider_low en vss vss nmos_lvt l=20n nfin=16 $ 0.4 kOhm, a small share of the divider
Rref vdd r {58k*rfactor}
Nmain0 main_s1 nbias vss vss nmos_lvt l=40n nfin=80 $ 8 uA, the reference device
Nmain1 main_s2 nbias main_s1 vss nmos_lvt l=40n nfin=80 $ 8 uA, the reference device
Nmain2 main_s3 nbias main_s2 vss nmos_lvt l=40n nfin=80 $ 8 uA, the reference device
Nmain3 r nbias main_s3 vss nmos_lvt l=40n nfin=80 $ 8 uA, the reference device
Cbias nbias vss {1p*cfactor}

* error amplifier
Ntail_copy0 tail_copy_s1 nbias vss vss nmos_lvt l=40n nfin=40 $ 4 uA for the amplifier tail
Ntail_copy1 tail_copy_s2 nbias tail_copy_s1 vss nmos_lvt l=40n nfin=40 $ 4 uA for the amplifier tail
Ntail_copy2 tail_copy_s3 nbias tail_copy_s2 vss nmos_lvt l=40n nfin=40 $ 4 uA for the amplifier tail
Ntail_copy3 tail_bias nbias tail_copy_s3 vss nmos_lvt l=40n nfin=40 $ 4 uA for the amplifier tail
Ntail_diode0 tail_diode_s1 tail_bias vdd vdd pmos_lvt l=40n nfin=16 $ diode of the tail mirror
Ntail_diode1 tail_diode_s2 tail_bias tail_diode_s1 vdd pmos_lvt l=40n nfin=16 $ diode of the tail mirror
Ntail_diode2 tail_diode_s3 tail_bias tail_diode_s2 vdd pmos_lvt l=40n nfin=16 $ diode of the tail mirror
Ntail_diode3 tail_bias tail_bias tail_diode_s3 vdd pmos_lvt l=40n nfin=16 $ diode of the tail mirror
Ntail0 tail_s1 tail_bias vdd vdd pmos_lvt l=40n nfin=16 $ 4 uA tail
Ntail1 tail_s2 tail_bias tail_s1 vdd pmos_lvt l=40n nfin=16 $ 4 uA tail
Ntail2 tail_s3 tail_bias tail_s2 vdd pmos_lvt l=40n nfin=16 $ 4 uA tail
Ntail3 tail tail_bias tail_s3 vdd pmos_lvt l=40n nfin=16 $ 4 uA tail
Nin_r load r tail vdd pmos_lvt l=20n nfin=8 $ weak inversion, input near vdd/3
Nin_ref nbias vref tail vdd pmos_lvt l=20n nfin=8 $ matches the other input
Nload_a load load vss vss nmos_lvt l=40n nfin=4 $ long load for gain
Nload_b nbias load vss vss nmos_lvt l=40n nfin=4 $ long load for gain

* outputs
Nout_i0 out_i_s1 nbias vss vss nmos_lvt l=40n nfin=48 $ 0.6 of the reference, 4.8 uA
Nout_i1 out_i_s2 nbias out_i_s1 vss nmos_lvt l=40n nfin=48 $ 0.6 of the reference, 4.8 uA
Nout_i2 out_i_s3 nbias out_i_s2 vss nmos_lvt l=40n nfin=48 $ 0.6 of the reference, 4.8 uA
Nout_i3 iref_i nbias out_i_s3 vss nmos_lvt l=40n nfin=48 $ 0.6 of the reference, 4.8 uA
Nout_p0 out_p_s1 nbias vss vss nmos_lvt l=40n nfin=320 $ 4 times the reference, 32 uA
Nout_p1 out_p_s2 nbias out_p_s1 vss nmos_lvt l=40n nfin=320 $ 4 times the reference, 32 uA
Nout_p2 out_p_s3 nbias out_p_s2 vss nmos_lvt l=40n nfin=320 $ 4 times the reference, 32 uA
Nout_p3 iref_p nbias out_p_s3 vss nmos_lvt l=40n nfin=320 $ 4 times the reference, 32 uA

* start-up
Nstart_en start_top en_b vdd vdd pmos_lvt l=20n nfin=2 $ cuts the pull-up while disabled
Rstart start_top start {400k*rfactor}
Nstart_sense0 start_sense_s1 nbias vss vss nmos_lvt l=40n nfin=40 $ 4 uA, outruns the pull-up once the reference runs
Nstart_sense1 start_sense_s2 nbias start_sense_s1 vss nmos_lvt l=40n nfin=40 $ 4 uA, outruns the pull-up once the reference runs
Nstart_sense2 start_sense_s3 nbias start_sense_s2 vss nmos_lvt l=40n nfin=40 $ 4 uA, outruns the pull-up once the reference runs
Nstart_sense3 start nbias start_sense_s3 vss nmos_lvt l=40n nfin=40 $ 4 uA, outruns the pull-up once the reference runs
Nstart_off start en_b vss vss nmos_lvt l=20n nfin=2 $ holds start low while disabled
Nstart_kick tail_bias start vss vss nmos_lvt l=20n nfin=2 $ draws tail current from a dead state

* disable
Noff_bias nbias en_b vss vss nmos_lvt l=20n nfin=2 $ holds the mirrors off
Noff_tail tail_bias en vdd vdd pmos_lvt l=20n nfin=2 $ holds the tail off

* wire loads
Cw_en_b en_b vss {0.15f*wire_scale*cfactor}
Cw_vref vref vss {0.15f*wire_scale*cfactor}
Cw_divider_low divider_low vss {0.15f*wire_scale*cfactor}
Cw_r r vss {0.15f*wire_scale*cfactor}
Cw_nbias nbias vss {0.15f*wire_scale*cfactor}
Cw_main_s1 main_s1 vss {0.15f*wire_scale*cfactor}
Cw_main_s2 main_s2 vss {0.15f*wire_scale*cfactor}
Cw_main_s3 main_s3 vss {0.15f*wire_scale*cfactor}
Cw_tail_bias tail_bias vss {0.15f*wire_scale*cfactor}
Cw_tail tail vss {0.15f*wire_scale*cfactor}
Cw_load load vss {0.15f*wire_scale*cfactor}
Cw_tail_copy_s1 tail_copy_s1 vss {0.15f*wire_scale*cfactor}
Cw_tail_copy_s2 tail_copy_s2 vss {0.15f*wire_scale*cfactor}
Cw_tail_copy_s3 tail_copy_s3 vss {0.15f*wire_scale*cfactor}
Cw_tail_diode_s1 tail_diode_s1 vss {0.15f*wire_scale*cfactor}
Cw_tail_diode_s2 tail_diode_s2 vss {0.15f*wire_scale*cfactor}
Cw_tail_diode_s3 tail_diode_s3 vss {0.15f*wire_scale*cfactor}
Cw_tail_s1 tail_s1 vss {0.15f*wire_scale*cfactor}
Cw_tail_s2 tail_s2 vss {0.15f*wire_scale*cfactor}
Cw_tail_s3 tail_s3 vss {0.15f*wire_scale*cfactor}
Cw_out_i_s1 out_i_s1 vss {0.15f*wire_scale*cfactor}
Cw_out_i_s2 out_i_s2 vss {0.15f*wire_scale*cfactor}
Cw_out_i_s3 out_i_s3 vss {0.15f*wire_scale*cfactor}
Cw_out_p_s1 out_p_s1 vss {0.15f*wire_scale*cfactor}
Cw_out_p_s2 out_p_s2 vss {0.15f*wire_scale*cfactor}
Cw_out_p_s3 out_p_s3 vss {0.15f*wire_scale*cfactor}
Cw_start_top start_top vss {0.15f*wire_scale*cfactor}
Cw_start start vss {0.15f*wire_scale*cfactor}
Cw_start_sense_s1 start_sense_s1 vss {0.15f*wire_scale*cfactor}
Cw_start_sense_s2 start_sense_s2 vss {0.15f*wire_scale*cfactor}
Cw_start_sense_s3 start_sense_s3 vss {0.15f*wire_scale*cfactor}
.ends bias
