# Reset-release path

# read the library and the path
set here [file dirname [file normalize [info script]]]
read_liberty $::env(BISTABLE_LIBERTY)
read_verilog [file join $here reset.v]
link_design reset
set_cmd_units -time ns -capacitance pF

# create one clock on both flops, with the testbench's ramps and wire load
create_clock -name clk -period $::env(BISTABLE_PERIOD_NS) [get_ports {clk_launch clk_capture}]
set_propagated_clock [all_clocks]
set_input_transition $::env(BISTABLE_CLOCK_TRANSITION_NS) [get_ports {clk_launch clk_capture}]
set_input_transition $::env(BISTABLE_DATA_TRANSITION_NS) [get_ports d]
set_load $::env(BISTABLE_WIRE_PF) [get_nets reset_b]

# report the units, then the recovery and removal checks of the release at RESET_B
puts "== units"
report_units
foreach {check delay} {recovery max removal min} {
  puts "== $check rise"
  report_checks -path_delay $delay -path_group asynchronous -from [get_pins launch/CLK] \
    -rise_to [get_pins capture/RESET_B] -format full_clock -fields {slew cap} -digits 4
}
puts "== end"
