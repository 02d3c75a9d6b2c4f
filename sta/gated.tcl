# Gated-clock path

# read the library and the path
set here [file dirname [file normalize [info script]]]
read_liberty $::env(BISTABLE_LIBERTY)
read_verilog [file join $here gated.v]
link_design gated
set_cmd_units -time ns -capacitance pF

# create one clock on the launch flop and the clock gate, with the testbench's ramps and wire loads
create_clock -name clk -period $::env(BISTABLE_PERIOD_NS) [get_ports clk]
set_propagated_clock [all_clocks]
set_input_transition $::env(BISTABLE_CLOCK_TRANSITION_NS) [get_ports clk]
set_input_transition $::env(BISTABLE_DATA_TRANSITION_NS) [get_ports {enable d}]
set_load $::env(BISTABLE_WIRE_PF) [get_nets {gate gclk}]

# report the units, each clock gating check on GATE for both edges, and the gated clock at the flop
puts "== units"
report_units
foreach {check delay} {setup max hold min} {
  foreach edge {rise fall} {
    puts "== $check $edge"
    report_checks -path_delay $delay -from [get_pins launch/CLK] -${edge}_to [get_pins clock_gate/GATE] \
      -format full_clock -fields {slew cap} -digits 4
  }
}
puts "== clock latency"
report_clock_latency -clock [get_clocks clk] -digits 4
puts "== end"
