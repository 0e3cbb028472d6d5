# Central block constraints

# Ports, in the Liberty's units (ns, pF)
set_input_transition 0.1 [all_inputs]
set_load 0.005 [all_outputs]

# The pipeline is a loop between each pair of neighbouring stages; cut it
# at the acknowledge inverters, so that the request path from req_in
# through every C-element to req_out is timed
set_disable_timing -from A -to Y [get_cells i*]
set_max_delay 10.0 -from [all_inputs] -to [all_outputs]
