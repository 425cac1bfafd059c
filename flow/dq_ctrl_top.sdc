# DQ slice logic constraints (ps, fF)

current_design dq_ctrl_top

# clocks: the word clock and its quarter-rate clock share a source, rclk comes from the retimer
create_clock -name wclk -period 2000 [get_ports wclk]
create_clock -name qclk -period 500 [get_ports qclk]
create_clock -name rclk -period 500 [get_ports rclk]
set_clock_uncertainty -setup 20 [all_clocks]
set_clock_uncertainty -hold 10 [all_clocks]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# derate every cell and net by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load every port as the slice's neighbours do
set_driving_cell -lib_cell BUFx4_ASAP7_75t_R -pin Y [all_inputs]
set_load 4 [all_outputs]

# Word clock ports count from its mean arrival at the registers once the tree is built, as the
# logic on the other side shares the tree. The nibble ports keep their clock at the port,
# because the serialiser and the retimer are clocked from outside this tree.
source /opt/signoff/sdc.tcl
set at_wclk [at_mean_arrival wclk]

# register bus and commands, a fifth of the word clock each side
set bus_inputs [get_ports {psel penable pwrite paddr[*] pwdata[*] wr_cmd rd_cmd track_req supply_step
    trn_valid trn_data[*]}]
set_input_delay {*}$at_wclk -max 400 $bus_inputs
set_input_delay {*}$at_wclk -min 0 $bus_inputs
set bus_outputs [get_ports {prdata[*] pready pslverr mission state_code[*] trn_req trn_burst bus_hold}]
set_output_delay {*}$at_wclk -max 400 $bus_outputs
set_output_delay {*}$at_wclk -min 0 $bus_outputs

# codes and enables to the analog blocks, settled within a fifth of the word clock
set analog_outputs [get_ports {pu_code[*] pd_code[*] zq_pu_code[*] zq_pd_code[*] zq_mode zq_clk
    vref_codes[*] delay_code[*] dcc_sgn dcc_mag[*] rd_en odt_en oe ctle_en ctle_boost[*]}]
set_output_delay {*}$at_wclk -max 400 $analog_outputs
set_output_delay {*}$at_wclk -min 0 $analog_outputs

# ZQ comparator decision, held from its zq_clk edge until the next one
set_input_delay {*}$at_wclk -max 400 [get_ports zq_up]
set_input_delay {*}$at_wclk -min 0 [get_ports zq_up]

# nibble to the serialiser, which loads it a fifth of a qclk period before its edge
set_output_delay -clock qclk -max 100 [get_ports {tx_valid tx_nibble[*]}]
set_output_delay -clock qclk -min 0 [get_ports {tx_valid tx_nibble[*]}]

# nibble from the retimer, which changes 260 to 330 ps after rclk rises at every corner
set_input_delay -clock rclk -max 330 [get_ports {rx_nibble[*]}]
set_input_delay -clock rclk -min 260 [get_ports {rx_nibble[*]}]

# Asynchronous inputs each pass a two-flop synchroniser, so they keep only a bound of one word clock.
set async_inputs [get_ports {rst_n supply_good vddq_changing supply_settled}]
set_max_delay 2000 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# The read FIFO's Gray write pointer and its memory cross from rclk to qclk. Bound them by an rclk period.
set_max_delay 500 -ignore_clock_latency -from [get_clocks rclk] -to [get_clocks qclk]
set_false_path -hold -from [get_clocks rclk] -to [get_clocks qclk]

# rd_en clears the FIFO's write side while rclk is stopped, so it keeps only a bound of one word clock.
set_max_delay 2000 -ignore_clock_latency -from [get_clocks wclk] -to [get_clocks rclk]
set_false_path -hold -from [get_clocks wclk] -to [get_clocks rclk]
