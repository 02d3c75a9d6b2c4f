* Input pin capacitance from the charge drawn from the pin source

$models
.include $netlist
.temp $temperature
$options

Vsupply vdd 0 $vdd

$instances

.save $saves
$tran
.end
