* pfd

.subckt pfd ref fb en up upb dn dnb up_int upb_int dn_int dnb_int vdd vss

* ref flop
Nps1_up_a s1_up s4_up vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: internal node, one gate load
Nps1_up_b s1_up s2_up vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: internal node, one gate load
Nns1_up_a s1_up s4_up s1_up_m1 vss nmos_lvt l=20n nfin=2 $ 2 fins: two in series
Nns1_up_b s1_up_m1 s2_up vss vss nmos_lvt l=20n nfin=2 $ 2 fins: two in series
Nps2_up_a s2_up ref vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: restores s2 after reset
Nps2_up_b s2_up rb vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: restores s2 after reset
Nps2_up_c s2_up s1_up vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: restores s2 after reset
Nns2_up_a s2_up ref s2_up_m1 vss nmos_lvt l=20n nfin=3 $ 3 fins: three in series, input edge at the top
Nns2_up_b s2_up_m1 rb s2_up_m2 vss nmos_lvt l=20n nfin=3 $ 3 fins: three in series, input edge at the top
Nns2_up_c s2_up_m2 s1_up vss vss nmos_lvt l=20n nfin=3 $ 3 fins: three in series, input edge at the top
Nps3_up_a s3_up ref vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: internal node
Nps3_up_b s3_up s2_up vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: internal node
Nps3_up_c s3_up s4_up vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: internal node
Nns3_up_a s3_up ref s3_up_m1 vss nmos_lvt l=20n nfin=3 $ 3 fins: three in series
Nns3_up_b s3_up_m1 s2_up s3_up_m2 vss nmos_lvt l=20n nfin=3 $ 3 fins: three in series
Nns3_up_c s3_up_m2 s4_up vss vss nmos_lvt l=20n nfin=3 $ 3 fins: three in series
Nps4_up_a s4_up s3_up vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: internal node
Nps4_up_b s4_up rb vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: internal node
Nns4_up_a s4_up s3_up s4_up_m1 vss nmos_lvt l=20n nfin=2 $ 2 fins: two in series
Nns4_up_b s4_up_m1 rb vss vss nmos_lvt l=20n nfin=2 $ 2 fins: two in series
Npq_up_a q_up s2_up vdd vdd pmos_lvt l=20n nfin=3 $ 3 fins: drives reset gate and output drivers
Npq_up_b q_up qb_up vdd vdd pmos_lvt l=20n nfin=3 $ 3 fins: drives reset gate and output drivers
Nnq_up_a q_up s2_up q_up_m1 vss nmos_lvt l=20n nfin=3 $ 3 fins: two in series
Nnq_up_b q_up_m1 qb_up vss vss nmos_lvt l=20n nfin=3 $ 3 fins: two in series
Npqb_up_a qb_up rb vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: fast rise on reset
Npqb_up_b qb_up q_up vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: fast rise on reset
Nnqb_up_a qb_up rb qb_up_m1 vss nmos_lvt l=20n nfin=2 $ 2 fins: two in series, rb at the top
Nnqb_up_b qb_up_m1 q_up vss vss nmos_lvt l=20n nfin=2 $ 2 fins: two in series, rb at the top

