# The code leaves on the top edge, which faces the driver bank, and the host's inputs
# enter on the bottom edge.
set_io_pin_constraint -pin_names {therm[*] range_q} -region top:*
set_io_pin_constraint -pin_names {clk rst_n code[*] range_in} -region bottom:*
