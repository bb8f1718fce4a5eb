# CLOCK
create_clock -name clk -period 50.0 [get_ports clk]    ;# 20 MHz, the fastest CLK

# DERATE
# On-chip variation, 5 % on every cell and net delay
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT LOADS
# A buffer of moderate strength stands in for the input pad that will drive each input.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
# One driver register input, a few fF, and about 20 fF of route across to the driver bank
set_load 0.025 [all_outputs]

# INPUTS
# CODE, RANGE and RST_N are launched by the host's register on CLK rising.
set inputs [get_ports {code[*] range_in rst_n}]
set_input_delay -clock clk -max 10.0 $inputs    ;# host clock-to-output and board, a fifth of the period
set_input_delay -clock clk -min 0.5 $inputs     ;# shortest host clock-to-output

# OUTPUTS
# The driver registers capture therm and range_q on CLK falling, half a period after launch.
set outputs [get_ports {therm[*] range_q}]
set_output_delay -clock clk -clock_fall -max 2.0 $outputs     ;# register setup and margin, no credit for the bank's clock buffer
set_output_delay -clock clk -clock_fall -min -0.5 $outputs    ;# register hold behind the bank's clock buffer, up to 0.35 ns late