* fb flop
Nps1_dn_a s1_dn s4_dn vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: internal node, one gate load
Nps1_dn_b s1_dn s2_dn vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: internal node, one gate load
Nns1_dn_a s1_dn s4_dn s1_dn_m1 vss nmos_lvt l=20n nfin=2 $ 2 fins: two in series
Nns1_dn_b s1_dn_m1 s2_dn vss vss nmos_lvt l=20n nfin=2 $ 2 fins: two in series
Nps2_dn_a s2_dn fb vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: restores s2 after reset
Nps2_dn_b s2_dn rb vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: restores s2 after reset
Nps2_dn_c s2_dn s1_dn vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: restores s2 after reset
Nns2_dn_a s2_dn fb s2_dn_m1 vss nmos_lvt l=20n nfin=3 $ 3 fins: three in series, input edge at the top
Nns2_dn_b s2_dn_m1 rb s2_dn_m2 vss nmos_lvt l=20n nfin=3 $ 3 fins: three in series, input edge at the top
Nns2_dn_c s2_dn_m2 s1_dn vss vss nmos_lvt l=20n nfin=3 $ 3 fins: three in series, input edge at the top
Nps3_dn_a s3_dn fb vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: internal node
Nps3_dn_b s3_dn s2_dn vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: internal node
Nps3_dn_c s3_dn s4_dn vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: internal node
Nns3_dn_a s3_dn fb s3_dn_m1 vss nmos_lvt l=20n nfin=3 $ 3 fins: three in series
Nns3_dn_b s3_dn_m1 s2_dn s3_dn_m2 vss nmos_lvt l=20n nfin=3 $ 3 fins: three in series
Nns3_dn_c s3_dn_m2 s4_dn vss vss nmos_lvt l=20n nfin=3 $ 3 fins: three in series
Nps4_dn_a s4_dn s3_dn vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: internal node
Nps4_dn_b s4_dn rb vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: internal node
Nns4_dn_a s4_dn s3_dn s4_dn_m1 vss nmos_lvt l=20n nfin=2 $ 2 fins: two in series
Nns4_dn_b s4_dn_m1 rb vss vss nmos_lvt l=20n nfin=2 $ 2 fins: two in series
Npq_dn_a q_dn s2_dn vdd vdd pmos_lvt l=20n nfin=3 $ 3 fins: drives reset gate and output drivers
Npq_dn_b q_dn qb_dn vdd vdd pmos_lvt l=20n nfin=3 $ 3 fins: drives reset gate and output drivers
Nnq_dn_a q_dn s2_dn q_dn_m1 vss nmos_lvt l=20n nfin=3 $ 3 fins: two in series
Nnq_dn_b q_dn_m1 qb_dn vss vss nmos_lvt l=20n nfin=3 $ 3 fins: two in series
Npqb_dn_a qb_dn rb vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: fast rise on reset
Npqb_dn_b qb_dn q_dn vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: fast rise on reset
Nnqb_dn_a qb_dn rb qb_dn_m1 vss nmos_lvt l=20n nfin=2 $ 2 fins: two in series, rb at the top
Nnqb_dn_b qb_dn_m1 q_dn vss vss nmos_lvt l=20n nfin=2 $ 2 fins: two in series, rb at the top

* reset path
* two half stacks in swapped order, so that the reset's delay does not depend on which flop sets last
Npreset_a reset_n q_up vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: sized for the reset width
Npreset_b reset_n q_dn vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: sized for the reset width
Nnreset_a reset_n q_up reset_n_m1 vss nmos_lvt l=20n nfin=2 $ 2 fins: half stack, q_up at the top
Nnreset_b reset_n_m1 q_dn vss vss nmos_lvt l=20n nfin=2 $ 2 fins: half stack, q_up at the top
Nnreset_c reset_n q_dn reset_n_m2 vss nmos_lvt l=20n nfin=2 $ 2 fins: half stack, q_dn at the top
Nnreset_d reset_n_m2 q_up vss vss nmos_lvt l=20n nfin=2 $ 2 fins: half stack, q_dn at the top
Npenable_a reset_en reset_n vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: sized for the reset width
Npenable_b reset_en en vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: sized for the reset width
Nnenable_a reset_en reset_n reset_en_m1 vss nmos_lvt l=20n nfin=3 $ 3 fins: two in series, sized for the reset width
Nnenable_b reset_en_m1 en vss vss nmos_lvt l=20n nfin=3 $ 3 fins: two in series, sized for the reset width
Nprb rb reset_en vdd vdd pmos_lvt l=20n nfin=5 $ 5 fins: rb drives six gates
Nnrb rb reset_en vss vss nmos_lvt l=20n nfin=5 $ 5 fins: rb drives six gates

