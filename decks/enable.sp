alter cload = $cload
alter @va[pulse] = [ $a_before $a_level $turn $fast $fast $tstop $period ]
alter @vhold[pulse] = [ $hold_before $hold_level $turn $fast $fast $tstop $period ]
alter @vcontrol[pulse] = [ $vdd 0 $release 1p 1p $tstop $period ]
alter @ven[pulse] = [ $enable_pulse ]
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
