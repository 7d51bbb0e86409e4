# Gain-decode constraints

# The decode is combinational. A virtual 50 MHz clock bounds its pin-to-pin delay.
current_design gain_decode

set period 20.0
create_clock -name vclk -period $period

# MCU register and pin budgets, 40 % each way
set_input_delay [expr {0.4 * $period}] -clock vclk [all_inputs]
set_output_delay [expr {0.4 * $period}] -clock vclk [all_outputs]

# pin drivers
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]

# Enable loads (pF): both capbanks' switch gates and local inverters, the larger edge of
# bench/enload.sp (make enload) at its largest corner, fast_hot; tt in the comment.
# spice/tahr_gain.sp holds no wire estimate on en0 to en3, so none is added here.
set_load 0.041 [get_ports en0]  ;# 35.7 fF at tt
set_load 0.041 [get_ports en1]  ;# 35.8 fF at tt
set_load 0.073 [get_ports en2]  ;# 64.3 fF at tt
set_load 0.138 [get_ports en3]  ;# 121.8 fF at tt

# 5 % on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
