.subckt cpump up upb dn dnb cal_up cal_dn code0 code1 code2 code3 code4 iref out vdd vss

* control inverters
Np_code0 code0_b code0 vdd vdd pmos_lvt l=20n nfin=2 $ static control, minimum drive
Nn_code0 code0_b code0 vss vss nmos_lvt l=20n nfin=2 $ static control, minimum drive
Np_code1 code1_b code1 vdd vdd pmos_lvt l=20n nfin=2 $ static control, minimum drive
Nn_code1 code1_b code1 vss vss nmos_lvt l=20n nfin=2 $ static control, minimum drive
Np_code2 code2_b code2 vdd vdd pmos_lvt l=20n nfin=2 $ static control, minimum drive
Nn_code2 code2_b code2 vss vss nmos_lvt l=20n nfin=2 $ static control, minimum drive
Np_code3 code3_b code3 vdd vdd pmos_lvt l=20n nfin=2 $ static control, minimum drive
Nn_code3 code3_b code3 vss vss nmos_lvt l=20n nfin=2 $ static control, minimum drive
Np_code4 code4_b code4 vdd vdd pmos_lvt l=20n nfin=2 $ static control, minimum drive
Nn_code4 code4_b code4 vss vss nmos_lvt l=20n nfin=2 $ static control, minimum drive
Np_cal_up cal_up_b cal_up vdd vdd pmos_lvt l=20n nfin=2 $ static control, minimum drive
Nn_cal_up cal_up_b cal_up vss vss nmos_lvt l=20n nfin=2 $ static control, minimum drive
Np_cal_dn cal_dn_b cal_dn vdd vdd pmos_lvt l=20n nfin=2 $ static control, minimum drive
Nn_cal_dn cal_dn_b cal_dn vss vss nmos_lvt l=20n nfin=2 $ static control, minimum drive

* reference diode on iref
Nref0 ref_s1 iref vdd vdd pmos_lvt l=40n nfin=256 $ 4 units, diode of the source mirror
Nref1 ref_s2 iref ref_s1 vdd pmos_lvt l=40n nfin=256 $ 4 units, diode of the source mirror
Nref2 ref_s3 iref ref_s2 vdd pmos_lvt l=40n nfin=256 $ 4 units, diode of the source mirror
Nref3 ref_top iref ref_s3 vdd pmos_lvt l=40n nfin=256 $ 4 units, diode of the source mirror
Nref_steer ref_drain vss ref_top vdd pmos_lvt l=20n nfin=128 $ replica of the bits' series switch
Nref_cas iref vcasp ref_drain vdd pmos_lvt l=20n nfin=64 $ replica of the dac cascode

* sink bias copy
Ncopy0 copy_s1 iref vdd vdd pmos_lvt l=40n nfin=256 $ 4 units into the sink diode
Ncopy1 copy_s2 iref copy_s1 vdd pmos_lvt l=40n nfin=256 $ 4 units into the sink diode
Ncopy2 copy_s3 iref copy_s2 vdd pmos_lvt l=40n nfin=256 $ 4 units into the sink diode
Ncopy3 copy_top iref copy_s3 vdd pmos_lvt l=40n nfin=256 $ 4 units into the sink diode
Ncopy_steer copy_drain vss copy_top vdd pmos_lvt l=20n nfin=128 $ replica of the bits' series switch
Ncopy_cas nbias vcasp copy_drain vdd pmos_lvt l=20n nfin=16 $ a quarter of the dac cascode's density, lifts the copy's drain to the source dac's at vcm so sink matches source
Ndiode0 diode_s1 nbias vss vss nmos_lvt l=40n nfin=256 $ 4 units, diode of the sink mirror
Ndiode1 diode_s2 nbias diode_s1 vss nmos_lvt l=40n nfin=256 $ 4 units, diode of the sink mirror
Ndiode2 diode_s3 nbias diode_s2 vss nmos_lvt l=40n nfin=256 $ 4 units, diode of the sink mirror
Ndiode3 diode_top nbias diode_s3 vss nmos_lvt l=40n nfin=256 $ 4 units, diode of the sink mirror
Ndiode_steer diode_drain vdd diode_top vss nmos_lvt l=20n nfin=96 $ replica of the bits' series switch
Ndiode_cas nbias vcasn diode_drain vss nmos_lvt l=20n nfin=48 $ replica of the dac cascode

* cascode bias
Ncasp_diode vcasp vcasp vdd vdd pmos_lvt l=20n nfin=1 $ one fin, sets vcasp
Ncasn_source0 casn_source_s1 iref vdd vdd pmos_lvt l=40n nfin=64 $ 1 unit into the vcasn diode
Ncasn_source1 casn_source_s2 iref casn_source_s1 vdd pmos_lvt l=40n nfin=64 $ 1 unit into the vcasn diode
Ncasn_source2 casn_source_s3 iref casn_source_s2 vdd pmos_lvt l=40n nfin=64 $ 1 unit into the vcasn diode
Ncasn_source3 vcasn iref casn_source_s3 vdd pmos_lvt l=40n nfin=64 $ 1 unit into the vcasn diode
Ncasn_diode0 casn_diode_s1 vcasn vss vss nmos_lvt l=20n nfin=1 $ three fins in series keep the int sink dac above 0.1 V at code 31
Ncasn_diode1 casn_diode_s2 vcasn casn_diode_s1 vss nmos_lvt l=20n nfin=1 $ three fins in series keep the int sink dac above 0.1 V at code 31
Ncasn_diode2 vcasn vcasn casn_diode_s2 vss nmos_lvt l=20n nfin=1 $ three fins in series keep the int sink dac above 0.1 V at code 31
Ncasp_sink vcasp vcasn vss vss nmos_lvt l=20n nfin=1 $ mirrors the vcasn diode, so vcasp never depends on nbias

