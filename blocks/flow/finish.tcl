# Database, DEF, netlist and parasitics

write_db $build/$design.odb
write_def $build/$design.def
write_verilog $build/$design.v
extract_parasitics -ext_model_file $::env(FLOW_HOME)/platforms/ihp-sg13g2/IHP_rcx_patterns.rules
write_spef $build/$design.spef
