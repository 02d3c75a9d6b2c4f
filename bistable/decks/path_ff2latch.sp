* bistable timed path ff2latch: $count copies of a launch flop and a capture latch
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