* proportional pump up drivers
* the pmos steering pairs hand over near the low rail, so up and upb fall faster than they rise and
* cross below vdd/2; the dn pair hands over near the high rail and its lines rise faster
Npup_pre up_n q_up vdd vdd pmos_lvt l=20n nfin=4 $ 4 fins: same on both flops, so q_up and q_dn carry equal loads
Nnup_pre up_n q_up vss vss nmos_lvt l=20n nfin=4 $ 4 fins: same on both flops, so q_up and q_dn carry equal loads
Nnup_pass up_pass vdd up_n vss nmos_lvt l=20n nfin=6 $ 6 fins: pass gate matches the middle inverter
Npup_pass up_pass vss up_n vdd pmos_lvt l=20n nfin=6 $ 6 fins: pass gate matches the middle inverter
Npup_mid up_mid up_n vdd vdd pmos_lvt l=20n nfin=6 $ 6 fins: fanout of six into the output inverter
Nnup_mid up_mid up_n vss vss nmos_lvt l=20n nfin=6 $ 6 fins: fanout of six into the output inverter
Npup_out up up_pass vdd vdd pmos_lvt l=20n nfin=12 $ 12 fins: 5.4 fF of pump gates, the slower rise under 15 ps at ss_125c
Nnup_out up up_pass vss vss nmos_lvt l=20n nfin=24 $ 24 fins: the faster fall puts the crossing below vdd/2
Npupb_out upb up_mid vdd vdd pmos_lvt l=20n nfin=12 $ 12 fins: same as up, whose load upb's dummy gate matches
Nnupb_out upb up_mid vss vss nmos_lvt l=20n nfin=24 $ 24 fins: same as up, whose load upb's dummy gate matches
Npup_keep upb up vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: weak cross-coupled pair aligns the crossings
Nnup_keep upb up vss vss nmos_lvt l=20n nfin=1 $ 1 fin: weak cross-coupled pair aligns the crossings
Npupb_keep up upb vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: weak cross-coupled pair aligns the crossings
Nnupb_keep up upb vss vss nmos_lvt l=20n nfin=1 $ 1 fin: weak cross-coupled pair aligns the crossings

* proportional pump dn drivers
Npdn_pre dn_n q_dn vdd vdd pmos_lvt l=20n nfin=4 $ 4 fins: same on both flops, so q_up and q_dn carry equal loads
Nndn_pre dn_n q_dn vss vss nmos_lvt l=20n nfin=4 $ 4 fins: same on both flops, so q_up and q_dn carry equal loads
Nndn_pass dn_pass vdd dn_n vss nmos_lvt l=20n nfin=5 $ 5 fins: pass gate matches the middle inverter
Npdn_pass dn_pass vss dn_n vdd pmos_lvt l=20n nfin=5 $ 5 fins: pass gate matches the middle inverter
Npdn_mid dn_mid dn_n vdd vdd pmos_lvt l=20n nfin=5 $ 5 fins: fanout of six into the output inverter
Nndn_mid dn_mid dn_n vss vss nmos_lvt l=20n nfin=5 $ 5 fins: fanout of six into the output inverter
Npdn_out dn dn_pass vdd vdd pmos_lvt l=20n nfin=20 $ 20 fins: the faster rise puts the crossing above vdd/2
Nndn_out dn dn_pass vss vss nmos_lvt l=20n nfin=11 $ 11 fins: 4.0 fF of pump gates, the slower fall under 15 ps at ss_125c
Npdnb_out dnb dn_mid vdd vdd pmos_lvt l=20n nfin=20 $ 20 fins: same as dn, whose load dn's dummy gate matches
Nndnb_out dnb dn_mid vss vss nmos_lvt l=20n nfin=11 $ 11 fins: same as dn, whose load dn's dummy gate matches
Npdn_keep dnb dn vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: weak cross-coupled pair aligns the crossings
Nndn_keep dnb dn vss vss nmos_lvt l=20n nfin=1 $ 1 fin: weak cross-coupled pair aligns the crossings
Npdnb_keep dn dnb vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: weak cross-coupled pair aligns the crossings
Nndnb_keep dn dnb vss vss nmos_lvt l=20n nfin=1 $ 1 fin: weak cross-coupled pair aligns the crossings

