# SDF of a path design

# read the library and the design
set here [file dirname [file normalize [info script]]]
set design $::env(BISTABLE_DESIGN)
read_liberty $::env(BISTABLE_LIBERTY)
read_verilog [file join $here $design.v]
link_design $design
set_cmd_units -time ns -capacitance pF

# load the wires as the timing script does, from the SPEF or as a lumped capacitance
if {$::env(BISTABLE_SPEF) ne ""} {
  read_spef $::env(BISTABLE_SPEF)
}
foreach net $::env(BISTABLE_WIRE_NETS) {
  set_load $::env(BISTABLE_WIRE_PF) [get_nets $net]
}

# apply the testbench's ramps
set_input_transition $::env(BISTABLE_DATA_TRANSITION_NS) [all_inputs]
set_input_transition $::env(BISTABLE_CLOCK_TRANSITION_NS) [get_ports $::env(BISTABLE_CLOCK_PORTS)]

# write the delays and checks without a date, so that the same library gives the same file
puts "== units"
report_units
write_sdf -no_timestamp -digits 4 $::env(BISTABLE_SDF)
puts "== end"
