.subckt athryn ref out fb band0 band1 band2 band3 band4 icode0 icode1 icode2 icode3 icode4
+ pcode0 pcode1 pcode2 pcode3 pcode4 mode0 mode1 hold0 hold1 pfd_en cal_up_i cal_dn_i
+ cal_up_p cal_dn_p vint_low vint_high vdd vss

* phase detector and pumps
Xpfd ref fb pfd_en up upb dn dnb up_int upb_int dn_int dnb_int vdd vss pfd
Xpump_int up_int upb_int dn_int dnb_int cal_up_i cal_dn_i icode0 icode1 icode2 icode3 icode4 iref_i vint vdd vss cpump_int
Xpump_prop up upb dn dnb cal_up_p cal_dn_p pcode0 pcode1 pcode2 pcode3 pcode4 iref_p vprop vdd vss cpump
Xbias vdd iref_i iref_p vdd vss bias

* filter and window monitor
Xlpf vint vprop hold0 hold1 vlo vhi vdd vss lpf
Xvmon ref vint vlo vhi vint_low vint_high vdd vss vmon

* oscillator, dividers and clock buffer
Xring vint vprop band0 band1 band2 band3 band4 ring_out ring_node1 ring_node2 vdd vss ring
Xdiv2 ring_out half halfb vdd vss div2
Xdiv789 half mode0 mode1 fb vdd vss div789
Xbuffer ring_out out vdd vss buffer

* wire loads between blocks
Cw_up up vss {0.15f*wire_scale*cfactor}
Cw_upb upb vss {0.15f*wire_scale*cfactor}
Cw_dn dn vss {0.15f*wire_scale*cfactor}
Cw_dnb dnb vss {0.15f*wire_scale*cfactor}
Cw_up_int up_int vss {0.15f*wire_scale*cfactor}
Cw_upb_int upb_int vss {0.15f*wire_scale*cfactor}
Cw_dn_int dn_int vss {0.15f*wire_scale*cfactor}
Cw_dnb_int dnb_int vss {0.15f*wire_scale*cfactor}
Cw_iref_i iref_i vss {0.15f*wire_scale*cfactor}
Cw_iref_p iref_p vss {0.15f*wire_scale*cfactor}
Cw_vint vint vss {0.15f*wire_scale*cfactor}
Cw_vprop vprop vss {0.15f*wire_scale*cfactor}
Cw_vlo vlo vss {0.15f*wire_scale*cfactor}
Cw_vhi vhi vss {0.15f*wire_scale*cfactor}
Cw_ring_out ring_out vss {0.15f*wire_scale*cfactor}
Cw_ring_node1 ring_node1 vss {0.15f*wire_scale*cfactor}
Cw_ring_node2 ring_node2 vss {0.15f*wire_scale*cfactor}
Cw_half half vss {0.15f*wire_scale*cfactor}
Cw_halfb halfb vss {0.15f*wire_scale*cfactor}
Cw_ref ref vss {0.15f*wire_scale*cfactor}
Cw_fb fb vss {0.15f*wire_scale*cfactor}
Cw_out out vss {0.15f*wire_scale*cfactor}
.ends athryn
