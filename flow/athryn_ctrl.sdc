# times in ps and loads in fF, the units of the ASAP7 Liberty
set ref_period 2500
set fb_period 1111

create_clock -name ref_clk -period $ref_period [get_ports ref_clk]
create_clock -name fb_clk -period $fb_period [get_ports fb_clk]
set_clock_uncertainty -setup 20 [all_clocks]
set_clock_uncertainty -hold 10 [all_clocks]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# register host
set host_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y $host_inputs
set_input_delay -max [expr 0.4 * $ref_period] -clock ref_clk $host_inputs
set_input_delay -min 30 -clock ref_clk $host_inputs
set_output_delay -max [expr 0.4 * $ref_period] -clock ref_clk [get_ports {reg_rdata[*]}]
set_output_delay -min 0 -clock ref_clk [get_ports {reg_rdata[*]}]

# codes and enables to the pumps, ring and PFD, settled within half a reference cycle
set analog_outputs [get_ports {band[*] icode[*] pcode[*] mode[*] hold_sel[*] pfd_en cal_up_i cal_dn_i
  cal_up_p cal_dn_p locked lost cal_fail}]
set_output_delay -max [expr 0.5 * $ref_period] -clock ref_clk $analog_outputs
set_output_delay -min 0 -clock ref_clk $analog_outputs
set_load 4 [all_outputs]

# the window comparator's flags are asynchronous and enter two-flop synchronisers only
set vint_inputs [get_ports {vint_low vint_high}]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y $vint_inputs
set_false_path -from $vint_inputs

# rst_n clears the two reset synchronisers asynchronously, and its release is synchronised in each domain
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# the fb count crosses to ref_clk as a Gray code from a register, so one bit moves at a time and
# the bus is bounded by one fb period without clock latency (the -datapath_only of other tools)
set gray_launch [get_cells -filter "ref_name =~ DFF*" {u_fb_counter.*}]
set gray_capture [get_cells -filter "ref_name =~ DFF*" {u_fb_sync.u_sync.first_q*}]
if {[llength $gray_capture] != 15} {
  error "the Gray bus's first synchroniser stage has [llength $gray_capture] registers, not 15"
}
set_max_delay -ignore_clock_latency $fb_period -from $gray_launch -to $gray_capture
set_false_path -hold -from $gray_launch -to $gray_capture

# the spread-spectrum settings are quasi-static and cross to fb_clk through two flops each, and any
# change restarts the profile, so the first stage is bounded by one fb period without clock latency
set ssc_capture [get_cells -filter "ref_name =~ DFF*" {u_ssc.u_sync.first_q*}]
if {[llength $ssc_capture] != 7} {
  error "the spread-spectrum synchroniser's first stage has [llength $ssc_capture] registers, not 7"
}
set_max_delay -ignore_clock_latency $fb_period -from [get_clocks ref_clk] -to $ssc_capture
set_false_path -hold -from [get_clocks ref_clk] -to $ssc_capture

# the step code and ssc_en reach the selector within half an fb period
set ssc_outputs [get_ports {ssc_step[*] ssc_en}]
set_output_delay -max [expr 0.5 * $fb_period] -clock fb_clk $ssc_outputs
set_output_delay -min 0 -clock fb_clk $ssc_outputs

# the spread-spectrum datapath moves only in lock, where fb_clk runs at the reference's 400 MHz, and
# is held at its restart values while the search runs fb_clk faster, so its adders have two periods
# of the fastest fb_clk; the hold that selects the restart values stays within one
set ssc_datapath [get_cells -filter "ref_name =~ DFF*" {u_ssc.u_triangle.* u_ssc.u_mash.* u_ssc.increment_q*}]
set_multicycle_path -setup 2 -from $ssc_datapath -to $ssc_datapath
set_multicycle_path -hold 1 -from $ssc_datapath -to $ssc_datapath
