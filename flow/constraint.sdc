# CLOCK
create_clock -name clk -period 40 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT DRIVE AND LOAD
# Each output sees one gate pair of a phase driver or a readout register, plus its wire.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_max_fanout 10 [current_design]

# PORT BUDGETS
# The neighbours run on clk, so every port budget counts from the mean clock arrival at
# the registers, which moves onto the built tree when this file is read again after it.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# rst_n and test_mode come from registers of the array on clk. 8 ns (a fifth of the period)
# covers their clock-to-output and the route along the column.
set_input_delay {*}$outside -max 8 [get_ports {rst_n test_mode[*]}]
set_input_delay {*}$outside -min 0 [get_ports {rst_n test_mode[*]}]

# rst_n also opens the comparator clock gate's latch, through a NAND with clk. Its hold check
# against the fall of clk at that NAND is removed, because decide and the latch data are low
# throughout reset, so comp_clk stays low after either reset edge while clk is high.
set_false_path -hold -from [get_ports rst_n] -fall_to [get_clocks clk]

# comp is launched by the rising edge of comp_clk and read at the next edge of clk. The sense
# amplifier decides within the high half period, and its SR latch holds the result after it.
set_input_delay {*}$outside -max 20 [get_ports comp]
set_input_delay {*}$outside -min 0 [get_ports comp]

# The phase drivers and the readout take every output within a fifth of the period, and a
# readout register on clk needs no hold time beyond the clock arrival.
set_output_delay {*}$outside -max 8 [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]
