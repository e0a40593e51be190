drc off
gds readonly true
gds read $gds
load $design

# the strap's own shapes, every cell taken out and the rails where the caller erases them
foreach instance [cellname list childinst $design] {
    select cell $$instance
    delete
}
$erase
select top cell
extract do local
extract no resistance
extract all
puts "umbrellabus extracted $design"
quit -noprompt
