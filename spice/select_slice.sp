* select_slice

.subckt select_slice clock phase enable_clock previous next hold forward backward set_b arm_a arm_b gated position
+ enable enable_b vdd vss

* next position, hold and position or forward and previous or backward and next
Nnhold merge_b hold pull_hold vss nmos_lvt l=20n nfin=1 $ 1 fin: a flop's data input, one cycle to settle
Nnposition pull_hold position vss vss nmos_lvt l=20n nfin=1 $ 1 fin: series partner
Nnforward merge_b forward pull_forward vss nmos_lvt l=20n nfin=1 $ 1 fin: as the hold branch
Nnprevious pull_forward previous vss vss nmos_lvt l=20n nfin=1 $ 1 fin: series partner
Nnbackward merge_b backward pull_backward vss nmos_lvt l=20n nfin=1 $ 1 fin: as the hold branch
Nnnext pull_backward next vss vss nmos_lvt l=20n nfin=1 $ 1 fin: series partner
Nphold up_hold hold vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: three pairs in series pull up
Npposition up_hold position vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: parallel partner
Npforward up_forward forward up_hold vdd pmos_lvt l=20n nfin=2 $ 2 fins: three pairs in series pull up
Npprevious up_forward previous up_hold vdd pmos_lvt l=20n nfin=2 $ 2 fins: parallel partner
Npbackward merge_b backward up_forward vdd pmos_lvt l=20n nfin=2 $ 2 fins: three pairs in series pull up
Npnext merge_b next up_forward vdd pmos_lvt l=20n nfin=2 $ 2 fins: parallel partner

* set_b low forces the position high
Npmerge d merge_b vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: drives one flop's data input
Npset d set_b vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: static set
Nnmerge d merge_b set_mid vss nmos_lvt l=20n nfin=1 $ 1 fin: drives one flop's data input
Nnset set_mid set_b vss vss nmos_lvt l=20n nfin=1 $ 1 fin: series partner

* position, clocked by the selected clock; enable, clocked while the phase is low
Xposition clock d position position_b vdd vss tspc_dff
Xenable enable_clock position enable enable_b vdd vss tspc_dff

* gated phase, low while the phase is high and armed. The phase sits next to the output in the
* stack, and the arms are settled before it rises, so every slice times its edge the same way
Npphase gated phase vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: releases the next gate within a third of a period
Nparm_a gated arm_a vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: static while the phase is high
Nparm_b gated arm_b vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: static while the phase is high
Nnphase gated phase gate_top vss nmos_lvt l=20n nfin=3 $ 3 fins: the timed edge, top of a three-high stack
Nnarm_a gate_top arm_a gate_mid vss nmos_lvt l=20n nfin=3 $ 3 fins: stacked under the phase
Nnarm_b gate_mid arm_b vss vss nmos_lvt l=20n nfin=3 $ 3 fins: stacked under the phase

* wire loads
Cmerge_b merge_b vss {0.15f*wire_scale*cfactor}
Cd d vss {0.15f*wire_scale*cfactor}
Cposition position vss {0.15f*wire_scale*cfactor}
Cenable enable vss {0.15f*wire_scale*cfactor}
Cgated gated vss {0.15f*wire_scale*cfactor}
Cpull_hold pull_hold vss {0.15f*wire_scale*cfactor}
Cpull_forward pull_forward vss {0.15f*wire_scale*cfactor}
Cpull_backward pull_backward vss {0.15f*wire_scale*cfactor}
Cup_hold up_hold vss {0.15f*wire_scale*cfactor}
Cup_forward up_forward vss {0.15f*wire_scale*cfactor}
Cgate_top gate_top vss {0.15f*wire_scale*cfactor}
Cgate_mid gate_mid vss {0.15f*wire_scale*cfactor}
Cset_mid set_mid vss {0.15f*wire_scale*cfactor}
Cposition_b position_b vss {0.15f*wire_scale*cfactor}

.ends select_slice
