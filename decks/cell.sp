$title
.option gmin=1e-15
$models
.include $netlist
.temp $temp
.model hold_switch sw vt=$vhalf vh=$vhysteresis ron=1 roff=1e15

vpwr vpwr 0 $vdd
vgnd vgnd 0 0
va a 0 pulse(0 0 0 1p 1p 1 2)
ven $enable 0 pulse(0 0 0 1p 1p 1 2)
vhold zhold 0 pulse(0 0 0 1p 1p 1 2)
vcontrol control 0 pulse(0 0 0 1p 1p 1 2)
shold z zhold control 0 hold_switch
cload z 0 $cload
vsense zcell z 0
xcell $ports $cell
$probes

.control
set num_threads=1
$steps
.endc
.end