* source dac
Nup0_nor1 up0_nor code0_b vdd vdd pmos_lvt l=20n nfin=2 $ static control, minimum drive
Nup0_nor2 up0_en cal_dn up0_nor vdd pmos_lvt l=20n nfin=2 $ static control, minimum drive
Nup0_nor3 up0_en code0_b vss vss nmos_lvt l=20n nfin=2 $ static control, minimum drive
Nup0_nor4 up0_en cal_dn vss vss nmos_lvt l=20n nfin=2 $ static control, minimum drive
Nup0_inv1 up0_en_b up0_en vdd vdd pmos_lvt l=20n nfin=2 $ static control, minimum drive
Nup0_inv2 up0_en_b up0_en vss vss nmos_lvt l=20n nfin=2 $ static control, minimum drive
Nup0_pass1 up0_gate up0_en iref vss nmos_lvt l=20n nfin=2 $ passes the mirror gate, no current
Nup0_pass2 up0_gate up0_en_b iref vdd pmos_lvt l=20n nfin=2 $ passes the mirror gate, no current
Nup0_off up0_gate up0_en vdd vdd pmos_lvt l=20n nfin=2 $ holds the bit off
Nup0_m0 up0_m_s1 up0_gate vdd vdd pmos_lvt l=40n nfin=64 $ 1 unit of 64 fins, weak inversion for headroom
Nup0_m1 up0_m_s2 up0_gate up0_m_s1 vdd pmos_lvt l=40n nfin=64 $ 1 unit of 64 fins, weak inversion for headroom
Nup0_m2 up0_m_s3 up0_gate up0_m_s2 vdd pmos_lvt l=40n nfin=64 $ 1 unit of 64 fins, weak inversion for headroom
Nup0_m3 up0_drain up0_gate up0_m_s3 vdd pmos_lvt l=40n nfin=64 $ 1 unit of 64 fins, weak inversion for headroom
Nup0_steer source_dac up0_en_b up0_drain vdd pmos_lvt l=20n nfin=32 $ 32 fins a unit, about 5 mV at the largest unit current; opens the off bit's drain
Nup0_dump up0_drain up0_en_b vss vss nmos_lvt l=40n nfin=2 $ carries only leakage, long for less of its own
Nup1_nor1 up1_nor code1_b vdd vdd pmos_lvt l=20n nfin=2 $ static control, minimum drive
Nup1_nor2 up1_en cal_dn up1_nor vdd pmos_lvt l=20n nfin=2 $ static control, minimum drive
Nup1_nor3 up1_en code1_b vss vss nmos_lvt l=20n nfin=2 $ static control, minimum drive
Nup1_nor4 up1_en cal_dn vss vss nmos_lvt l=20n nfin=2 $ static control, minimum drive
Nup1_inv1 up1_en_b up1_en vdd vdd pmos_lvt l=20n nfin=2 $ static control, minimum drive
Nup1_inv2 up1_en_b up1_en vss vss nmos_lvt l=20n nfin=2 $ static control, minimum drive
Nup1_pass1 up1_gate up1_en iref vss nmos_lvt l=20n nfin=2 $ passes the mirror gate, no current
Nup1_pass2 up1_gate up1_en_b iref vdd pmos_lvt l=20n nfin=2 $ passes the mirror gate, no current
Nup1_off up1_gate up1_en vdd vdd pmos_lvt l=20n nfin=2 $ holds the bit off
Nup1_m0 up1_m_s1 up1_gate vdd vdd pmos_lvt l=40n nfin=128 $ 2 units of 64 fins, weak inversion for headroom
Nup1_m1 up1_m_s2 up1_gate up1_m_s1 vdd pmos_lvt l=40n nfin=128 $ 2 units of 64 fins, weak inversion for headroom
Nup1_m2 up1_m_s3 up1_gate up1_m_s2 vdd pmos_lvt l=40n nfin=128 $ 2 units of 64 fins, weak inversion for headroom
Nup1_m3 up1_drain up1_gate up1_m_s3 vdd pmos_lvt l=40n nfin=128 $ 2 units of 64 fins, weak inversion for headroom
Nup1_steer source_dac up1_en_b up1_drain vdd pmos_lvt l=20n nfin=64 $ 32 fins a unit, about 5 mV at the largest unit current; opens the off bit's drain
Nup1_dump up1_drain up1_en_b vss vss nmos_lvt l=40n nfin=2 $ carries only leakage, long for less of its own
Nup2_nor1 up2_nor code2_b vdd vdd pmos_lvt l=20n nfin=2 $ static control, minimum drive
Nup2_nor2 up2_en cal_dn up2_nor vdd pmos_lvt l=20n nfin=2 $ static control, minimum drive
Nup2_nor3 up2_en code2_b vss vss nmos_lvt l=20n nfin=2 $ static control, minimum drive
Nup2_nor4 up2_en cal_dn vss vss nmos_lvt l=20n nfin=2 $ static control, minimum drive
Nup2_inv1 up2_en_b up2_en vdd vdd pmos_lvt l=20n nfin=2 $ static control, minimum drive
Nup2_inv2 up2_en_b up2_en vss vss nmos_lvt l=20n nfin=2 $ static control, minimum drive
Nup2_pass1 up2_gate up2_en iref vss nmos_lvt l=20n nfin=2 $ passes the mirror gate, no current
Nup2_pass2 up2_gate up2_en_b iref vdd pmos_lvt l=20n nfin=2 $ passes the mirror gate, no current
Nup2_off up2_gate up2_en vdd vdd pmos_lvt l=20n nfin=2 $ holds the bit off
Nup2_m0 up2_m_s1 up2_gate vdd vdd pmos_lvt l=40n nfin=256 $ 4 units of 64 fins, weak inversion for headroom
Nup2_m1 up2_m_s2 up2_gate up2_m_s1 vdd pmos_lvt l=40n nfin=256 $ 4 units of 64 fins, weak inversion for headroom
Nup2_m2 up2_m_s3 up2_gate up2_m_s2 vdd pmos_lvt l=40n nfin=256 $ 4 units of 64 fins, weak inversion for headroom
Nup2_m3 up2_drain up2_gate up2_m_s3 vdd pmos_lvt l=40n nfin=256 $ 4 units of 64 fins, weak inversion for headroom
Nup2_steer source_dac up2_en_b up2_drain vdd pmos_lvt l=20n nfin=128 $ 32 fins a unit, about 5 mV at the largest unit current; opens the off bit's drain
Nup2_dump up2_drain up2_en_b vss vss nmos_lvt l=40n nfin=2 $ carries only leakage, long for less of its own
Nup3_nor1 up3_nor code3_b vdd vdd pmos_lvt l=20n nfin=2 $ static control, minimum drive
Nup3_nor2 up3_en cal_dn up3_nor vdd pmos_lvt l=20n nfin=2 $ static control, minimum drive
Nup3_nor3 up3_en code3_b vss vss nmos_lvt l=20n nfin=2 $ static control, minimum drive
Nup3_nor4 up3_en cal_dn vss vss nmos_lvt l=20n nfin=2 $ static control, minimum drive
Nup3_inv1 up3_en_b up3_en vdd vdd pmos_lvt l=20n nfin=2 $ static control, minimum drive
Nup3_inv2 up3_en_b up3_en vss vss nmos_lvt l=20n nfin=2 $ static control, minimum drive
Nup3_pass1 up3_gate up3_en iref vss nmos_lvt l=20n nfin=2 $ passes the mirror gate, no current
Nup3_pass2 up3_gate up3_en_b iref vdd pmos_lvt l=20n nfin=2 $ passes the mirror gate, no current
Nup3_off up3_gate up3_en vdd vdd pmos_lvt l=20n nfin=2 $ holds the bit off
Nup3_m0 up3_m_s1 up3_gate vdd vdd pmos_lvt l=40n nfin=512 $ 8 units of 64 fins, weak inversion for headroom
Nup3_m1 up3_m_s2 up3_gate up3_m_s1 vdd pmos_lvt l=40n nfin=512 $ 8 units of 64 fins, weak inversion for headroom
Nup3_m2 up3_m_s3 up3_gate up3_m_s2 vdd pmos_lvt l=40n nfin=512 $ 8 units of 64 fins, weak inversion for headroom
Nup3_m3 up3_drain up3_gate up3_m_s3 vdd pmos_lvt l=40n nfin=512 $ 8 units of 64 fins, weak inversion for headroom
Nup3_steer source_dac up3_en_b up3_drain vdd pmos_lvt l=20n nfin=256 $ 32 fins a unit, about 5 mV at the largest unit current; opens the off bit's drain
Nup3_dump up3_drain up3_en_b vss vss nmos_lvt l=40n nfin=2 $ carries only leakage, long for less of its own
Nup4_nor1 up4_nor code4_b vdd vdd pmos_lvt l=20n nfin=2 $ static control, minimum drive
Nup4_nor2 up4_en cal_dn up4_nor vdd pmos_lvt l=20n nfin=2 $ static control, minimum drive
Nup4_nor3 up4_en code4_b vss vss nmos_lvt l=20n nfin=2 $ static control, minimum drive
Nup4_nor4 up4_en cal_dn vss vss nmos_lvt l=20n nfin=2 $ static control, minimum drive
Nup4_inv1 up4_en_b up4_en vdd vdd pmos_lvt l=20n nfin=2 $ static control, minimum drive
Nup4_inv2 up4_en_b up4_en vss vss nmos_lvt l=20n nfin=2 $ static control, minimum drive
Nup4_pass1 up4_gate up4_en iref vss nmos_lvt l=20n nfin=2 $ passes the mirror gate, no current
Nup4_pass2 up4_gate up4_en_b iref vdd pmos_lvt l=20n nfin=2 $ passes the mirror gate, no current
Nup4_off up4_gate up4_en vdd vdd pmos_lvt l=20n nfin=2 $ holds the bit off
Nup4_m0 up4_m_s1 up4_gate vdd vdd pmos_lvt l=40n nfin=1024 $ 16 units of 64 fins, weak inversion for headroom
Nup4_m1 up4_m_s2 up4_gate up4_m_s1 vdd pmos_lvt l=40n nfin=1024 $ 16 units of 64 fins, weak inversion for headroom
Nup4_m2 up4_m_s3 up4_gate up4_m_s2 vdd pmos_lvt l=40n nfin=1024 $ 16 units of 64 fins, weak inversion for headroom
Nup4_m3 up4_drain up4_gate up4_m_s3 vdd pmos_lvt l=40n nfin=1024 $ 16 units of 64 fins, weak inversion for headroom
Nup4_steer source_dac up4_en_b up4_drain vdd pmos_lvt l=20n nfin=512 $ 32 fins a unit, about 5 mV at the largest unit current; opens the off bit's drain
Nup4_dump up4_drain up4_en_b vss vss nmos_lvt l=40n nfin=2 $ carries only leakage, long for less of its own

