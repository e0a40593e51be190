$title
.option gmin=1e-15
$models
.temp $temp

vpwr vpwr 0 $vdd
vgnd vgnd 0 0
$sources

$circuit

$probes

.control
set num_threads=1
tran $tstep $tstop 0 $tmax
meas tran z_delay trig v($input) val=$input_threshold $input_edge=1 targ v(zprobe) val=$output_threshold $output_edge=1
meas tran z_slew trig v(zprobe) val=$slew_start $output_edge=1 targ v(zprobe) val=$slew_end $output_edge=1
meas tran receiver_delay trig v($input) val=$input_threshold $input_edge=1 targ v(receiverprobe) val=$output_threshold $output_edge=1
meas tran receiver_slew trig v(receiverprobe) val=$slew_start $output_edge=1 targ v(receiverprobe) val=$slew_end $output_edge=1
meas tran x_settle trig v($input) val=$input_threshold $input_edge=1 targ v(x) val=$x_settled $output_edge=1
let steps = length(time)
if steps > $step_limit
  echo step_limit
  quit 3
end
.endc
.end
