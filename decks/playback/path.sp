$title
.option gmin=1e-15
$models
.temp $temp

$netlist

.control
set num_threads=1
tran $tstep $tstop 0 $tmax
meas tran z_delay trig v($input) val=$input_threshold $input_edge=1 targ v($z) val=$z_threshold $edge=1
meas tran z_transition trig v($z) val=$slew_start $edge=1 targ v($z) val=$slew_end $edge=1
meas tran wire_delay trig v($z) val=$z_threshold $edge=1 targ v($receiver) val=$receiver_threshold $edge=1
meas tran receiver_input_transition trig v($receiver) val=$slew_start $edge=1 targ v($receiver) val=$slew_end $edge=1
meas tran receiver_delay trig v($receiver) val=$receiver_threshold $edge=1 targ v($x) val=$x_threshold $edge=1
meas tran receiver_transition trig v($x) val=$slew_start $edge=1 targ v($x) val=$slew_end $edge=1
meas tran arrival trig v($input) val=$input_threshold $input_edge=1 targ v($output) val=$x_threshold $edge=1
let steps = length(time)
if steps > $step_limit
  echo step_limit
  quit 3
end
.endc
.end
