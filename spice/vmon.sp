.subckt vmon clk vint vlo vhi low high vdd vss

* low comparator
* vlo sits near 0.22 V, where an nmos pair barely conducts at ss and -40 C, so this
* one takes a pmos pair with about 0.45 V of gate drive there and resets to vss
Nmclock_low clock_bar_low clk vss vss nmos_lvt l=20n nfin=2 $ 2 fins: tail and resets switch 7 ps after clk at ss_125c
Npclock_low clock_bar_low clk vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: tail and resets switch 7 ps after clk at ss_125c
Nptail_low tail_low clock_bar_low vdd vdd pmos_lvt l=20n nfin=4 $ 4 fins: flag within 110 ps of the clock at ss_125c
Npin_plus_low drain_plus_low vlo tail_low vdd pmos_lvt l=20n nfin=2 $ 2 fins: small for low kickback
Npin_minus_low drain_minus_low vint tail_low vdd pmos_lvt l=20n nfin=2 $ 2 fins: matches the other input
Nplatch_plus_low latch_plus_low latch_minus_low drain_plus_low vdd pmos_lvt l=20n nfin=2 $ 2 fins: regeneration
Nplatch_minus_low latch_minus_low latch_plus_low drain_minus_low vdd pmos_lvt l=20n nfin=2 $ 2 fins: regeneration
Nmlatch_plus_low latch_plus_low latch_minus_low vss vss nmos_lvt l=20n nfin=2 $ 2 fins: regeneration
Nmlatch_minus_low latch_minus_low latch_plus_low vss vss nmos_lvt l=20n nfin=2 $ 2 fins: regeneration
Nmreset_latch_plus_low latch_plus_low clock_bar_low vss vss nmos_lvt l=20n nfin=1 $ 1 fin: reset in 1.25 ns
Nmreset_latch_minus_low latch_minus_low clock_bar_low vss vss nmos_lvt l=20n nfin=1 $ 1 fin: reset in 1.25 ns
Nmreset_drain_plus_low drain_plus_low clock_bar_low vss vss nmos_lvt l=20n nfin=1 $ 1 fin: clears the input drains
Nmreset_drain_minus_low drain_minus_low clock_bar_low vss vss nmos_lvt l=20n nfin=1 $ 1 fin: clears the input drains

* low comparator output buffers
* two inverters on each latch node: with one, the nand latch behind it showed its state on the latch
* nodes near the threshold, and at ff_125c_lv the flag toggled on three clocks of a slow ramp
Npset_a_plus_low set_bar_plus_low latch_plus_low vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: light load on the latch
Nmset_a_plus_low set_bar_plus_low latch_plus_low vss vss nmos_lvt l=20n nfin=1 $ 1 fin: light load on the latch
Npset_a_minus_low set_bar_minus_low latch_minus_low vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: light load on the latch
Nmset_a_minus_low set_bar_minus_low latch_minus_low vss vss nmos_lvt l=20n nfin=1 $ 1 fin: light load on the latch
Npset_b_plus_low set_plus_low set_bar_plus_low vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: drives one nor input
Nmset_b_plus_low set_plus_low set_bar_plus_low vss vss nmos_lvt l=20n nfin=1 $ 1 fin: drives one nor input
Npset_b_minus_low set_minus_low set_bar_minus_low vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: drives one nor input
Nmset_b_minus_low set_minus_low set_bar_minus_low vss vss nmos_lvt l=20n nfin=1 $ 1 fin: drives one nor input

* low comparator set-reset latch
Npnor_q_a_low q_stack_low set_plus_low vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: static latch
Npnor_q_b_low q_low qb_low q_stack_low vdd pmos_lvt l=20n nfin=1 $ 1 fin: static latch
Nmnor_q_a_low q_low set_plus_low vss vss nmos_lvt l=20n nfin=1 $ 1 fin: static latch
Nmnor_q_b_low q_low qb_low vss vss nmos_lvt l=20n nfin=1 $ 1 fin: static latch
Npnor_qb_a_low qb_stack_low set_minus_low vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: static latch
Npnor_qb_b_low qb_low q_low qb_stack_low vdd pmos_lvt l=20n nfin=1 $ 1 fin: static latch
Nmnor_qb_a_low qb_low set_minus_low vss vss nmos_lvt l=20n nfin=1 $ 1 fin: static latch
Nmnor_qb_b_low qb_low q_low vss vss nmos_lvt l=20n nfin=1 $ 1 fin: static latch
Npout_low low qb_low vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: drives the logic's input
Nmout_low low qb_low vss vss nmos_lvt l=20n nfin=2 $ 2 fins: drives the logic's input

