# asstrim_ctrl constraints, 5 MHz calibration clock

current_design asstrim_ctrl

create_clock -name clk -period 200 [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Derates
# sky130hd has no derate file in the flow, so the 5% goes here.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load
set inputs [get_ports {rst_n en cmp}]
set outputs [get_ports {pd cal srch half lclk ready trim[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y $inputs
set_load 0.01 $outputs

# Port budgets
# rst_n and en reach the flops through asynchronous clears and the outputs
# through pd, and cmp comes from the latch that lclk strobes. Each is budgeted
# as a port of the clock domain, a fifth of the period.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 40 $inputs
set_input_delay {*}$outside -min 0 $inputs
set_output_delay {*}$outside -max 40 $outputs
set_output_delay {*}$outside -min 0 $outputs
