* bistable probe chunk $name: $cell at $corner, $count probes on one instance
$models
.include $netlist
.temp $temperature
.option seed=1 klu
$options
vvdd vdd 0 $vdd
$circuit

.control
set filetype=binary
$probes
quit
.endc
.end