* sink dac
Ndn0_nor1 dn0_nor code0_b vdd vdd pmos_lvt l=20n nfin=2 $ static control, minimum drive
Ndn0_nor2 dn0_en cal_up dn0_nor vdd pmos_lvt l=20n nfin=2 $ static control, minimum drive
Ndn0_nor3 dn0_en code0_b vss vss nmos_lvt l=20n nfin=2 $ static control, minimum drive
Ndn0_nor4 dn0_en cal_up vss vss nmos_lvt l=20n nfin=2 $ static control, minimum drive
Ndn0_inv1 dn0_en_b dn0_en vdd vdd pmos_lvt l=20n nfin=2 $ static control, minimum drive
Ndn0_inv2 dn0_en_b dn0_en vss vss nmos_lvt l=20n nfin=2 $ static control, minimum drive
Ndn0_pass1 dn0_gate dn0_en nbias vss nmos_lvt l=20n nfin=2 $ passes the mirror gate, no current
Ndn0_pass2 dn0_gate dn0_en_b nbias vdd pmos_lvt l=20n nfin=2 $ passes the mirror gate, no current
Ndn0_off dn0_gate dn0_en_b vss vss nmos_lvt l=20n nfin=2 $ holds the bit off
Ndn0_m0 dn0_m_s1 dn0_gate vss vss nmos_lvt l=40n nfin=64 $ 1 unit of 64 fins, weak inversion for headroom
Ndn0_m1 dn0_m_s2 dn0_gate dn0_m_s1 vss nmos_lvt l=40n nfin=64 $ 1 unit of 64 fins, weak inversion for headroom
Ndn0_m2 dn0_m_s3 dn0_gate dn0_m_s2 vss nmos_lvt l=40n nfin=64 $ 1 unit of 64 fins, weak inversion for headroom
Ndn0_m3 dn0_drain dn0_gate dn0_m_s3 vss nmos_lvt l=40n nfin=64 $ 1 unit of 64 fins, weak inversion for headroom
Ndn0_steer sink_dac dn0_en dn0_drain vss nmos_lvt l=20n nfin=24 $ 24 fins a unit, about 5 mV at the largest unit current; opens the off bit's drain
Ndn0_dump dn0_drain dn0_en vdd vdd pmos_lvt l=40n nfin=2 $ carries only leakage, long for less of its own
Ndn1_nor1 dn1_nor code1_b vdd vdd pmos_lvt l=20n nfin=2 $ static control, minimum drive
Ndn1_nor2 dn1_en cal_up dn1_nor vdd pmos_lvt l=20n nfin=2 $ static control, minimum drive
Ndn1_nor3 dn1_en code1_b vss vss nmos_lvt l=20n nfin=2 $ static control, minimum drive
Ndn1_nor4 dn1_en cal_up vss vss nmos_lvt l=20n nfin=2 $ static control, minimum drive
Ndn1_inv1 dn1_en_b dn1_en vdd vdd pmos_lvt l=20n nfin=2 $ static control, minimum drive
Ndn1_inv2 dn1_en_b dn1_en vss vss nmos_lvt l=20n nfin=2 $ static control, minimum drive
Ndn1_pass1 dn1_gate dn1_en nbias vss nmos_lvt l=20n nfin=2 $ passes the mirror gate, no current
Ndn1_pass2 dn1_gate dn1_en_b nbias vdd pmos_lvt l=20n nfin=2 $ passes the mirror gate, no current
Ndn1_off dn1_gate dn1_en_b vss vss nmos_lvt l=20n nfin=2 $ holds the bit off
Ndn1_m0 dn1_m_s1 dn1_gate vss vss nmos_lvt l=40n nfin=128 $ 2 units of 64 fins, weak inversion for headroom
Ndn1_m1 dn1_m_s2 dn1_gate dn1_m_s1 vss nmos_lvt l=40n nfin=128 $ 2 units of 64 fins, weak inversion for headroom
Ndn1_m2 dn1_m_s3 dn1_gate dn1_m_s2 vss nmos_lvt l=40n nfin=128 $ 2 units of 64 fins, weak inversion for headroom
Ndn1_m3 dn1_drain dn1_gate dn1_m_s3 vss nmos_lvt l=40n nfin=128 $ 2 units of 64 fins, weak inversion for headroom
Ndn1_steer sink_dac dn1_en dn1_drain vss nmos_lvt l=20n nfin=48 $ 24 fins a unit, about 5 mV at the largest unit current; opens the off bit's drain
Ndn1_dump dn1_drain dn1_en vdd vdd pmos_lvt l=40n nfin=2 $ carries only leakage, long for less of its own
Ndn2_nor1 dn2_nor code2_b vdd vdd pmos_lvt l=20n nfin=2 $ static control, minimum drive
Ndn2_nor2 dn2_en cal_up dn2_nor vdd pmos_lvt l=20n nfin=2 $ static control, minimum drive
Ndn2_nor3 dn2_en code2_b vss vss nmos_lvt l=20n nfin=2 $ static control, minimum drive
Ndn2_nor4 dn2_en cal_up vss vss nmos_lvt l=20n nfin=2 $ static control, minimum drive
Ndn2_inv1 dn2_en_b dn2_en vdd vdd pmos_lvt l=20n nfin=2 $ static control, minimum drive
Ndn2_inv2 dn2_en_b dn2_en vss vss nmos_lvt l=20n nfin=2 $ static control, minimum drive
Ndn2_pass1 dn2_gate dn2_en nbias vss nmos_lvt l=20n nfin=2 $ passes the mirror gate, no current
Ndn2_pass2 dn2_gate dn2_en_b nbias vdd pmos_lvt l=20n nfin=2 $ passes the mirror gate, no current
Ndn2_off dn2_gate dn2_en_b vss vss nmos_lvt l=20n nfin=2 $ holds the bit off
Ndn2_m0 dn2_m_s1 dn2_gate vss vss nmos_lvt l=40n nfin=256 $ 4 units of 64 fins, weak inversion for headroom
Ndn2_m1 dn2_m_s2 dn2_gate dn2_m_s1 vss nmos_lvt l=40n nfin=256 $ 4 units of 64 fins, weak inversion for headroom
Ndn2_m2 dn2_m_s3 dn2_gate dn2_m_s2 vss nmos_lvt l=40n nfin=256 $ 4 units of 64 fins, weak inversion for headroom
Ndn2_m3 dn2_drain dn2_gate dn2_m_s3 vss nmos_lvt l=40n nfin=256 $ 4 units of 64 fins, weak inversion for headroom
Ndn2_steer sink_dac dn2_en dn2_drain vss nmos_lvt l=20n nfin=96 $ 24 fins a unit, about 5 mV at the largest unit current; opens the off bit's drain
Ndn2_dump dn2_drain dn2_en vdd vdd pmos_lvt l=40n nfin=2 $ carries only leakage, long for less of its own
Ndn3_nor1 dn3_nor code3_b vdd vdd pmos_lvt l=20n nfin=2 $ static control, minimum drive
Ndn3_nor2 dn3_en cal_up dn3_nor vdd pmos_lvt l=20n nfin=2 $ static control, minimum drive
Ndn3_nor3 dn3_en code3_b vss vss nmos_lvt l=20n nfin=2 $ static control, minimum drive
Ndn3_nor4 dn3_en cal_up vss vss nmos_lvt l=20n nfin=2 $ static control, minimum drive
Ndn3_inv1 dn3_en_b dn3_en vdd vdd pmos_lvt l=20n nfin=2 $ static control, minimum drive
Ndn3_inv2 dn3_en_b dn3_en vss vss nmos_lvt l=20n nfin=2 $ static control, minimum drive
Ndn3_pass1 dn3_gate dn3_en nbias vss nmos_lvt l=20n nfin=2 $ passes the mirror gate, no current
Ndn3_pass2 dn3_gate dn3_en_b nbias vdd pmos_lvt l=20n nfin=2 $ passes the mirror gate, no current
Ndn3_off dn3_gate dn3_en_b vss vss nmos_lvt l=20n nfin=2 $ holds the bit off
Ndn3_m0 dn3_m_s1 dn3_gate vss vss nmos_lvt l=40n nfin=512 $ 8 units of 64 fins, weak inversion for headroom
Ndn3_m1 dn3_m_s2 dn3_gate dn3_m_s1 vss nmos_lvt l=40n nfin=512 $ 8 units of 64 fins, weak inversion for headroom
Ndn3_m2 dn3_m_s3 dn3_gate dn3_m_s2 vss nmos_lvt l=40n nfin=512 $ 8 units of 64 fins, weak inversion for headroom
Ndn3_m3 dn3_drain dn3_gate dn3_m_s3 vss nmos_lvt l=40n nfin=512 $ 8 units of 64 fins, weak inversion for headroom
Ndn3_steer sink_dac dn3_en dn3_drain vss nmos_lvt l=20n nfin=192 $ 24 fins a unit, about 5 mV at the largest unit current; opens the off bit's drain
Ndn3_dump dn3_drain dn3_en vdd vdd pmos_lvt l=40n nfin=2 $ carries only leakage, long for less of its own
Ndn4_nor1 dn4_nor code4_b vdd vdd pmos_lvt l=20n nfin=2 $ static control, minimum drive
Ndn4_nor2 dn4_en cal_up dn4_nor vdd pmos_lvt l=20n nfin=2 $ static control, minimum drive
Ndn4_nor3 dn4_en code4_b vss vss nmos_lvt l=20n nfin=2 $ static control, minimum drive
Ndn4_nor4 dn4_en cal_up vss vss nmos_lvt l=20n nfin=2 $ static control, minimum drive
Ndn4_inv1 dn4_en_b dn4_en vdd vdd pmos_lvt l=20n nfin=2 $ static control, minimum drive
Ndn4_inv2 dn4_en_b dn4_en vss vss nmos_lvt l=20n nfin=2 $ static control, minimum drive
Ndn4_pass1 dn4_gate dn4_en nbias vss nmos_lvt l=20n nfin=2 $ passes the mirror gate, no current
Ndn4_pass2 dn4_gate dn4_en_b nbias vdd pmos_lvt l=20n nfin=2 $ passes the mirror gate, no current
Ndn4_off dn4_gate dn4_en_b vss vss nmos_lvt l=20n nfin=2 $ holds the bit off
Ndn4_m0 dn4_m_s1 dn4_gate vss vss nmos_lvt l=40n nfin=1024 $ 16 units of 64 fins, weak inversion for headroom
Ndn4_m1 dn4_m_s2 dn4_gate dn4_m_s1 vss nmos_lvt l=40n nfin=1024 $ 16 units of 64 fins, weak inversion for headroom
Ndn4_m2 dn4_m_s3 dn4_gate dn4_m_s2 vss nmos_lvt l=40n nfin=1024 $ 16 units of 64 fins, weak inversion for headroom
Ndn4_m3 dn4_drain dn4_gate dn4_m_s3 vss nmos_lvt l=40n nfin=1024 $ 16 units of 64 fins, weak inversion for headroom
Ndn4_steer sink_dac dn4_en dn4_drain vss nmos_lvt l=20n nfin=384 $ 24 fins a unit, about 5 mV at the largest unit current; opens the off bit's drain
Ndn4_dump dn4_drain dn4_en vdd vdd pmos_lvt l=40n nfin=2 $ carries only leakage, long for less of its own

