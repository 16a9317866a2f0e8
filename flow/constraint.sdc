# rx_logic constraints, in ps and fF
current_design rx_logic

# clocks
create_clock -name clk2g -period 500 [get_ports clk2g]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# two-cycle paths between the 1 GHz registers
source [file join $::env(JELVAR_FLOW_DIR) multicycle.sdc]

# drive and load
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R [all_inputs -no_clocks]
set_load 2 [all_outputs]

# da and db windows at the clk2g port, from the transistor lane in the clean-clone sign-off run
# of commit 3deb3af: setup 154.2 ps (ss_hot) and hold 265.1 ps (ff_cold), worst of the 24 outputs
set data [get_ports {da[*] db[*]}]
set_input_delay -clock clk2g -max [expr {500 - 154.2}] $data
set_input_delay -clock clk2g -min 265.1 $data

# The register bus and the outputs meet logic of the die on the same clk2g tree, so their budgets
# count from the mean clock arrival at our registers (the port itself before the tree).
source /opt/signoff/sdc.tcl
set die [at_mean_arrival clk2g]

# The host drives the register bus once per 1 GHz enable cycle, and only 1 GHz registers take it,
# so it has two clk2g periods. Half of that is left to the host.
set bus [get_ports {reg_sel reg_write reg_addr[*] reg_wdata[*]}]
set_input_delay {*}$die -max 500 $bus
set_input_delay {*}$die -min 0 $bus
set_multicycle_path -setup 2 -from $bus
set_multicycle_path -hold 1 -from $bus

# Every output but clk1g comes from a 1 GHz register and is read on the 1 GHz enable, so those
# have two clk2g periods, half of it left to the die. clk1g toggles on every clk2g edge.
set slow_outputs [get_ports {reg_rdata[*] ctle_boost[*] dac_code[*] cal_idle rx_word[*] rx_valid
                             train_done train_status[*]}]
set_output_delay {*}$die -max 500 $slow_outputs
set_output_delay {*}$die -min 0 $slow_outputs
set_multicycle_path -setup 2 -to $slow_outputs
set_multicycle_path -hold 1 -to $slow_outputs
set_output_delay {*}$die -max 250 [get_ports clk1g]
set_output_delay {*}$die -min 0 [get_ports clk1g]

# rst_n is asynchronous and only reaches the reset synchroniser, so it has a wire bound but
# no hold check
set_max_delay -ignore_clock_latency -from [get_ports rst_n] 500
set_false_path -hold -from [get_ports rst_n]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
