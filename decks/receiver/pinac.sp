$title
.option gmin=1e-15
$models
.include $netlist
.temp $temp

vsupply vdd 0 $vdd
va a 0 dc $a_level ac 1
xcell $ports $cell

.control
set num_threads=1
$steps
.endc
.end
