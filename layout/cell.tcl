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

# full rules, every error counted by its rule
select top cell
drc style drc(full)
drc on
drc check
drc catchup
foreach {why boxes} [drc listall why] {
    puts "umbrellabus drc [string map {{ } _} $$why] [llength $$boxes]"
}
puts "umbrellabus drc total [drc list count total]"

gds write $gds
lef write $lef
save $cell
quit -noprompt
