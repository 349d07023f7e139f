read_liberty $::env(GEWATCH_LIBERTY)
puts "CELLS [llength [get_lib_cells */*]]"
read_verilog [file join [file dirname [info script]] probe.v]
link_design probe
set_input_transition 0.1224745 [all_inputs]
set_load 0.0092028 [all_outputs]
report_checks -unconstrained -from [get_ports a] -to [get_ports y] -digits 6
