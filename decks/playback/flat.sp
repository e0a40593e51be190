$title
.option gmin=1e-15
$models
.temp $temp

vpwr vpwr 0 $vdd
vgnd vgnd 0 0
$source
$sources

$circuit

$probes

.control
set num_threads=1
tran $tstep $tstop 0 $tmax
meas tran receiver_input_delay trig v($input) val=$input_threshold $input_edge=1 targ v(receiverprobe) val=$receiver_threshold $edge=1
meas tran receiver_input_transition trig v(receiverprobe) val=$slew_start $edge=1 targ v(receiverprobe) val=$slew_end $edge=1
meas tran receiver_delay trig v(receiverprobe) val=$receiver_threshold $edge=1 targ v($output) val=$x_threshold $edge=1
meas tran receiver_transition trig v($output) val=$slew_start $edge=1 targ v($output) val=$slew_end $edge=1
meas tran arrival trig v($input) val=$input_threshold $input_edge=1 targ v($output) val=$x_threshold $edge=1
let steps = length(time)
if steps > $step_limit
  echo step_limit
  quit 3
end
.endc
.end
