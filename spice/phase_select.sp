* phase_select

.subckt phase_select p0 p1 p2 p3 p4 p5 step0 step1 ssc_en fb sel vdd vss

* step code, static through each fb period
Npstep0_b step0_b step0 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: static input
Nnstep0_b step0_b step0 vss vss nmos_lvt l=20n nfin=1 $ 1 fin: static input
Npstep1_b step1_b step1 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: static input
Nnstep1_b step1_b step1 vss vss nmos_lvt l=20n nfin=1 $ 1 fin: static input
Npssc_en_b ssc_en_b ssc_en vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: static input
Nnssc_en_b ssc_en_b ssc_en vss vss nmos_lvt l=20n nfin=1 $ 1 fin: static input

* plus one step: enabled, step1 low, step0 high
Npforward_en forward_code_b ssc_en vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: static decode
Npforward_s1 forward_code_b step1_b vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: static decode
Npforward_s0 forward_code_b step0 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: static decode
Nnforward_en forward_code_b ssc_en forward_code_1 vss nmos_lvt l=20n nfin=1 $ 1 fin: static decode
Nnforward_s1 forward_code_1 step1_b forward_code_2 vss nmos_lvt l=20n nfin=1 $ 1 fin: static decode
Nnforward_s0 forward_code_2 step0 vss vss nmos_lvt l=20n nfin=1 $ 1 fin: static decode
Npforward_code forward_code forward_code_b vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: static decode
Nnforward_code forward_code forward_code_b vss vss nmos_lvt l=20n nfin=1 $ 1 fin: static decode

* a first step back: enabled, step1 high
Npback_en back_code_b ssc_en vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: static decode
Npback_s1 back_code_b step1 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: static decode
Nnback_en back_code_b ssc_en back_code_1 vss nmos_lvt l=20n nfin=1 $ 1 fin: static decode
Nnback_s1 back_code_1 step1 vss vss nmos_lvt l=20n nfin=1 $ 1 fin: static decode
Npback_code back_code back_code_b vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: static decode
Nnback_code back_code back_code_b vss vss nmos_lvt l=20n nfin=1 $ 1 fin: static decode

* a second step back: enabled, step1 high, step0 low
Npback2_en back2_code_b ssc_en vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: static decode
Npback2_s1 back2_code_b step1 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: static decode
Npback2_s0 back2_code_b step0_b vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: static decode
Nnback2_en back2_code_b ssc_en back2_code_1 vss nmos_lvt l=20n nfin=1 $ 1 fin: static decode
Nnback2_s1 back2_code_1 step1 back2_code_2 vss nmos_lvt l=20n nfin=1 $ 1 fin: static decode
Nnback2_s0 back2_code_2 step0_b vss vss nmos_lvt l=20n nfin=1 $ 1 fin: static decode
Npback2_code back2_code back2_code_b vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: static decode
Nnback2_code back2_code back2_code_b vss vss nmos_lvt l=20n nfin=1 $ 1 fin: static decode

* move slots, two and four selected cycles after fb rises
* fb stays high for at least four cycles in every mode, and the code from fb's edge has settled by then
Xslot1 local fb slot1 slot1_b vdd vss tspc_dff
Xslot2 local slot1 slot2 slot2_b vdd vss tspc_dff
Xslot3 local slot2 slot3 slot3_b vdd vss tspc_dff
Xslot4 local slot3 slot4 slot4_b vdd vss tspc_dff

* forward in the first slot
Npforward_1 forward_b slot1 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: one selected cycle to settle
Npforward_2 forward_b slot2_b vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: one selected cycle to settle
Npforward_3 forward_b forward_code vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: one selected cycle to settle
Nnforward_1 forward_b slot1 forward_1 vss nmos_lvt l=20n nfin=2 $ 2 fins: three-high stack
Nnforward_2 forward_1 slot2_b forward_2 vss nmos_lvt l=20n nfin=2 $ 2 fins: three-high stack
Nnforward_3 forward_2 forward_code vss vss nmos_lvt l=20n nfin=2 $ 2 fins: three-high stack
Npforward forward forward_b vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: drives six slices
Nnforward forward forward_b vss vss nmos_lvt l=20n nfin=2 $ 2 fins: drives six slices

