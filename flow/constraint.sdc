# Gain-decode constraints
# The decode is combinational; a virtual 50 MHz clock bounds its pin-to-pin delay.
current_design gain_decode

set period 20.0
create_clock -name vclk -period $period

# MCU register and pin budgets, 40 % each way
set_input_delay [expr {0.4 * $period}] -clock vclk [all_inputs]
set_output_delay [expr {0.4 * $period}] -clock vclk [all_outputs]

# pin drivers; bank switch inverters and wiring as load (pF)
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# 5 % on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
