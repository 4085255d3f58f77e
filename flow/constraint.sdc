# Jerlo sequencer constraints

current_design jerlo_seq

# Clock the block at 50 MHz
# The tester runs it at 500 kHz at most. Timing it 40 times faster keeps every path a real
# check at the slow library, where a 2 us period would pass any netlist.
set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Budget the ports
set io_delay [expr {$clk_period * 0.2}]
set_input_delay $io_delay -clock clk [get_ports {rst_n test_en gain_only settle_host}]
set_output_delay $io_delay -clock clk [get_ports {short inj settle noise_win}]
set_input_transition 0.5 [all_inputs]
set_load 0.02 [all_outputs]

# Release of rst_n is resynchronised inside the block, so the port itself is asynchronous.
set_false_path -from [get_ports rst_n]

# Derate every corner by 5 %
set_timing_derate -late 1.05
set_timing_derate -early 0.95
