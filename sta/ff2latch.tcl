# Flop-to-latch path

# read the library and the path
set here [file dirname [file normalize [info script]]]
read_liberty $::env(BISTABLE_LIBERTY)
read_verilog [file join $here ff2latch.v]
link_design ff2latch
set_cmd_units -time ns -capacitance pF

# create the launch clock and the latch enable, with the testbench's ramps and wire load
set period $::env(BISTABLE_PERIOD_NS)
create_clock -name clk -period $period [get_ports clk]

# Close the latch just after the launch edge and open it well before. Every arrival then lies past the
# borrow limit, so the slack is taken at the closing edge and holds the setup margin.
set open [expr {$period - $::env(BISTABLE_LATCH_OPEN_NS)}]
set close [expr {$period + $::env(BISTABLE_LATCH_CLOSE_NS)}]
create_clock -name gate -period $period -waveform [list $open $close] [get_ports gate]
set_propagated_clock [all_clocks]
set_input_transition $::env(BISTABLE_CLOCK_TRANSITION_NS) [get_ports {clk gate}]
set_input_transition $::env(BISTABLE_DATA_TRANSITION_NS) [get_ports d]
set_load $::env(BISTABLE_WIRE_PF) [get_nets path]

# report the units, then each check of the latch for both data edges
puts "== units"
report_units
foreach {check delay} {setup max hold min} {
  foreach edge {rise fall} {
    puts "== $check $edge"
    report_checks -path_delay $delay -from [get_pins launch/CLK] -${edge}_to [get_pins capture/D] \
      -format full_clock -fields {slew cap} -digits 4
  }
}
puts "== end"
