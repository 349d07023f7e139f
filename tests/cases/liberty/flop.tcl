read_liberty $::env(GEWATCH_LIBERTY)
read_verilog [file join [file dirname [info script]] flop.v]
link_design flop_probe

create_clock -name clk -period $::env(PERIOD) [get_ports clk]
set_input_delay 0.5 -clock clk [get_ports d]
set_input_transition 0.0531329 [all_inputs]
set_load 0.0034855 [all_outputs]

puts "== SETUP"
report_checks -path_delay max -to [get_pins flop/D] -digits 4
puts "== CLOCK"
report_checks -unconstrained -through [get_pins flop/Q] -to [get_ports y] -digits 4
puts "== PULSE"
report_check_types -min_pulse_width -verbose
puts "== END"
