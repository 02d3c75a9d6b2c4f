* bistable timed path scan: $count copies of two scan flops in shift mode joined by an RC wire
$models
$includes
.temp $temperature
.option seed=1
$options

vpower vpwr 0 $vdd
vground vgnd 0 0

$copies

$saves
$tran
.end
