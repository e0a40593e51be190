drc off
gds readonly true
gds read $gds
load $design
flatten $flat
load $flat
select top cell
extract do resistance
extract all
ext2sim labels on
ext2sim
extresist threshold 0
extresist tolerance 1e-6
extresist all
ext2spice lvs
ext2spice cthresh 0
ext2spice extresist on
ext2spice -o $flat.spice
puts "umbrellabus extracted $flat"
quit -noprompt
