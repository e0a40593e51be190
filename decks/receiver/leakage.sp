alter @va[pulse] = [ $a_level $a_level 0 1p 1p 1 2 ]
op
let leakage_${tag} = -i(vpwr)
print leakage_${tag}
