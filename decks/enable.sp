alter cload = $cload
alter @va[pulse] = [ $a_level $a_level 0 1p 1p 1 2 ]
alter @vhold[pulse] = [ $hold_level $hold_level 0 1p 1p 1 2 ]
alter @vcontrol[pulse] = [ $vdd 0 $release 1p 1p $tstop $period ]
alter @ven[pulse] = [ $enable_off $enable_on $start $ramp $ramp $tstop $period ]
tran $tstep $tstop 0 $tmax
meas tran rest_${tag} find v(z) at=$start
meas tran delay_${tag} trig v($enable) val=$input_threshold ${input_edge}=1 targ v(z) val=$output_threshold ${output_edge}=1
meas tran transition_${tag} trig v(z) val=$slew_start ${output_edge}=1 targ v(z) val=$slew_end ${output_edge}=1
meas tran supply_${tag} integ i(vpwr) from=$start to=$tstop
let steps = length(time)
if steps > $step_limit
  echo step_limit $tag
  quit 3
end
