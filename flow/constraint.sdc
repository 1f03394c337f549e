current_design search

create_clock -name clk -period 200000 [get_ports clk]

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_load 0.02 [all_outputs]

# early is decided 12 to 16 us after the rising edge, over the range of the nMOS
# on-time and the one-shot, and then held until the next decision
set_input_delay -clock clk -max 16000 [get_ports early]
set_input_delay -clock clk -min 12000 [get_ports early]

# the one-shot and the dead-time delay read code, sel and block from 12 us after the
# rising edge until the decision at 16 us, so a change must fall outside that window
set_output_delay -clock clk -max [expr {200000 - 12000}] [get_ports {code[*] sel[*] block}]
set_output_delay -clock clk -min [expr {200000 - 16000}] [get_ports {code[*] sel[*] block}]

# ready is synchronised and rst_n resets the registers, both asynchronously to clk, so
# their paths keep only a bound and no hold check
set_input_delay -clock clk 0 [get_ports {ready rst_n}]
set_max_delay -ignore_clock_latency 10 -from [get_ports {ready rst_n}]
set_false_path -hold -from [get_ports {ready rst_n}]