* cascodes
Ncas_up source vcasp source_dac vdd pmos_lvt l=20n nfin=256 $ keeps the dac's drain capacitance off the switched node
Ncas_dn sink vcasn sink_dac vss nmos_lvt l=20n nfin=192 $ keeps the dac's drain capacitance off the switched node

* steering
Nsw_up out upb source vdd pmos_lvt l=20n nfin=64 $ 28 mV at 110 uA in ss
Nsw_cal_up out cal_up_b source vdd pmos_lvt l=20n nfin=64 $ same as the up switch
Nsw_idle_up source_mid up source vdd pmos_lvt l=20n nfin=64 $ loads up as the up switch loads upb
Nsw_hold_up dummy cal_up source_mid vdd pmos_lvt l=20n nfin=512 $ static gate, adds an eighth to the idle drop
Nsw_dn out dn sink vss nmos_lvt l=20n nfin=48 $ 23 mV at 110 uA in ss
Nsw_cal_dn out cal_dn sink vss nmos_lvt l=20n nfin=48 $ same as the dn switch
Nsw_idle_dn sink_mid dnb sink vss nmos_lvt l=20n nfin=48 $ loads dnb as the dn switch loads dn
Nsw_hold_dn dummy cal_dn_b sink_mid vss nmos_lvt l=20n nfin=384 $ static gate, adds an eighth to the idle drop

