# Central block settings

set design central
set verilog blocks/central/central.v
set sdc blocks/central/central.sdc

# Rows of 60 sites hold four pipeline stages each
set row_sites 60

# Core offset from the die corner, a whole number of sites and rows so
# that the tracks meet the cells' own
set margin_sites 10
set margin_rows 1

# Power stripes on Metal4
set stripe_width 1.00
set stripe_pitch 9.60
set stripe_offset 2.40
