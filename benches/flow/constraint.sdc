# sailclock_cal constraints

current_design sailclock_cal

set period 10.0
set io_max 2.0
set io_min 0.1

# Clock the search at 100 MHz
create_clock -name cal_clk -period $period [get_ports cal_clk]
set_clock_uncertainty -setup 0.2 [get_clocks cal_clk]
set_clock_uncertainty -hold 0.05 [get_clocks cal_clk]

# Constrain the ports
set inputs [get_ports {rst_n start pd cmp_out}]
set outputs [get_ports {trim[*] cmp_clk done}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.01 $outputs
set_input_delay -clock cal_clk -max $io_max $inputs
set_input_delay -clock cal_clk -min $io_min $inputs
set_output_delay -clock cal_clk -max $io_max $outputs
set_output_delay -clock cal_clk -min $io_min $outputs

# Derate by 5% early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05
