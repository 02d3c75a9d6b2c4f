* bistable timed path reset: $count copies of the launch flop and the reset flop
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
