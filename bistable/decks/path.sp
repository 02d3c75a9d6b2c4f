* bistable timed path: $count copies of launch and capture flops
$models
.include $netlist
.temp $temperature
.option seed=1
$options

vpower vpwr 0 $vdd
vground vgnd 0 0

$copies

$saves
$tran
.end
