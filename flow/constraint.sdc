current_design tdt_ctrl

# CLOCKS
create_clock -name clk -period 1000 [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# The rising edge of start sets start_flag, so start is a clock of its own. It
# comes from the host's domain, and 50 ns is the shortest pulse it must catch.
create_clock -name start -period 1000 -waveform {0 50} [get_ports start]

# DRIVE AND LOAD
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.05 [all_outputs]

# INPUTS
# bs settles at the strobe near the falling clock edge and is taken on the next
# rising one. rst_int clears the comparator's latch a few ns after a rising edge,
# which sets the early end.
set_input_delay -clock clk -max 550 [get_ports bs]
set_input_delay -clock clk -min 1 [get_ports bs]

# rst_n and en clear the registers asynchronously. After their release every
# register outside en_sync and start_sync keeps its cleared value for two clock
# edges, so the release is not timed against clk. They keep a 20 ns bound, so
# that run and rst_int fall within 20 ns of en, and have no hold check.
set_input_delay -clock clk 0 [get_ports {rst_n en}]
set_max_delay 20 -from [get_ports {rst_n en}]
set_false_path -hold -from [get_ports {rst_n en}]

# OUTPUTS
# run and rst_int steer tdt_phases and the integrator, which act on the falling
# clock edge.
set_output_delay -clock clk -max 600 [get_ports {run rst_int}]
set_output_delay -clock clk -min 0 [get_ports {run rst_int}]

# The host reads code and done in its own clock domain, modelled by the virtual
# clock host. start_flag gates done directly, so done falls as soon as start
# rises without waiting for clk.
create_clock -name host -period 1000
set_output_delay -clock host 0 [get_ports {code[*] done}]

# CROSSINGS
# start_flag reaches the clk domain through the two flops of start_sync, and run
# clears it asynchronously from the clk domain. Both crossings keep a 20 ns
# bound and no hold check. The host clocks code in only after it sees done, so
# the outputs keep a 20 ns bound from the clock pins, tree included.
set_max_delay 20 -ignore_clock_latency -from [get_clocks start] -to [get_clocks clk]
set_max_delay 20 -ignore_clock_latency -from [get_clocks clk] -to [get_clocks start]
set_false_path -hold -from [get_clocks start] -to [get_clocks clk]
set_false_path -hold -from [get_clocks clk] -to [get_clocks start]

set_max_delay 20 -from [get_clocks {clk start}] -to [get_clocks host]
set_false_path -hold -from [get_clocks {clk start}] -to [get_clocks host]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
