* bistable constraint cross-check: $cell at $corner, $count instances
$models
.include $netlist
.temp $temperature
.option seed=1 klu
$options
vvdd vdd 0 $vdd
$instances
$tran
.control
run
$measures
write $raw $saves
.endc
.end
