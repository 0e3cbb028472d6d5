# Metal1 rails and a Metal4 grid

add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -power VDD -ground VSS
define_pdn_grid -name core -pins Metal4
add_pdn_stripe -grid core -layer Metal1 -width 0.44 -followpins
add_pdn_stripe -grid core -layer Metal4 -width $stripe_width -pitch $stripe_pitch \
    -offset $stripe_offset -extend_to_boundary
add_pdn_connect -grid core -layers {Metal1 Metal4}
pdngen
