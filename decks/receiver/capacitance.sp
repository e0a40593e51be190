alter cload = $cload
alter @va[pulse] = [ 0 $vdd $first $ramp $ramp $width $period ]
tran $tstep $tstop 0 $tmax
meas tran charge_${tag}_rise integ i(va) from=$rise_from to=$rise_to
meas tran charge_${tag}_fall integ i(va) from=$fall_from to=$tstop
let steps = length(time)
if steps > $step_limit
  echo step_limit $tag
  quit 3
end