* high comparator
Nmtail_high tail_high clk vss vss nmos_lvt l=20n nfin=4 $ 4 fins: decides within 100 ps at the slow corner
Nmin_plus_high drain_plus_high vint tail_high vss nmos_lvt l=20n nfin=2 $ 2 fins: small for low kickback
Nmin_minus_high drain_minus_high vhi tail_high vss nmos_lvt l=20n nfin=2 $ 2 fins: matches the other input
Nmlatch_plus_high latch_plus_high latch_minus_high drain_plus_high vss nmos_lvt l=20n nfin=2 $ 2 fins: regeneration
Nmlatch_minus_high latch_minus_high latch_plus_high drain_minus_high vss nmos_lvt l=20n nfin=2 $ 2 fins: regeneration
Nplatch_plus_high latch_plus_high latch_minus_high vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: regeneration
Nplatch_minus_high latch_minus_high latch_plus_high vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: regeneration
Npprecharge_latch_plus_high latch_plus_high clk vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: precharge in 1.25 ns
Npprecharge_latch_minus_high latch_minus_high clk vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: precharge in 1.25 ns
Npprecharge_drain_plus_high drain_plus_high clk vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: clears the input drains
Npprecharge_drain_minus_high drain_minus_high clk vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: clears the input drains

* high comparator output inverters
Npset_plus_high set_plus_high latch_plus_high vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: light load on the latch
Nmset_plus_high set_plus_high latch_plus_high vss vss nmos_lvt l=20n nfin=1 $ 1 fin: light load on the latch
Npset_minus_high set_minus_high latch_minus_high vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: light load on the latch
Nmset_minus_high set_minus_high latch_minus_high vss vss nmos_lvt l=20n nfin=1 $ 1 fin: light load on the latch

* high comparator set-reset latch
Npnor_q_a_high q_stack_high set_minus_high vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: static latch
Npnor_q_b_high q_high qb_high q_stack_high vdd pmos_lvt l=20n nfin=1 $ 1 fin: static latch
Nmnor_q_a_high q_high set_minus_high vss vss nmos_lvt l=20n nfin=1 $ 1 fin: static latch
Nmnor_q_b_high q_high qb_high vss vss nmos_lvt l=20n nfin=1 $ 1 fin: static latch
Npnor_qb_a_high qb_stack_high set_plus_high vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: static latch
Npnor_qb_b_high qb_high q_high qb_stack_high vdd pmos_lvt l=20n nfin=1 $ 1 fin: static latch
Nmnor_qb_a_high qb_high set_plus_high vss vss nmos_lvt l=20n nfin=1 $ 1 fin: static latch
Nmnor_qb_b_high qb_high q_high vss vss nmos_lvt l=20n nfin=1 $ 1 fin: static latch
Npout_high high qb_high vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: drives the logic's input
Nmout_high high qb_high vss vss nmos_lvt l=20n nfin=2 $ 2 fins: drives the logic's input

* wire loads
Cw_clock_bar_low clock_bar_low vss {0.15f*wire_scale*cfactor}
Cw_tail_low tail_low vss {0.15f*wire_scale*cfactor}
Cw_drain_plus_low drain_plus_low vss {0.15f*wire_scale*cfactor}
Cw_drain_minus_low drain_minus_low vss {0.15f*wire_scale*cfactor}
Cw_latch_plus_low latch_plus_low vss {0.15f*wire_scale*cfactor}
Cw_latch_minus_low latch_minus_low vss {0.15f*wire_scale*cfactor}
Cw_set_bar_plus_low set_bar_plus_low vss {0.15f*wire_scale*cfactor}
Cw_set_plus_low set_plus_low vss {0.15f*wire_scale*cfactor}
Cw_set_bar_minus_low set_bar_minus_low vss {0.15f*wire_scale*cfactor}
Cw_set_minus_low set_minus_low vss {0.15f*wire_scale*cfactor}
Cw_q_low q_low vss {0.15f*wire_scale*cfactor}
Cw_qb_low qb_low vss {0.15f*wire_scale*cfactor}
Cw_q_stack_low q_stack_low vss {0.15f*wire_scale*cfactor}
Cw_qb_stack_low qb_stack_low vss {0.15f*wire_scale*cfactor}
Cw_tail_high tail_high vss {0.15f*wire_scale*cfactor}
Cw_drain_plus_high drain_plus_high vss {0.15f*wire_scale*cfactor}
Cw_drain_minus_high drain_minus_high vss {0.15f*wire_scale*cfactor}
Cw_latch_plus_high latch_plus_high vss {0.15f*wire_scale*cfactor}
Cw_latch_minus_high latch_minus_high vss {0.15f*wire_scale*cfactor}
Cw_set_plus_high set_plus_high vss {0.15f*wire_scale*cfactor}
Cw_set_minus_high set_minus_high vss {0.15f*wire_scale*cfactor}
Cw_q_high q_high vss {0.15f*wire_scale*cfactor}
Cw_qb_high qb_high vss {0.15f*wire_scale*cfactor}
Cw_q_stack_high q_stack_high vss {0.15f*wire_scale*cfactor}
Cw_qb_stack_high qb_stack_high vss {0.15f*wire_scale*cfactor}
.ends vmon
