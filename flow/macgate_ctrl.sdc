# asap7: times in ps, loads in fF
current_design macgate_ctrl

# clocks
set ctrl_period 1143
set rx_period 535
set io_share 0.2

create_clock -name clk_ctrl -period $ctrl_period [get_ports clk_ctrl]

# 535 ps is the shortest clk_rx cycle that a 0.5 UI realignment can give at 1.75 GHz
create_clock -name clk_rx -period $rx_period [get_ports clk_rx]

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# clock crossings are the rx_fifo and fll Gray pointers, the fault count, the rx_run reset
# release and the burst length register. Each is bounded to one clk_rx period with the clock
# tree ignored, so the fifo entries settle before the Gray pointer that points at them, and
# hold is not timed across.
set_max_delay $rx_period -ignore_clock_latency -from [get_clocks clk_rx] -to [get_clocks clk_ctrl]
set_max_delay $rx_period -ignore_clock_latency -from [get_clocks clk_ctrl] -to [get_clocks clk_rx]
set_false_path -hold -from [get_clocks clk_rx] -to [get_clocks clk_ctrl]
set_false_path -hold -from [get_clocks clk_ctrl] -to [get_clocks clk_rx]

# ports
set ctrl_inputs [get_ports {rd_expect csr_addr[*] csr_wdata[*] csr_we}]
set ctrl_outputs [all_outputs]

set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs -no_clocks]
set_load 2.0 [all_outputs]

set_input_delay -clock clk_ctrl -max [expr {$io_share * $ctrl_period}] $ctrl_inputs
set_input_delay -clock clk_ctrl -min 0 $ctrl_inputs
set_output_delay -clock clk_ctrl -max [expr {$io_share * $ctrl_period}] $ctrl_outputs
set_output_delay -clock clk_ctrl -min 0 $ctrl_outputs

# rxd comes from the demultiplexer's flops on clk_rx
set_input_delay -clock clk_rx -max [expr {$io_share * $rx_period}] [get_ports {rxd[*]}]
set_input_delay -clock clk_rx -min 0 [get_ports {rxd[*]}]

# rst_n asserts asynchronously and is released through a reset_sync in each domain, so its
# path to the synchronisers is bounded like a crossing and not timed for hold
set_max_delay $rx_period -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
