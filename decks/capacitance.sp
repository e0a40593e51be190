alter cload = $cload
alter @va[pulse] = [ $a_level $a_level 0 1p 1p 1 2 ]
alter @ven[pulse] = [ $enable_level $enable_level 0 1p 1p 1 2 ]
alter @vhold[pulse] = [ $hold_level $hold_level 0 1p 1p 1 2 ]
alter @vcontrol[pulse] = [ $control_level $control_level 0 1p 1p 1 2 ]
alter @$source[pulse] = [ 0 $vdd $first $ramp $ramp $width $period ]
tran $tstep $tstop 0 $tmax
meas tran charge_${tag}_rise integ i($source) from=$rise_from to=$rise_to
meas tran charge_${tag}_fall integ i($source) from=$fall_from to=$tstop
let steps = length(time)
if steps > $step_limit
  echo step_limit $tag
  quit 3
end
