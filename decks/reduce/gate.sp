$title
.option gmin=1e-15
$models
.temp $temp

vpwr vpwr 0 $vdd
vgnd vgnd 0 0
va a 0 pwl(0 $first $start $first $end $last)
ven en 0 $enable

$circuit

.control
set num_threads=1
tran $tmax $tstop 0 $tmax
$measures
let steps = length(time)
if steps > $step_limit
  echo step_limit
  quit 3
end
.endc
.end