* integral pump up drivers
* the integral pump's switches are an eighth of the proportional pump's, so its lines get their own
* drivers. Unlike the proportional drivers these are not skewed: at 3.7 uA the integral pump's pulses
* follow the skew, and equal edges keep its up and dn pulses within 5 ps over the trimmed codes.
Nnup_int_pass up_int_pass vdd up_n vss nmos_lvt l=20n nfin=1 $ 1 fin: pass gate matches the middle inverter
Npup_int_pass up_int_pass vss up_n vdd pmos_lvt l=20n nfin=1 $ 1 fin: pass gate matches the middle inverter
Npup_int_mid up_int_mid up_n vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: fanout of four into the output inverter
Nnup_int_mid up_int_mid up_n vss vss nmos_lvt l=20n nfin=1 $ 1 fin: fanout of four into the output inverter
Npup_int_out up_int up_int_pass vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: 12 pump gate fins, an eighth of up's
Nnup_int_out up_int up_int_pass vss vss nmos_lvt l=20n nfin=2 $ 2 fins: equal edges, see above
Npupb_int_out upb_int up_int_mid vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: same as up_int, whose load upb_int's dummy gate matches
Nnupb_int_out upb_int up_int_mid vss vss nmos_lvt l=20n nfin=2 $ 2 fins: same as up_int, whose load upb_int's dummy gate matches

* integral pump dn drivers
Nndn_int_pass dn_int_pass vdd dn_n vss nmos_lvt l=20n nfin=1 $ 1 fin: pass gate matches the middle inverter
Npdn_int_pass dn_int_pass vss dn_n vdd pmos_lvt l=20n nfin=1 $ 1 fin: pass gate matches the middle inverter
Npdn_int_mid dn_int_mid dn_n vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: fanout of four into the output inverter
Nndn_int_mid dn_int_mid dn_n vss vss nmos_lvt l=20n nfin=1 $ 1 fin: fanout of four into the output inverter
Npdn_int_out dn_int dn_int_pass vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: equal edges, see above
Nndn_int_out dn_int dn_int_pass vss vss nmos_lvt l=20n nfin=2 $ 2 fins: 9 pump gate fins, an eighth of dnb's
Npdnb_int_out dnb_int dn_int_mid vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: same as dn_int, whose load dn_int's dummy gate matches
Nndnb_int_out dnb_int dn_int_mid vss vss nmos_lvt l=20n nfin=2 $ 2 fins: same as dn_int, whose load dn_int's dummy gate matches

* dummy gates
* each pump loads up with its idle and cancellation gates but upb with its switch alone, and dnb with
* its idle and cancellation gates but dn with its switch alone; a copy of the cancellation device on
* the lighter line evens each pair. Its source and drain sit on a bias near vcm, as the cancellation
* device's sit on the pump output, because dummy gates with source and drain on a rail took the wrong
* charge and left the operating point singular at ff_m40c.
Nup_dummy dummy upb dummy vdd pmos_lvt l=20n nfin=32 $ the proportional pump's up cancellation device
Ndn_dummy dummy dn dummy vss nmos_lvt l=20n nfin=24 $ the proportional pump's dn cancellation device
Nup_int_dummy dummy upb_int dummy vdd pmos_lvt l=20n nfin=4 $ the integral pump's up cancellation device
Ndn_int_dummy dummy dn_int dummy vss nmos_lvt l=20n nfin=3 $ the integral pump's dn cancellation device

* dummy bias
* two diode stacks in weak inversion set the node near vdd/2 at a few nA
Nbias_p_a bias_p bias_p vdd vdd pmos_lvt l=40n nfin=1 $ 1 fin, long: weak inversion for a few nA
Nbias_p_b dummy dummy bias_p vdd pmos_lvt l=40n nfin=1 $ 1 fin, long: weak inversion for a few nA
Nbias_n_a dummy dummy bias_n vss nmos_lvt l=40n nfin=1 $ 1 fin, long: weak inversion for a few nA
Nbias_n_b bias_n bias_n vss vss nmos_lvt l=40n nfin=1 $ 1 fin, long: weak inversion for a few nA
Cdummy_hold dummy vss {20f*cfactor} $ ten times the dummy gates, holds the bias within tens of mV over an edge

