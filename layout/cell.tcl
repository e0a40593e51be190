drc off
snap internal
load $cell -force
cellname rename $cell $cell

$paint

$labels

box 0um 0um $width $height
property FIXED_BBOX "$bbox"
property LEFclass CORE
property LEFsite unithd
property LEFsymmetry "X Y R90"

# only hints set after the labels reach the GDS whole
$hints

source $drc

gds write $gds
lef write $lef
save $cell
quit -noprompt
