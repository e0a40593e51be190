$title
.option gmin=1e-15
$models
.include $netlist
.temp $temp

vpwr vpwr 0 $vdd
vgnd vgnd 0 0
va a 0 pulse(0 0 0 1p 1p 1 2)
cload x 0 $cload
xcell $ports $cell

.control
set num_threads=1
$steps
.endc
.end