* backward in the first slot, and in the second for minus two
Npfirst_back_1 first_back_b slot1 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: one selected cycle to settle
Npfirst_back_2 first_back_b slot2_b vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: one selected cycle to settle
Npfirst_back_3 first_back_b back_code vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: one selected cycle to settle
Nnfirst_back_1 first_back_b slot1 first_back_1 vss nmos_lvt l=20n nfin=2 $ 2 fins: three-high stack
Nnfirst_back_2 first_back_1 slot2_b first_back_2 vss nmos_lvt l=20n nfin=2 $ 2 fins: three-high stack
Nnfirst_back_3 first_back_2 back_code vss vss nmos_lvt l=20n nfin=2 $ 2 fins: three-high stack
Npsecond_back_1 second_back_b slot3 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: one selected cycle to settle
Npsecond_back_2 second_back_b slot4_b vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: one selected cycle to settle
Npsecond_back_3 second_back_b back2_code vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: one selected cycle to settle
Nnsecond_back_1 second_back_b slot3 second_back_1 vss nmos_lvt l=20n nfin=2 $ 2 fins: three-high stack
Nnsecond_back_2 second_back_1 slot4_b second_back_2 vss nmos_lvt l=20n nfin=2 $ 2 fins: three-high stack
Nnsecond_back_3 second_back_2 back2_code vss vss nmos_lvt l=20n nfin=2 $ 2 fins: three-high stack
Npbackward_1 backward first_back_b vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: drives six slices
Npbackward_2 backward second_back_b vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: drives six slices
Nnbackward_1 backward first_back_b backward_1 vss nmos_lvt l=20n nfin=3 $ 3 fins: series pair drives six slices
Nnbackward_2 backward_1 second_back_b vss vss nmos_lvt l=20n nfin=3 $ 3 fins: series pair drives six slices

* hold unless a move or ssc_en low
Nnhold_forward hold forward vss vss nmos_lvt l=20n nfin=2 $ 2 fins: drives six slices
Nnhold_backward hold backward vss vss nmos_lvt l=20n nfin=2 $ 2 fins: drives six slices
Nnhold_enable hold ssc_en_b vss vss nmos_lvt l=20n nfin=2 $ 2 fins: drives six slices
Nphold_forward hold_1 forward vdd vdd pmos_lvt l=20n nfin=4 $ 4 fins: three-high stack
Nphold_backward hold_2 backward hold_1 vdd pmos_lvt l=20n nfin=4 $ 4 fins: three-high stack
Nphold_enable hold ssc_en_b hold_2 vdd pmos_lvt l=20n nfin=4 $ 4 fins: three-high stack

* positions, one-hot and circular; ssc_en low sets position 0 and clears the rest
Xslice0 local p0 p4 position5 position1 hold forward backward ssc_en arm0 vdd gated0 position0 enable0 enable_b0
+ vdd vss select_slice
Xslice1 local p1 p5 position0 position2 hold forward backward vdd enable1 ssc_en gated1 position1 enable1 enable_b1
+ vdd vss select_slice
Xslice2 local p2 p0 position1 position3 hold forward backward vdd enable2 ssc_en gated2 position2 enable2 enable_b2
+ vdd vss select_slice
Xslice3 local p3 p1 position2 position4 hold forward backward vdd enable3 ssc_en gated3 position3 enable3 enable_b3
+ vdd vss select_slice
Xslice4 local p4 p2 position3 position5 hold forward backward vdd enable4 ssc_en gated4 position4 enable4 enable_b4
+ vdd vss select_slice
Xslice5 local p5 p3 position4 position0 hold forward backward vdd enable5 ssc_en gated5 position5 enable5 enable_b5
+ vdd vss select_slice

* phase 0 passes whatever its enable holds while ssc_en is low, so the selected clock runs from
* power-up and loads the position register
Nparm0_enable arm0 enable_b0 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: static while phase 0 is high
Nparm0_ssc arm0 ssc_en vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: static input
Nnarm0_enable arm0 enable_b0 arm0_1 vss nmos_lvt l=20n nfin=1 $ 1 fin: static while phase 0 is high
Nnarm0_ssc arm0_1 ssc_en vss vss nmos_lvt l=20n nfin=1 $ 1 fin: static input

* merge
Xearly gated0 gated1 gated2 early vdd vss balanced_nand3
Xlate gated3 gated4 gated5 late vdd vss balanced_nand3
Xmerge early late sel_b vdd vss balanced_nor2

* outputs: sel to the counter, local to the selector's own flops
Npsel sel sel_b vdd vdd pmos_lvt l=20n nfin=6 $ 6 fins: five counter flops' clocks
Nnsel sel sel_b vss vss nmos_lvt l=20n nfin=4 $ 4 fins: balanced with the pmos
Nplocal local sel_b vdd vdd pmos_lvt l=20n nfin=8 $ 8 fins: ten flops' clocks
Nnlocal local sel_b vss vss nmos_lvt l=20n nfin=6 $ 6 fins: balanced with the pmos

