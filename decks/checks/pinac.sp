$title
.option gmin=1e-15
$models
.include $netlist
.temp $temp

vsupply vdd 0 $vdd
va a 0 dc $a_level$a_ac
ven $enable 0 dc $enable_level$enable_ac
vz z 0 dc $z_level$z_ac
xcell $ports $cell

.control
set num_threads=1
$steps
.endc
.end
