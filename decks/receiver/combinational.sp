alter cload = $cload
alter @va[pulse] = [ $a_from $a_to $first $ramp $ramp $width $period ]
tran $tstep $tstop 0 $tmax
meas tran delay_${tag} trig v(a) val=$input_threshold ${input_edge}=1 targ v(x) val=$output_threshold ${output_edge}=1
meas tran transition_${tag} trig v(x) val=$slew_start ${output_edge}=1 targ v(x) val=$slew_end ${output_edge}=1
meas tran supply_${tag} integ i(vpwr) from=$first to=$tstop
let steps = length(time)
if steps > $step_limit
  echo step_limit $tag
  quit 3
end
