# two N+ areas, 22 and 25 um from the tie, drawn in the given order
cell lub_two
tie 0 0 1 1
set areas {{22 0 23 1} {0 25 1 26}}
if {$order eq "far_first"} {
    set areas [lreverse $areas]
}
foreach area $areas {
    box activ {*}$area
}
write $gds_file
