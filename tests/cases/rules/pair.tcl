# a line of the given width beside a 0.2 um line at the given space,
# facing it over the given run, along x or turned along y
cell pair
set shapes [list [list 0 0 [expr {$run + 2}] $width] \
        [list 1 [expr {$width + $space}] [expr {1 + $run}] [expr {$width + $space + 0.2}]]]
foreach shape $shapes {
    lassign $shape x1 y1 x2 y2
    if {$direction eq "vertical"} {
        box $layer $y1 $x1 $y2 $x2
    } else {
        box $layer $x1 $y1 $x2 $y2
    }
}
write $gds_file
