# full rules over the top cell, every error counted by its rule
select top cell
drc style drc(full)
drc on
drc check
drc catchup
foreach {why boxes} [drc listall why] {
    puts "umbrellabus drc [string map {{ } _} $why] [llength $boxes]"
}
puts "umbrellabus drc total [drc list count total]"
