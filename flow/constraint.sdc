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

# da and db windows at clk2g from the transistor lane, clean-clone sign-off run of commit 3deb3af:
# setup 154.2 ps (ss_hot) and hold 265.1 ps (ff_cold) at the worst of the 24 outputs
set_input_delay -clock clk2g -max [expr {500 - 154.2}] [get_ports {da[*] db[*]}]
set_input_delay -clock clk2g -min 265.1 [get_ports {da[*] db[*]}]

# register bus, held for a whole 1 GHz cycle but budgeted as one clk2g cycle
set_input_delay -clock clk2g -max 250 [get_ports {reg_sel reg_write reg_addr[*] reg_wdata[*]}]
set_input_delay -clock clk2g -min 0 [get_ports {reg_sel reg_write reg_addr[*] reg_wdata[*]}]

# rst_n is asynchronous and only reaches the reset synchroniser, so it has a wire bound but
# no hold check
set_max_delay -ignore_clock_latency -from [get_ports rst_n] 500
set_false_path -hold -from [get_ports rst_n]

# outputs to the die's own logic
set_output_delay -clock clk2g -max 250 [all_outputs]
set_output_delay -clock clk2g -min 0 [all_outputs]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
