current_design steer_ctrl

set period 2.0
set io_delay [expr {0.2 * $period}]

create_clock -name clk -period $period [get_ports clk]

# 5% derate on cells and nets, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set inputs [list [get_ports load] [get_ports {state[*]}]]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_input_delay $io_delay -clock clk $inputs

# each steering output drives one local line driver of the vga cell. the largest first stage
# (dump2: nmos 1 um, pmos 2 um at 0.13 um) takes 6.0 fF, charge over a 1.2 V swing in ngspice at typical
set_load 0.006 [all_outputs]

# the lines have no capture register. timing every output to the falling edge, which drops the old
# lines, makes the new lines settle before it (half a period after the load edge) and the old
# lines within a period of their own edge
set_output_delay 0.0 -clock clk -clock_fall [all_outputs]

# rst_n asserts asynchronously and is released through the two-stage synchroniser,
# so it keeps a one-period bound to the synchroniser and no hold check
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports rst_n]
set_max_delay $period -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
