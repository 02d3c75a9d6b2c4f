* bistable probe batch $name: $cell at $corner, $count probes
$models
.include $netlist
.temp $temperature
.option seed=1 klu
$options
vvdd vdd 0 $vdd
$instances
.save $save
$tran
.end