* charge cancellation
* each device is driven opposite to its switch and takes back the charge that the switch's edges put
* on out; at the integral pump's 10 uA that charge set a static phase offset near 19 ps at tt
Nsw_cancel_up out up out vdd pmos_lvt l=20n nfin=32 $ half the up switch, the usual size for cancellation
Nsw_cancel_dn out dnb out vss nmos_lvt l=20n nfin=24 $ half the dn switch

* dummy amplifier, input stage
* the tails and the sink sit on the sink bits' gates, so the amplifier is off while cal_up holds those bits off
Namp_tail0 amp_tail dn0_gate vss vss nmos_lvt l=40n nfin=4 $ a quarter of the bit's current, so the speed follows the code
Namp_tail1 amp_tail dn1_gate vss vss nmos_lvt l=40n nfin=8 $ a quarter of the bit's current, so the speed follows the code
Namp_tail2 amp_tail dn2_gate vss vss nmos_lvt l=40n nfin=16 $ a quarter of the bit's current, so the speed follows the code
Namp_tail3 amp_tail dn3_gate vss vss nmos_lvt l=40n nfin=32 $ a quarter of the bit's current, so the speed follows the code
Namp_tail4 amp_tail dn4_gate vss vss nmos_lvt l=40n nfin=64 $ a quarter of the bit's current, so the speed follows the code
Namp_in_out amp_drive out amp_tail vss nmos_lvt l=40n nfin=384 $ low density for input range, 0.5 mV threshold sigma
Namp_in_dummy amp_mirror dummy amp_tail vss nmos_lvt l=40n nfin=384 $ low density for input range, 0.5 mV threshold sigma
Namp_load_mirror0 amp_mirror_mid amp_mirror vdd vdd pmos_lvt l=40n nfin=32 $ two in series keep the source's density with four times the area, 1.25 mV threshold sigma
Namp_load_mirror1 amp_mirror amp_mirror amp_mirror_mid vdd pmos_lvt l=40n nfin=32 $ two in series keep the source's density with four times the area, 1.25 mV threshold sigma
Namp_load_drive0 amp_drive_mid amp_mirror vdd vdd pmos_lvt l=40n nfin=32 $ two in series keep the source's density with four times the area, 1.25 mV threshold sigma
Namp_load_drive1 amp_drive amp_mirror amp_drive_mid vdd pmos_lvt l=40n nfin=32 $ two in series keep the source's density with four times the area, 1.25 mV threshold sigma

