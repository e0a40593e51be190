drc off
snap internal
gds readonly true
gds rescale false
$reads

load $design -force
cellname rename $design $design

$instances

$paint

$labels

property FIXED_BBOX "$bbox"
property LEFclass BLOCK

source $drc

gds write $gds
lef write $lef -hide
quit -noprompt
