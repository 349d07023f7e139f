read_liberty $::env(KIT_LIBERTY)
read_liberty $::env(GEWATCH_LIBERTY)
read_verilog [file join [file dirname [info script]] window.v]
link_design window_probe

create_clock -name clk -period $::env(PERIOD) [get_ports clk]
if {$::env(WINDOW_CLOCK)} {
    create_generated_clock -name win -source [get_pins generator/CLK] -edges {1 1 3} [get_pins generator/WIN]
}
set_propagated_clock [all_clocks]
set_input_delay 0 -clock clk [get_ports d]
set_input_transition 0.0531329 [all_inputs]
set_load 0.0034855 [all_outputs]

puts "== HOLD"
report_checks -path_delay min -to [get_pins detector/DD] -format full_clock_expanded -digits 4
puts "== PULSE"
report_check_types -min_pulse_width -verbose -violators
puts "== END"
