alter @va[pulse] = [ $a_level $a_level 0 1p 1p 1 2 ]
alter @ven[pulse] = [ $enable_level $enable_level 0 1p 1p 1 2 ]
alter @vhold[pulse] = [ $hold_level $hold_level 0 1p 1p 1 2 ]
alter @vcontrol[pulse] = [ $control_level $control_level 0 1p 1p 1 2 ]
op
let leakage_${tag} = -i(vpwr)
print leakage_${tag}
