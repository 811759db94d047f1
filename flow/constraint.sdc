# clear-frame sequencer: one 20 MHz clock; en and rst_n come from the chip's control logic and the
# nine outputs drive the channel's switch gates (a NAND2 beside each, doc/sample_bank.md).
source /opt/signoff/sdc.tcl

create_clock -name clk -period 50.0 [get_ports clk]
# Jitter and a margin for the analog rail's noise on the clock.
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5% on every cell and net delay, early and late, as sign-off times it.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set inputs [get_ports {en rst_n}]
set outputs [get_ports {pd rst sh1r sh1s sh2r sh2s st1 st2 pre}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {clk en rst_n}]
# A NAND2 input and up to 200 um of wire to the switch array.
set_load 0.03 $outputs

# Budgets from the mean clock arrival at the registers: a fifth of the period on either side, the
# rest for the block; -min 0 so the outside's hold margin is its own.
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 10.0 $inputs
set_input_delay {*}$outside -min 0.0 $inputs
set_output_delay {*}$outside -max 10.0 $outputs
set_output_delay {*}$outside -min 0.0 $outputs
