* bistable timed path gated: $count copies of a launch flop, a clock gate and a gated flop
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