* wire loads
Cs1_up_m1 s1_up_m1 vss {0.15f*wire_scale*cfactor}
Cs2_up_m1 s2_up_m1 vss {0.15f*wire_scale*cfactor}
Cs2_up_m2 s2_up_m2 vss {0.15f*wire_scale*cfactor}
Cs3_up_m1 s3_up_m1 vss {0.15f*wire_scale*cfactor}
Cs3_up_m2 s3_up_m2 vss {0.15f*wire_scale*cfactor}
Cs4_up_m1 s4_up_m1 vss {0.15f*wire_scale*cfactor}
Cq_up_m1 q_up_m1 vss {0.15f*wire_scale*cfactor}
Cqb_up_m1 qb_up_m1 vss {0.15f*wire_scale*cfactor}
Cs1_up s1_up vss {0.15f*wire_scale*cfactor}
Cs2_up s2_up vss {0.15f*wire_scale*cfactor}
Cs3_up s3_up vss {0.15f*wire_scale*cfactor}
Cs4_up s4_up vss {0.15f*wire_scale*cfactor}
Cq_up q_up vss {0.15f*wire_scale*cfactor}
Cqb_up qb_up vss {0.15f*wire_scale*cfactor}
Cs1_dn_m1 s1_dn_m1 vss {0.15f*wire_scale*cfactor}
Cs2_dn_m1 s2_dn_m1 vss {0.15f*wire_scale*cfactor}
Cs2_dn_m2 s2_dn_m2 vss {0.15f*wire_scale*cfactor}
Cs3_dn_m1 s3_dn_m1 vss {0.15f*wire_scale*cfactor}
Cs3_dn_m2 s3_dn_m2 vss {0.15f*wire_scale*cfactor}
Cs4_dn_m1 s4_dn_m1 vss {0.15f*wire_scale*cfactor}
Cq_dn_m1 q_dn_m1 vss {0.15f*wire_scale*cfactor}
Cqb_dn_m1 qb_dn_m1 vss {0.15f*wire_scale*cfactor}
Cs1_dn s1_dn vss {0.15f*wire_scale*cfactor}
Cs2_dn s2_dn vss {0.15f*wire_scale*cfactor}
Cs3_dn s3_dn vss {0.15f*wire_scale*cfactor}
Cs4_dn s4_dn vss {0.15f*wire_scale*cfactor}
Cq_dn q_dn vss {0.15f*wire_scale*cfactor}
Cqb_dn qb_dn vss {0.15f*wire_scale*cfactor}
Creset_n_m1 reset_n_m1 vss {0.15f*wire_scale*cfactor}
Creset_n_m2 reset_n_m2 vss {0.15f*wire_scale*cfactor}
Creset_en_m1 reset_en_m1 vss {0.15f*wire_scale*cfactor}
Creset_n reset_n vss {0.15f*wire_scale*cfactor}
Creset_en reset_en vss {0.15f*wire_scale*cfactor}
Crb rb vss {0.15f*wire_scale*cfactor}
Cup_n up_n vss {0.15f*wire_scale*cfactor}
Cup_mid up_mid vss {0.15f*wire_scale*cfactor}
Cup_pass up_pass vss {0.15f*wire_scale*cfactor}
Cdn_n dn_n vss {0.15f*wire_scale*cfactor}
Cdn_mid dn_mid vss {0.15f*wire_scale*cfactor}
Cdn_pass dn_pass vss {0.15f*wire_scale*cfactor}
Cup_int_mid up_int_mid vss {0.15f*wire_scale*cfactor}
Cup_int_pass up_int_pass vss {0.15f*wire_scale*cfactor}
Cdn_int_mid dn_int_mid vss {0.15f*wire_scale*cfactor}
Cdn_int_pass dn_int_pass vss {0.15f*wire_scale*cfactor}
Cbias_p bias_p vss {0.15f*wire_scale*cfactor}
Cbias_n bias_n vss {0.15f*wire_scale*cfactor}
Cdummy dummy vss {0.15f*wire_scale*cfactor}

.ends pfd
