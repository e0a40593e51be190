alter cload = $cload
alter @va[pulse] = [ $a_level $a_level 0 1p 1p 1 2 ]
alter @vhold[pulse] = [ $held $held 0 1p 1p 1 2 ]
alter @vcontrol[pulse] = [ $vdd $vdd 0 1p 1p 1 2 ]
alter @ven[pulse] = [ $enable_on $enable_off $start $ramp $ramp $tstop $period ]
tran $tstep $tstop 0 $tmax
meas tran driven_${tag} find i(vsense) at=$start
let stopped_${tag} = $fraction * driven_${tag}
meas tran disable_${tag} trig v($enable) val=$input_threshold ${input_edge}=1 targ i(vsense) val=$$&stopped_${tag} cross=LAST
let steps = length(time)
if steps > $step_limit
  echo step_limit $tag
  quit 3
end