* dummy amplifier, output stage
Namp_source dummy amp_drive vdd vdd pmos_lvt l=40n nfin=256 $ the loads' width over length times 16, for twice the code current at rest
Namp_sink0 dummy dn0_gate vss vss nmos_lvt l=40n nfin=32 $ twice the bit's current, so the source keeps the code current while dn steers the sink away
Namp_sink1 dummy dn1_gate vss vss nmos_lvt l=40n nfin=64 $ twice the bit's current, so the source keeps the code current while dn steers the sink away
Namp_sink2 dummy dn2_gate vss vss nmos_lvt l=40n nfin=128 $ twice the bit's current, so the source keeps the code current while dn steers the sink away
Namp_sink3 dummy dn3_gate vss vss nmos_lvt l=40n nfin=256 $ twice the bit's current, so the source keeps the code current while dn steers the sink away
Namp_sink4 dummy dn4_gate vss vss nmos_lvt l=40n nfin=512 $ twice the bit's current, so the source keeps the code current while dn steers the sink away
Camp_comp amp_drive amp_null {36f*cfactor} $ holds the integral pump's crossing near 140 MHz at code 3 (ff_m40c), below the pole on dummy
Ramp_null amp_null dummy {1.5k*rfactor} $ above 1/gm of the output stage at the proportional codes, a zero that adds phase

* sink trim replica
* a quarter-scale source and sink in series at code 16's densities; the amplifier below holds their
* middle node at out, so the sink matches the source at out's own voltage
Nrep_up0 rep_up_s1 iref vdd vdd pmos_lvt l=40n nfin=256 $ 4 units, replica of the source dac
Nrep_up1 rep_up_s2 iref rep_up_s1 vdd pmos_lvt l=40n nfin=256 $ 4 units, replica of the source dac
Nrep_up2 rep_up_s3 iref rep_up_s2 vdd pmos_lvt l=40n nfin=256 $ 4 units, replica of the source dac
Nrep_up3 rep_up_drain iref rep_up_s3 vdd pmos_lvt l=40n nfin=256 $ 4 units, replica of the source dac
Nrep_up_steer rep_source_dac vss rep_up_drain vdd pmos_lvt l=20n nfin=128 $ replica of the bits' series switch
Nrep_cas_up rep_source vcasp rep_source_dac vdd pmos_lvt l=20n nfin=64 $ the source cascode's density at code 16
Nrep_sw_up rep_mid vss rep_source vdd pmos_lvt l=20n nfin=16 $ the up switch's density at code 16
Nrep_sw_dn rep_mid vdd rep_sink vss nmos_lvt l=20n nfin=12 $ the dn switch's density at code 16
Nrep_cas_dn rep_sink vcasn rep_sink_dac vss nmos_lvt l=20n nfin=48 $ the sink cascode's density at code 16
Nrep_dn_steer rep_sink_dac vdd rep_dn_drain vss nmos_lvt l=20n nfin=96 $ replica of the bits' series switch
Nrep_dn0 rep_dn_s1 nbias vss vss nmos_lvt l=40n nfin=256 $ 4 units, replica of the sink dac
Nrep_dn1 rep_dn_s2 nbias rep_dn_s1 vss nmos_lvt l=40n nfin=256 $ 4 units, replica of the sink dac
Nrep_dn2 rep_dn_s3 nbias rep_dn_s2 vss nmos_lvt l=40n nfin=256 $ 4 units, replica of the sink dac
Nrep_dn3 rep_dn_drain nbias rep_dn_s3 vss nmos_lvt l=40n nfin=256 $ 4 units, replica of the sink dac
Crep rep_mid vss {500f*cfactor} $ makes the replica's pole dominate the trim loop

* sink trim amplifier
* its output current adds to the copy current in the sink diode, which keeps nbias at a low impedance
Ntrim_tail0 trim_tail_s1 iref vdd vdd pmos_lvt l=40n nfin=64 $ 1 unit for the tail
Ntrim_tail1 trim_tail_s2 iref trim_tail_s1 vdd pmos_lvt l=40n nfin=64 $ 1 unit for the tail
Ntrim_tail2 trim_tail_s3 iref trim_tail_s2 vdd pmos_lvt l=40n nfin=64 $ 1 unit for the tail
Ntrim_tail3 trim_tail iref trim_tail_s3 vdd pmos_lvt l=40n nfin=64 $ 1 unit for the tail
Ntrim_in_replica trim_mirror rep_mid trim_tail vdd pmos_lvt l=40n nfin=64 $ wide pmos pair for a low gate-source voltage, which leaves the tail more room with out at vcm + 0.12 V at ss_m40c
Ntrim_in_out nbias out trim_tail vdd pmos_lvt l=40n nfin=64 $ wide pmos pair for a low gate-source voltage, which leaves the tail more room with out at vcm + 0.12 V at ss_m40c
Ntrim_load_mirror trim_mirror trim_mirror vss vss nmos_lvt l=40n nfin=8 $ drain near nbias, as the output side's
Ntrim_load_out nbias trim_mirror vss vss nmos_lvt l=40n nfin=8 $ drain near nbias, as the output side's

