alter cload = $cload
alter @ven[pulse] = [ $enable_on $enable_on 0 1p 1p 1 2 ]
alter @vcontrol[pulse] = [ 0 0 0 1p 1p 1 2 ]
alter @va[pulse] = [ 0 $vdd $first $ramp $ramp $width $period ]
tran $tstep $tstop 0 $tmax
meas tran delay_${tag}_1 trig v(a) val=$input_rise rise=1 targ v(z) val=$output_first ${edge_first}=1
meas tran transition_${tag}_1 trig v(z) val=$slew_start_first ${edge_first}=1 targ v(z) val=$slew_end_first ${edge_first}=1
meas tran supply_${tag}_1 integ i(vpwr) from=$first to=$second
meas tran delay_${tag}_2 trig v(a) val=$input_fall fall=1 targ v(z) val=$output_second ${edge_second}=1
meas tran transition_${tag}_2 trig v(z) val=$slew_start_second ${edge_second}=1 targ v(z) val=$slew_end_second ${edge_second}=1
meas tran supply_${tag}_2 integ i(vpwr) from=$second to=$tstop
let steps = length(time)
if steps > $step_limit
  echo step_limit $tag
  quit 3
end