* wire loads
Cstep0_b step0_b vss {0.15f*wire_scale*cfactor}
Cstep1_b step1_b vss {0.15f*wire_scale*cfactor}
Cssc_en_b ssc_en_b vss {0.15f*wire_scale*cfactor}
Cforward_code forward_code vss {0.15f*wire_scale*cfactor}
Cback_code back_code vss {0.15f*wire_scale*cfactor}
Cback2_code back2_code vss {0.15f*wire_scale*cfactor}
Cslot1 slot1 vss {0.15f*wire_scale*cfactor}
Cslot2 slot2 vss {0.15f*wire_scale*cfactor}
Cslot3 slot3 vss {0.15f*wire_scale*cfactor}
Cslot4 slot4 vss {0.15f*wire_scale*cfactor}
Cforward forward vss {0.15f*wire_scale*cfactor}
Cbackward backward vss {0.15f*wire_scale*cfactor}
Chold hold vss {0.15f*wire_scale*cfactor}
Carm0 arm0 vss {0.15f*wire_scale*cfactor}
Cearly early vss {0.15f*wire_scale*cfactor}
Clate late vss {0.15f*wire_scale*cfactor}
Csel_b sel_b vss {0.15f*wire_scale*cfactor}
Clocal local vss {0.15f*wire_scale*cfactor}
Cforward_code_b forward_code_b vss {0.15f*wire_scale*cfactor}
Cforward_code_1 forward_code_1 vss {0.15f*wire_scale*cfactor}
Cforward_code_2 forward_code_2 vss {0.15f*wire_scale*cfactor}
Cback_code_b back_code_b vss {0.15f*wire_scale*cfactor}
Cback_code_1 back_code_1 vss {0.15f*wire_scale*cfactor}
Cback2_code_b back2_code_b vss {0.15f*wire_scale*cfactor}
Cback2_code_1 back2_code_1 vss {0.15f*wire_scale*cfactor}
Cback2_code_2 back2_code_2 vss {0.15f*wire_scale*cfactor}
Cslot1_b slot1_b vss {0.15f*wire_scale*cfactor}
Cslot2_b slot2_b vss {0.15f*wire_scale*cfactor}
Cslot3_b slot3_b vss {0.15f*wire_scale*cfactor}
Cslot4_b slot4_b vss {0.15f*wire_scale*cfactor}
Cforward_b forward_b vss {0.15f*wire_scale*cfactor}
Cforward_1 forward_1 vss {0.15f*wire_scale*cfactor}
Cforward_2 forward_2 vss {0.15f*wire_scale*cfactor}
Cfirst_back_b first_back_b vss {0.15f*wire_scale*cfactor}
Cfirst_back_1 first_back_1 vss {0.15f*wire_scale*cfactor}
Cfirst_back_2 first_back_2 vss {0.15f*wire_scale*cfactor}
Csecond_back_b second_back_b vss {0.15f*wire_scale*cfactor}
Csecond_back_1 second_back_1 vss {0.15f*wire_scale*cfactor}
Csecond_back_2 second_back_2 vss {0.15f*wire_scale*cfactor}
Cbackward_1 backward_1 vss {0.15f*wire_scale*cfactor}
Chold_1 hold_1 vss {0.15f*wire_scale*cfactor}
Chold_2 hold_2 vss {0.15f*wire_scale*cfactor}
Cposition5 position5 vss {0.15f*wire_scale*cfactor}
Cposition1 position1 vss {0.15f*wire_scale*cfactor}
Cgated0 gated0 vss {0.15f*wire_scale*cfactor}
Cposition0 position0 vss {0.15f*wire_scale*cfactor}
Cenable0 enable0 vss {0.15f*wire_scale*cfactor}
Cenable_b0 enable_b0 vss {0.15f*wire_scale*cfactor}
Cposition2 position2 vss {0.15f*wire_scale*cfactor}
Cenable1 enable1 vss {0.15f*wire_scale*cfactor}
Cgated1 gated1 vss {0.15f*wire_scale*cfactor}
Cenable_b1 enable_b1 vss {0.15f*wire_scale*cfactor}
Cposition3 position3 vss {0.15f*wire_scale*cfactor}
Cenable2 enable2 vss {0.15f*wire_scale*cfactor}
Cgated2 gated2 vss {0.15f*wire_scale*cfactor}
Cenable_b2 enable_b2 vss {0.15f*wire_scale*cfactor}
Cposition4 position4 vss {0.15f*wire_scale*cfactor}
Cenable3 enable3 vss {0.15f*wire_scale*cfactor}
Cgated3 gated3 vss {0.15f*wire_scale*cfactor}
Cenable_b3 enable_b3 vss {0.15f*wire_scale*cfactor}
Cenable4 enable4 vss {0.15f*wire_scale*cfactor}
Cgated4 gated4 vss {0.15f*wire_scale*cfactor}
Cenable_b4 enable_b4 vss {0.15f*wire_scale*cfactor}
Cenable5 enable5 vss {0.15f*wire_scale*cfactor}
Cgated5 gated5 vss {0.15f*wire_scale*cfactor}
Cenable_b5 enable_b5 vss {0.15f*wire_scale*cfactor}
Carm0_1 arm0_1 vss {0.15f*wire_scale*cfactor}

.ends phase_select
