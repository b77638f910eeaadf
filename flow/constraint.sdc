# Calibration logic constraints (ps, fF)

current_design dll_logic

# Clocks: clk_lg at its highest, 600 MHz, and reg_clk at its highest, 200 MHz
create_clock -name clk_lg -period 1666.7 [get_ports clk]
create_clock -name reg_clk -period 5000 [get_ports reg_clk]
set_clock_uncertainty 30 [all_clocks]

# Bound the crossings to one clk_lg period of data path and drop their hold checks. Every signal
# between the two clocks passes dll_cdc's two-flop synchronisers, or its handshake, whose word
# stays still for three destination cycles before it is taken.
set_max_delay 1666.7 -ignore_clock_latency -from [get_clocks reg_clk] -to [get_clocks clk_lg]
set_max_delay 1666.7 -ignore_clock_latency -from [get_clocks clk_lg] -to [get_clocks reg_clk]
set_false_path -hold -from [get_clocks reg_clk] -to [get_clocks clk_lg]
set_false_path -hold -from [get_clocks clk_lg] -to [get_clocks reg_clk]

# Reset asserts at once and is released through each domain's own synchroniser
set_false_path -from [get_ports rst_n]

# Sampler inputs at half a period, because dll_sample's latches pass them after the falling edge
set_input_delay 833.3 -clock clk_lg [get_ports {sample[*] early_late win_lo win_hi}]

# Arbiter input late by the sampler's half period for setup, and at the clock edge for hold
# dll_arb ends in a flop on the rising edge of clk_lg, so early moves one clock-to-output time
# after the edge at which dll_ctrl reads it, and the hold check must not assume half a period.
set_input_delay -max 833.3 -clock clk_lg [get_ports early]
set_input_delay -min 0 -clock clk_lg [get_ports early]

# Rail comparators switch at any time and enter through dll_ctrl's own two-flop synchroniser
set_false_path -from [get_ports {rail_lo rail_hi near_lo near_hi}]

# Line controls on clk_lg, register port on reg_clk
set_output_delay 333 -clock clk_lg [get_ports {hold en band[*] trim_ref[*] trim_fb[*]}]
set_input_delay 1000 -clock reg_clk [get_ports {addr[*] write write_data[*]}]
set_output_delay 1000 -clock reg_clk [get_ports {read_data[*] lane0_code[*] lane1_code[*] lane2_code[*] lane3_code[*]}]
set_load 2 [all_outputs]

# Derate every path by 5% either way
set_timing_derate -early 0.95
set_timing_derate -late 1.05
