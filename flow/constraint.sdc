source /opt/signoff/sdc.tcl

create_clock -name clk -period 50.0 [get_ports clk]
# jitter and rail noise
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5% derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set inputs [get_ports {en rst_n}]
set outputs [get_ports {pd rst sh1r sh1s sh2r sh2s st1 st2 pre}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {clk en rst_n}]
# a NAND2 input and 200 um of wire
set_load 0.03 $outputs

# port budgets: a fifth of the period each side of the mean clock arrival
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 10.0 $inputs
set_input_delay {*}$outside -min 0.0 $inputs
set_output_delay {*}$outside -max 10.0 $outputs
set_output_delay {*}$outside -min 0.0 $outputs