* wire loads
Cw_code0_b code0_b vss {0.15f*wire_scale*cfactor}
Cw_code1_b code1_b vss {0.15f*wire_scale*cfactor}
Cw_code2_b code2_b vss {0.15f*wire_scale*cfactor}
Cw_code3_b code3_b vss {0.15f*wire_scale*cfactor}
Cw_code4_b code4_b vss {0.15f*wire_scale*cfactor}
Cw_cal_up_b cal_up_b vss {0.15f*wire_scale*cfactor}
Cw_cal_dn_b cal_dn_b vss {0.15f*wire_scale*cfactor}
Cw_ref_s1 ref_s1 vss {0.15f*wire_scale*cfactor}
Cw_ref_s2 ref_s2 vss {0.15f*wire_scale*cfactor}
Cw_ref_s3 ref_s3 vss {0.15f*wire_scale*cfactor}
Cw_ref_drain ref_drain vss {0.15f*wire_scale*cfactor}
Cw_ref_top ref_top vss {0.15f*wire_scale*cfactor}
Cw_copy_top copy_top vss {0.15f*wire_scale*cfactor}
Cw_diode_top diode_top vss {0.15f*wire_scale*cfactor}
Cw_copy_s1 copy_s1 vss {0.15f*wire_scale*cfactor}
Cw_copy_s2 copy_s2 vss {0.15f*wire_scale*cfactor}
Cw_copy_s3 copy_s3 vss {0.15f*wire_scale*cfactor}
Cw_diode_s1 diode_s1 vss {0.15f*wire_scale*cfactor}
Cw_diode_s2 diode_s2 vss {0.15f*wire_scale*cfactor}
Cw_diode_s3 diode_s3 vss {0.15f*wire_scale*cfactor}
Cw_nbias nbias vss {0.15f*wire_scale*cfactor}
Cw_copy_drain copy_drain vss {0.15f*wire_scale*cfactor}
Cw_diode_drain diode_drain vss {0.15f*wire_scale*cfactor}
Cw_casn_source_s1 casn_source_s1 vss {0.15f*wire_scale*cfactor}
Cw_casn_source_s2 casn_source_s2 vss {0.15f*wire_scale*cfactor}
Cw_casn_source_s3 casn_source_s3 vss {0.15f*wire_scale*cfactor}
Cw_casn_diode_s1 casn_diode_s1 vss {0.15f*wire_scale*cfactor}
Cw_casn_diode_s2 casn_diode_s2 vss {0.15f*wire_scale*cfactor}
Cw_vcasp vcasp vss {0.15f*wire_scale*cfactor}
Cw_vcasn vcasn vss {0.15f*wire_scale*cfactor}
Cw_up0_m_s1 up0_m_s1 vss {0.15f*wire_scale*cfactor}
Cw_up0_m_s2 up0_m_s2 vss {0.15f*wire_scale*cfactor}
Cw_up0_m_s3 up0_m_s3 vss {0.15f*wire_scale*cfactor}
Cw_up0_en up0_en vss {0.15f*wire_scale*cfactor}
Cw_up0_en_b up0_en_b vss {0.15f*wire_scale*cfactor}
Cw_up0_nor up0_nor vss {0.15f*wire_scale*cfactor}
Cw_up0_gate up0_gate vss {0.15f*wire_scale*cfactor}
Cw_up0_drain up0_drain vss {0.15f*wire_scale*cfactor}
Cw_up1_m_s1 up1_m_s1 vss {0.15f*wire_scale*cfactor}
Cw_up1_m_s2 up1_m_s2 vss {0.15f*wire_scale*cfactor}
Cw_up1_m_s3 up1_m_s3 vss {0.15f*wire_scale*cfactor}
Cw_up1_en up1_en vss {0.15f*wire_scale*cfactor}
Cw_up1_en_b up1_en_b vss {0.15f*wire_scale*cfactor}
Cw_up1_nor up1_nor vss {0.15f*wire_scale*cfactor}
Cw_up1_gate up1_gate vss {0.15f*wire_scale*cfactor}
Cw_up1_drain up1_drain vss {0.15f*wire_scale*cfactor}
Cw_up2_m_s1 up2_m_s1 vss {0.15f*wire_scale*cfactor}
Cw_up2_m_s2 up2_m_s2 vss {0.15f*wire_scale*cfactor}
Cw_up2_m_s3 up2_m_s3 vss {0.15f*wire_scale*cfactor}
Cw_up2_en up2_en vss {0.15f*wire_scale*cfactor}
Cw_up2_en_b up2_en_b vss {0.15f*wire_scale*cfactor}
Cw_up2_nor up2_nor vss {0.15f*wire_scale*cfactor}
Cw_up2_gate up2_gate vss {0.15f*wire_scale*cfactor}
Cw_up2_drain up2_drain vss {0.15f*wire_scale*cfactor}
Cw_up3_m_s1 up3_m_s1 vss {0.15f*wire_scale*cfactor}
Cw_up3_m_s2 up3_m_s2 vss {0.15f*wire_scale*cfactor}
Cw_up3_m_s3 up3_m_s3 vss {0.15f*wire_scale*cfactor}
Cw_up3_en up3_en vss {0.15f*wire_scale*cfactor}
Cw_up3_en_b up3_en_b vss {0.15f*wire_scale*cfactor}
Cw_up3_nor up3_nor vss {0.15f*wire_scale*cfactor}
Cw_up3_gate up3_gate vss {0.15f*wire_scale*cfactor}
Cw_up3_drain up3_drain vss {0.15f*wire_scale*cfactor}
Cw_up4_m_s1 up4_m_s1 vss {0.15f*wire_scale*cfactor}
Cw_up4_m_s2 up4_m_s2 vss {0.15f*wire_scale*cfactor}
Cw_up4_m_s3 up4_m_s3 vss {0.15f*wire_scale*cfactor}
Cw_up4_en up4_en vss {0.15f*wire_scale*cfactor}
Cw_up4_en_b up4_en_b vss {0.15f*wire_scale*cfactor}
Cw_up4_nor up4_nor vss {0.15f*wire_scale*cfactor}
Cw_up4_gate up4_gate vss {0.15f*wire_scale*cfactor}
Cw_up4_drain up4_drain vss {0.15f*wire_scale*cfactor}
Cw_source_dac source_dac vss {0.15f*wire_scale*cfactor}
Cw_dn0_m_s1 dn0_m_s1 vss {0.15f*wire_scale*cfactor}
Cw_dn0_m_s2 dn0_m_s2 vss {0.15f*wire_scale*cfactor}
Cw_dn0_m_s3 dn0_m_s3 vss {0.15f*wire_scale*cfactor}
Cw_dn0_en dn0_en vss {0.15f*wire_scale*cfactor}
Cw_dn0_en_b dn0_en_b vss {0.15f*wire_scale*cfactor}
Cw_dn0_nor dn0_nor vss {0.15f*wire_scale*cfactor}
Cw_dn0_gate dn0_gate vss {0.15f*wire_scale*cfactor}
Cw_dn0_drain dn0_drain vss {0.15f*wire_scale*cfactor}
Cw_dn1_m_s1 dn1_m_s1 vss {0.15f*wire_scale*cfactor}
Cw_dn1_m_s2 dn1_m_s2 vss {0.15f*wire_scale*cfactor}
Cw_dn1_m_s3 dn1_m_s3 vss {0.15f*wire_scale*cfactor}
Cw_dn1_en dn1_en vss {0.15f*wire_scale*cfactor}
Cw_dn1_en_b dn1_en_b vss {0.15f*wire_scale*cfactor}
Cw_dn1_nor dn1_nor vss {0.15f*wire_scale*cfactor}
Cw_dn1_gate dn1_gate vss {0.15f*wire_scale*cfactor}
Cw_dn1_drain dn1_drain vss {0.15f*wire_scale*cfactor}
Cw_dn2_m_s1 dn2_m_s1 vss {0.15f*wire_scale*cfactor}
Cw_dn2_m_s2 dn2_m_s2 vss {0.15f*wire_scale*cfactor}
Cw_dn2_m_s3 dn2_m_s3 vss {0.15f*wire_scale*cfactor}
Cw_dn2_en dn2_en vss {0.15f*wire_scale*cfactor}
Cw_dn2_en_b dn2_en_b vss {0.15f*wire_scale*cfactor}
Cw_dn2_nor dn2_nor vss {0.15f*wire_scale*cfactor}
Cw_dn2_gate dn2_gate vss {0.15f*wire_scale*cfactor}
Cw_dn2_drain dn2_drain vss {0.15f*wire_scale*cfactor}
Cw_dn3_m_s1 dn3_m_s1 vss {0.15f*wire_scale*cfactor}
Cw_dn3_m_s2 dn3_m_s2 vss {0.15f*wire_scale*cfactor}
Cw_dn3_m_s3 dn3_m_s3 vss {0.15f*wire_scale*cfactor}
Cw_dn3_en dn3_en vss {0.15f*wire_scale*cfactor}
Cw_dn3_en_b dn3_en_b vss {0.15f*wire_scale*cfactor}
Cw_dn3_nor dn3_nor vss {0.15f*wire_scale*cfactor}
Cw_dn3_gate dn3_gate vss {0.15f*wire_scale*cfactor}
Cw_dn3_drain dn3_drain vss {0.15f*wire_scale*cfactor}
Cw_dn4_m_s1 dn4_m_s1 vss {0.15f*wire_scale*cfactor}
Cw_dn4_m_s2 dn4_m_s2 vss {0.15f*wire_scale*cfactor}
Cw_dn4_m_s3 dn4_m_s3 vss {0.15f*wire_scale*cfactor}
Cw_dn4_en dn4_en vss {0.15f*wire_scale*cfactor}
Cw_dn4_en_b dn4_en_b vss {0.15f*wire_scale*cfactor}
Cw_dn4_nor dn4_nor vss {0.15f*wire_scale*cfactor}
Cw_dn4_gate dn4_gate vss {0.15f*wire_scale*cfactor}
Cw_dn4_drain dn4_drain vss {0.15f*wire_scale*cfactor}
Cw_sink_dac sink_dac vss {0.15f*wire_scale*cfactor}
Cw_source source vss {0.15f*wire_scale*cfactor}
Cw_sink sink vss {0.15f*wire_scale*cfactor}
Cw_source_mid source_mid vss {0.15f*wire_scale*cfactor}
Cw_sink_mid sink_mid vss {0.15f*wire_scale*cfactor}
Cw_amp_tail amp_tail vss {0.15f*wire_scale*cfactor}
Cw_amp_mirror amp_mirror vss {0.15f*wire_scale*cfactor}
Cw_amp_mirror_mid amp_mirror_mid vss {0.15f*wire_scale*cfactor}
Cw_amp_drive_mid amp_drive_mid vss {0.15f*wire_scale*cfactor}
Cw_amp_drive amp_drive vss {0.15f*wire_scale*cfactor}
Cw_amp_null amp_null vss {0.15f*wire_scale*cfactor}
Cw_dummy dummy vss {0.15f*wire_scale*cfactor}
Cw_rep_up_s1 rep_up_s1 vss {0.15f*wire_scale*cfactor}
Cw_rep_up_s2 rep_up_s2 vss {0.15f*wire_scale*cfactor}
Cw_rep_up_s3 rep_up_s3 vss {0.15f*wire_scale*cfactor}
Cw_rep_up_drain rep_up_drain vss {0.15f*wire_scale*cfactor}
Cw_rep_source_dac rep_source_dac vss {0.15f*wire_scale*cfactor}
Cw_rep_source rep_source vss {0.15f*wire_scale*cfactor}
Cw_rep_mid rep_mid vss {0.15f*wire_scale*cfactor}
Cw_rep_sink rep_sink vss {0.15f*wire_scale*cfactor}
Cw_rep_sink_dac rep_sink_dac vss {0.15f*wire_scale*cfactor}
Cw_rep_dn_drain rep_dn_drain vss {0.15f*wire_scale*cfactor}
Cw_rep_dn_s1 rep_dn_s1 vss {0.15f*wire_scale*cfactor}
Cw_rep_dn_s2 rep_dn_s2 vss {0.15f*wire_scale*cfactor}
Cw_rep_dn_s3 rep_dn_s3 vss {0.15f*wire_scale*cfactor}
Cw_trim_tail_s1 trim_tail_s1 vss {0.15f*wire_scale*cfactor}
Cw_trim_tail_s2 trim_tail_s2 vss {0.15f*wire_scale*cfactor}
Cw_trim_tail_s3 trim_tail_s3 vss {0.15f*wire_scale*cfactor}
Cw_trim_tail trim_tail vss {0.15f*wire_scale*cfactor}
Cw_trim_mirror trim_mirror vss {0.15f*wire_scale*cfactor}
.ends cpump
