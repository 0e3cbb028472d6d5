# Longest and shortest paths of a routed block at one corner

set design $::env(BLOCK_DESIGN)
set build $::env(BLOCK_BUILD)
set corner $::env(BLOCK_CORNER)

read_liberty $::env(BLOCK_LIB)
read_verilog $build/$design.v
link_design $design
read_sdc $::env(BLOCK_SDC)
read_spef $build/$design.spef

set report $build/$design.$corner.sta.txt
report_checks -path_delay max -fields {slew capacitance} -digits 3 > $report
report_checks -path_delay min -fields {slew capacitance} -digits 3 >> $report

# Setup and hold at the data pins of every latch and flip-flop
set data_pins [all_registers -data_pins]
if {[llength $data_pins]} {
    report_checks -path_delay max -to $data_pins -digits 3 >> $report
    report_checks -path_delay min -to $data_pins -digits 3 >> $report
}
report_check_types -violators >> $report
puts "wrote $report"
