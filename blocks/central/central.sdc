# Central block constraints

# Ports, in the Liberty's units (ns, pF)
set_input_transition 0.1 [all_inputs]
set_load 0.005 [all_outputs]

# The pipeline is a loop between each pair of neighbouring stages; cut it
# at the acknowledge inverters, so that the request path from req_in
# through every C-element to req_out is timed
set_disable_timing -from A -to Y [get_cells i*]
set_max_delay 10.0 -from [all_inputs] -to [all_outputs]

# The latch's gate is the join of the incoming request and acknowledge.
# Time the latch against it as a clock whose transparent half is the
# request path's 10 ns bound, so that its setup, hold and pulse width are
# checked.
create_clock -name window -period 20.0 [get_pins cg/Y]
set_input_delay 0.0 -clock window [all_inputs]
set_output_delay 0.0 -clock window [get_ports held]
