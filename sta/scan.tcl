# Scan-shift path

# read the library, the path and the parasitics of its wire
set here [file dirname [file normalize [info script]]]
read_liberty $::env(BISTABLE_LIBERTY)
read_verilog [file join $here scan.v]
link_design scan
set_cmd_units -time ns -capacitance pF
read_spef $::env(BISTABLE_SPEF)

# create one clock on both flops with the testbench's ramps, and leave the wire to the SPEF
create_clock -name clk -period $::env(BISTABLE_PERIOD_NS) [get_ports {clk_launch clk_capture}]
set_propagated_clock [all_clocks]
set_input_transition $::env(BISTABLE_CLOCK_TRANSITION_NS) [get_ports {clk_launch clk_capture}]
set_input_transition $::env(BISTABLE_DATA_TRANSITION_NS) [get_ports {d scan_in}]

# report the units, then each check of the capture flop's SCD for both data edges
puts "== units"
report_units
foreach {check delay} {setup max hold min} {
  foreach edge {rise fall} {
    puts "== $check $edge"
    report_checks -path_delay $delay -from [get_pins launch/CLK] -${edge}_to [get_pins capture/SCD] \
      -format full_clock -fields {slew cap} -digits 4
  }
}
puts "== end"
