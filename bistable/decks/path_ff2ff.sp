* bistable timed path ff2ff: $count copies of launch and capture flops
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
