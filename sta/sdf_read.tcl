# SDF read-back

# read the library, the design and its SDF
set here [file dirname [file normalize [info script]]]
set design $::env(BISTABLE_DESIGN)
read_liberty $::env(BISTABLE_LIBERTY)
read_verilog [file join $here $design.v]
link_design $design
set_cmd_units -time ns -capacitance pF
read_sdf $::env(BISTABLE_SDF)

# report the units and what the SDF annotated
puts "== units"
report_units
puts "== checks"
report_annotated_check
puts "== delays"
report_annotated_delay
puts "== end"
