$title
$models
.temp $temp
vin in 0 pwl(0 0 $start 0 $rise $vdd)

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
